"""Model forms of the study and the low-pass stage of large gates."""

from pathlib import Path

import numpy as np
import pytest

from hisens import build, kit, lowpass, measure, playback, spice
from hisens.characterise import ElementTables, Table
from hisens.elements import FORMS, ElementError, arc_model
from hisens.logic import Arc
from hisens.model import ArcCsm
from hisens.netlist import Cell, read_cell

CASES = Path(__file__).parent / "cases"
RUNS = kit.ROOT / "build" / "run" / "test_forms"
VDD = 1.8

# xor2_1 NOR output, mux2_1 select inverter output
XOR2_NOR = {"hd": "a_35_297#", "hdll": "inor"}
MUX2_SELECT = {"hd": "a_505_21#", "hdll": "Sb"}


def case(name, file):
    return read_cell("hd", name, CASES / file)


def model(cell, pin, side, form, output="Y", sense="negative_unate", levels=None):
    return arc_model(cell, Arc(pin, output, side, sense), levels, form)


def structure(arc):
    return {element.name: (element.axes, element.held, sorted(device.name for device in element.devices))
            for element in arc.elements}


# Element structure of each form

def test_full_keeps_the_stack_node_that_no_stack_drops():
    cell = case("case_nand_inv", "elements_nand_inv.spice")
    full = model(cell, "B", {"A": 1}, "full", sense="positive_unate")
    plain = model(cell, "B", {"A": 1}, "no_stack", sense="positive_unate")
    assert full.nodes == ["Y", "mid", "bn"]
    assert full.stack == ["mid"]

    assert plain.nodes == ["Y", "bn"]
    assert plain.stack == []
    assert plain.internal == ["bn"]
    assert structure(plain) == {"dn0": (["bn", "Y"], {"A": 1}, ["X4", "X5"]),
                                "up0": (["bn", "Y"], {"A": 1}, ["X2", "X3"]),
                                "dn1": (["B", "bn"], {}, ["X1"]),
                                "up1": (["B", "bn"], {}, ["X0"])}
    assert not any(element.whole for element in plain.elements)


def test_no_internal_makes_one_whole_cell_element():
    cell = case("case_nand_inv", "elements_nand_inv.spice")
    arc = model(cell, "B", {"A": 1}, "no_internal", sense="positive_unate")
    assert arc.nodes == ["Y"]
    assert arc.internal == []
    assert arc.stack == []
    [element] = arc.elements
    assert (element.name, element.network, element.whole) == ("dn0", "dn", True)
    assert element.axes == ["B", "Y"]
    assert element.currents == ["Y"]
    assert element.held == {"A": 1}
    assert [device.name for device in element.devices] == [f"X{k}" for k in range(6)]
    assert {"VPWR", "VGND", "bn", "mid"} <= set(element.nets)


def test_no_internal_of_a_single_stage_arc_is_no_stack():
    cell = read_cell("hd", "nand3_1")
    side = {"A": 1, "B": 1}
    plain = model(cell, "C", side, "no_stack")
    whole = model(cell, "C", side, "no_internal")
    assert structure(whole) == structure(plain)
    assert plain.nodes == ["Y"]
    assert [element.axes for element in plain.elements] == [["C", "Y"], ["C", "Y"]]
    assert [len(element.devices) for element in plain.elements] == [3, 3]


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_no_stack_reaches_rank_3_in_xor2_1(lib):
    nor = XOR2_NOR[lib]
    arc = model(read_cell(lib, "xor2_1"), "A", {"B": 0}, "no_stack", output="X", sense="positive_unate")
    assert sorted(arc.nodes) == sorted(["X", nor])
    [up] = [element for element in arc.elements if element.rank == 3]
    assert (up.network, up.axes, up.held) == ("up", ["A", nor, "X"], {"B": 0})


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_no_internal_holds_the_select_inverter_in_a_mux2_1_data_arc(lib):
    select = MUX2_SELECT[lib]
    side = {"A1": 0, "S": 0}
    arc = model(read_cell(lib, "mux2_1"), "A0", side, "no_internal", output="X",
                sense="positive_unate", levels={select: 1})
    [element] = arc.elements
    assert element.axes == ["A0", "X"]
    assert element.held == {"A1": 0, "S": 0, select: 1}
    # the complex gate and the output inverter, not the select inverter
    assert len(element.devices) == 10
    assert all(select not in device.channel for device in element.devices)


def test_no_stack_refuses_rank_4():
    cell = case("case_nand3_chain", "forms_nand3_chain.spice")
    with pytest.raises(ElementError, match="on A, an, ann, Y needs a table of rank 4"):
        model(cell, "A", {}, "no_stack")
    whole = model(cell, "A", {}, "no_internal")
    assert [element.axes for element in whole.elements] == [["A", "Y"]]


