"""Allowance, drawn cases, comparison, printed figures and the run schedule of the sign-off bench."""

import csv
import itertools
import zlib
from types import SimpleNamespace

import numpy as np
import pytest

from hisens import bench, measure, playback, waves
from hisens.bench import allowance, compare, figures, unseen_points, worst
from hisens.playback import Point, Result

# hd inv_8 index vectors at tt (ns, pF)
INDEX_1 = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
INDEX_2 = np.array([0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547])
INDICES = SimpleNamespace(index_1=INDEX_1, index_2=INDEX_2)

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate=1.0)
UNSEEN = len(waves.KINDS) * len(bench.LOADS)
SLOW = len(waves.KINDS)
STRESS = len(bench.STRESS_SHAPES)
PER_EDGE = 1 + UNSEEN + SLOW + STRESS


# Allowance

@pytest.mark.parametrize("reference, expected", [
    (0.0401, 0.002005),
    (0.04, 0.002),
    (0.0399, 0.002),
    (-0.0401, 0.002005),
    (-0.0399, 0.002),
    (0.0, 0.002),
    (1.2, 0.06),
])
def test_allowance(reference, expected):
    assert allowance(reference) == pytest.approx(expected, rel=1e-12)


# Stand-in arc-states

class Arc:
    def __init__(self, key, pin="A", cell="sky130_fd_sc_hd__nand3_1"):
        self.key, self.pin, self.cell, self.vdd = key, pin, cell, 1.8


RECEIVERS = [Arc("B_A1_C1", "B"), Arc("B_A1_C0", "B"), Arc("B_A0_C1", "B")]


# Drawn loads

def inside(value, low, high):
    return low <= value <= high


def test_draw_load_stays_inside_its_ranges():
    rng, choose = np.random.default_rng(11), np.random.default_rng(12)
    low, high = INDEX_2[0], INDEX_2[-1]
    for _ in range(300):
        cap = bench.draw_load("cap", rng, INDEX_2, RECEIVERS, choose)
        assert cap.kind == "cap" and inside(cap.near, low, high)

        pi = bench.draw_load("rc_pi", rng, INDEX_2, RECEIVERS, choose)
        total = pi.near + pi.far
        assert inside(total, low, high)
        assert inside(pi.resistance, 100.0, 5000.0)
        # near and far are each rounded to 1e-8 pF
        assert inside(pi.near, 0.1 * total - 1e-8, 0.9 * total + 1e-8)

        following = bench.draw_load("next_cell", rng, INDEX_2, RECEIVERS, choose)
        assert any(following.receiver is receiver for receiver in RECEIVERS)
        assert inside(following.receiver_load, low, high)


def test_draw_load_of_an_unknown_kind_raises():
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError, match="wire"):
        bench.draw_load("wire", rng, INDEX_2, RECEIVERS, rng)


ARCS = [Arc("A_B1_C1", "A"), *RECEIVERS, Arc("C_A1_B1", "C")]


def test_receiving_pin_keeps_every_arc_state_of_one_pin():
    chosen = bench.receiving_pin(ARCS, "nand3_1")
    assert len({arc.pin for arc in chosen}) == 1
    assert chosen == [arc for arc in ARCS if arc.pin == chosen[0].pin]
    assert bench.receiving_pin(ARCS, "nand3_1") == chosen


def first_value(rng):
    return int(rng.integers(1 << 62))


def test_receiving_pin_draws_apart_from_every_edge_stream(monkeypatch):
    # Keep a twin of the generator receiving_pin makes, since it spends the one it gets.
    twins = []
    make = np.random.default_rng

    def recording(seed):
        twins.append(make(seed))
        return make(seed)

    monkeypatch.setattr(bench.np.random, "default_rng", recording)
    bench.receiving_pin(ARCS, "nand3_1")
    monkeypatch.undo()
    [pin_rng] = twins

    edge_values = [first_value(rng) for number in range(10) for edge in ("rise", "fall")
                   for rng in bench.streams("nand3_1", number, edge)]
    assert len(set(edge_values)) == len(edge_values) == 10 * 2 * 4
    assert first_value(pin_rng) not in edge_values


