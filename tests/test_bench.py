"""Allowance, drawn cases, comparison, printed figures and the run schedule of the sign-off bench."""

import csv
import itertools
import zlib
from types import SimpleNamespace

import numpy as np
import pytest

from hisens import bench, measure, parametric, playback, spice, waves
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


# Parametric draws

def test_parametric_draw_repeats_for_a_cell_number_edge_and_vector():
    first = bench.parametric_draw("inv_8", 2, "rise", 7, INDICES, RECEIVERS)
    again = bench.parametric_draw("inv_8", 2, "rise", 7, INDICES, RECEIVERS)
    assert again == first
    assert again[3].receiver is first[3].receiver


@pytest.mark.parametrize("cell, number, edge, vector_index", [
    ("buf_8", 2, "rise", 7), ("inv_8", 3, "rise", 7), ("inv_8", 2, "fall", 7), ("inv_8", 2, "rise", 19)])
def test_parametric_draw_differs_for_another_cell_number_edge_or_vector(cell, number, edge, vector_index):
    # vectors 7 and 19 take the same wave and load kinds
    first = bench.parametric_draw("inv_8", 2, "rise", 7, INDICES, RECEIVERS)
    other = bench.parametric_draw(cell, number, edge, vector_index, INDICES, RECEIVERS)
    assert other[:2] == first[:2]
    assert other[2] != first[2] and other[3] != first[3]


def test_parametric_draws_cycle_every_wave_with_every_load():
    period = len(waves.KINDS) * len(bench.LOADS)
    kinds = [bench.parametric_draw("nand3_1", 1, "fall", index, INDICES, RECEIVERS)[:2]
             for index in range(bench.VECTOR_COUNT)]
    assert sorted(kinds[:period]) == sorted(itertools.product(waves.KINDS, bench.LOADS))
    assert kinds[period:2 * period] == kinds[:period]
    assert [wave for wave, _ in kinds[:len(waves.KINDS)]] == list(waves.KINDS)
    for index in range(bench.VECTOR_COUNT):
        wave, load_kind, shape, load = bench.parametric_draw("nand3_1", 1, "fall", index, INDICES, RECEIVERS)
        assert shape.kind == wave and load.kind == load_kind
        assert inside(shape.transition, INDEX_1[0], INDEX_1[-1])
        assert inside(load.near + load.far, INDEX_2[0], INDEX_2[-1]) or load.kind == "next_cell"


def test_parametric_draws_stay_apart_from_the_bench_draws():
    drawn = {entry[3] for number in range(3) for edge in ("rise", "fall")
             for entry in bench.draws("inv_8", number, edge, INDICES, RECEIVERS)}
    for index in range(24):
        assert bench.parametric_draw("inv_8", index % 3, "rise", index, INDICES, RECEIVERS)[2] not in drawn


# Cases of the vectors

RISE, FALL = "rise", "fall"


@pytest.mark.parametrize("arc_count, count, expected", [
    (1, 5, [(0, 0, RISE), (1, 0, FALL), (2, 0, RISE), (3, 0, FALL), (4, 0, RISE)]),
    (2, 6, [(0, 0, RISE), (1, 0, FALL), (2, 1, RISE), (3, 1, FALL), (4, 0, RISE), (5, 0, FALL)]),
    (6, 14, [(0, 0, RISE), (1, 0, FALL), (2, 1, RISE), (3, 1, FALL), (4, 2, RISE), (5, 2, FALL),
             (6, 3, RISE), (7, 3, FALL), (8, 4, RISE), (9, 4, FALL), (10, 5, RISE), (11, 5, FALL),
             (12, 0, RISE), (13, 0, FALL)]),
])
def test_vector_cases_give_each_vector_one_case_in_turn(arc_count, count, expected):
    assert bench.vector_cases(count, arc_count) == expected


@pytest.mark.parametrize("arc_count, count, expected", [
    (1, 2, [(0, 0, RISE), (0, 0, FALL), (1, 0, RISE), (1, 0, FALL)]),
    (2, 2, [(0, 0, RISE), (0, 0, FALL), (0, 1, RISE), (0, 1, FALL),
            (1, 0, RISE), (1, 0, FALL), (1, 1, RISE), (1, 1, FALL)]),
])
def test_vector_cases_with_every_play_each_arc_state_and_edge(arc_count, count, expected):
    assert bench.vector_cases(count, arc_count, every=True) == expected