def test_unknown_form_is_refused():
    cell = read_cell("hd", "inv_8")
    with pytest.raises(ElementError, match="unknown model form 'lumped'"):
        model(cell, "A", {}, "lumped")
    with pytest.raises(ElementError, match="unknown model form 'lumped'"):
        build.build_models("hd", "inv_8", kit.corner("hd", "tt"), root=RUNS / "refused", form="lumped")
    assert not (RUNS / "refused").exists()


def test_forms_in_study_order():
    assert FORMS == ("full", "no_stack", "no_internal")


def test_only_a_whole_cell_element_records_whole():
    cell = case("case_nand_inv", "elements_nand_inv.spice")
    plain = model(cell, "B", {"A": 1}, "no_stack", sense="positive_unate")
    whole = model(cell, "B", {"A": 1}, "no_internal", sense="positive_unate")
    assert all("whole" not in build.element_record(element) for element in plain.elements)
    assert build.element_record(whole.elements[0])["whole"] is True


# Made-up arc-states for playback

def linear(axes_count, slope):
    axis = np.array([-0.8, 0.0, 1.8, 2.6])
    grid = np.meshgrid(*([axis] * axes_count), indexing="ij")
    return Table([axis] * axes_count, slope * grid[0])


def element(name, network, axes, currents, whole=False):
    record = {"name": name, "network": network, "axes": axes, "currents": currents}
    if whole:
        record["whole"] = True
    tables = ElementTables(name, network, axes, {net: linear(len(axes), 1e-3) for net in currents},
                           {net: linear(len(axes), 10.0) for net in axes})
    return record, tables


def arc_csm(parts, nodes, pin="A", output="X", sense="positive_unate"):
    records = [record for record, _ in parts]
    tables = {record["name"]: table for record, table in parts}
    states = {"rise": {pin: 0.0, "inner": VDD, output: 0.0}, "fall": {pin: VDD, "inner": 0.0, output: VDD}}
    return ArcCsm("sky130_fd_sc_hd__case_buf", "hd", {"name": "tt", "vdd": VDD, "temp": 25}, pin, output,
                  {}, sense, nodes, records, tables, states)


def buffer_csm():
    return arc_csm([element("dn0", "dn", ["inner", "X"], ["X"]), element("up0", "up", ["inner", "X"], ["X"]),
                    element("dn1", "dn", ["A", "inner"], ["inner"]),
                    element("up1", "up", ["A", "inner"], ["inner"])], ["X", "inner"])


def names_of(csm):
    return {(record["name"], kind, net): f"m{kind}_{record['name']}_{record['axes'].index(net)}"
            for record in csm.elements for kind in ("i", "q") for net in record["axes"]}


def table_lines(lines, prefix):
    # a charge element comes as one entry of four lines
    return [line for line in "\n".join(lines).splitlines() if line.startswith(prefix)]


def test_drive_resistance_takes_a_whole_cell_element_for_either_edge():
    csm = arc_csm([element("dn0", "dn", ["A", "X"], ["X"], whole=True)], ["X"])
    # the peak of the made-up table is 1 mA/V at 2.6 V
    assert playback.drive_resistance(csm, "rise") == pytest.approx(VDD / 2.6e-3)
    assert playback.drive_resistance(csm, "fall") == pytest.approx(VDD / 2.6e-3)


# Low-pass

def test_lowpass_feeds_only_the_current_tables_of_the_stage_it_gates():
    csm = buffer_csm()
    lines, nodes, initial = playback.csm_lines(csm, names_of(csm), csm.states["rise"],
                                               {"inner": 4e-12})
    assert nodes == {"A": "in", "X": "n0", "inner": "n1"}
    assert lines[:3] == ["elp0 lp0_copy 0 n1 0 1", "rlp0 lp0_copy lp0 4.0000000000e+03",
                         "clp0 lp0 0 1.0000000000e-15"]
    assert initial["lp0"] == VDD

    # the output stage reads the filtered gate, the first stage its own output unfiltered
    assert table_lines(lines, "aidn0_1 ") == ["aidn0_1 %v(lp0) %v(n0) %id(n0 0) mi_dn0_1"]
    assert table_lines(lines, "aiup0_1 ") == ["aiup0_1 %vd(vpwr lp0) %vd(vpwr n0) %id(n0 0) mi_up0_1"]
    assert table_lines(lines, "aidn1_1 ") == ["aidn1_1 %v(in) %v(n1) %id(n1 0) mi_dn1_1"]
    assert table_lines(lines, "aqdn0_0 ") == ["aqdn0_0 %v(n1) %v(n0) %v(q_qdn0_0) mq_dn0_0"]


def test_lowpass_of_zero_is_the_identity():
    csm = buffer_csm()
    plain = playback.csm_lines(csm, names_of(csm), csm.states["rise"])
    assert playback.csm_lines(csm, names_of(csm), csm.states["rise"], {"inner": 0.0}) == plain