# Cell keys

def test_cell_key_is_the_crc_of_the_short_name():
    assert bench.cell_key("inv_8") == zlib.crc32(b"inv_8")
    assert bench.cell_key("inv_8") != bench.cell_key("buf_8")


# Streams and draws

def first_values(cell, number, edge):
    return [first_value(rng) for rng in bench.streams(cell, number, edge)]


def test_streams_repeat_and_differ_from_each_other():
    first = first_values("inv_8", 3, "fall")
    assert first_values("inv_8", 3, "fall") == first
    assert len(set(first)) == 4
    with pytest.raises(ValueError):
        bench.streams("inv_8", 3, "up")


def test_streams_differ_between_cells():
    inv = first_values("inv_8", 3, "fall")
    buf = first_values("buf_8", 3, "fall")
    assert not set(inv) & set(buf)


def test_draws_repeat_for_a_cell_number_and_edge():
    first = bench.draws("inv_8", 4, "rise", INDICES, RECEIVERS)
    again = bench.draws("inv_8", 4, "rise", INDICES, RECEIVERS)
    assert again == first
    assert [load.receiver for *_, load in again] == [load.receiver for *_, load in first]


def unseen_cases(cell, number, edge):
    """Shape and load of the drawn and slow cases, the ones the seed moves."""
    return [entry[3:] for entry in bench.draws(cell, number, edge, INDICES, RECEIVERS)
            if entry[2] in ("drawn", "slow")]


@pytest.mark.parametrize("cell, number, edge", [
    ("inv_8", 4, "fall"),
    ("inv_8", 5, "rise"),
    ("buf_8", 4, "rise"),
])
def test_draws_differ_for_another_cell_number_or_edge(cell, number, edge):
    first = unseen_cases("inv_8", 4, "rise")
    other = unseen_cases(cell, number, edge)
    assert all(case != twin for case, twin in zip(first, other))

    # A slow ramp or exp edge can hold nothing but its transition, so only
    # the drawn edges must differ on their own.
    assert all(shape != twin for (shape, _), (twin, _) in zip(first[:UNSEEN], other[:UNSEEN]))


def test_draws_of_two_cells_share_only_the_grid_point_and_the_stress_shapes():
    inv = bench.draws("inv_8", 2, "rise", INDICES, RECEIVERS)
    buf = bench.draws("buf_8", 2, "rise", INDICES, RECEIVERS)
    assert inv[0] == buf[0]
    assert inv[-STRESS:] == buf[-STRESS:]
    assert [entry[:3] for entry in inv] == [entry[:3] for entry in buf]
    assert not set(unseen_cases("inv_8", 2, "rise")) & set(unseen_cases("buf_8", 2, "rise"))


def test_draws_keep_edges_and_loads_with_more_receivers():
    # Load equality leaves out the receiver, so this compares the drawn values only
    one = bench.draws("inv_8", 2, "fall", INDICES, RECEIVERS[:1])
    three = bench.draws("inv_8", 2, "fall", INDICES, RECEIVERS)
    assert three == one
    assert all(load.receiver is RECEIVERS[0] for _, kind, _, _, load in one if kind == "next_cell")


def test_draws_without_receivers_leave_the_next_cell_out():
    given = bench.draws("inv_8", 6, "rise", INDICES, RECEIVERS)
    bare = bench.draws("inv_8", 6, "rise", INDICES, None)
    assert [entry[:4] for entry in bare] == [entry[:4] for entry in given]
    for (_, kind, _, _, load), (*_, given_load) in zip(bare, given):
        assert load is None if kind == "next_cell" else load == given_load