def test_vector_cases_with_every_over_six_arc_states():
    found = bench.vector_cases(3, 6, every=True)
    assert len(found) == 3 * 6 * 2
    for index in range(3):
        assert found[12 * index:12 * (index + 1)] == [(index, number, edge) for number in range(6)
                                                      for edge in (RISE, FALL)]


@pytest.mark.parametrize("arc_count, per_turn", [(1, 25), (2, 12), (6, 4)])
def test_vector_cases_of_the_bench_count_spread_over_the_turns(arc_count, per_turn):
    # 50 vectors over 2, 4 or 12 turns, the first turns taking the remainder
    found = bench.vector_cases(bench.VECTOR_COUNT, arc_count)
    assert len(found) == bench.VECTOR_COUNT
    assert [index for index, _, _ in found] == list(range(bench.VECTOR_COUNT))
    counts = {}
    for _, number, edge in found:
        counts[(number, edge)] = counts.get((number, edge), 0) + 1
    turns = [(number, edge) for number in range(arc_count) for edge in (RISE, FALL)]
    extra = bench.VECTOR_COUNT % len(turns)
    assert counts == {turn: per_turn + (k < extra) for k, turn in enumerate(turns)}

    every = bench.vector_cases(bench.VECTOR_COUNT, arc_count, every=True)
    assert len(every) == bench.VECTOR_COUNT * arc_count * 2
    assert len(set(every)) == len(every)


def test_vector_cases_without_vectors():
    assert bench.vector_cases(0, 3) == [] and bench.vector_cases(0, 3, every=True) == []


# Parametric figures

def vector_row(delay, transition):
    return {"point": Point(0.05, 0.002), "edge": "rise", "delay": delay, "transition": transition,
            "wave": "ramp", "load": "cap", "stratum": "vector", "vector": parametric.Vector(n_shift=0.01)}


@pytest.mark.parametrize("order", [1, -1])
def test_parametric_figures(order):
    rows = [vector_row((0.5, 0.001, 0.03), (1.2, -0.006, 0.1)),
            vector_row((0.75, -0.0015, 0.025), None),
            vector_row(None, (0.3, 0.001, 0.08))][::order]
    printed = bench.parametric_figures(rows, 3, 2, 1)
    assert printed["param_delay_share"] == 0.75
    assert printed["param_delay_error_pct"] == pytest.approx(6.0)
    assert printed["param_delay_error_ps"] == pytest.approx(1.5)
    assert printed["param_slew_share"] == 1.2
    assert printed["param_slew_error_pct"] == pytest.approx(6.0)
    assert printed["param_slew_error_ps"] == pytest.approx(6.0)
    assert (printed["param_excursions"], printed["param_missing_crossings"]) == (3, 2)
    assert printed["param_failed_runs"] == 1


def test_parametric_figures_with_nothing_measured():
    assert bench.parametric_figures([vector_row(None, None)], 0, 2, 0) == {
        "param_excursions": 0, "param_missing_crossings": 2, "param_failed_runs": 0}


def test_parametric_figures_of_runs_that_ngspice_could_not_finish():
    rows = [vector_row((0.5, 0.001, 0.03), (0.4, 0.002, 0.1)), vector_row(None, None), vector_row(None, None)]
    printed = bench.parametric_figures(rows, 0, 4, 2)
    assert printed["param_failed_runs"] == 2 and printed["param_missing_crossings"] == 4
    assert printed["param_delay_share"] == 0.5 and printed["param_slew_share"] == 0.4


def test_parametric_figures_leave_out_the_percentage_of_a_zero_reference():
    printed = bench.parametric_figures([vector_row((0.5, 0.001, 0.0), None)], 0, 1, 0)
    assert printed["param_delay_share"] == 0.5 and printed["param_delay_error_ps"] == pytest.approx(1.0)
    assert "param_delay_error_pct" not in printed


# Sensitivity figures