@pytest.mark.parametrize("tau", [-1e-12, float("nan")])
def test_lowpass_needs_a_positive_time_constant(tau):
    with pytest.raises(playback.PlaybackError, match="positive time constant"):
        playback.lowpass_lines("in", "lp0", tau)


def test_lowpass_of_a_net_that_is_no_model_node():
    csm = buffer_csm()
    with pytest.raises(playback.PlaybackError, match="no model node B"):
        playback.csm_lines(csm, names_of(csm), csm.states["rise"], {"B": 1e-12})


@pytest.mark.parametrize("edge, start, end", [("rise", 0.0, 1.0), ("fall", 1.0, 0.0)])
def test_lowpass_step_gives_its_time_constant(edge, start, end):
    folder = RUNS / f"lowpass_{edge}"
    tau = 50e-12
    deck = "\n".join(["low-pass copy of a step",
                      f"vstep in 0 pwl(0 {start} 0.1n {start} 0.101n {end})",
                      *playback.lowpass_lines("in", "lp0", tau),
                      ".tran 0.1p 0.6n",
                      ".control", "run", "wrdata step.dat v(lp0) i(vstep)", ".endc", ".end", ""])
    spice.run(deck, folder, "step")
    t, columns = spice.read_wrdata(folder / "step.dat", 2)
    filtered, drawn = columns[:, 0], columns[:, 1]

    # the filtered node moves with the step, one time constant to 1 - 1/e of it
    level = start + (end - start) * (1 - np.exp(-1))
    crossing = measure.crossing(t, filtered, level, edge, after=0.1e-9)
    assert crossing - 0.1005e-9 == pytest.approx(tau, rel=0.01)
    assert filtered[-1] == pytest.approx(end, abs=1e-3)
    # the copy draws nothing from the node it reads
    assert np.max(np.abs(drawn)) < 1e-12


# Time constant from the netlist and the kit's models

def write_models(folder, rgatemod):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "models_fet.spice"
    lines = []
    for name, polarity in (("sky130_fd_pr__nfet_01v8", "nmos"), ("sky130_fd_pr__pfet_01v8_hvt", "pmos")):
        lines += [f".subckt {name} d g s b mult=1", f".model {name}_model.1 {polarity}",
                  f"+ level = 54 rgatemod = {rgatemod[name]} epsrox = 3.9", f".ends {name}"]
    # a model outside the wrapper subcircuits, which the reader must not take
    lines += [".model stray nmos", "+ rgatemod = 2"]
    path.write_text("\n".join(lines) + "\n")
    return path


def buffer_cell():
    return read_cell("hd", "case_buf", CASES / "netlist_buf.spice")


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_kit_fets_model_no_gate_resistance(lib):
    cell = read_cell(lib, "inv_8")
    for device_model in {device.model for device in cell.devices}:
        assert lowpass.rgatemod_values(device_model) == {0.0}


def test_derived_time_constant_is_zero_without_gate_resistance(tmp_path):
    rgatemod = {"sky130_fd_pr__nfet_01v8": 0, "sky130_fd_pr__pfet_01v8_hvt": 0}
    constant = lowpass.time_constant(buffer_cell(), buffer_csm(), write_models(tmp_path, rgatemod))
    assert constant.port == "inner"
    assert constant.resistors == 0
    assert constant.resistance == 0.0
    assert constant.tau == 0.0
    # two elements gated by inner, 10 fC/V each, over the swing
    assert constant.capacitance == pytest.approx(20e-15)


def test_gate_resistance_of_the_models_is_refused(tmp_path):
    rgatemod = {"sky130_fd_pr__nfet_01v8": 0, "sky130_fd_pr__pfet_01v8_hvt": 1}
    with pytest.raises(lowpass.LowpassError, match="rgatemod"):
        lowpass.time_constant(buffer_cell(), buffer_csm(), write_models(tmp_path, rgatemod))


def test_resistor_in_the_netlist_is_refused(tmp_path):
    source = tmp_path / "buf_r.spice"
    text = (CASES / "netlist_buf.spice").read_text()
    source.write_text(text.replace("X2 X inner", "R1 inner inner_r 50\nX2 X inner_r", 1))
    plain = buffer_cell()
    cell = Cell(plain.name, plain.lib, plain.ports, plain.devices, source)
    with pytest.raises(lowpass.LowpassError, match="1 resistors in the netlist"):
        lowpass.time_constant(cell, buffer_csm())


def test_driven_port_needs_one_net():
    csm = arc_csm([element("dn0", "dn", ["A", "inner", "X"], ["X"]),
                   element("up0", "up", ["A", "X"], ["X"])], ["X", "inner"])
    with pytest.raises(lowpass.LowpassError, match="gated by A, inner, not one net"):
        lowpass.driven_port(csm)