def test_draws_start_at_the_smallest_grid_point():
    smallest = bench.draws("inv_8", 0, "rise", INDICES, RECEIVERS)[0]
    assert smallest == ("ramp", "cap", "grid", waves.Edge("ramp", INDEX_1[0]),
                        playback.Load("cap", near=INDEX_2[0]))


def test_draws_cover_each_wave_with_each_load_once():
    found = bench.draws("inv_8", 1, "rise", INDICES, RECEIVERS)[1:]
    assert len(found) == UNSEEN + SLOW + STRESS
    drawn = found[:UNSEEN]
    assert sorted((wave, kind) for wave, kind, *_ in drawn) == sorted(
        itertools.product(waves.KINDS, bench.LOADS))
    for wave, kind, stratum, shape, load in drawn:
        assert stratum == "drawn"
        assert shape.kind == wave and load.kind == kind
        assert inside(shape.transition, INDEX_1[0], INDEX_1[-1])


@pytest.mark.parametrize("cell", ["inv_8", "buf_8"])
def test_slow_cases_lie_in_the_last_transition_interval(cell):
    for number in range(10):
        for edge in ("rise", "fall"):
            slow = bench.draws(cell, number, edge, INDICES, RECEIVERS)[-SLOW - STRESS:-STRESS]
            assert [wave for wave, *_ in slow] == list(waves.KINDS)
            for wave, kind, stratum, shape, load in slow:
                assert (kind, stratum, load.kind, load.far) == ("cap", "slow", "cap", 0.0)
                assert shape.kind == wave
                assert inside(shape.transition, INDEX_1[-2], INDEX_1[-1])
                assert inside(load.near, INDEX_2[0], INDEX_2[-1])


def test_stress_cases_are_the_fixed_shapes_at_the_slowest_transition_into_the_smallest_load():
    for edge in ("rise", "fall"):
        stress = bench.draws("inv_8", 3, edge, INDICES, RECEIVERS)[-STRESS:]
        assert [(wave, kind, stratum) for wave, kind, stratum, _, _ in stress] == [
            (wave, "cap", "stress") for wave, _ in bench.STRESS_SHAPES]
        for (*_, shape, load), (wave, fields) in zip(stress, bench.STRESS_SHAPES):
            assert shape == waves.Edge(wave, INDEX_1[-1], **fields)
            assert load == playback.Load("cap", near=INDEX_2[0])


# Unseen points

def test_unseen_points_are_the_cap_and_rc_pi_draws():
    expected = [Point(shape.transition, load.near + load.far)
                for edge in ("rise", "fall")
                for _, kind, stratum, shape, load in bench.draws("inv_8", 0, edge, INDICES, None)
                if kind in ("cap", "rc_pi") and stratum in ("drawn", "slow")]
    assert unseen_points(INDICES, 0, "inv_8") == expected
    assert len(expected) == 2 * (2 * len(waves.KINDS) + SLOW)


def test_unseen_points_differ_between_cells():
    assert not set(unseen_points(INDICES, 0, "inv_8")) & set(unseen_points(INDICES, 0, "buf_8"))


def on_grid(value, index):
    return np.any(np.isclose(value, index, rtol=1e-9, atol=0))


def test_unseen_points_inside_and_off_the_grid():
    for number in range(20):
        for point in unseen_points(INDICES, number, "inv_8"):
            assert inside(point.transition, INDEX_1[0], INDEX_1[-1])
            assert INDEX_2[0] < point.load < INDEX_2[-1]
            assert not on_grid(point.load, INDEX_2)


def test_drawn_transitions_are_off_the_grid():
    for number in range(20):
        for edge in ("rise", "fall"):
            for _, _, stratum, shape, _ in bench.draws("inv_8", number, edge, INDICES, RECEIVERS):
                if stratum == "drawn":
                    assert INDEX_1[0] < shape.transition < INDEX_1[-1]
                    assert not on_grid(shape.transition, INDEX_1)