def pairs(**by_parameter):
    """Changes of every parameter, both edges at (model, transistor) of 2 ps unless given."""
    found = {name: {"rise": (0.002, 0.002), "fall": (0.002, 0.002)} for name in parametric.PARAMETERS}
    for name, edges in by_parameter.items():
        found[name] = dict(found[name], **edges)
    return found


@pytest.mark.parametrize("rise, fall, picked", [
    ((0.003, 0.004), (0.001, -0.006), (0.001, -0.006)),
    ((0.001, -0.006), (0.003, 0.004), (0.001, -0.006)),
    ((0.0035, 0.005), (0.002, 0.0049), (0.0035, 0.005)),
    ((0.002, 0.0049), (0.0035, 0.005), (0.0035, 0.005)),
])
def test_sensitivity_figures_take_the_edge_whose_transistor_delay_moves_most(rise, fall, picked):
    printed = bench.sensitivity_figures(pairs(n_shift={"rise": rise, "fall": fall}))
    model_change, reference_change = picked
    assert printed["sensitivity_error_pct_n_shift"] == pytest.approx(
        100 * abs(model_change - reference_change) / abs(reference_change))
    assert printed["delay_n_shift_ps_per_mv"] == pytest.approx(1000 * model_change / 40)
    assert printed["delay_n_shift_reference_ps_per_mv"] == pytest.approx(1000 * reference_change / 40)


def test_sensitivity_figure_of_a_model_change_of_the_wrong_sign():
    printed = bench.sensitivity_figures(pairs(p_shift={"rise": (-0.002, 0.0025), "fall": (0.0005, 0.001)}))
    assert printed["sensitivity_error_pct_p_shift"] == pytest.approx(180.0)
    assert printed["sensitivity_error_pct_p_shift"] > 100


def test_sensitivity_figures_per_unit_by_hand():
    # a pair 40 mV apart: 3 ps of model change is 0.075 ps/mV, 3.2 ps of transistor change 0.08 ps/mV;
    # full droop is 15%: 12 ps and 10 ps are 0.8 and 0.667 ps per %
    printed = bench.sensitivity_figures(pairs(n_shift={"rise": (0.003, 0.0032)},
                                              droop={"rise": (0.012, 0.010), "fall": (0.004, -0.003)}))
    assert printed["delay_n_shift_ps_per_mv"] == pytest.approx(0.075)
    assert printed["delay_n_shift_reference_ps_per_mv"] == pytest.approx(0.08)
    assert printed["sensitivity_error_pct_n_shift"] == pytest.approx(6.25)
    assert printed["delay_droop_ps_per_pct"] == pytest.approx(0.8)
    assert printed["delay_droop_reference_ps_per_pct"] == pytest.approx(2 / 3)
    assert printed["sensitivity_error_pct_droop"] == pytest.approx(20.0)
    assert "delay_droop_ps_per_mv" not in printed and "delay_n_shift_ps_per_pct" not in printed
    assert printed["sensitivity_missing_crossings"] == 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sensitivity_figures_of_a_missing_pair(edge):
    printed = bench.sensitivity_figures(pairs(droop={edge: None}, p_shift={"rise": None, "fall": None}))
    for name in ("p_shift", "droop"):
        assert not any(key.endswith(name) or f"_{name}_" in key for key in printed)
    assert printed["sensitivity_error_pct_n_shift"] == 0.0
    assert printed["sensitivity_missing_crossings"] == 3


def test_sensitivity_figures_of_a_pair_that_does_not_move():
    printed = bench.sensitivity_figures(pairs(n_shift={"rise": (0.001, 0.0), "fall": (0.0, 0.0)}))
    assert "sensitivity_error_pct_n_shift" not in printed
    assert printed["sensitivity_missing_crossings"] == 0


def test_sensitivity_cases_are_the_middle_transition_into_the_smallest_load():
    found = bench.sensitivity_cases(None, INDICES, THRESHOLDS, None)
    assert set(found) == {"rise", "fall"}
    for shape, load in found.values():
        assert shape == waves.Edge("ramp", INDEX_1[3])
        assert load == playback.Load("cap", near=INDEX_2[0])


# Points file with vectors

