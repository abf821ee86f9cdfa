"""Loads beyond a plain capacitor: checks, deck devices, next-cell copies and stop times."""

import math
import re

import numpy as np
import pytest

from hisens import playback
from hisens.characterise import ElementTables, Table
from hisens.model import ArcCsm
from hisens.playback import Load, PlaybackError, Structure

VDD = 1.8
NAND2 = "sky130_fd_sc_hd__nand2_1"
AXIS = np.array([-0.6, 0.0, 0.9, 2.4])
SUBCKT = f".subckt {NAND2} A B VGND VNB VPB VPWR Y\n* transistors\n.ends\n"


# Made-up arc-states

def current_table(peak):
    values = np.full((4, 4), 0.1 * peak)
    values[3, 1] = -peak
    return Table([AXIS, AXIS], values)


def charge_table(slope, position):
    """Charge (fC) of `slope` times the table coordinate on axis `position`."""
    return Table([AXIS, AXIS], slope * np.meshgrid(AXIS, AXIS, indexing="ij")[position])


def arc_state(pin="A", side=None, cell=NAND2):
    """A two-node arc-state; its input takes 2 fC/V through dn0 and 3 fC/V through up0.

    Every element holds a charge table on each of its axes, as a built model does.
    """
    shapes = [("dn0", "dn", [pin, "Y"], ["Y"], 1e-3, (2.0, 1.0)),
              ("up0", "up", [pin, "Y"], ["Y"], 2e-3, (-3.0, -1.0)),
              ("dn1", "dn", ["s1", "Y"], ["s1"], 4e-3, (0.5, 0.5))]
    elements, tables = [], {}
    for name, network, axes, currents, peak, slopes in shapes:
        elements.append({"name": name, "network": network, "axes": axes, "currents": currents})
        tables[name] = ElementTables(name, network, axes,
                                     {net: current_table(peak) for net in currents},
                                     {net: charge_table(slope, k)
                                      for k, (net, slope) in enumerate(zip(axes, slopes))})
    states = {"rise": {pin: 0.0, "Y": VDD, "s1": 0.7}, "fall": {pin: VDD, "Y": 0.0, "s1": 0.1}}
    side = {"B": 1} if side is None else side
    return ArcCsm(cell, "hd", {"name": "tt", "vdd": VDD, "temp": 25}, pin, "Y", side,
                  "negative_unate", ["Y", "s1"], elements, tables, states, {"inputs": ["A", "B"]})


DRIVER = arc_state()
RECEIVER = arc_state("B", {"A": 1})
# the receiver's input charge from its 'rise' to its 'fall' state: 2 * 1.8 + 3 * 1.8 fC
INPUT_CHARGE = 9.0

# Load checks

@pytest.mark.parametrize("fields", [
    {"kind": "wire"},
    {"kind": "cap", "near": -1e-6},
    {"kind": "cap", "near": math.nan},
    {"kind": "cap", "near": math.inf},
    {"kind": "rc_pi", "near": 0.001, "resistance": -100.0, "far": 0.001},
    {"kind": "rc_pi", "near": 0.001, "resistance": 100.0, "far": math.nan},
    {"kind": "rc_pi", "near": 0.001, "resistance": 0.0, "far": 0.001},
    {"kind": "next_cell", "receiver_load": 0.001},
    {"kind": "next_cell", "receiver": RECEIVER, "receiver_load": -0.001},
    {"kind": "cap", "near": 0.001, "receiver": RECEIVER},
    {"kind": "netlist"},
    {"kind": "netlist", "lines": ("c1 mid 0 1f", "r1 mid far 100")},
    {"kind": "netlist", "lines": ("c1 out 0 1f", "v1 out 0 1.8")},
    {"kind": "netlist", "lines": ("c1 out 0 1f", ".include wire.sp")},
    {"kind": "netlist", "lines": ("r1 out",)},
    {"kind": "cap", "near": 0.001, "lines": ("c1 out 0 1f",)},
])
def test_bad_loads_raise(fields):
    with pytest.raises(PlaybackError):
        Load(**fields)


@pytest.mark.parametrize("fields", [
    {"kind": "cap"},
    {"kind": "rc_pi", "resistance": 1e-9},
    {"kind": "next_cell", "receiver": RECEIVER},
    {"kind": "netlist", "lines": ("c1 out 0 1f",)},
    {"kind": "netlist", "lines": ("* wire", "", "r1 out far 100", "c1 far 0 1f")},
])
def test_just_valid_loads_pass(fields):
    assert Load(**fields).kind == fields["kind"]


