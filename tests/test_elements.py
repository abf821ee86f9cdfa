"""Table elements of arc-states, on kit cells and hand-written ones."""

import re
from pathlib import Path

import pytest

from hisens.elements import ElementError, arc_model, held_on, split
from hisens.logic import Arc
from hisens.netlist import RAILS, Device, NetlistError, read_cell

CASES = Path(__file__).parent / "cases"

# nand3_1 stack nodes: the one next to Y, then the one next to VGND
NAND3_STACK = {"hd": ("a_193_47#", "a_109_47#"), "hdll": ("sndA", "sndB")}

# buf_8 inverter output
BUF8_INNER = {"hd": "a_27_47#", "hdll": "Ab"}

# xor2_1 NOR output, then the output pfet stack node under the NOR-gated pfet
XOR2_NETS = {"hd": ("a_35_297#", "a_285_297#"), "hdll": ("inor", "pmid")}

# xor2_1 arc A stack nodes besides that one: output nfet stack, NOR pfet stack
XOR2_STACK = {"hd": ("a_285_47#", "a_117_297#"), "hdll": ("sndNA", "sndPA")}

# mux2_1 select inverter output, then the complex gate output
MUX2_NETS = {"hd": ("a_505_21#", "a_76_199#"), "hdll": ("Sb", "xb")}

# mux2_1 stack node behind the A1 pfet (A1 low), and behind the A1 nfet (A1 high)
MUX2_A1_NODES = {"hd": ("a_535_374#", "a_218_47#"), "hdll": ("sndPSb", "sndNA1")}

# a21oi_2 nfet stack nodes (one per A1-A2 finger), then the pfet stack node
A21OI2_STACK = {"hd": (("a_114_47#", "a_285_47#"), "a_27_297#"), "hdll": (("sndA1",), "pndA")}


def model(cell, pin, side, output="Y", sense="negative_unate", levels=None):
    return arc_model(cell, Arc(pin, output, side, sense), levels)


def case(name, file):
    return read_cell("hd", name, CASES / file)


def by_name(arc):
    return {element.name: element for element in arc.elements}


def check_axes(arc):
    """Every element's axes: the moving nets that gate it, the pin first, then its other model nodes."""
    moving = {arc.pin, arc.output, *arc.internal}
    for element in arc.elements:
        gates = {device.gate for device in element.devices}
        gating = [net for net in element.axes if net in gates & moving]
        assert set(gating) == gates & moving
        assert element.axes == gating + [node for node in element.currents if node not in gating]
        if arc.pin in gates:
            assert element.axes[0] == arc.pin
        assert all(node in arc.nodes for node in element.currents)
        assert not moving & set(element.held)
        assert element.rank <= 3


def nfet(name, drain, gate, source):
    return Device(name, drain, gate, source, "VNB", "sky130_fd_pr__nfet_01v8")


def piece_names(pieces):
    return sorted(sorted(device.name for device in piece) for piece in pieces)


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


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_buf_8_models_both_inverters(lib):
    inner = BUF8_INNER[lib]
    arc = model(read_cell(lib, "buf_8"), "A", {}, output="X", sense="positive_unate")
    assert arc.nodes == ["X", inner]
    assert arc.internal == [inner]
    assert arc.stack == []
    assert [(element.name, element.axes) for element in arc.elements] == [
        ("dn0", [inner, "X"]), ("up0", [inner, "X"]), ("dn1", ["A", inner]), ("up1", ["A", inner])]
    assert all(element.held == {} for element in arc.elements)
    check_axes(arc)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_xor2_1_arc_a_nor_gated_pfet_is_the_3d_element(lib):
    nor, pmid = XOR2_NETS[lib]
    arc = model(read_cell(lib, "xor2_1"), "A", {"B": 0}, output="X", sense="positive_unate")
    assert arc.internal == [nor]
    # the node under the B-gated nfet is cut off from X by it, B being low
    assert sorted(arc.stack) == sorted([pmid, XOR2_STACK[lib][1]])
    assert sorted(arc.nodes) == sorted(["X", nor, *arc.stack])

    # pmid lies between X and the A pfet through the NOR-gated pfet, so it is kept
    found = {tuple(element.axes): element.held for element in arc.elements
             if element.network == "up" and pmid in element.currents}
    assert found == {("A", pmid): {"B": 0}, (nor, "X", pmid): {}}
    assert [element.axes for element in arc.elements if element.rank == 3] == [[nor, "X", pmid]]
    check_axes(arc)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
