from pathlib import Path

import pytest

from hisens import kit, netlist
from hisens.netlist import Device, NetlistError, read_cell, stages

CASES = Path(__file__).parent / "cases"

KIT_CELLS = [(lib, cell) for lib in kit.LIBRARIES for cell in ("inv_8", "nand3_1", "buf_8", "mux2_1")]


def case(lib, name, file):
    return read_cell(lib, name, CASES / file)


# Hand-written cells

def test_inverter():
    cell = case("hd", "case_inv", "netlist_inv.spice")
    assert cell.name == "sky130_fd_sc_hd__case_inv"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert cell.rails == ["VGND", "VNB", "VPB", "VPWR"]
    assert [device.polarity for device in cell.devices] == ["n", "p"]

    [stage] = stages(cell)
    assert [device.name for device in stage.devices] == ["X0", "X1"]
    assert stage.nodes == ["Y"]
    assert stage.outputs == ["Y"]
    assert stage.controls == ["A"]
    assert stage.internal == []


def test_nand2_stack_node():
    cell = case("hd", "case_nand2", "netlist_nand2.spice")
    assert cell.inputs == ["A", "B"]
    assert cell.internal_nets == ["mid"]

    [stage] = stages(cell)
    assert stage.outputs == ["Y"]
    assert stage.internal == ["mid"]
    assert stage.nodes == ["Y", "mid"]
    assert stage.controls == ["A", "B"]


@pytest.mark.parametrize("name", ["case_buf", "case_buf_reversed"])
def test_buffer_stages_in_drive_order(name):
    cell = case("hd", name, "netlist_buf.spice")
    first, second = stages(cell)
    assert first.controls == ["A"]
    assert first.outputs == ["inner"]
    assert {device.name for device in first.devices} == {device.name for device in cell.devices
                                                         if device.gate == "A"}
    assert second.controls == ["inner"]
    assert second.outputs == ["X"]
    assert first.internal == second.internal == []


def test_cdl_port_list_continues():
    cell = case("hdll", "case_nor2", "netlist_nor2.cdl")
    assert cell.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.directions["Y"] == "output"
    assert cell.directions["A"] == "input"
    assert [device.name for device in cell.devices] == ["XMMP0", "XMMP1", "XMMN0", "XMMN1"]
    assert cell.devices[2].line() == ("XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 "
                                      "m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28")
    [stage] = stages(cell)
    assert stage.internal == ["pmid"]


# Kit cells

def test_hdll_conversion_matches_signoff_form():
    expected = (CASES / "netlist_nand3_1_hdll.spice").read_text()
    assert read_cell("hdll", "nand3_1").subckt() == expected


def test_hd_kept_as_written():
    cell = read_cell("hd", "sky130_fd_sc_hd__nand3_1")
    assert cell.devices[1].line() == "X1 a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert cell.devices[0].params == {"w": "1e+06u", "l": "150000u"}
    assert cell.subckt().splitlines()[-1] == ".ends sky130_fd_sc_hd__nand3_1"


@pytest.mark.parametrize("lib,name", KIT_CELLS)
def test_kit_stages(lib, name):
    cell = read_cell(lib, name)
    found = stages(cell)
    assert sorted(device.name for stage in found for device in stage.devices) == \
        sorted(device.name for device in cell.devices)
    assert found[-1].outputs == cell.outputs
    for stage in found:
        assert stage.nodes == stage.outputs + stage.internal
        assert not set(stage.nodes) & set(cell.rails)

    if name == "inv_8":
        assert len(found) == 1 and found[0].internal == []
    if name == "nand3_1":
        [stage] = found
        assert stage.controls == ["A", "B", "C"]
        assert len(stage.internal) == 2
        # the stack node next to the output comes first
        nearest = next(device for device in stage.devices if device.gate == "A" and device.polarity == "n")
        assert stage.internal[0] in nearest.channel
    if name == "buf_8":
        first, second = found
        assert first.controls == ["A"]
        assert second.controls == first.outputs
        assert second.outputs == ["X"]
    if name == "mux2_1":
        select, gate, output = found
        assert select.controls == ["S"]
        assert gate.controls[:3] == ["A0", "A1", "S"]
        assert select.outputs[0] in gate.controls
        assert len(gate.internal) == 4
        assert output.controls == gate.outputs
        assert output.outputs == ["X"]


def test_stages_are_repeatable():
    cell = read_cell("hd", "mux2_1")
    first = [(stage.nodes, stage.controls) for stage in stages(cell)]
    cell.devices.reverse()
    assert [(stage.nodes, stage.controls) for stage in stages(cell)] == first


# Devices

def test_device_line_renames():
    device = Device("X3", "a_193_47#", "A", "Y", "VNB", "sky130_fd_pr__nfet_01v8", {"w": "650000u", "l": "150000u"})
    assert device.line(name="XN", nodes={"Y": "out", "VNB": "0"}) == \
        "XN a_193_47# A out 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert device.line() == "X3 a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


def test_polarity():
    assert Device("X0", "d", "g", "s", "b", "sky130_fd_pr__special_nfet_01v8").polarity == "n"
    assert Device("X0", "d", "g", "s", "b", "sky130_fd_pr__pfet_01v8_hvt").polarity == "p"
    with pytest.raises(NetlistError):
        Device("X0", "d", "g", "s", "b", "sky130_fd_pr__res_generic_po").polarity


# Refusals

def test_unknown_library():
    with pytest.raises(kit.KitError):
        read_cell("nokit", "inv_8")


def test_unknown_cell():
    with pytest.raises(NetlistError, match="no .subckt"):
        read_cell("hd", "nosuch_1")


def test_cell_of_other_library():
    with pytest.raises(kit.KitError):
        read_cell("hd", "sky130_fd_sc_hdll__inv_8")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no netlist file"):
        read_cell("hd", "inv_8", tmp_path / "absent.spice")


@pytest.mark.parametrize("name,message", [
    ("case_short", "cannot parse device line"),
    ("case_empty_value", "cannot parse parameter"),
    ("case_resistor", "case_resistor: R1 is no MOSFET .* only cells built of MOSFETs"),
    ("case_poly_resistor", "XR0 is a sky130_fd_pr__res_generic_po device"),
    ("case_no_body_rail", "no supply port VNB"),
    ("case_twice", "appears twice"),
    ("case_dangling", "neither an input nor an output"),
    ("case_no_ends", "has no .ends"),
])
def test_refused_spice(name, message):
    with pytest.raises(NetlistError, match=message):
        case("hd", name, "netlist_errors.spice")


@pytest.mark.parametrize("name,message", [
    ("case_unknown_key", "unknown CDL parameter 'nf'"),
    ("case_wrong_direction", "marked output but is an input"),
    ("case_garbled_pininfo", "cannot parse pin direction"),
    ("case_diode", "case_diode: dI7 is no MOSFET"),
])
def test_refused_cdl(name, message):
    with pytest.raises(NetlistError, match=message):
        case("hdll", name, "netlist_errors.cdl")


def test_a_loop_of_stages_is_refused():
    cell = case("hd", "case_latch", "netlist_latch.spice")
    with pytest.raises(NetlistError, match="case_latch: its stages form a loop .* only combinational"):
        netlist.check_combinational(cell)


def test_a_chain_of_stages_passes():
    cell = case("hd", "case_buf", "netlist_buf.spice")
    assert len(netlist.check_combinational(cell)) == 2
