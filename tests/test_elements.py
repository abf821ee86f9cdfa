"""Table elements of arc-states, on kit cells and hand-written ones."""

from pathlib import Path

import pytest

from hisens.elements import ElementError, arc_model
from hisens.logic import Arc
from hisens.netlist import NetlistError, read_cell

CASES = Path(__file__).parent / "cases"

# nand3_1 stack nodes: the one next to Y, then the one next to VGND
NAND3_STACK = {"hd": ("a_193_47#", "a_109_47#"), "hdll": ("sndA", "sndB")}


def model(cell, pin, side, output="Y", sense="negative_unate"):
    return arc_model(cell, Arc(pin, output, side, sense))


def case(name, file):
    return read_cell("hd", name, CASES / file)


def by_name(arc):
    return {element.name: element for element in arc.elements}


def check_axes(arc):
    """Every element starts with the pin when the pin gates it, then its model nodes."""
    for element in arc.elements:
        gates = {device.gate for device in element.devices}
        if arc.pin in gates:
            assert element.axes[0] == arc.pin
            assert element.axes[1:] == element.currents
        else:
            assert arc.pin not in element.axes
            assert element.axes == element.currents
        assert all(node in arc.nodes for node in element.currents)
        assert arc.pin not in element.held


# Kit cells

@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_inv_8_parallel_devices_merge(lib):
    arc = model(read_cell(lib, "inv_8"), "A", {})
    assert arc.nodes == ["Y"]
    assert arc.stack == []
    assert [(element.name, element.network) for element in arc.elements] == [("dn0", "dn"), ("up0", "up")]
    for element in arc.elements:
        assert element.axes == ["A", "Y"]
        assert element.rank == 2
        assert element.held == {}
    if lib == "hd":
        assert [len(element.devices) for element in arc.elements] == [8, 8]
    else:
        # hdll draws each network as one device with m=8
        assert [element.devices[0].params["m"] for element in arc.elements] == ["8", "8"]


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_nand3_1_stack_nodes(lib):
    cell = read_cell(lib, "nand3_1")
    near, far = NAND3_STACK[lib]
    kept = {"A": [], "B": [near], "C": [near, far]}
    for pin, stack in kept.items():
        side = {other: 1 for other in "ABC" if other != pin}
        arc = model(cell, pin, side)
        assert sorted(arc.stack) == sorted(stack), pin
        assert arc.nodes == ["Y", *arc.stack]
        check_axes(arc)

        # the side inputs are held high wherever they gate an element
        held = {}
        for element in arc.elements:
            held.update(element.held)
        assert held == side


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_nand3_1_arc_c_elements(lib):
    near, far = NAND3_STACK[lib]
    side = {"A": 1, "B": 1}
    arc = model(read_cell(lib, "nand3_1"), "C", side)
    found = {(element.network, frozenset(element.axes)): element.held for element in arc.elements}
    assert found == {("dn", frozenset(["Y", near])): {"A": 1},
                     ("dn", frozenset([near, far])): {"B": 1},
                     ("dn", frozenset(["C", far])): {},
                     ("up", frozenset(["C", "Y"])): side}


def test_nand3_1_arc_b_switching_piece_reaches_the_rail():
    near, far = NAND3_STACK["hd"]
    arc = model(read_cell("hd", "nand3_1"), "B", {"A": 1, "C": 1})
    [switching] = [element for element in arc.elements
                   if element.network == "dn" and "B" in element.axes]
    assert switching.axes == ["B", near]
    assert far in switching.nets
    assert switching.held == {"C": 1}


# Hand-written cells