def test_write_points_adds_the_vector_of_a_parametric_row(tmp_path):
    played = [Result(POINTS[0], "rise", 0.0315, 0.05), Result(POINTS[1], "fall", 0.21, None)]
    measured = [Result(POINTS[0], "rise", 0.03, 0.052), Result(POINTS[1], "fall", 0.2, 0.309)]
    vectors = [parametric.Vector(0.02, -0.0355, 0.085), parametric.Vector(-0.1, 0.0, 0.15)]
    rows = [entry | {"arc": "A_B1", "wave": "exp", "load": "rc_pi", "stratum": "vector", "vector": vector}
            for entry, vector in zip(compare(played, measured), vectors)]
    path = tmp_path / "points.csv"
    bench.write_points(path, "hd", "ss", "nand2_1", rows)

    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == bench.POINT_COLUMNS + ("n_shift_mv", "p_shift_mv", "droop_pct")
        first, second = list(reader)
    assert (first["n_shift_mv"], first["p_shift_mv"], first["droop_pct"]) == ("20", "-35.5", "8.5")
    assert (second["n_shift_mv"], second["p_shift_mv"], second["droop_pct"]) == ("-100", "0", "15")
    assert (first["stratum"], first["delay_share"], second["slew_share"]) == ("vector", "0.75", "")


def test_write_points_of_nominal_rows_has_no_vector_columns(tmp_path):
    played, measured = [Result(POINTS[0], "rise", 0.0315, 0.05)], [Result(POINTS[0], "rise", 0.03, 0.052)]
    rows = [entry | {"arc": "A", "wave": "ramp", "load": "cap", "stratum": "drawn"}
            for entry in compare(played, measured)]
    bench.write_points(tmp_path / "points.csv", "hd", "tt", "inv_8", rows)
    with open(tmp_path / "points.csv", newline="") as handle:
        assert tuple(csv.DictReader(handle).fieldnames) == bench.POINT_COLUMNS


# Parametric and sensitivity schedules

class Formed(Arc):
    """An arc-state formed at a vector by the stand-in for parametric.at, with or without tables."""

    def __init__(self, nominal, vector, tables=True):
        super().__init__(nominal.key, nominal.pin, nominal.cell)
        self.nominal, self.vector, self.with_tables = nominal, vector, tables
        self.vdd = nominal.vdd * (1 - vector.droop)


def formed_at(csm, vector, tables=True):
    parametric.check(vector)
    return csm if vector.is_nominal() and tables else Formed(csm, vector, tables)


def stand_ins(monkeypatch, arcs, play_cases, reference_runs):
    def wave_case(csm, edge, corners, load, transition):
        return playback.Case(Point(transition, load.near + load.far), edge, corners, 1.0, load=load)

    monkeypatch.setattr(bench.model, "load", lambda path: arcs)
    monkeypatch.setattr(bench, "timing_conventions", lambda lib, corner: (THRESHOLDS, None))
    monkeypatch.setattr(bench.kitlib, "cell_indices", lambda lib, corner, cell: INDICES)
    monkeypatch.setattr(bench.parametric, "at", formed_at)
    monkeypatch.setattr(bench.playback, "wave_case", wave_case)
    monkeypatch.setattr(bench.playback, "play_cases", play_cases)
    monkeypatch.setattr(bench.playback, "reference_runs", reference_runs)


