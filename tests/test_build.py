"""Arc-states, framing of new points between played ones, edge playback, timing groups and committed grids."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hisens import build, kit, kitlib, liberty, logic, measure, model, netlist, playback
from hisens.playback import PlaybackError, Point, Result, window_around

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate=1.0)
INVERTER = SimpleNamespace(cell="sky130_fd_sc_hd__inv_1", key="A", sense="negative_unate")
CASES = Path(__file__).parent / "cases"


def exact(point):
    """Crossings and edge time that are linear in transition and load, so bilinear is exact."""
    x, y = point
    first = 0.1 + 0.8 * x + 6.0 * y
    edge_time = 0.02 + 0.5 * x + 3.0 * y
    return (first, first + 0.5 * edge_time, first + edge_time), edge_time


def played_at(point, crossings=None, edge_time=None):
    found, time = exact(point)
    crossings = found if crossings is None else crossings
    edge_time = time if edge_time is None else edge_time
    return Result(Point(*point), "rise", 0.01, edge_time, edge_time=edge_time, crossings=crossings)


def played_grid(xs, ys):
    return {(x, y): played_at((x, y)) for x in xs for y in ys}


# every_other

@pytest.mark.parametrize("values, expected", [
    ([1, 2, 3, 4, 5], [1, 3, 5]),
    ([1, 2, 3, 4], [1, 3, 4]),
    ([1, 2], [1, 2]),
    ([1], [1]),
])
def test_every_other_keeps_both_ends(values, expected):
    assert build.every_other(values) == expected


def test_every_other_of_nothing_raises():
    with pytest.raises(IndexError):
        build.every_other([])


# corners_around

def test_corners_around_frames_a_point():
    played = played_grid([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    frame, corners = build.corners_around(played, (1.5, 0.5))
    assert frame == (1.0, 2.0, 0.0, 1.0)
    assert [[c.point for c in row] for row in corners] == [
        [Point(1.0, 0.0), Point(1.0, 1.0)], [Point(2.0, 0.0), Point(2.0, 1.0)]]


def test_corners_around_a_point_on_a_played_line():
    played = played_grid([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    assert build.corners_around(played, (1.0, 0.5))[0] == (1.0, 1.0, 0.0, 1.0)
    assert build.corners_around(played, (1.0, 1.0))[0] == (1.0, 1.0, 1.0, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_around_take_the_nearest_frame(order):
    points = list(played_grid([0.1, 0.2, 0.3, 0.4], [0.1, 0.2, 0.3]).items())
    played = dict(points[::order])
    assert build.corners_around(played, (0.25, 0.15))[0] == (0.2, 0.3, 0.1, 0.2)
    assert build.corners_around(played, (0.15, 0.25))[0] == (0.1, 0.2, 0.2, 0.3)


def test_corners_around_pass_over_a_lone_played_point():
    # a candidate played at (1.5, 1.5) has no row of its own
    played = played_grid([0.0, 1.0, 2.0], [0.0, 1.0, 2.0])
    played[(1.5, 1.5)] = played_at((1.5, 1.5))
    assert build.corners_around(played, (1.4, 0.5))[0] == (1.0, 2.0, 0.0, 1.0)
    assert build.corners_around(played, (1.4, 1.4))[0] == (1.0, 2.0, 1.0, 2.0)


@pytest.mark.parametrize("lone, framed", [(3, True), (4, False)])
def test_corners_around_reach(lone, framed):
    # lone points above the point on both axes push the far rows past the reach of four
    played = played_grid([0.0, 10.0], [0.0, 10.0])
    for k in range(lone):
        played[(6.0 + k, 6.0 + k)] = played_at((6.0 + k, 6.0 + k))
    found = build.corners_around(played, (5.0, 5.0))
    assert (found[0] if found else None) == ((0.0, 10.0, 0.0, 10.0) if framed else None)


@pytest.mark.parametrize("point", [(2.5, 0.5), (0.5, -0.1), (-1.0, -1.0)])
def test_corners_around_outside_the_played_points(point):
    assert build.corners_around(played_grid([0.0, 1.0, 2.0], [0.0, 1.0]), point) is None


def test_corners_around_with_a_corner_missing():
    played = played_grid([0.0, 1.0], [0.0, 1.0])
    del played[(1.0, 1.0)]
    assert build.corners_around(played, (0.5, 0.5)) is None
    assert build.corners_around({}, (0.5, 0.5)) is None


# neighbour_window

def test_neighbour_window_by_hand():
    corners = {(0.0, 0.0): (1.0, 0.1), (1.0, 0.0): (2.0, 0.2), (0.0, 1.0): (3.0, 0.3),
               (1.0, 1.0): (5.0, 0.5)}
    played = {point: played_at(point, (first, first + 0.1, first + 0.2), edge)
              for point, (first, edge) in corners.items()}
    window = build.neighbour_window(played, (0.25, 0.5))

    # weights 3/8, 1/8, 3/8, 1/8: first crossing 2.375, last 2.575, edge 0.2375 ns
    assert window.start == pytest.approx(2.375 - 2 * 0.2375)
    assert window.end == pytest.approx(2.575 + 0.2375)
    assert window.spacing == pytest.approx(0.15 * 0.2375)


def test_neighbour_window_of_linear_edges_is_exact():
    played = played_grid([0.01, 0.05, 0.3], [0.001, 0.01, 0.1])
    point = (0.2, 0.004)
    expected = window_around(*exact(point))
    found = build.neighbour_window(played, point)
    assert (found.start, found.end, found.spacing) == pytest.approx(
        (expected.start, expected.end, expected.spacing))


@pytest.mark.parametrize("crossings, edge_time", [((), 0.1), ((1.0, 1.1, 1.2), None)])
def test_neighbour_window_needs_every_corner_edge(crossings, edge_time):
    played = played_grid([0.0, 1.0], [0.0, 1.0])
    played[(1.0, 0.0)] = Result(Point(1.0, 0.0), "rise", 0.01, edge_time, edge_time=edge_time,
                                crossings=crossings)
    assert build.neighbour_window(played, (0.5, 0.5)) is None


def test_neighbour_window_without_a_frame():
    assert build.neighbour_window(played_grid([0.0, 1.0], [0.0, 1.0]), (1.5, 0.5)) is None


# edge_playback

class StandIn:
    """playback.play of made-up results; points in `broken` come back with a fault."""

    def __init__(self, broken=None):
        self.broken = broken or {}
        self.calls = []

    def __call__(self, csm, points, edge, thresholds, driver, run_dir, windows=None):
        self.calls.append(([(p.transition, p.load) for p in points], list(windows)))
        results = []
        for point in points:
            key = (point.transition, point.load)
            crossings, edge_time = exact(key)
            result = Result(point, edge, crossings[1], edge_time, edge_time=edge_time,
                            crossings=crossings)
            for name, value in self.broken.get(key, {}).items():
                setattr(result, name, value)
            results.append(result)
        return results


XS = [0.01, 0.02, 0.05, 0.1, 0.3]
YS = [0.001, 0.003, 0.01, 0.03, 0.1]


def edge_run(monkeypatch, tmp_path, stand_in, log=None):
    monkeypatch.setattr(playback, "play", stand_in)
    return build.edge_playback(INVERTER, "rise", THRESHOLDS, None, tmp_path,
                               [] if log is None else log)


def test_edge_playback_plays_every_other_row_first(monkeypatch, tmp_path):
    stand_in = StandIn()
    log = []
    run = edge_run(monkeypatch, tmp_path, stand_in, log)
    points = [(x, y) for x in XS for y in YS]
    found = run(points)

    assert len(stand_in.calls) == 2
    seeds, windows = stand_in.calls[0]
    assert seeds == [(x, y) for x in (0.01, 0.05, 0.3) for y in (0.001, 0.01, 0.1)]
    assert windows == [None] * 9

    rest, windows = stand_in.calls[1]
    assert rest == [point for point in points if point not in seeds]
    for point, window in zip(rest, windows):
        expected = window_around(*exact(point))
        assert (window.start, window.end, window.spacing) == pytest.approx(
            (expected.start, expected.end, expected.spacing))

    # a rising input of an inverter gives the falling output's tables
    assert sorted(found) == sorted(points) and len(log) == 25
    assert found[(0.1, 0.03)] == {"cell_fall": exact((0.1, 0.03))[0][1],
                                  "fall_transition": exact((0.1, 0.03))[1]}


@pytest.mark.parametrize("points, calls", [
    ([(x, y) for x in XS[:3] for y in YS[:3]], 2),
    ([(x, y) for x in XS[:3] for y in YS[:3]][:-1], 1),
])
def test_edge_playback_seeds_only_past_eight_unframed_points(monkeypatch, tmp_path, points, calls):
    stand_in = StandIn()
    edge_run(monkeypatch, tmp_path, stand_in)(points)
    assert len(stand_in.calls) == calls
    if calls == 1:
        assert stand_in.calls[0] == (points, [None] * 8)


def test_edge_playback_frames_candidates_between_played_points(monkeypatch, tmp_path):
    stand_in = StandIn()
    run = edge_run(monkeypatch, tmp_path, stand_in)
    run([(x, y) for x in XS for y in YS])
    middles = [((a + b) / 2, (c + d) / 2) for a, b in zip(XS, XS[1:]) for c, d in zip(YS, YS[1:])]
    found = run(middles)

    assert len(stand_in.calls) == 3
    assert stand_in.calls[2][0] == middles
    assert all(window is not None for window in stand_in.calls[2][1])
    assert len(found) == 25 + 16


@pytest.mark.parametrize("fault", [
    {"delay": None},
    {"transition": None},
    {"excursions": ["n0"]},
])
def test_edge_playback_refuses_a_faulty_result(monkeypatch, tmp_path, fault):
    run = edge_run(monkeypatch, tmp_path, StandIn({(0.05, 0.01): fault}))
    with pytest.raises(PlaybackError, match=r"\(0.05, 0.01\)"):
        run([(x, y) for x in XS[:3] for y in YS[:3]])


# replay

def test_replay_returns_tables_in_grid_order():
    index_1, index_2 = [0.01, 0.1, 1.0], [0.001, 0.01]

    def play(points):
        return {p: {"rise_transition": 2 * p[0] + p[1], "cell_rise": p[0] + 10 * p[1]}
                for p in reversed(points)}

    tables = build.replay(index_1, index_2, play)
    assert list(tables) == ["cell_rise", "rise_transition"]
    assert np.allclose(tables["cell_rise"], [[x + 10 * y for y in index_2] for x in index_1])
    assert np.allclose(tables["rise_transition"], [[2 * x + y for y in index_2] for x in index_1])


def test_replay_with_a_point_missing_raises():
    def play(points):
        return {p: {"cell_rise": 0.1} for p in points[1:]}

    with pytest.raises(LookupError):
        build.replay([0.01, 0.1], [0.001, 0.01], play)


# arc_states

def nand_inv_table(corner):
    """Truth table of Y = !(A & !B), with the inverter output bn and the nfet stack node mid."""
    rows = []
    for a in (0, 1):
        for b in (0, 1):
            y = int(not (a and not b))
            voltages = {"A": a * corner.vdd, "B": b * corner.vdd, "Y": y * corner.vdd,
                        "bn": (1 - b) * corner.vdd, "mid": 0.0 if b == 0 else 0.9}
            rows.append(logic.Row({"A": a, "B": b}, voltages, {"Y": y}))
    return logic.TruthTable("sky130_fd_sc_hd__case_nand_inv", corner, ["A", "B"], ["Y"], rows)


def test_arc_states_hold_internal_nets_at_their_level_before_the_edge():
    cell = netlist.read_cell("hd", "case_nand_inv", CASES / "elements_nand_inv.spice")
    states = build.arc_states(cell, nand_inv_table(kit.corner("hd", "tt")))
    assert [(arc.pin, arc.side, arc.sense) for arc, _ in states] == [
        ("A", {"B": 0}, "negative_unate"), ("B", {"A": 1}, "positive_unate")]

    # bn stays high in arc A, and moves with B in arc B
    first, second = (arc_model for _, arc_model in states)
    assert [element.held for element in first.elements] == [{"bn": 1}, {"bn": 1}]
    assert second.internal == ["bn"]
    assert all("bn" not in element.held for element in second.elements)


# Timing groups

def arc_csm(pin, side, sense, inputs=("A", "B")):
    return model.ArcCsm("sky130_fd_sc_hd__fake", "hd", {}, pin, "X", side, sense, [], [], {}, {},
                        {"inputs": list(inputs)})


@pytest.mark.parametrize("sides, when, sdf_cond", [
    ([{"B": 0}], "!B", "B==1'b0"),
    ([{"S": 0, "A1": 1, "A0": 0}], "!A0&A1&!S", "A0==1'b0&&A1==1'b1&&S==1'b0"),
    ([{"C": 0, "B": 0}, {"C": 1, "B": 1}], "(!B&!C) | (B&C)",
     "(B==1'b0&&C==1'b0) || (B==1'b1&&C==1'b1)"),
])
def test_side_condition_follows_the_input_order(sides, when, sdf_cond):
    assert build.side_condition(sides, ["A0", "A1", "S", "A", "B", "C"]) == (when, sdf_cond)


def test_timing_groups_one_state_per_pin():
    csms = [arc_csm("A", {"B": 1}, "negative_unate"), arc_csm("B", {"A": 1}, "negative_unate")]
    groups = build.timing_groups(csms)
    assert [(group.pin, group.sense, group.key) for group in groups] == [
        ("A", "negative_unate", "A_B1"), ("B", "negative_unate", "B_A1")]
    assert all(group.when is None and group.sdf_cond is None for group in groups)


def test_timing_groups_several_states_of_one_sense():
    inputs = ("A0", "A1", "S")
    csms = [arc_csm("A0", {"A1": 0, "S": 0}, "positive_unate", inputs),
            arc_csm("A0", {"A1": 1, "S": 0}, "positive_unate", inputs)]
    [group] = build.timing_groups(csms)
    assert group.csms == csms
    assert group.key == "A0_A10_S0+A0_A11_S0"
    assert group.when is None and group.sdf_cond is None


def test_timing_groups_two_senses_of_one_pin():
    csms = [arc_csm("A", {"B": 0}, "positive_unate"), arc_csm("A", {"B": 1}, "negative_unate"),
            arc_csm("B", {"A": 0}, "positive_unate"), arc_csm("B", {"A": 1}, "negative_unate")]
    found = [(group.pin, group.sense, group.when, group.sdf_cond) for group in build.timing_groups(csms)]
    assert found == [("A", "positive_unate", "!B", "B==1'b0"), ("A", "negative_unate", "B", "B==1'b1"),
                     ("B", "positive_unate", "!A", "A==1'b0"), ("B", "negative_unate", "A", "A==1'b1")]


def test_timing_groups_two_senses_with_several_states():
    inputs = ("A", "B", "C")
    sides = {"positive_unate": [{"B": 0, "C": 0}, {"B": 1, "C": 1}],
             "negative_unate": [{"B": 0, "C": 1}, {"B": 1, "C": 0}]}
    csms = [arc_csm("A", side, sense, inputs) for sense in sides for side in sides[sense]]
    groups = build.timing_groups(csms)
    assert [(group.sense, len(group.csms)) for group in groups] == [("positive_unate", 2),
                                                                   ("negative_unate", 2)]
    assert groups[0].when == "(!B&!C) | (B&C)"
    assert groups[1].when == "(!B&C) | (B&!C)"
    assert groups[1].sdf_cond == "(B==1'b0&&C==1'b1) || (B==1'b1&&C==1'b0)"


def test_timing_groups_name_side_inputs_in_the_cell_input_order():
    inputs = ("A0", "A1", "S")
    csms = [arc_csm("S", {"A1": 0, "A0": 1}, "negative_unate", inputs),
            arc_csm("S", {"A1": 1, "A0": 0}, "positive_unate", inputs)]
    assert [group.when for group in build.timing_groups(csms)] == ["A0&!A1", "!A0&A1"]


# group_playback

POINTS = [(0.01, 0.001), (0.1, 0.01)]

# per arc-state and point: (cell_fall, fall_transition), each state slower in one entry or point
PLAYED = {"A_B0": {POINTS[0]: (0.30, 0.10), POINTS[1]: (0.50, 0.40)},
          "A_B1": {POINTS[0]: (0.20, 0.15), POINTS[1]: (0.60, 0.35)}}


def stub_edge_playback(calls):
    def edge_playback(csm, edge, thresholds, driver, run_dir, log):
        calls.append((csm.key, edge, run_dir))

        def play(points):
            return {point: dict(zip(("cell_fall", "fall_transition"), PLAYED[csm.key][point]))
                    for point in points}

        return play

    return edge_playback


@pytest.mark.parametrize("order", [1, -1])
def test_group_playback_takes_the_slowest_state_per_entry(monkeypatch, tmp_path, order):
    calls = []
    monkeypatch.setattr(build, "edge_playback", stub_edge_playback(calls))
    csms = [arc_csm("A", {"B": 0}, "negative_unate"), arc_csm("A", {"B": 1}, "negative_unate")][::order]
    run = build.group_playback(csms, "rise", THRESHOLDS, None, tmp_path, [])
    assert [(key, run_dir) for key, _, run_dir in calls] == [(csm.key, tmp_path / csm.key) for csm in csms]
    assert run(POINTS) == {POINTS[0]: {"cell_fall": 0.30, "fall_transition": 0.15},
                           POINTS[1]: {"cell_fall": 0.60, "fall_transition": 0.40}}


def test_group_playback_keeps_points_every_state_played(monkeypatch, tmp_path):
    def edge_playback(csm, edge, thresholds, driver, run_dir, log):
        # the first state also returns a point played earlier
        extra = [POINTS[0]] if csm.side["B"] == 0 else []
        return lambda points: {point: {"cell_fall": 1.0} for point in extra + list(points)}

    monkeypatch.setattr(build, "edge_playback", edge_playback)
    csms = [arc_csm("A", {"B": 0}, "negative_unate"), arc_csm("A", {"B": 1}, "negative_unate")]
    run = build.group_playback(csms, "rise", THRESHOLDS, None, tmp_path, [])
    assert list(run([POINTS[1]])) == [POINTS[1]]


def test_group_playback_of_one_state_is_its_own_playback(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(build, "edge_playback", stub_edge_playback(calls))
    csm = arc_csm("A", {"B": 0}, "negative_unate")
    run = build.group_playback([csm], "fall", THRESHOLDS, None, tmp_path, [])
    assert calls == [("A_B0", "fall", tmp_path / "A_B0")]
    assert run(POINTS[:1]) == {POINTS[0]: {"cell_fall": 0.30, "fall_transition": 0.10}}


# committed_grids

TRANSITIONS = np.array([0.01, 0.05, 0.3, 1.5])
REFINED = np.array([0.01, 0.05, 0.1, 0.3, 1.5])
LOADS = np.array([0.0005, 0.005, 0.05])


@pytest.fixture
def committed(tmp_path):
    tables = {}
    for name in kitlib.TABLE_NAMES:
        index_1 = REFINED if name == "cell_fall" else TRANSITIONS
        tables[name] = (index_1, LOADS, 0.02 + 0.2 * index_1[:, None] + 3.0 * LOADS[None, :])
    cell = liberty.Cell("fake_inv", 2.5, [liberty.InputPin("A", 0.002, 0.002)],
                        liberty.OutputPin("Y", "(!A)"),
                        [liberty.Timing("A", "negative_unate", tables)])
    path = tmp_path / "fake_inv.lib"
    liberty.write(path, "hisens_fake", kitlib.header("hd", kit.corner("hd", "tt")), [cell])
    return path


def test_committed_grids(committed):
    grids = build.committed_grids(committed, "fake_inv")
    assert sorted(grids) == sorted(("A", name) for name in kitlib.TABLE_NAMES)
    assert grids[("A", "cell_fall")] == (pytest.approx(tuple(REFINED)), pytest.approx(tuple(LOADS)))
    assert grids[("A", "cell_rise")] == (pytest.approx(tuple(TRANSITIONS)),
                                         pytest.approx(tuple(LOADS)))


def test_committed_grids_of_a_pin_with_two_senses(tmp_path):
    tables = {name: (TRANSITIONS, LOADS, 0.02 + 0.2 * TRANSITIONS[:, None] + 3.0 * LOADS[None, :])
              for name in kitlib.TABLE_NAMES}
    timing = [liberty.Timing("A", "positive_unate", tables, "!B", "B==1'b0"),
              liberty.Timing("A", "negative_unate", tables, "B", "B==1'b1")]
    pins = [liberty.InputPin(name, 0.002, 0.002) for name in "AB"]
    cell = liberty.Cell("fake_xor", 2.5, pins, liberty.OutputPin("X", "(A^B)"), timing)
    path = tmp_path / "fake_xor.lib"
    liberty.write(path, "hisens_fake", kitlib.header("hd", kit.corner("hd", "tt")), [cell])

    # the replay looks each group up by its pin and when
    grids = build.committed_grids(path, "fake_xor")
    related = {liberty.arc_key("A", when) for when in ("!B", "B")}
    assert {key for key, _ in grids} == related
    assert grids[(liberty.arc_key("A", "B"), "cell_rise")][0] == pytest.approx(tuple(TRANSITIONS))


def test_committed_grids_without_the_file(tmp_path):
    with pytest.raises(model.ModelError, match="no committed Liberty"):
        build.committed_grids(tmp_path / "missing.lib", "fake_inv")


def test_committed_grids_without_the_cell(committed):
    with pytest.raises(model.ModelError, match="no cell fake_nand2"):
        build.committed_grids(committed, "fake_nand2")


def test_committed_grids_of_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (hisens_fake) { cell (fake_inv) {\n")
    with pytest.raises(liberty.LibertyError):
        build.committed_grids(path, "fake_inv")


# Grid summary of a Liberty report

def test_grid_summary_counts_points_misses_and_full_passes():
    report = {"grid": "refined", "arcs": [
        {"over_rule": [{"point": [0.1, 0.2]}, {"point": [0.1, 0.2]}, {"point": [0.3, 0.2]}],
         "missed": [[0.1, 0.2]], "full_passes": 1},
        {"over_rule": [], "missed": [], "full_passes": 0}]}
    assert build.grid_summary(report) == ("2 check points over the rule, 1 sampled candidates "
                                          "missed by the screen, 1 passes played in full after "
                                          "a miss")
    assert build.grid_summary({"grid": "replayed", "arcs": []}) == "committed grid replayed"


def test_liberty_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        build.liberty_report(tmp_path, "hd", "tt", "inv_8")
    path = build.liberty_report_path(tmp_path, "hd", "tt", "inv_8")
    path.parent.mkdir(parents=True)
    path.write_text("{not json")
    with pytest.raises(model.ModelError, match="cannot read"):
        build.liberty_report(tmp_path, "hd", "tt", "inv_8")