@pytest.mark.parametrize("a", [0, 1])
def test_xor2_1_arc_b_pull_down_pieces_stay_apart(lib, a):
    nor, pmid = XOR2_NETS[lib]
    below, nor_stack = XOR2_STACK[lib]
    arc = model(read_cell(lib, "xor2_1"), "B", {"A": a}, output="X",
                sense="positive_unate" if a == 0 else "negative_unate")
    assert arc.internal == [nor]

    # with A low the node below the B nfet is a dead end of the output stage,
    # with A high the one beside the B pfet of the NOR stage
    if a == 0:
        assert arc.nodes == ["X", below, pmid, nor]
        assert arc.stack == [below, pmid]
    else:
        assert arc.nodes == ["X", pmid, nor, nor_stack]
        assert arc.stack == [pmid, nor_stack]

    # B-A series pair and the NOR-gated nfet both lie between X and VGND
    found = {tuple(element.axes): element.held for element in arc.elements
             if element.network == "dn" and "X" in element.currents}
    if a == 0:
        assert found == {("B", "X", below): {}, (nor, "X"): {}}
    else:
        assert found == {("B", "X"): {"A": a}, (nor, "X"): {}}
    found = {tuple(element.axes): element.held for element in arc.elements
             if element.network == "up" and pmid in element.currents}
    assert found == {("B", pmid): {"A": a}, (nor, "X", pmid): {}}
    check_axes(arc)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
@pytest.mark.parametrize("a1", [0, 1])
def test_mux2_1_arc_a0_holds_the_select_inverter_output(lib, a1):
    select, inner = MUX2_NETS[lib]
    cell = read_cell(lib, "mux2_1")
    side = {"A1": a1, "S": 0}
    with pytest.raises(ElementError, match=f"internal net {re.escape(select)} is held in arc A0"):
        model(cell, "A0", side, output="X", sense="positive_unate")

    # the A1 transistor that is on joins its stack node to the complex gate output
    node = MUX2_A1_NODES[lib][a1]
    arc = model(cell, "A0", side, output="X", sense="positive_unate", levels={select: 1})
    assert arc.nodes == ["X", inner, node]
    assert arc.internal == [inner]
    assert arc.stack == [node]
    found = sorted((element.network, tuple(element.axes), sorted(element.held.items()))
                   for element in arc.elements)

    # S gates the A0 pfet branch and the A1 nfet branch, the select inverter output the other two
    joined, parted = ("up", "dn") if a1 == 0 else ("dn", "up")
    levels = {"S": 0, select: 1}
    a0_select, a1_select = ("S", select) if a1 == 0 else (select, "S")
    assert found == sorted([
        ("dn", (inner, "X"), []), ("up", (inner, "X"), []),
        (parted, ("A0", inner), sorted({**side, select: 1}.items())),
        (joined, ("A0", inner), [(a0_select, levels[a0_select])]),
        (joined, (node,), [(a1_select, levels[a1_select])]),
        (joined, (inner, node), [("A1", a1)])])
    check_axes(arc)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_mux2_1_arc_s_models_three_stages_in_2d(lib):
    select, inner = MUX2_NETS[lib]
    side = {"A0": 1, "A1": 0}
    arc = model(read_cell(lib, "mux2_1"), "S", side, output="X")
    assert arc.internal == [inner, select]
    assert arc.nodes[:2] == ["X", inner] and arc.nodes[-1] == select
    assert all(element.rank == 2 for element in arc.elements)

    # a stack node is kept behind each data transistor that is held on; the
    # data transistors held off cut theirs off, so those stay inside an element
    assert len(arc.stack) == 2
    for node in arc.stack:
        found = [element for element in arc.elements if node in element.currents]
        assert len(found) == 2
        [data] = [element for element in found if element.axes == [inner, node]]
        [(pin, value)] = data.held.items()
        assert held_on(data.devices[0], value)
        [other] = [element for element in found if element is not data]
        assert other.axes == [select, node] and other.held == {}
    cut_off = [element for element in arc.elements if element.axes == ["S", inner]]
    assert len(cut_off) == 2
    assert all(not held_on(element.devices[-1], side[gate])
               for element in cut_off for gate in element.held)
    inverter = [element.axes for element in arc.elements if element.currents == [select]]
    assert inverter == [["S", select], ["S", select]]
    check_axes(arc)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_a21oi_2_arc_a1_merges_both_fingers(lib):
    _, pmid = A21OI2_STACK[lib]
    cell = read_cell(lib, "a21oi_2")
    arc = model(cell, "A1", {"A2": 1, "B1": 0})
    assert arc.stack == [pmid]
    assert arc.internal == []
    elements = by_name(arc)
    assert elements["dn0"].axes == ["A1", "Y"]
    assert elements["dn0"].held == {"A2": 1, "B1": 0}
    assert len(elements["dn0"].devices) == sum(device.polarity == "n" for device in cell.devices)
    assert elements["up0"].axes == ["A1", pmid]
    assert elements["up0"].held == {"A2": 1}
    assert elements["up1"].axes == ["Y", pmid]
    assert elements["up1"].held == {"B1": 0}
    check_axes(arc)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_a21oi_2_arc_a2_keeps_a_stack_node_per_finger(lib):
    nmids, pmid = A21OI2_STACK[lib]
    arc = model(read_cell(lib, "a21oi_2"), "A2", {"A1": 1, "B1": 0})
    assert arc.stack == [*nmids, pmid]
    found = sorted((element.network, tuple(element.axes), tuple(element.held.items()))
                   for element in arc.elements)
    expected = [("dn", ("Y",), (("B1", 0),)), ("up", ("A2", pmid), (("A1", 1),)),
                ("up", ("Y", pmid), (("B1", 0),))]
    for node in nmids:
        expected += [("dn", ("A2", node), ()), ("dn", ("Y", node), (("A1", 1),))]
    assert found == sorted(expected)
    check_axes(arc)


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