def expected_cases(count, arc_count, every):
    """(vector, arc-state number, edge) of each case by hand: one turn a vector, or all of them."""
    if every:
        return [(index, number, edge) for index in range(count) for number in range(arc_count)
                for edge in ("rise", "fall")]
    return [(index, (index % (2 * arc_count)) // 2, ("rise", "fall")[index % 2]) for index in range(count)]


def parametric_files(tmp_path):
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    return header, netlist


@pytest.mark.parametrize("every", [False, True])
def test_parametric_run_runs_the_transistors_first_then_plays_each_vector(monkeypatch, tmp_path, every):
    arcs = [Arc("A_B1_C1", "A"), Arc("B_A1_C1", "B"), Arc("C_A1_B1", "C")]
    calls = {"play": [], "reference": [], "forget": []}
    header, netlist = parametric_files(tmp_path)

    # every rising edge leaves the table range once, every falling edge misses its slew
    def play_cases(csm, cases, thresholds, run_dir, name="csm"):
        calls["play"].append((csm, run_dir.name, name, cases))
        [case] = cases
        found = Result(case.point, case.edge, 0.05, None if case.edge == "fall" else 0.04)
        found.excursions = ["n0"] if case.edge == "rise" else []
        return [found]

    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        assert not calls["play"], "a model played before the transistor runs"
        calls["reference"].append(runs)
        return [Result(run.case.point, run.case.edge, 0.052, 0.041, window=playback.Window(0.01, 0.2, 0.006))
                for run in runs]

    stand_ins(monkeypatch, arcs, play_cases, reference_runs)
    monkeypatch.setattr(bench.playback, "forget_models", lambda: calls["forget"].append(len(calls["play"])))
    count = len(waves.KINDS) * len(bench.LOADS)
    rows, excursions, missing, failed = bench.parametric_run(
        "hd", "nand3_1", SimpleNamespace(name="tt", temp=25.0), header, netlist, tmp_path / "out", count=count,
        every=every)

    vectors = parametric.draw(count)
    cases = expected_cases(count, len(arcs), every)
    assert len(calls["play"]) == len(rows) == len(cases)
    assert len(cases) == (count * len(arcs) * 2 if every else count)
    # one vector's formed tables at a time, and none left over at the end
    starts = [k for k, (index, _, _) in enumerate(cases) if k == 0 or cases[k - 1][0] != index]
    assert calls["forget"] == starts + [len(cases)]
    [runs] = calls["reference"]
    assert len(runs) == len(rows)

    receivers = bench.receiving_pin(arcs, "nand3_1")
    for k, ((csm, folder, name, [case]), run, row) in enumerate(zip(calls["play"], runs, rows)):
        index, number, edge = cases[k]
        wave, load_kind, shape, load = bench.parametric_draw("nand3_1", number, edge, index, INDICES,
                                                             receivers)

        # the transistor run takes the vector without tables, and no window yet
        assert run.csm.nominal is arcs[number] and run.csm.vector == vectors[index]
        assert not run.csm.with_tables
        assert run.csm.vdd == pytest.approx(1.8 * (1 - vectors[index].droop))
        assert run.case.window is None and run.case.point == case.point and run.case.edge == edge
        if load_kind == "next_cell":
            receiver = run.case.load.receiver
            assert receiver.nominal in receivers and receiver.vector == vectors[index]
            assert not receiver.with_tables
        else:
            assert run.case.load == load

        # both edges of an arc-state play one formed model, in the window of their transistor run
        assert csm.nominal is arcs[number] and csm.vector == vectors[index] and csm.with_tables
        if every and edge == "fall":
            assert csm is calls["play"][k - 1][0]
        if not every and k:
            assert csm is not calls["play"][k - 1][0]
        assert (folder, name) == (f"v{index}_{arcs[number].key}", f"csm_{edge}")
        assert case.window == playback.Window(0.01, 0.2, 0.006)
        assert case.point.transition == shape.transition
        if load_kind == "next_cell":
            receiver = case.load.receiver
            assert receiver.nominal in receivers and receiver.vector == vectors[index]
            assert receiver.with_tables
        else:
            assert case.load == load

        assert (row["arc"], row["edge"], row["wave"], row["load"], row["stratum"]) == (
            arcs[number].key, edge, wave, load_kind, "vector")
        assert row["vector"] == vectors[index]
        assert row["delay"][1] == pytest.approx(-0.002)
    rises = sum(edge == "rise" for _, _, edge in cases)
    assert (excursions, missing, failed) == (rises, len(cases) - rises, 0)


def test_parametric_run_gives_each_vector_one_case_by_default(monkeypatch, tmp_path):
    arcs = [Arc("A_B1_C1", "A"), Arc("B_A1_C1", "B")]
    header, netlist = parametric_files(tmp_path)
    played = []

    def play_cases(csm, cases, thresholds, run_dir, name="csm"):
        played.append((csm.nominal.key, cases[0].edge, csm.vector))
        return [Result(case.point, case.edge, 0.05, 0.04) for case in cases]

    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        return [Result(run.case.point, run.case.edge, 0.05, 0.04) for run in runs]

    stand_ins(monkeypatch, arcs, play_cases, reference_runs)
    monkeypatch.setattr(bench.playback, "forget_models", lambda: None)
    rows, _, _, _ = bench.parametric_run("hd", "nand3_1", SimpleNamespace(name="tt", temp=25.0), header,
                                         netlist, tmp_path / "out", count=6)
    vectors = parametric.draw(6)
    assert played == [("A_B1_C1", "rise", vectors[0]), ("A_B1_C1", "fall", vectors[1]),
                      ("B_A1_C1", "rise", vectors[2]), ("B_A1_C1", "fall", vectors[3]),
                      ("A_B1_C1", "rise", vectors[4]), ("A_B1_C1", "fall", vectors[5])]
    assert [(row["arc"], row["edge"], row["vector"]) for row in rows] == played


@pytest.mark.parametrize("every", [False, True])
def test_parametric_run_counts_a_run_that_ngspice_cannot_finish(monkeypatch, tmp_path, capsys, every):
    arcs = [Arc("A_B1_C1", "A"), Arc("B_A1_C1", "B")]
    header, netlist = parametric_files(tmp_path)
    played = []

    # the rising case of the second arc-state at the third vector stops ngspice, and a falling
    # edge misses its slew
    def play_cases(csm, cases, thresholds, run_dir, name="csm"):
        [case] = cases
        played.append((run_dir.name, name))
        if (run_dir.name, name) == ("v2_B_A1_C1", "csm_rise"):
            raise spice.SpiceError("ngspice stopped: timestep too small\nlast lines of the log")
        return [Result(case.point, case.edge, 0.05, None if case.edge == "fall" else 0.04)]

    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        return [Result(run.case.point, run.case.edge, 0.052, 0.041, window=playback.Window(0.01, 0.2, 0.006))
                for run in runs]

    stand_ins(monkeypatch, arcs, play_cases, reference_runs)
    monkeypatch.setattr(bench.playback, "forget_models", lambda: None)
    rows, excursions, missing, failed = bench.parametric_run(
        "hd", "nand3_1", SimpleNamespace(name="tt", temp=25.0), header, netlist, tmp_path / "out", count=4,
        every=every)

    cases = expected_cases(4, len(arcs), every)
    assert len(played) == len(rows) == len(cases)
    stopped = cases.index((2, 1, "rise"))
    row = rows[stopped]
    assert (row["arc"], row["edge"], row["vector"]) == ("B_A1_C1", "rise", parametric.draw(4)[2])
    assert row["delay"] is None and row["transition"] is None
    assert row["delay_model"] is None and row["transition_model"] is None
    assert row["delay_reference"] == 0.052
    assert all(other["delay"] is not None for k, other in enumerate(rows) if k != stopped)
    falls = sum(edge == "fall" for _, _, edge in cases)
    assert (excursions, failed) == (0, 1)
    assert missing == falls + 2

    err = capsys.readouterr().err
    assert "bench: vector 2 B_A1_C1 rise: ngspice stopped: timestep too small" in err
    assert "last lines of the log" not in err

    printed = bench.parametric_figures(rows, excursions, missing, failed)
    assert printed["param_failed_runs"] == 1 and printed["param_missing_crossings"] == falls + 2


@pytest.mark.parametrize("every", [False, True])
def test_parametric_run_removes_a_vectors_table_files_once_it_is_played(monkeypatch, tmp_path, every):
    arcs = [Arc("A_B1_C1", "A"), Arc("B_A1_C1", "B")]
    header, netlist = parametric_files(tmp_path)
    out = tmp_path / "out"
    seen = []

    # each play writes a table file and a log, and finds the tables of earlier vectors gone
    def play_cases(csm, cases, thresholds, run_dir, name="csm"):
        index = int(run_dir.name.split("_")[0][1:])
        tables = sorted(out.glob("v*/tables"))
        assert all(folder.parent.name.startswith(f"v{index}_") for folder in tables), tables
        own = run_dir / "tables"
        seen.append(sorted(path.name for path in own.iterdir()) if own.exists() else [])
        own.mkdir(parents=True, exist_ok=True)
        (own / f"{name}.tbl").write_text("table\n")
        (run_dir / f"{name}.log").write_text("log\n")
        return [Result(case.point, case.edge, 0.05, 0.04) for case in cases]

    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        return [Result(run.case.point, run.case.edge, 0.05, 0.04) for run in runs]

    stand_ins(monkeypatch, arcs, play_cases, reference_runs)
    monkeypatch.setattr(bench.playback, "forget_models", lambda: None)
    bench.parametric_run("hd", "nand3_1", SimpleNamespace(name="tt", temp=25.0), header, netlist, out, count=3,
                         every=every)

    # both edges of an arc-state share its table files while the vector plays
    assert seen == ([[], ["csm_rise.tbl"]] * 6 if every else [[]] * 3)
    assert not list(out.glob("v*/tables"))
    cases = expected_cases(3, len(arcs), every)
    assert sorted(path.relative_to(out).as_posix() for path in out.glob("v*/*.log")) == sorted(
        f"v{index}_{arcs[number].key}/csm_{edge}.log" for index, number, edge in cases)


def test_parametric_run_plays_without_a_window_where_the_transistors_found_none(monkeypatch, tmp_path):
    arcs = [Arc("A_B1_C1", "A")]
    played = []
    header, netlist = parametric_files(tmp_path)

    def play_cases(csm, cases, thresholds, run_dir, name="csm"):
        played.extend(cases)
        return [Result(case.point, case.edge, 0.05, 0.04) for case in cases]

    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        return [Result(run.case.point, run.case.edge, None, None) for run in runs]

    stand_ins(monkeypatch, arcs, play_cases, reference_runs)
    monkeypatch.setattr(bench.playback, "forget_models", lambda: None)
    rows, _, missing, failed = bench.parametric_run("hd", "nand3_1", SimpleNamespace(name="tt", temp=25.0),
                                                    header, netlist, tmp_path / "out", count=2)
    assert len(played) == 2 and all(case.window is None for case in played)
    assert missing == 2 * len(rows) and failed == 0


def pair_delay(csm, edge, coefficients):
    vector = getattr(csm, "vector", parametric.NOMINAL)
    base = 0.05 if edge == "rise" else 0.07
    return base + sum(coefficient * getattr(vector, name) for name, coefficient in coefficients.items())


MODEL_SLOPES = {"n_shift": 0.1, "p_shift": -0.2, "droop": 0.3}
REFERENCE_SLOPES = {"n_shift": 0.12, "p_shift": -0.18, "droop": 0.27}


def test_sensitivity_run_differences_each_pair(monkeypatch, tmp_path):
    arcs = [Arc("A_B1_C1", "A"), Arc("B_A1_C1", "B")]
    calls = {"play": [], "reference": []}
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")

    def play_cases(csm, cases, thresholds, run_dir, name="csm"):
        calls["play"].append((csm, run_dir.name, cases))
        return [Result(case.point, case.edge, pair_delay(csm, case.edge, MODEL_SLOPES), 0.04,
                       window=playback.Window(0.01, 0.2, 0.006)) for case in cases]

    # the transistor pair at full droop misses its falling delay
    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        calls["reference"].append(runs)
        found = []
        for run in runs:
            drooped = getattr(run.csm, "vector", parametric.NOMINAL).droop
            delay = None if drooped and run.case.edge == "fall" else pair_delay(run.csm, run.case.edge,
                                                                                REFERENCE_SLOPES)
            found.append(Result(run.case.point, run.case.edge, delay, 0.04))
        return found

    stand_ins(monkeypatch, arcs, play_cases, reference_runs)
    changes = bench.sensitivity_run("hd", "nand3_1", SimpleNamespace(name="tt", temp=25.0), header, netlist,
                                    tmp_path / "out")

    folders = [f"{name}_{side}_{edge}" for name in bench.PAIR_VECTORS for side in (0, 1)
               for edge in ("rise", "fall")]
    assert [folder for _, folder, _ in calls["play"]] == folders
    for csm, folder, [case] in calls["play"]:
        name, side = folder.rsplit("_", 2)[:2]
        vector = bench.PAIR_VECTORS[name][int(side)]
        assert getattr(csm, "nominal", csm) is arcs[0]
        assert getattr(csm, "vector", parametric.NOMINAL) == vector
        assert case.step_scale == bench.PAIR_STEP_SCALE
        assert case.point == Point(INDEX_1[3], INDEX_2[0])
    [runs] = calls["reference"]
    assert [run.csm for run in runs] == [csm for csm, _, _ in calls["play"]]

    spans = {"n_shift": 0.04, "p_shift": 0.04, "droop": 0.15}
    for name in ("n_shift", "p_shift"):
        for edge in ("rise", "fall"):
            model_change, reference_change = changes[name][edge]
            assert model_change == pytest.approx(MODEL_SLOPES[name] * spans[name])
            assert reference_change == pytest.approx(REFERENCE_SLOPES[name] * spans[name])
    assert changes["droop"]["rise"] == pytest.approx((0.3 * 0.15, 0.27 * 0.15))
    assert changes["droop"]["fall"] is None

    printed = bench.sensitivity_figures(changes)
    assert printed["sensitivity_error_pct_p_shift"] == pytest.approx(100 * 0.02 / 0.18)
    assert printed["sensitivity_missing_crossings"] == 1


# Entry point of the parametric modes

def test_main_parametric_writes_points_with_vectors(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, "25")
    rows = [vector_row(share(0.4), share(0.3)) | {"arc": "A", "delay_model": 0.031, "delay_reference": 0.03,
                                                  "transition_model": 0.05, "transition_reference": 0.049}]
    monkeypatch.setattr(bench, "run", lambda *args: pytest.fail("the nominal bench ran"))
    monkeypatch.setattr(bench, "parametric_run", lambda *args, every: (rows, 0, 1, 0))
    assert bench.main(ARGS + ["--parametric"]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["param_delay_share"]) == 0.4
    assert printed["param_missing_crossings"] == "1"
    assert printed["param_failed_runs"] == "0"
    with open(tmp_path / "bench" / "points.csv", newline="") as handle:
        [written] = list(csv.DictReader(handle))
    assert (written["n_shift_mv"], written["p_shift_mv"], written["droop_pct"]) == ("10", "0", "0")


@pytest.mark.parametrize("extra, every", [([], False), (["--every-arc"], True)])
def test_main_parametric_passes_every_arc_on(monkeypatch, tmp_path, capsys, extra, every):
    signoff_env(monkeypatch, tmp_path, "25")
    asked = []

    def parametric_run(lib, short, corner, header_path, netlist_path, out_dir, every=False):
        asked.append((lib, short, out_dir, every))
        return [vector_row(None, None) | {"arc": "A", "delay_model": None, "delay_reference": 0.03,
                                          "transition_model": None, "transition_reference": 0.049}], 0, 2, 1

    monkeypatch.setattr(bench, "parametric_run", parametric_run)
    assert bench.main(ARGS + ["--parametric", *extra]) == 0
    assert asked == [("hd", "inv_8", tmp_path / "bench", every)]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["param_failed_runs"], printed["param_missing_crossings"]) == ("1", "2")


def test_main_sensitivity_prints_the_pair_figures(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, "25")
    monkeypatch.setattr(bench, "sensitivity_run", lambda *args: pairs(n_shift={"rise": (0.003, 0.0032)}))
    assert bench.main(ARGS + ["--sensitivity"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_n_shift_ps_per_mv"]) == pytest.approx(0.075)
    assert printed["sensitivity_missing_crossings"] == "0"
    assert not (tmp_path / "bench" / "points.csv").exists()


def test_main_parametric_with_a_model_without_sensitivities_exits_1(monkeypatch, tmp_path, capsys):
    signoff_env(monkeypatch, tmp_path, "25")

    def refused(*args, every):
        raise parametric.ParameterError("the model stores no sensitivities; rebuild it with this version")

    monkeypatch.setattr(bench, "parametric_run", refused)
    assert bench.main(ARGS + ["--parametric"]) == 1
    assert "stores no sensitivities" in capsys.readouterr().err


def test_main_takes_one_mode_only(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, "25")
    with pytest.raises(SystemExit) as raised:
        bench.main(ARGS + ["--parametric", "--sensitivity"])
    assert raised.value.code == 2