def test_netlist_that_names_out_only_in_a_comment_raises():
    with pytest.raises(PlaybackError, match="never names node out"):
        Load("netlist", lines=("* r1 out mid 1k", "c1 mid 0 1f"))


@pytest.mark.parametrize("lines", [("C1 OUT 0 2f",), (".param cw=2f", "c1 out 0", "+ {cw}")])
def test_netlist_that_the_user_reader_passes_is_a_load(lines):
    assert Load("netlist", lines=lines).lines == lines


# Capacitance for settle times

@pytest.mark.parametrize("load, expected", [
    (Load("cap", near=0.004), 0.004),
    (Load("rc_pi", near=0.001, resistance=500.0, far=0.003), 0.004),
    (Load("next_cell", near=0.002, receiver=RECEIVER, receiver_load=0.05),
     0.002 + INPUT_CHARGE / VDD * 1e-3),
    (Load("netlist", lines=("c1 out 0 1f", "r1 out far 100", "C2 far 0 2.5f")), 0.0035),
])
def test_capacitance(load, expected):
    assert load.capacitance() == pytest.approx(expected, rel=1e-9)


def test_receiver_input_charge_by_hand():
    assert playback.state_charge(RECEIVER, "B") == pytest.approx(INPUT_CHARGE)


# Deck structure

def test_structure_takes_a_pi_only_with_an_rc_pi():
    assert not playback.structure_of([Load("cap", near=0.001)]).pi
    assert playback.structure_of([Load("cap"), Load("rc_pi", resistance=100.0)]).pi


def test_structure_keeps_the_receiver():
    other = arc_state("B", {"A": 0})
    structure = playback.structure_of([Load("cap"), Load("next_cell", receiver=RECEIVER),
                                       Load("next_cell", receiver=other)])
    assert structure.receiver is RECEIVER
    assert structure.receiver_key == (NAND2, "B")
    assert playback.structure_of([Load("cap")]).receiver is None


def test_structure_refuses_two_netlists():
    with pytest.raises(PlaybackError, match="one load netlist"):
        playback.structure_of([Load("netlist", lines=("c1 out 0 1f",)),
                               Load("netlist", lines=("c1 out 0 2f",))])


def test_structure_refuses_receivers_on_two_pins():
    with pytest.raises(PlaybackError, match="one next-cell input"):
        playback.structure_of([Load("next_cell", receiver=RECEIVER),
                               Load("next_cell", receiver=arc_state("A"))])


# Alters

PI = Structure(pi=True)
NEXT = Structure(receiver=RECEIVER, receiver_key=(NAND2, "B"))
BOTH = Structure(pi=True, receiver=RECEIVER, receiver_key=(NAND2, "B"))
NETLIST = Structure(lines=("c1 out 0 1f",))


@pytest.mark.parametrize("load, structure, transistor, expected", [
    (Load("cap", near=0.002), Structure(), False, [("cl", 2e-15)]),
    (Load("cap", near=0.002), PI, False, [("cl", 2e-15), ("rpi", 1.0), ("cfar", 0.0)]),
    (Load("rc_pi", near=0.001, resistance=750.0, far=0.003), PI, False,
     [("cl", 1e-15), ("rpi", 750.0), ("cfar", 3e-15)]),
    (Load("next_cell", near=0.001, receiver=RECEIVER, receiver_load=0.02), NEXT, False,
     [("cl", 1e-15), ("crl", 2e-14)]),
    (Load("netlist", lines=("c1 out 0 1f",)), NETLIST, False, [("cl", 0.0)]),
    (Load("next_cell", near=0.001, receiver=RECEIVER, receiver_load=0.02), BOTH, True,
     [("cl", 1e-15), ("rpi", 1.0), ("cfar", 0.0), ("rrx", 1e-3), ("crl", 2e-14)]),
    (Load("rc_pi", near=0.001, resistance=750.0, far=0.003), BOTH, True,
     [("cl", 1e-15), ("rpi", 750.0), ("cfar", 3e-15), ("rrx", 1e12), ("crl", 0.0)]),
    (Load("cap", near=0.002), NEXT, True, [("cl", 2e-15), ("rrx", 1e12), ("crl", 0.0)]),
])
def test_load_alters(load, structure, transistor, expected):
    found = playback.load_alters(load, structure, transistor)
    assert [device for device, _ in found] == [device for device, _ in expected]
    assert [value for _, value in found] == pytest.approx([value for _, value in expected], rel=1e-12)