@pytest.mark.parametrize("side", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}])
def test_a21oi_b1_keeps_no_node_and_holds_both_a_inputs(side):
    arc = model(case("case_a21oi", "elements_a21oi.spice"), "B1", side)
    assert arc.stack == []
    assert [element.axes for element in arc.elements] == [["B1", "Y"], ["B1", "Y"]]
    for element in arc.elements:
        assert element.held == side
    assert arc.key == "B1" + "".join(f"_{pin}{value}" for pin, value in side.items())


def test_a21oi_b1_keeps_the_node_behind_a_conducting_a1():
    # with A1 on and A2 off, nmid hangs on Y and follows it through a channel
    arc = model(case("case_a21oi", "elements_a21oi.spice"), "B1", {"A1": 1, "A2": 0})
    assert arc.stack == ["nmid"]
    found = {element.name: (element.axes, element.held) for element in arc.elements}
    assert found == {"dn0": (["Y", "nmid"], {"A1": 1}), "dn1": (["nmid"], {"A2": 0}),
                     "dn2": (["B1", "Y"], {}), "up0": (["B1", "Y"], {"A1": 1, "A2": 0})}
    check_axes(arc)


# Stages reached through an internal net

def test_pin_that_reaches_the_output_through_an_inverter():
    arc = model(case("case_nand_inv", "elements_nand_inv.spice"), "B", {"A": 1}, sense="positive_unate")
    assert arc.nodes == ["Y", "mid", "bn"]
    assert arc.internal == ["bn"]
    assert arc.stack == ["mid"]
    found = {element.name: (element.axes, element.held) for element in arc.elements}
    assert found == {"dn0": (["Y", "mid"], {"A": 1}), "dn1": (["bn", "mid"], {}),
                     "up0": (["bn", "Y"], {"A": 1}), "dn2": (["B", "bn"], {}), "up1": (["B", "bn"], {})}
    check_axes(arc)


def test_internal_net_held_at_its_level():
    arc = model(case("case_nand_inv", "elements_nand_inv.spice"), "A", {"B": 0}, levels={"bn": 1})
    assert arc.nodes == ["Y"]
    assert arc.internal == []
    assert [element.held for element in arc.elements] == [{"bn": 1}, {"bn": 1}]
    check_axes(arc)


def test_dead_end_behind_a_held_off_transistor_is_kept():
    # with bn held low, mid hangs on Y through the A nfet alone
    arc = model(case("case_nand_inv", "elements_nand_inv.spice"), "A", {"B": 1}, levels={"bn": 0})
    assert arc.nodes == ["Y", "mid"]
    assert arc.stack == ["mid"]
    found = {element.name: (element.axes, element.held) for element in arc.elements}
    assert found == {"dn0": (["A", "Y", "mid"], {}), "dn1": (["mid"], {"bn": 0}),
                     "up0": (["A", "Y"], {"bn": 0})}
    check_axes(arc)