# Comparison

def result(point, delay, transition):
    return Result(point, "rise", delay, transition)


POINTS = [Point(0.05, 0.002), Point(0.3, 0.01)]


def test_compare_shares():
    played = [result(POINTS[0], 0.0315, 0.0500), result(POINTS[1], 0.2100, 0.3000)]
    measured = [result(POINTS[0], 0.0300, 0.0520), result(POINTS[1], 0.2000, 0.3090)]
    rows = compare(played, measured)
    assert [row["point"] for row in rows] == POINTS

    # the first delay sits under 40 ps, so its allowance is the 2 ps floor
    share, error, reference = rows[0]["delay"]
    assert share == pytest.approx(0.0015 / 0.002)
    assert error == pytest.approx(0.0015)
    assert reference == 0.03
    share, error, _ = rows[0]["transition"]
    assert share == pytest.approx(0.002 / 0.0026)
    assert error == pytest.approx(-0.002)
    assert rows[1]["delay"][0] == pytest.approx(0.01 / 0.01)
    assert rows[1]["transition"][0] == pytest.approx(0.009 / 0.01545)
    assert (rows[0]["delay_model"], rows[0]["delay_reference"]) == (0.0315, 0.03)


@pytest.mark.parametrize("missing", ["played", "measured"])
def test_compare_skips_a_missing_measurement(missing):
    played = [result(POINTS[0], 0.0315, 0.05)]
    measured = [result(POINTS[0], 0.03, 0.052)]
    if missing == "played":
        played[0].delay = None
    else:
        measured[0].delay = None
    [row] = compare(played, measured)
    assert row["delay"] is None
    assert row["transition"] is not None


def test_compare_points_out_of_step():
    played = [result(POINTS[0], 0.03, 0.05), result(POINTS[1], 0.2, 0.3)]
    measured = [result(POINTS[1], 0.2, 0.3), result(POINTS[0], 0.03, 0.05)]
    with pytest.raises(RuntimeError, match="out of step"):
        compare(played, measured)


@pytest.mark.parametrize("played_count, measured_count", [(2, 1), (1, 2)])
def test_compare_unequal_counts(played_count, measured_count):
    played = [result(point, 0.03, 0.05) for point in POINTS[:played_count]]
    measured = [result(point, 0.03, 0.05) for point in POINTS[:measured_count]]
    with pytest.raises(RuntimeError):
        compare(played, measured)


def rows_with_shares(*shares):
    return [{"point": Point(0.05, 0.001 * (k + 1)), "edge": "rise",
             "delay": None if share is None else (share, 0.001 * share, 0.03),
             "transition": None}
            for k, share in enumerate(shares)]


@pytest.mark.parametrize("shares", [(0.4, 0.9), (0.9, 0.4), (None, 0.9, 0.4), (0.9, None, 0.4)])
def test_worst_picks_the_largest_share(shares):
    assert worst(rows_with_shares(*shares), "delay")[0] == 0.9


def test_worst_with_no_measurement():
    assert worst(rows_with_shares(None, None), "delay") is None
    assert worst([], "delay") is None


# Figures

def row(delay, transition, wave="ramp", load="cap", stratum="drawn"):
    return {"point": Point(0.05, 0.002), "edge": "rise", "delay": delay, "transition": transition,
            "wave": wave, "load": load, "stratum": stratum}


def small(delay, transition):
    return row(delay, transition, stratum="grid")