# Load netlist nodes

def test_load_nodes_of_an_rcl_body():
    lines = ["* a wire and a via", "", "r1 out mid 100", "C1 mid far 1f", "l1 far 0 1n",
             "c2 out 0 2f", "r2 0 mid 1k"]
    assert playback.load_nodes(lines) == ["mid", "far"]


@pytest.mark.parametrize("line", ["v1 out 0 1.8", "e1 mid 0 out 0 1", "xwire out 0 wire",
                                  "k1 l1 l2 0.5", "d1 out 0 dmod"])
def test_load_nodes_refuse_other_elements(line):
    with pytest.raises(PlaybackError, match="resistors, capacitors and inductors"):
        playback.load_nodes(["c1 out 0 1f", line])


@pytest.mark.parametrize("line", [".include wire.sp", ".lib models.lib tt", ".control", ".end"])
def test_load_nodes_refuse_dot_lines_that_leave_the_body(line):
    with pytest.raises(PlaybackError, match=".param and .model lines only"):
        playback.load_nodes(["c1 out 0 1f", line])


def test_load_nodes_join_continuations_and_skip_param_lines():
    lines = [".param cw=2f", "+ rw=1k", "c1 out 0", "+ {cw}", "R2 OUT Far {rw}", "c3 far 0 1f"]
    assert playback.load_nodes(lines) == ["far"]
    assert playback.netlist_capacitance(lines) == pytest.approx(0.001)


# Table names

NAME = re.compile(r"[A-Za-z0-9_]+")


def named(csm, values=None):
    table = csm.tables["dn0"].currents["Y"]
    return playback.table_name(csm, "dn0", "i", 1, table.axes,
                               table.values if values is None else values)


def test_table_names_of_two_libraries_differ():
    hd = named(arc_state(cell="sky130_fd_sc_hd__nand2_1"))
    hdll = named(arc_state(cell="sky130_fd_sc_hdll__nand2_1"))
    assert hd != hdll
    assert NAME.fullmatch(hd) and NAME.fullmatch(hdll)


def test_table_names_follow_the_values():
    csm = arc_state()
    values = csm.tables["dn0"].currents["Y"].values
    assert named(csm) == named(arc_state())
    assert named(csm, values * 1.001) != named(csm)
    assert NAME.fullmatch(named(csm))


def test_table_names_follow_the_shape():
    """The same six numbers as a 3 by 2 and as a 2 by 3 table (R6-4 in the design review table)."""
    csm = arc_state()
    numbers = np.arange(6.0)
    tall = playback.table_name(csm, "dn0", "i", 1, [numbers[:3], numbers[3:5]], numbers[5:])
    wide = playback.table_name(csm, "dn0", "i", 1, [numbers[:2], numbers[2:5]], numbers[5:])
    assert tall != wide


# CSM copies

def models(csm, tmp_path):
    return playback.write_models(csm, tmp_path / "tables")[1]


def copy_lines(csm, names, state, **options):
    """csm_lines with each element's block split into its netlist lines."""
    lines, nodes, initial = playback.csm_lines(csm, names, state, **options)
    return "\n".join(lines).splitlines(), nodes, initial


def test_receiving_copy_carries_its_prefix_and_input_charge(tmp_path):
    state = RECEIVER.states["fall"]
    lines, nodes, initial = copy_lines(RECEIVER, models(RECEIVER, tmp_path), state,
                                       prefix="r", input_node="rx", input_charge=True)
    assert nodes == {"B": "rx", "Y": "rn0", "s1": "rn1"}
    assert initial["rx"] == VDD
    assert (initial["rn0"], initial["rn1"]) == (0.0, 0.1)
    assert all(line.split()[0][1:].startswith(("ir", "qr")) for line in lines)
    charged = [line for line in lines if line.startswith("f") and line.split()[1] == "rx"]
    assert len(charged) == 2
    assert not any(re.search(r"\bn\d", line) for line in lines)


def test_driven_copy_leaves_out_its_input_charge(tmp_path):
    lines, nodes, initial = copy_lines(DRIVER, models(DRIVER, tmp_path), DRIVER.states["rise"])
    assert nodes == {"A": "in", "Y": "n0", "s1": "n1"}
    assert "in" not in initial
    assert not any(line.startswith("f") and line.split()[1] == "in" for line in lines)


