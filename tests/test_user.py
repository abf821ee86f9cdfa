"""A user's input edge, load and side states, checked before playback, and one end-to-end run."""

import re
from types import SimpleNamespace

import pytest

from hisens import cli, kit, model, user
from hisens.user import UserError

CASES = kit.ROOT / "tests" / "cases"
VDD = 1.8


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def arc_state(pin, side, sense="negative_unate", inputs=("A", "B", "C")):
    return model.ArcCsm("sky130_fd_sc_hd__test", "hd", {"vdd": VDD}, pin, "Y", dict(side), sense,
                        [], [], {}, {}, {"inputs": list(inputs)})


# Input edge

def test_edge_file_reads_as_corners_in_ns():
    wave = user.read_pwl(CASES / "user_edge.pwl", VDD, "rise")

    assert wave[0] == (0.0, 0.0)
    assert wave[-1] == pytest.approx((0.16, VDD))
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(wave, wave[1:]))


def test_comments_blank_lines_and_commas_are_read(tmp_path):
    path = write(tmp_path, "edge.pwl", "# rise\n\n* 100 ps\n0, 1.8\n1e-10, 0\n")

    assert user.read_pwl(path, VDD, "fall") == [(0.0, 1.8), (pytest.approx(0.1), 0.0)]


@pytest.mark.parametrize("text, words", [
    ("0 0\n2e-10 1.8\n1e-10 1.8\n", ["line 3", "does not follow"]),
    ("0 0\n1e-10 0\n1e-10 1.8\n", ["line 3", "does not follow"]),
    ("0 0\n1e-10 high\n", ["line 2", "'1e-10 high'"]),
    ("0 0 0\n1e-10 1.8\n", ["line 1", "expected a time"]),
    ("0 0\n1n 1.8\n", ["line 2"]),
    ("0 0\n1e-10 nan\n", ["line 2"]),
    ("-1e-10 0\n1e-10 1.8\n", ["line 1", "before the run"]),
    ("", ["holds no point"]),
    ("* only a comment\n\n", ["holds no point"]),
    ("0 0\n", ["one point"]),
])
def test_bad_edge_files_name_the_line(tmp_path, text, words):
    path = write(tmp_path, "edge.pwl", text)

    with pytest.raises(UserError) as found:
        user.read_pwl(path, VDD, "rise")
    for word in words:
        assert word in str(found.value)


def test_missing_edge_file_is_named(tmp_path):
    with pytest.raises(UserError, match="cannot read the wave .*none.pwl"):
        user.read_pwl(tmp_path / "none.pwl", VDD, "rise")


# Swing: 9.9% of VDD short of a rail is taken, 10.1% is refused.
INSIDE, OUTSIDE = 0.099 * VDD, 0.101 * VDD