@pytest.mark.parametrize("order", [1, -1])
def test_figures(order):
    unseen = [row((0.5, 0.001, 0.03), (1.2, -0.006, 0.1)),
              row((0.75, -0.0015, 0.025), (0.3, 0.001, 0.08))][::order]
    smallest = [small((0.2, 0.0004, 0.01), (1.4, 0.0028, 0.02)),
                small((1.6, 0.0032, 0.012), (0.1, 0.0002, 0.02))][::order]
    printed = figures(unseen + smallest, 2, 1)
    assert printed["delay_share"] == 0.75
    assert printed["delay_error_pct"] == pytest.approx(6.0)
    assert printed["delay_error_ps"] == pytest.approx(1.5)
    assert printed["slew_share"] == 1.2
    assert printed["slew_error_pct"] == pytest.approx(6.0)
    assert printed["slew_error_ps"] == pytest.approx(6.0)
    assert printed["small_load_share"] == 1.6
    assert printed["excursions"] == 2
    assert printed["missing_crossings"] == 1


def test_figures_leave_out_a_share_with_no_measurement():
    printed = figures([row(None, (0.3, 0.001, 0.08)), small(None, None)], 0, 0)
    assert "delay_share" not in printed
    assert "delay_error_pct" not in printed
    assert "delay_error_ps" not in printed
    assert "small_load_share" not in printed
    assert printed["slew_share"] == 0.3
    assert printed["excursions"] == 0
    assert printed["missing_crossings"] == 0


def share(value):
    return (value, 0.001 * value, 0.03)


@pytest.mark.parametrize("holder", [(0, "delay"), (0, "transition"), (1, "delay"), (1, "transition")])
def test_share_of_a_kind_takes_the_worst_of_delay_and_slew(holder):
    lesser = iter([0.2, 0.5, 0.35])
    values = [{name: next(lesser) if (k, name) != holder else 0.9
               for name in ("delay", "transition")} for k in range(2)]
    rows = [row(share(entry["delay"]), share(entry["transition"]), "exp", "rc_pi")
            for entry in values]
    rows.append(row(share(1.3), share(0.1), "bump", "cap"))
    printed = figures(rows, 0, 0)
    assert printed["share_exp"] == 0.9
    assert printed["share_rc_pi"] == 0.9
    assert printed["share_bump"] == printed["share_cap"] == 1.3


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("delay, slew", [(0.7, 0.9), (0.9, 0.7)])
def test_share_slow_takes_the_worst_of_delay_and_slew_over_slow_rows(delay, slew, order):
    slow = [row(share(delay), share(0.1), "exp", stratum="slow"),
            row(share(0.2), share(slew), "bump", stratum="slow")][::order]
    others = [row(share(1.1), share(0.3), "two_slope", "rc_pi"), small(share(3.0), share(4.0))]
    printed = figures(others + slow, 0, 0)
    assert printed["share_slow"] == 0.9
    assert printed["share_exp"] == delay and printed["share_bump"] == slew
    assert printed["share_cap"] == 0.9
    assert printed["delay_share"] == 1.1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("delay, slew", [(0.6, 1.4), (1.4, 0.6)])
def test_share_stress_takes_the_worst_over_stress_rows_only(delay, slew, order):
    stress = [row(share(delay), share(0.1), "two_slope", stratum="stress"),
              row(share(0.2), share(slew), "bump", stratum="stress")][::order]
    others = [row(share(0.5), share(0.3), "two_slope", stratum="slow")]
    printed = figures(others + stress, 0, 0)
    assert printed["share_stress"] == 1.4
    assert printed["share_slow"] == 0.5
    assert printed["delay_share"] == delay and printed["slew_share"] == slew


def test_smallest_point_enters_no_unseen_figure():
    printed = figures([row(share(0.4), share(0.3)), row(share(0.2), share(0.1), stratum="slow"),
                       small(share(5.0), share(6.0))], 0, 0)
    assert printed["small_load_share"] == 6.0
    assert printed["delay_share"] == 0.4 and printed["slew_share"] == 0.3
    assert printed["share_ramp"] == printed["share_cap"] == 0.4
    assert printed["share_slow"] == 0.2
    assert "share_grid" not in printed and "share_drawn" not in printed

    alone = figures([small(share(5.0), share(6.0))], 0, 0)
    assert not any(name.startswith("share_") for name in alone)
    assert "delay_share" not in alone and "slew_share" not in alone