def test_nand2_fingers_merge_on_both_sides_of_the_stack_node():
    cell = case("case_nand2", "elements_nand2.spice")

    arc = model(cell, "A", {"B": 1})
    assert arc.stack == []
    dn, up = arc.elements
    assert [device.name for device in dn.devices] == ["X2", "X3", "X4", "X5"]
    assert dn.held == up.held == {"B": 1}

    arc = model(cell, "B", {"A": 1})
    assert arc.stack == ["mid"]
    elements = by_name(arc)
    assert [device.name for device in elements["dn0"].devices] == ["X2", "X3"]
    assert elements["dn0"].axes == ["Y", "mid"]
    assert elements["dn0"].held == {"A": 1}
    assert [device.name for device in elements["dn1"].devices] == ["X4", "X5"]
    assert elements["dn1"].axes == ["B", "mid"]
    assert elements["dn1"].held == {}
    check_axes(arc)


def test_nor2_keeps_the_pfet_stack_node_for_the_rail_side_pin():
    cell = case("case_nor2", "elements_nor2.spice")

    arc = model(cell, "A", {"B": 0})
    assert arc.stack == ["pmid"]
    elements = by_name(arc)
    assert elements["up0"].axes == ["A", "pmid"]
    assert elements["up1"].axes == ["Y", "pmid"]
    assert elements["up1"].held == {"B": 0}
    assert elements["dn0"].held == {"B": 0}
    check_axes(arc)

    arc = model(cell, "B", {"A": 0})
    assert arc.stack == []
    check_axes(arc)


def test_a21oi_series_pair_beside_a_single_device():
    cell = case("case_a21oi", "elements_a21oi.spice")

    # A1 sits next to Y, so the nfet pair and B1 form one piece between Y and VGND
    arc = model(cell, "A1", {"A2": 1, "B1": 0})
    assert arc.stack == ["pmid"]
    elements = by_name(arc)
    assert [device.name for device in elements["dn0"].devices] == ["X3", "X4", "X5"]
    assert elements["dn0"].held == {"A2": 1, "B1": 0}
    assert [device.name for device in elements["up0"].devices] == ["X0", "X1"]
    check_axes(arc)

    # A2 sits at VGND, so nmid is kept and B1 stands alone on Y
    arc = model(cell, "A2", {"A1": 1, "B1": 0})
    assert arc.stack == ["nmid", "pmid"]
    elements = by_name(arc)
    assert elements["dn0"].axes == ["Y", "nmid"]
    assert elements["dn1"].axes == ["A2", "nmid"]
    assert elements["dn2"].axes == ["Y"]
    assert elements["dn2"].held == {"B1": 0}
    check_axes(arc)


@pytest.mark.parametrize("side", [{"A1": 0, "A2": 0}, {"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}])
def test_a21oi_b1_keeps_no_node_and_holds_both_a_inputs(side):
    arc = model(case("case_a21oi", "elements_a21oi.spice"), "B1", side)
    assert arc.stack == []
    assert [element.axes for element in arc.elements] == [["B1", "Y"], ["B1", "Y"]]
    for element in arc.elements:
        assert element.held == side
    assert arc.key == "B1" + "".join(f"_{pin}{value}" for pin, value in side.items())


# Refused cells and arcs

def test_stage_driven_by_internal_net():
    cell = case("case_nand_inv", "elements_nand_inv.spice")
    with pytest.raises(ElementError, match="internal net bn"):
        model(cell, "A", {"B": 0})


def test_pin_that_misses_the_output_stage():
    cell = case("case_nand_inv", "elements_nand_inv.spice")
    with pytest.raises(ElementError, match="B does not reach"):
        model(cell, "B", {"A": 1}, sense="positive_unate")


def test_kit_buffer_input_misses_the_output_stage():
    with pytest.raises(ElementError, match="A does not reach"):
        model(read_cell("hd", "buf_8"), "A", {}, output="X", sense="positive_unate")


def test_side_input_left_out():
    cell = read_cell("hd", "nand3_1")
    with pytest.raises(ElementError, match="neither the pin nor a side input"):
        model(cell, "A", {"B": 1})


def test_unknown_output():
    with pytest.raises(ElementError, match="no stage drives Z"):
        model(read_cell("hd", "nand3_1"), "A", {"B": 1, "C": 1}, output="Z")


def test_missing_cell():
    with pytest.raises(NetlistError):
        case("case_nor3", "elements_nor2.spice")