@pytest.mark.parametrize("edge, low, high", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_swing_just_inside_each_limit_is_taken(tmp_path, edge, low, high):
    toward = 1 if edge == "rise" else -1
    starts = write(tmp_path, "starts.pwl", f"0 {low + toward * INSIDE}\n1e-10 {high}\n")
    ends = write(tmp_path, "ends.pwl", f"0 {low}\n1e-10 {high - toward * INSIDE}\n")

    assert len(user.read_pwl(starts, VDD, edge)) == 2
    assert len(user.read_pwl(ends, VDD, edge)) == 2


@pytest.mark.parametrize("edge, low, high", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
@pytest.mark.parametrize("where", ["start", "end"])
def test_swing_just_past_each_limit_is_refused(tmp_path, edge, low, high, where):
    toward = 1 if edge == "rise" else -1
    if where == "start":
        text = f"0 {low + toward * OUTSIDE}\n1e-10 {high}\n"
    else:
        text = f"0 {low}\n1e-10 {high - toward * OUTSIDE}\n"
    rail = {"rise": {"start": "low", "end": "high"}, "fall": {"start": "high", "end": "low"}}

    with pytest.raises(UserError) as found:
        user.read_pwl(write(tmp_path, "edge.pwl", text), VDD, edge)
    assert f"an input {edge} must {where} within 0.18 V" in str(found.value)
    assert f"of the {rail[edge][where]} rail" in str(found.value)


def test_edge_in_the_other_direction_is_refused():
    with pytest.raises(UserError, match="an input fall must start .* of the high rail"):
        user.read_pwl(CASES / "user_edge.pwl", VDD, "fall")


def test_overshoot_past_a_rail_is_refused(tmp_path):
    path = write(tmp_path, "edge.pwl", f"0 0\n1e-10 {VDD + OUTSIDE}\n")

    with pytest.raises(UserError, match="must end within .* high rail"):
        user.read_pwl(path, VDD, "rise")


# Load

def test_rc_load_reads_as_its_body_lines():
    assert user.read_load(CASES / "user_rc_load.sp") == ["c1 out 0 2f", "r1 out far 500",
                                                          "c2 far 0 3f"]


def test_load_may_hold_param_and_continuation_lines(tmp_path):
    path = write(tmp_path, "load.sp", ".param cw=2f\nc1 OUT 0\n+ {cw}\n")

    assert user.read_load(path) == [".param cw=2f", "c1 OUT 0", "+ {cw}"]


@pytest.mark.parametrize("text, words", [
    ("c1 far 0 5f\nr1 far near 100\n", ["no element connects to node out"]),
    ("* comments only\n\n", ["holds no element"]),
    ("", ["holds no element"]),
    ("c1 out 0 5f\n.include wire.sp\n", ["line 2", ".include is not allowed"]),
    ("c1 out 0 5f\n.INC wire.sp\n", ["line 2", ".inc is not allowed"]),
    (".lib models.lib tt\nc1 out 0 5f\n", ["line 1", ".lib is not allowed"]),
    (".subckt wire out\nc1 out 0 5f\n.ends\n", ["line 1", ".subckt"]),
    ("c1 out 0 5f\n.control\nrun\n.endc\n", ["line 2", ".control"]),
    ("c1 out 0 5f\n.end\n", ["line 2", ".end is not allowed"]),
    ("c1 out 0 5f\nv1 out 0 1.8\n", ["resistors, capacitors and inductors only", "v1 out 0 1.8"]),
    ("c1 out 0\n", ["two nodes and a value"]),
])
def test_bad_loads_are_refused(tmp_path, text, words):
    with pytest.raises(UserError) as found:
        user.read_load(write(tmp_path, "load.sp", text))
    for word in words:
        assert word in str(found.value)


# Arc-states

# a21oi-like B1: three side states in one group; xor-like A: one group per sense
STATES = [arc_state("A", {"B": 1, "C": 1}),
          arc_state("B", {"A": 0, "C": 0}), arc_state("B", {"A": 0, "C": 1}),
          arc_state("B", {"A": 1, "C": 0}),
          arc_state("C", {"A": 0, "B": 0}, "positive_unate"),
          arc_state("C", {"A": 1, "B": 1}, "negative_unate")]


def keys(groups):
    return [[csm.key for csm in group.csms] for group in groups]


def test_side_text_parses():
    assert user.parse_side("B=1,C=0") == {"B": 1, "C": 0}
    assert user.parse_side("B=1 C=0") == {"B": 1, "C": 0}


@pytest.mark.parametrize("text, words", [("B:1", ["'B:1'"]), ("B=2", ["'B=2'"]),
                                         ("B=1,B=0", ["given twice"]), (",", ["names no pin"])])
def test_bad_side_text_is_refused(text, words):
    with pytest.raises(UserError) as found:
        user.parse_side(text)
    for word in words:
        assert word in str(found.value)


def test_a_group_keeps_every_side_state():
    assert keys(user.choose_groups(STATES, "B")) == [["B_A0_C0", "B_A0_C1", "B_A1_C0"]]


def test_a_pin_with_two_senses_has_two_groups():
    groups = user.choose_groups(STATES, "C")

    assert keys(groups) == [["C_A0_B0"], ["C_A1_B1"]]
    assert [group.when for group in groups] == ["!A&!B", "A&B"]


def test_side_picks_its_states():
    assert keys(user.choose_groups(STATES, "B", {"A": 0})) == [["B_A0_C0", "B_A0_C1"]]
    assert keys(user.choose_groups(STATES, "C", {"A": 1, "B": 1})) == [["C_A1_B1"]]


def test_unknown_pin_names_the_inputs():
    with pytest.raises(UserError, match="no input pin D, the inputs of .* are A, B, C"):
        user.choose_groups(STATES, "D")


def test_side_that_is_not_a_side_input_lists_the_states():
    with pytest.raises(UserError) as found:
        user.choose_groups(STATES, "A", {"D": 1})
    assert "--side names D, which is not a side input of pin A" in str(found.value)
    assert "B=1 C=1" in str(found.value)


def test_side_state_without_an_arc_state_lists_the_states():
    with pytest.raises(UserError) as found:
        user.choose_groups(STATES, "B", {"A": 1, "C": 1})
    assert "no arc-state with side A=1 C=1" in str(found.value)
    assert "A=0 C=0, A=0 C=1, A=1 C=0" in str(found.value)


def test_side_on_a_pin_without_side_inputs_is_refused():
    inverter = [arc_state("A", {}, inputs=("A",))]

    with pytest.raises(UserError, match="pin A has no side input"):
        user.choose_groups(inverter, "A", {"B": 1})


def test_slowest_state_is_taken_for_each_figure():
    group = user.choose_groups(STATES, "B")[0]
    results = {"B_A0_C0": SimpleNamespace(delay=0.030, transition=0.050),
               "B_A0_C1": SimpleNamespace(delay=0.040, transition=0.020),
               "B_A1_C0": SimpleNamespace(delay=0.035, transition=0.010)}
    played = user.Played(group, results)

    assert user.slowest(played, results, "delay") == user.Slowest(0.040, "A=0 C=1", 3)
    assert user.slowest(played, results, "transition") == user.Slowest(0.050, "A=0 C=0", 3)


def test_missing_crossing_in_any_state_leaves_no_value():
    group = user.choose_groups(STATES, "B")[0]
    results = {"B_A0_C0": SimpleNamespace(delay=0.030, transition=0.050),
               "B_A0_C1": SimpleNamespace(delay=None, transition=0.020),
               "B_A1_C0": SimpleNamespace(delay=0.035, transition=0.010)}

    assert user.slowest(user.Played(group, results), results, "delay").value is None
    assert user.slowest(user.Played(group, results), results, "delay").state == "A=0 C=1"


def test_share_of_the_allowance():
    # 5% of 100 ps is 5 ps, and 2 ps is the floor
    assert user.share(0.105, 0.100) == pytest.approx(1.0)
    assert user.share(0.011, 0.010) == pytest.approx(0.5)
    assert user.share(None, 0.010) is None


def test_built_cells_lists_complete_stores(tmp_path):
    folder = tmp_path / "build" / "models" / "hd" / "tt"
    folder.mkdir(parents=True)
    for name in ("inv_8.json", "inv_8.npz", "nand3_1.json", "xor2_1.npz"):
        (folder / name).write_text("")

    assert user.built_cells(tmp_path, "hd", "tt") == ["inv_8"]
    assert user.built_cells(tmp_path, "hd", "ss") == []


@pytest.mark.parametrize("last, refused", [(1.0e-6, False), (1.01e-6, True)])
def test_an_edge_longer_than_a_microsecond_is_refused(tmp_path, last, refused):
    path = write(tmp_path, "edge.pwl", f"0 0\n{last / 2:g} 0.9\n{last:g} 1.8\n")
    if refused:
        with pytest.raises(UserError, match="must be in seconds"):
            user.read_pwl(path, VDD, "rise")
    else:
        assert user.read_pwl(path, VDD, "rise")[-1] == pytest.approx((last * 1e9, 1.8))