def test_kind_without_a_measurement_prints_no_share():
    printed = figures([row(share(0.4), None, "exp", "cap"),
                       row(None, None, "bump", "next_cell")], 0, 2)
    assert printed["share_exp"] == printed["share_cap"] == 0.4
    assert "share_bump" not in printed and "share_next_cell" not in printed


@pytest.mark.parametrize("rows", [[], [row(None, None), small(None, None)]])
def test_figures_with_nothing_measured(rows):
    assert figures(rows, 0, 3) == {"excursions": 0, "missing_crossings": 3}


# Points file

def test_write_points_reads_back(tmp_path):
    played = [Result(POINTS[0], "rise", 0.0315, 0.05), Result(POINTS[1], "fall", None, 0.3)]
    measured = [Result(POINTS[0], "rise", 0.03, 0.052), Result(POINTS[1], "fall", 0.2, 0.309)]
    kinds = [("ramp", "cap", "grid"), ("bump", "rc_pi", "drawn")]
    rows = [entry | {"arc": "A", "wave": wave, "load": load, "stratum": stratum}
            for entry, (wave, load, stratum) in zip(compare(played, measured), kinds)]
    path = tmp_path / "bench" / "points.csv"
    bench.write_points(path, "hd", "tt", "inv_8", rows)

    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == bench.POINT_COLUMNS
        first, second = list(reader)
    assert first == {"lib": "hd", "corner": "tt", "cell": "inv_8", "arc": "A", "edge": "rise",
                     "wave": "ramp", "load": "cap", "transition_ns": "0.05",
                     "load_pf": "0.002", "delay_ns": "0.0315", "delay_reference_ns": "0.03",
                     "delay_share": "0.75", "slew_ns": "0.05", "slew_reference_ns": "0.052",
                     "slew_share": "0.769231", "stratum": "grid"}
    assert (second["edge"], second["wave"], second["load"], second["stratum"]) == (
        "fall", "bump", "rc_pi", "drawn")
    assert (second["transition_ns"], second["load_pf"]) == ("0.3", "0.01")
    assert (second["delay_ns"], second["delay_reference_ns"], second["delay_share"]) == ("", "0.2", "")
    assert float(second["slew_share"]) == pytest.approx(0.009 / 0.01545, rel=1e-5)


# One transistor session a cell