def initial_levels(deck):
    [line] = [line for line in deck.splitlines() if line.startswith(".ic ")]
    pairs = (item.split("=") for item in line.split()[1:])
    return {node[2:-1]: float(value) for node, value in pairs}


def test_csm_deck_with_a_next_cell_an_rc_pi_and_a_netlist(tmp_path):
    structure = Structure(pi=True, receiver=RECEIVER, receiver_key=(NAND2, "B"),
                          lines=("r1 out mid 100", "c1 mid 0 1f"))
    wave = [(0.02, 0.0), (0.12, VDD)]
    deck, nodes = playback.csm_deck(DRIVER, "rise", wave, tmp_path / "tables", [], None, structure)
    levels = initial_levels(deck)

    # a rising input makes the driver's output, and so the receiver's input, fall
    state = playback.receiver_state(RECEIVER, "fall")
    assert state is RECEIVER.states["fall"]
    assert levels["rx"] == state["B"]
    assert all(levels[f"rn{k}"] == state[node] for k, node in enumerate(RECEIVER.nodes))
    assert levels["n0"] == VDD
    assert levels["far"] == levels["xload.mid"] == VDD

    circuit = deck.splitlines()
    assert "vrx n0 rx 0" in circuit
    assert "crl rn0 0 0" in circuit
    assert {"rpi n0 far 1", "cfar far 0 0", "xload n0 hisens_load"} <= set(circuit)


def test_csm_deck_shares_model_cards_with_its_receiver(tmp_path):
    structure = Structure(receiver=DRIVER, receiver_key=(NAND2, "A"))
    deck, _ = playback.csm_deck(DRIVER, "fall", [(0.02, VDD), (0.12, 0.0)], tmp_path / "tables", [],
                                None, structure)
    cards = [line for line in deck.splitlines() if line.startswith(".model")]
    # three current tables and six charge tables, each once
    assert len(cards) == len(set(cards)) == 3 + 6


# Transistor deck

def test_reference_deck_with_a_next_cell():
    structure = Structure(receiver=RECEIVER, receiver_key=(NAND2, "B"))
    deck = playback.reference_deck(NAND2, ["A", "B"], "Y", SUBCKT, "* models", VDD, [], structure)
    circuit = deck.splitlines()

    assert f"xdut in_A in_B 0 0 vpwr vpwr out {NAND2}" in circuit
    assert f"xrecv rs_A rx 0 0 vpwr vpwr rout {NAND2}" in circuit
    assert "vrs_A rs_A 0 pwl(0 0 1e-9 0)" in circuit
    assert not any(line.startswith("vrs_B") for line in circuit)
    assert "crl rout 0 0" in circuit
    [rrx] = [line.split() for line in circuit if line.startswith("rrx ")]
    assert rrx[1:3] == ["out", "rx"] and float(rrx[3]) == playback.OPEN_OHMS


# Cases of a given edge and load

WAVE = [(0.02, 0.0), (0.07, 0.9), (0.12, VDD)]


def test_stop_grows_with_the_rc_pi():
    plain = playback.wave_case(DRIVER, "rise", WAVE, Load("cap", near=0.004), 0.1)
    stops = [playback.wave_case(DRIVER, "rise", WAVE,
                                Load("rc_pi", near=0.001, resistance=resistance, far=0.003), 0.1).stop
             for resistance in (100.0, 5000.0)]
    assert stops[0] - plain.stop == pytest.approx(playback.SETTLE * 100.0 * 0.003e-3)
    assert stops[1] - stops[0] == pytest.approx(playback.SETTLE * 4900.0 * 0.003e-3)


def test_wave_case_keeps_its_edge_and_load():
    load = Load("next_cell", near=0.001, receiver=RECEIVER)
    case = playback.wave_case(DRIVER, "rise", WAVE, load, 0.1)
    assert case.wave == WAVE and case.driven is load
    assert case.point == playback.Point(0.1, load.capacitance())


@pytest.mark.parametrize("wave", [
    [(0.02, 0.0)],
    [(0.02, 0.0), (0.02, VDD)],
    [(0.02, 0.0), (0.1, 0.9), (0.08, VDD)],
    [(-0.01, 0.0), (0.1, VDD)],
])
def test_wave_case_refuses_a_bad_edge(wave):
    with pytest.raises(PlaybackError):
        playback.wave_case(DRIVER, "rise", wave, Load("cap", near=0.001), 0.1)