# Split of a network

@pytest.mark.parametrize("order", [1, -1])
def test_split_merges_nested_moving_gate_sets(order):
    # {A, n} contains {n}, and {A} contains the empty set of a piece gated by a side input
    devices = [nfet("X0", "Y", "A", "m"), nfet("X1", "m", "n", "VGND"), nfet("X2", "Y", "n", "VGND")]
    assert piece_names(split(devices[::order], {"Y", *RAILS}, ["A", "n"])) == [["X0", "X1", "X2"]]
    devices = [nfet("X0", "Y", "A", "VGND"), nfet("X1", "Y", "B", "VGND")]
    assert piece_names(split(devices[::order], {"Y", *RAILS}, ["A", "n"])) == [["X0", "X1"]]


@pytest.mark.parametrize("order", [1, -1])
def test_split_keeps_disjoint_moving_gate_sets_apart(order):
    devices = [nfet("X0", "Y", "A", "m"), nfet("X1", "m", "B", "VGND"), nfet("X2", "Y", "n", "VGND")]
    assert piece_names(split(devices[::order], {"Y", *RAILS}, ["A", "n"])) == [["X0", "X1"], ["X2"]]


def test_split_without_moving_nets_merges_every_parallel_piece():
    devices = [nfet("X0", "Y", "A", "VGND"), nfet("X1", "Y", "n", "VGND"), nfet("X2", "Y", "B", "m"),
               nfet("X3", "m", "C", "VGND")]
    assert piece_names(split(devices, {"Y", *RAILS})) == [["X0", "X1", "X2", "X3"]]


@pytest.mark.parametrize("reverse", [False, True])
def test_split_merges_nested_pieces_in_any_order(reverse):
    # X0 (A) and X1 (n) stay apart until the A-n stack joins X0 and takes in X1
    devices = [nfet("X0", "Y", "A", "VGND"), nfet("X1", "Y", "n", "VGND"), nfet("X2", "Y", "A", "m"),
               nfet("X3", "m", "n", "VGND")]
    if reverse:
        devices.reverse()
    found = piece_names(split(devices, {"Y", *RAILS}, ["A", "n"]))
    assert [sorted(piece) for piece in found] == [["X0", "X1", "X2", "X3"]]


# Refused cells and arcs

def test_held_internal_net_without_a_level():
    cell = case("case_nand_inv", "elements_nand_inv.spice")
    with pytest.raises(ElementError, match="internal net bn is held in arc A"):
        model(cell, "A", {"B": 0})
    with pytest.raises(ElementError, match="internal net bn is held in arc A"):
        model(cell, "A", {"B": 0}, levels={"mid": 0})


def test_pin_that_misses_the_output_stage():
    cell = case("case_two_inv", "elements_two_inv.spice")
    with pytest.raises(ElementError, match="B does not reach the stage of Y"):
        model(cell, "B", {"A": 0})


def test_element_above_rank_3():
    cell = case("case_bridge", "elements_bridge.spice")
    with pytest.raises(ElementError, match="on A, Y, k1, k2 needs a table of rank 4"):
        model(cell, "A", {"B": 1})


def test_held_off_transistors_end_the_path_to_a_stack_node():
    # with B low its nfets cut k1 and k2 off from Y, so neither is kept
    arc = model(case("case_bridge", "elements_bridge.spice"), "A", {"B": 0})
    assert arc.nodes == ["Y"]
    assert [element.axes for element in arc.elements] == [["A", "Y"], ["A", "Y"]]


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


@pytest.mark.parametrize("b, c, kept", [(1, 0, ["p", "r"]), (0, 1, ["q"]), (1, 1, ["p", "q"])])
def test_a_held_off_branch_keeps_no_stack_node(b, c, kept):
    # the node under a held-off nfet is cut off from Y and would float; the
    # pfet node r hangs on Y through C's pfet when C is low
    cell = case("case_split_low", "elements_split_low.spice")
    arc = model(cell, "A", {"B": b, "C": c})
    assert sorted(arc.stack) == kept
    check_axes(arc)