def test_run_sends_every_case_of_a_cell_to_one_reference_call(monkeypatch, tmp_path):
    arcs = [Arc("A_B1_C1", "A"), Arc("B_A1_C1", "B"), Arc("C_A1_B1", "C")]
    calls = {"play": [], "reference": []}
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")

    def wave_case(csm, edge, corners, load, transition):
        return playback.Case(Point(transition, load.near + load.far), edge, corners, 1.0, load=load)

    # the first case of every call leaves the table range, the last misses its delay
    def play_cases(csm, cases, thresholds, run_dir):
        calls["play"].append((csm, run_dir.name, cases))
        found = [Result(case.point, case.edge, 0.05, 0.04, edge_time=0.04,
                        window=playback.Window(0.01, 0.2, 0.006)) for case in cases]
        found[0].excursions = ["n0"]
        found[-1].delay = None
        return found

    # the second run of every arc-state and edge misses its slew
    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        calls["reference"].append(runs)
        return [Result(run.case.point, run.case.edge, 0.05, None if k % PER_EDGE == 1 else 0.04)
                for k, run in enumerate(runs)]

    monkeypatch.setattr(bench.model, "load", lambda path: arcs)
    monkeypatch.setattr(bench, "timing_conventions", lambda lib, corner: (THRESHOLDS, None))
    monkeypatch.setattr(bench.kitlib, "cell_indices", lambda lib, corner, cell: INDICES)
    monkeypatch.setattr(bench.playback, "wave_case", wave_case)
    monkeypatch.setattr(bench.playback, "play_cases", play_cases)
    monkeypatch.setattr(bench.playback, "reference_runs", reference_runs)
    corner = SimpleNamespace(name="tt", temp=25.0)
    rows, excursions, missing = bench.run("hd", "nand3_1", corner, header, netlist, tmp_path / "out")

    assert [(csm.key, folder) for csm, folder, _ in calls["play"]] == [
        (arc.key, f"{arc.key}_{edge}") for arc in arcs for edge in ("rise", "fall")]
    [runs] = calls["reference"]
    played = [(csm, case) for csm, _, cases in calls["play"] for case in cases]
    assert len(runs) == len(played) == len(arcs) * 2 * PER_EDGE
    for run, (csm, case) in zip(runs, played):
        assert run.csm is csm and run.case.point == case.point and run.case.load is case.load
        assert run.case.window == playback.Window(0.01, 0.2, 0.006)

    assert len(rows) == len(runs)
    receivers = bench.receiving_pin(arcs, "nand3_1")
    for start in range(0, len(rows), PER_EDGE):
        group = rows[start:start + PER_EDGE]
        number, edge_index = divmod(start // PER_EDGE, 2)
        csm, _, cases = calls["play"][start // PER_EDGE]
        assert csm is arcs[number]
        assert all(entry["arc"] == csm.key and entry["edge"] == cases[0].edge for entry in group)
        kinds = [(entry["wave"], entry["load"], entry["stratum"]) for entry in group]
        assert kinds[0] == ("ramp", "cap", "grid")
        assert sorted(kinds[1:1 + UNSEEN]) == sorted(
            (wave, load, "drawn") for wave, load in itertools.product(waves.KINDS, bench.LOADS))
        assert kinds[1 + UNSEEN:1 + UNSEEN + SLOW] == [(wave, "cap", "slow") for wave in waves.KINDS]
        assert kinds[1 + UNSEEN + SLOW:] == [(wave, "cap", "stress") for wave, _ in bench.STRESS_SHAPES]
        assert [entry["point"] for entry in group] == [case.point for case in cases]

        # the cases are the cell's own draws, next cells from its own receiving pin
        drawn = bench.draws("nand3_1", number, ("rise", "fall")[edge_index], INDICES, receivers)
        assert [case.load for case in cases] == [load for *_, load in drawn]
        assert [case.load.receiver for case in cases] == [load.receiver for *_, load in drawn]
    assert excursions == len(arcs) * 2
    assert missing == 2 * len(arcs) * 2


# Entry point

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
ARGS = ["--lib", "hd", "--cell", "inv_8"]


def signoff_env(monkeypatch, tmp_path, temp):
    for name, value in zip(SIGNOFF, (tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path,
                                     "tt", temp)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(bench.kit, "corner", lambda lib, name: SimpleNamespace(name=name, temp=25.0))


def test_main_without_the_signoff_variables_exits_2(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(ARGS) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_with_another_temperature_exits_2(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, "100")
    monkeypatch.setattr(bench, "run", lambda *args: pytest.fail("the bench ran at the wrong temperature"))
    assert bench.main(ARGS) == 2
    assert "SIGNOFF_TEMP 100" in capsys.readouterr().err


def test_main_prints_figures_and_writes_points(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, "25")
    rows = [row(share(0.4), share(0.3)) | {"arc": "A", "delay_model": 0.031, "delay_reference": 0.03,
                                           "transition_model": 0.05, "transition_reference": 0.049}]
    monkeypatch.setattr(bench, "run", lambda *args: (rows, 1, 2))
    assert bench.main(ARGS) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_share"]) == 0.4
    assert (printed["excursions"], printed["missing_crossings"]) == ("1", "2")
    assert float(printed["bench_core_seconds"]) > 0
    assert (tmp_path / "bench" / "points.csv").exists()
