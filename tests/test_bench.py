"""Allowance, unseen points, comparison and printed figures of the sign-off bench."""

from types import SimpleNamespace

import numpy as np
import pytest

from hisens import bench, playback
from hisens.bench import allowance, compare, figures, unseen_points, worst
from hisens.playback import Point, Result

# hd inv_8 index vectors at tt (ns, pF)
INDEX_1 = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
INDEX_2 = np.array([0.0005, 0.00178511, 0.00637323, 0.0227538, 0.081236, 0.29003, 1.03547])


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


# Unseen points

def test_unseen_points_repeat_for_a_seed():
    first = unseen_points(INDEX_1, INDEX_2, 5, 20261219)
    assert unseen_points(INDEX_1, INDEX_2, 5, 20261219) == first
    assert unseen_points(INDEX_1, INDEX_2, 5, 20261220) != first
    assert len(first) == 5


def test_unseen_points_inside_and_off_the_index():
    points = unseen_points(INDEX_1, INDEX_2, 200, 7)
    for point in points:
        assert INDEX_1[0] < point.transition < INDEX_1[-1]
        assert INDEX_2[0] < point.load < INDEX_2[-1]
        assert not np.any(np.isclose(point.transition, INDEX_1, rtol=1e-9, atol=0))
        assert not np.any(np.isclose(point.load, INDEX_2, rtol=1e-9, atol=0))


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

def row(delay, transition):
    return {"point": Point(0.05, 0.002), "edge": "rise", "delay": delay, "transition": transition}


@pytest.mark.parametrize("order", [1, -1])
def test_figures(order):
    unseen = [row((0.5, 0.001, 0.03), (1.2, -0.006, 0.1)),
              row((0.75, -0.0015, 0.025), (0.3, 0.001, 0.08))][::order]
    small = [row((0.2, 0.0004, 0.01), (1.4, 0.0028, 0.02)),
             row((1.6, 0.0032, 0.012), (0.1, 0.0002, 0.02))][::order]
    printed = figures(unseen, small, 2, 1)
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
    printed = figures([row(None, (0.3, 0.001, 0.08))], [row(None, None)], 0, 0)
    assert "delay_share" not in printed
    assert "delay_error_pct" not in printed
    assert "delay_error_ps" not in printed
    assert "small_load_share" not in printed
    assert printed["slew_share"] == 0.3
    assert printed["excursions"] == 0
    assert printed["missing_crossings"] == 0


def test_figures_with_nothing_measured():
    assert figures([], [], 0, 3) == {"excursions": 0, "missing_crossings": 3}


# One transistor session a cell

class Arc:
    def __init__(self, key):
        self.key = key


def test_run_sends_every_point_of_a_cell_to_one_reference_call(monkeypatch, tmp_path):
    arcs = [Arc("A_B1_C1"), Arc("B_A1_C1"), Arc("C_A1_B1")]
    calls = {"play": 0, "reference": []}
    index = SimpleNamespace(index_1=[0.01, 0.1, 1.5], index_2=[0.0005, 0.01, 0.5])
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")

    def play(csm, points, edge, *args, **kwargs):
        calls["play"] += 1
        return [Result(point, edge, 0.05, 0.04, edge_time=0.04,
                       window=playback.Window(0.01, 0.2, 0.006)) for point in points]

    def reference_runs(runs, subckt, text, thresholds, run_dir, corner=None):
        calls["reference"].append(len(runs))
        return [Result(run.case.point, run.case.edge, 0.05, 0.04) for run in runs]

    monkeypatch.setattr(bench.model, "load", lambda path: arcs)
    monkeypatch.setattr(bench, "timing_conventions", lambda lib, corner: (None, None))
    monkeypatch.setattr(bench.kitlib, "cell_indices", lambda lib, corner, cell: index)
    monkeypatch.setattr(bench.playback, "play", play)
    monkeypatch.setattr(bench.playback, "input_cases",
                        lambda csm, points, edge, thresholds, driver: [
                            playback.Case(point, edge, [(0.02, 0.0), (0.05, 1.8)], 1.0)
                            for point in points])
    monkeypatch.setattr(bench.playback, "reference_runs", reference_runs)
    corner = SimpleNamespace(name="tt", temp=25.0)
    unseen, small, excursions, missing = bench.run("hd", "nand3_1", corner, header, netlist,
                                                   tmp_path / "out")

    points = 1 + bench.UNSEEN_POINTS
    assert calls["play"] == len(arcs) * 2
    assert calls["reference"] == [len(arcs) * 2 * points]
    assert len(small) == len(arcs) * 2 and len(unseen) == len(arcs) * 2 * bench.UNSEEN_POINTS
    assert excursions == 0 and missing == 0
