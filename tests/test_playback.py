"""Playback without ngspice: edges, windows, control lines, measurement and the run schedule."""

import itertools
import math
from types import SimpleNamespace

import numpy as np
import pytest

from hisens import measure, playback
from hisens.characterise import ElementTables, Table
from hisens.model import ArcCsm
from hisens.playback import (Case, PlaybackError, Point, Result, Run, Window, charge_at, clipped,
                             output_edge, padded, union, window_around)

THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate=1.0)
VDD = 1.8


# Output edge

@pytest.mark.parametrize("sense, edge, out", [
    ("positive_unate", "rise", "rise"),
    ("positive_unate", "fall", "fall"),
    ("negative_unate", "rise", "fall"),
    ("negative_unate", "fall", "rise"),
])
def test_output_edge(sense, edge, out):
    assert output_edge(sense, edge) == out


@pytest.mark.parametrize("sense", ["non_unate", "negative"])
def test_output_edge_needs_one_sense(sense):
    with pytest.raises(PlaybackError):
        output_edge(sense, "rise")


# Made-up arc-states

def current_table(peak):
    axis = np.array([-0.6, 0.0, 2.4])
    values = np.full((3, 3), 0.1 * peak)
    values[2, 1] = -peak
    return Table([axis, axis], values)


def csm(dn_peaks, up_peak=8e-3):
    """An inverter-like arc-state whose pull-down elements have the given peak currents."""
    elements, tables = [], {}
    for index, peak in enumerate(dn_peaks):
        name = f"dn{index}"
        elements.append({"name": name, "network": "dn", "axes": ["A", "Y"], "currents": ["Y"]})
        tables[name] = ElementTables(name, "dn", ["A", "Y"], {"Y": current_table(peak)}, {})
    elements.append({"name": "up0", "network": "up", "axes": ["A", "Y"], "currents": ["Y"]})
    tables["up0"] = ElementTables("up0", "up", ["A", "Y"], {"Y": current_table(up_peak)}, {})
    return ArcCsm("sky130_fd_sc_hd__inv_8", "hd", {"name": "tt", "vdd": VDD, "temp": 25}, "A", "Y",
                  {}, "negative_unate", ["Y"], elements, tables, {})


# Drive resistance and stop time

@pytest.mark.parametrize("peaks", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_weaker_element_sets_the_drive_resistance(peaks):
    # a rising input makes a falling output, so the pull-down network drives
    assert playback.drive_resistance(csm(peaks), "rise") == pytest.approx(VDD / 1e-3 * 2)
    assert playback.drive_resistance(csm(peaks), "fall") == pytest.approx(VDD / 8e-3)


@pytest.mark.parametrize("peaks", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_weaker_table_of_one_element_sets_its_peak(peaks):
    model = csm([9e-3])
    model.tables["dn0"].currents = {"Y": current_table(peaks[0]), "n0": current_table(peaks[1])}
    assert playback.drive_resistance(model, "rise") == pytest.approx(VDD / 2e-3)


def test_drive_resistance_needs_the_driving_network():
    with pytest.raises(PlaybackError, match="no dn element"):
        playback.drive_resistance(csm([]), "rise")


def test_drive_resistance_of_a_network_without_current_raises():
    model = csm([1e-3])
    model.tables["dn0"].currents = {"Y": Table(current_table(1.0).axes, np.zeros((3, 3)))}
    with pytest.raises(ZeroDivisionError):
        playback.drive_resistance(model, "rise")


def test_stop_time_grows_with_load():
    model = csm([1e-3, 4e-3])
    # 0.02 + 1.2 * 0.2 + 0.05 + 4 * 3600 ohm * (0.01 + 0.005) pF
    assert playback.stop_time(model, "rise", Point(0.1, 0.01), 0.2) == pytest.approx(0.526)
    stops = [playback.stop_time(model, "rise", Point(0.1, load), 0.2)
             for load in (0.0005, 0.01, 0.0100001, 0.3)]
    assert all(b > a for a, b in zip(stops, stops[1:]))


# Window

def test_pulse_by_hand():
    # corners every 0.1 ns from 1 ns: 2.5 periods of four spacings, so three
    assert Window(1.0, 2.0, 0.1).pulse() == pytest.approx(
        [0.0, 0.0, 1e-9, 1e-10, 1e-10, 1e-10, 4e-10, 3], rel=1e-12)


def test_pulse_corners_cover_the_window():
    window = Window(0.3, 1.1, 0.07)
    low, high, delay, rise, fall, width, period, count = window.pulse()
    corners = [delay + k * period + offset for k in range(count)
               for offset in (0.0, rise, rise + width, rise + width + fall)]
    steps = np.diff(corners)
    assert corners[0] == pytest.approx(0.3e-9)
    assert np.allclose(steps, 0.07e-9, rtol=1e-9)
    assert corners[-1] + 0.07e-9 >= 1.1e-9


@pytest.mark.parametrize("end, fits", [(1.5, True), (1.5001, False)])
def test_breakpoint_limit(monkeypatch, end, fits):
    # three periods of four corners fill a limit of twelve exactly
    monkeypatch.setattr(playback, "BREAKPOINT_LIMIT", 12)
    window = Window(0.0, end, 0.125)
    if fits:
        assert window.pulse()[-1] == 3
    else:
        with pytest.raises(PlaybackError, match="16 breakpoints"):
            window.pulse()


@pytest.mark.parametrize("start, end, spacing", [
    (1.0, 1.0, 0.1),
    (1.0, 0.999, 0.1),
    (-0.001, 1.0, 0.1),
    (0.0, 1.0, 0.0),
    (0.0, 1.0, -0.1),
    (math.nan, 1.0, 0.1),
    (0.0, math.inf, 0.1),
    (0.0, 1.0, math.nan),
    (0.0, 1.0, math.inf),
])
def test_bad_window_raises(start, end, spacing):
    with pytest.raises(PlaybackError):
        Window(start, end, spacing)


def test_window_just_inside_its_checks():
    assert Window(0.0, 1e-9, 1e-12).start == 0.0
    assert Window(1.0, 1.000001, 1e-9).end == 1.000001


@pytest.mark.parametrize("times, inside", [
    ([1.0, 1.5, 2.0], True),
    ([1.5, 1.2], True),
    ([0.999999, 1.5], False),
    ([1.5, 2.000001], False),
    ([1.5, math.nan], False),
    ([], False),
])
def test_holds(times, inside):
    assert Window(1.0, 2.0, 0.1).holds(times) is inside


# Windows around an edge

@pytest.mark.parametrize("crossings", [(1.0, 1.1, 1.2), (1.2, 1.1, 1.0)])
def test_window_around_lead_trail_and_spacing(crossings):
    # two edges before the first crossing, one after the last, steps of 0.15 edges
    window = window_around(crossings, 0.2)
    assert (window.start, window.end, window.spacing) == pytest.approx((0.6, 1.4, 0.03))


def test_window_around_starts_at_zero_at_the_earliest():
    window = window_around((0.1, 0.2, 0.3), 0.2)
    assert window.start == 0.0 and window.end == pytest.approx(0.5)


@pytest.mark.parametrize("stop, end", [(1.3, 1.3), (1.4001, 1.4), (math.inf, 1.4)])
def test_window_around_is_cut_at_the_stop(stop, end):
    assert window_around((1.0, 1.1, 1.2), 0.2, stop).end == pytest.approx(end)


@pytest.mark.parametrize("stop", [0.6, 0.5])
def test_window_around_past_the_stop_is_none(stop):
    assert window_around((1.0, 1.1, 1.2), 0.2, stop) is None
    assert window_around((1.0, 1.1, 1.2), 0.2, 0.6001) is not None


@pytest.mark.parametrize("crossings, edge_time", [
    ((), 0.2),
    (None, 0.2),
    ((1.0, 1.1, 1.2), None),
    ((1.0, 1.1, 1.2), 0.0),
    ((1.0, 1.1, 1.2), -0.2),
])
def test_window_around_without_an_edge_is_none(crossings, edge_time):
    assert window_around(crossings, edge_time) is None


@pytest.mark.parametrize("stop", [math.inf, 5.0])
def test_window_around_with_a_garbled_edge_time_raises(stop):
    with pytest.raises(PlaybackError):
        window_around((1.0, 1.1, 1.2), math.nan, stop)


@pytest.mark.parametrize("crossings", [(1.0, math.nan), (math.nan, 1.0), (1.0, math.inf)])
def test_window_around_with_a_garbled_crossing_raises(crossings):
    with pytest.raises(PlaybackError):
        window_around(crossings, 0.2, 5.0)


@pytest.mark.parametrize("limit", [40, playback.BREAKPOINT_LIMIT])
@pytest.mark.parametrize("share", [0.999, 1.001])
def test_window_around_spacing_floor(monkeypatch, limit, share):
    # the crossings span a window whose floor spacing meets 0.15 edges at share 1
    monkeypatch.setattr(playback, "BREAKPOINT_LIMIT", limit)
    edge_time = 0.01
    span = share * playback.WINDOW_SPACING * edge_time * (limit - 4)
    crossings = (1.0, 1.0 + span - 3 * edge_time)
    window = window_around(crossings, edge_time)
    assert window.end - window.start == pytest.approx(span)
    if share < 1:
        assert window.spacing == pytest.approx(playback.WINDOW_SPACING * edge_time)
    else:
        assert window.spacing == pytest.approx(span / (limit - 4))
    assert 4 * window.pulse()[-1] <= limit


def test_window_around_wide_edge_stays_under_the_limit():
    window = window_around((1.0, 50.0, 100.0), 1e-4)
    assert 4 * window.pulse()[-1] <= playback.BREAKPOINT_LIMIT


@pytest.mark.parametrize("stop, expected", [
    (3.0, Window(1.0, 2.0, 0.1)),
    (2.0, Window(1.0, 2.0, 0.1)),
    (1.5, Window(1.0, 1.5, 0.1)),
    (1.000001, Window(1.0, 1.000001, 0.1)),
    (1.0, None),
    (0.5, None),
])
def test_clipped(stop, expected):
    assert clipped(Window(1.0, 2.0, 0.1), stop) == expected


def test_clipped_without_a_window():
    assert clipped(None, 3.0) is None


def test_clipped_at_a_garbled_stop_raises():
    with pytest.raises(PlaybackError):
        clipped(Window(1.0, 2.0, 0.1), math.nan)


UNION = [Window(1.0, 3.0, 0.2), Window(2.0, 4.0, 0.3), Window(1.5, 2.5, 0.05)]


@pytest.mark.parametrize("windows", list(itertools.permutations(UNION)))
def test_union_takes_least_start_greatest_end_least_spacing(windows):
    assert union(windows) == Window(1.0, 4.0, 0.05)


@pytest.mark.parametrize("windows", [[], [UNION[0], None], [None, UNION[0]], [None]])
def test_union_with_a_window_missing_is_none(windows):
    assert union(windows) is None


# Control lines

def test_control_line_limit():
    text = "x" * playback.LINE_LIMIT
    assert playback.control_line(text) is text
    with pytest.raises(PlaybackError):
        playback.control_line(text + "x")


def line_case(window=None, step_scale=1.0):
    return Case(Point(0.1, 0.02), "rise", [(0.02, 0.0), (0.19, VDD)], 2.0, window, step_scale)


def test_run_lines_without_a_window():
    lines = playback.run_lines(line_case(), 3, [("vin", [(0.02, 0.0), (0.19, VDD)])], [("cl", 2e-14)], True,
                               "v(in) v(n0)")
    assert lines[0] == "alter @vin[pwl] = [ 2.000000000e-11 0 1.900000000e-10 1.8 ]"
    assert lines[1] == "alter cl = 2.000000e-14"
    # the breakpoint pulse starts past the stop time
    assert lines[2].split()[4:12] == [f"{v:.9e}" for v in (0, 0, 4e-9, 2e-9, 2e-9, 2e-9, 8e-9, 1)]
    assert lines[3] == "tran 2.0000e-11 2.0000e-09 uic"
    assert lines[4:] == ["wrdata case3.dat v(in) v(n0)", "destroy all"]


def test_run_lines_with_a_window_and_step_scale():
    window = Window(0.5, 1.5, 0.02)
    lines = playback.run_lines(line_case(window, 0.5), 0, [], [("cl", 2e-14)], False, "v(out)")
    expected = Window(0.5, 1.5, 0.01).pulse()
    assert lines[1].split()[4:12] == [f"{v:.9e}" for v in expected]
    assert lines[2] == "tran 1.0000e-11 2.0000e-09"


def test_run_lines_with_a_long_source_raises():
    corners = [(0.001 * k, VDD * k / 300) for k in range(301)]
    with pytest.raises(PlaybackError, match="control line"):
        playback.run_lines(line_case(), 0, [("vin", corners)], [("cl", 2e-14)], True, "v(in)")


# Input edge

def collinear(corners, points):
    times, levels = zip(*points)
    return np.allclose([v for _, v in corners], np.interp([t for t, _ in corners], times, levels),
                       atol=1e-12)


def test_pwl_corners_share_pieces_by_duration():
    points = [(0.0, 0.0), (1.0, 0.45), (4.0, VDD)]
    corners = playback.pwl_corners(points)
    times = [t for t, _ in corners]
    assert len(corners) == playback.RAMP_PIECES + 1
    # a quarter of the time takes a quarter of the pieces
    assert times.index(1.0) == 5
    assert np.allclose(np.diff(times[:6]), 0.2) and np.allclose(np.diff(times[5:]), 0.2)
    assert collinear(corners, points)
    assert corners[0] == points[0] and corners[-1] == pytest.approx(points[-1])


def test_pwl_corners_give_a_short_segment_one_piece():
    points = [(0.0, 0.0), (0.001, 0.1), (1.0, 1.7), (1.0001, VDD)]
    corners = playback.pwl_corners(points, pieces=10)
    times = [t for t, _ in corners]
    assert times[:2] == [0.0, 0.001]
    assert len(corners) == 1 + 1 + 10 + 1
    assert np.all(np.diff(times) > 0)
    assert collinear(corners, points)


def test_pwl_corners_of_a_driver_ramp():
    driver = measure.Driver((0.01, 1.0), (0.0, 0.3, 0.7, 1.0),
                            ((0.0, 0.003, 0.009, 0.02), (0.0, 0.2, 0.8, 1.6)))
    points = measure.ramp(0.5, VDD, THRESHOLDS, "fall", playback.START_NS, driver)
    corners = playback.pwl_corners(points)
    for point in points:
        assert any(np.allclose(point, corner) for corner in corners)
    assert collinear(corners, points)


def test_pwl_corners_without_points_raises():
    with pytest.raises(IndexError):
        playback.pwl_corners([])


def recorded(wave, stop, shift=0.0):
    """Times and input of a run that steps onto every corner, the edge moved by shift."""
    corners = playback.pwl_corners(wave)
    times = np.union1d(np.linspace(0.0, stop, 201), [t for t, _ in corners])
    levels = np.interp(times - shift, [t for t, _ in wave], [v for _, v in wave])
    return times, levels


def input_case(edge, window=None):
    wave = measure.ramp(0.1, VDD, THRESHOLDS, edge, playback.START_NS)
    return Case(Point(0.1, 0.01), edge, wave, 1.0, window)


def steepest(wave):
    times, levels = np.array(wave).T
    return float(np.max(np.abs(np.diff(levels) / np.diff(times))))


# a shift that moves the ramp's input by just under and just over the tolerance
SHIFT_LIMIT = playback.INPUT_TOLERANCE / steepest(input_case("rise").wave)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift", [0.0, 0.9 * SHIFT_LIMIT, -0.9 * SHIFT_LIMIT])
def test_check_input_passes_the_own_edge(edge, shift):
    case = input_case(edge)
    times, vin = recorded(case.wave, case.stop, shift)
    playback.check_input(case, times, vin, VDD)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift", [1.1 * SHIFT_LIMIT, -1.1 * SHIFT_LIMIT, 1e-5, 0.01])
def test_check_input_raises_on_a_shifted_edge(edge, shift):
    case = input_case(edge)
    times, vin = recorded(case.wave, case.stop, shift)
    with pytest.raises(PlaybackError):
        playback.check_input(case, times, vin, VDD)


def test_check_input_raises_on_a_flat_or_opposite_input():
    case = input_case("rise")
    times, vin = recorded(case.wave, case.stop)
    with pytest.raises(PlaybackError):
        playback.check_input(case, times, np.zeros_like(vin), VDD)
    with pytest.raises(PlaybackError):
        playback.check_input(case, times, VDD - vin, VDD)
    with pytest.raises(PlaybackError):
        playback.check_input(case, [], [], VDD)


def test_check_input_takes_an_edge_that_rests_on_mid_supply():
    # a bump whose merged corners hold the input at exactly half the supply for 0.1 ps
    wave = [(0.02, VDD), (0.1267166, VDD / 2), (0.1268195, VDD / 2), (0.2, 0.0)]
    case = Case(Point(0.1, 0.01), "fall", wave, 1.0)
    times, vin = recorded(wave, case.stop)
    playback.check_input(case, times, vin, VDD)


# Output crossings

SKEWED = measure.Thresholds(0.5, 0.5, 0.45, 0.55, 0.1, 0.9, 0.3, 0.7, derate=1.0)


def test_crossing_times_of_a_rising_output():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    vout = np.array([0.0, 0.0, VDD, VDD])
    found = playback.crossing_times(times, vout, VDD, SKEWED, "rise")
    assert found == pytest.approx((1.1, 1.45, 1.9))


def test_crossing_times_of_a_falling_output():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    vout = np.array([VDD, VDD, 0.0, 0.0])
    found = playback.crossing_times(times, vout, VDD, SKEWED, "fall")
    # upper 70%, delay 55%, lower 30%, in the order the output passes them
    assert found == pytest.approx((1.3, 1.45, 1.7))


@pytest.mark.parametrize("top, count", [(0.9 * VDD, 3), (0.899 * VDD, 0)])
def test_crossing_times_miss_an_uncrossed_level(top, count):
    times = np.array([0.0, 1.0, 2.0, 3.0])
    vout = np.array([0.0, 0.0, top, top])
    assert len(playback.crossing_times(times, vout, VDD, SKEWED, "rise")) == count


# Results

BOUNDS = (-0.6, 2.4)
HALF = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate=0.5)


def falling_run(case, stack):
    """Input, an output falling from 0.15 to 0.35 ns, and a stack node set per sample."""
    times, vin = recorded(case.wave, case.stop)
    vout = np.interp(times, [0.15, 0.35], [VDD, 0.0])
    return times, np.column_stack([vin, vout, stack(times)])


def test_result_of_measures_the_run():
    window = Window(0.1, 0.5, 0.01)
    case = Case(Point(0.1, 0.01), "rise", measure.ramp(0.1, VDD, HALF, "rise", 0.02), 1.0, window)
    times, columns = falling_run(case, lambda t: np.full_like(t, 0.9))
    result = playback.result_of(case, times, columns, ["Y", "n1"], HALF, VDD, "fall", BOUNDS)

    middle = 0.02 + 0.5 * 0.1 * 0.5 / 0.6
    assert result.delay == pytest.approx(0.25 - middle)
    # 80% to 20% takes 0.12 ns, which the derate of one half doubles
    assert result.transition == pytest.approx(0.24)
    assert result.edge_time == pytest.approx(0.12)
    assert result.crossings == pytest.approx((0.19, 0.25, 0.31))
    assert result.extremes["Y"] == pytest.approx((0.0, VDD))
    assert result.extremes["n1"] == pytest.approx((0.9, 0.9))
    assert result.excursions == [] and result.missing == 0
    assert result.window == window and result.steps == len(times)


@pytest.mark.parametrize("level, excursion", [
    (BOUNDS[1] + 0.999e-9, False),
    (BOUNDS[1] + 1.001e-9, True),
    (BOUNDS[0] - 0.999e-9, False),
    (BOUNDS[0] - 1.001e-9, True),
])
def test_result_of_excursion_limit(level, excursion):
    case = Case(Point(0.1, 0.01), "rise", measure.ramp(0.1, VDD, HALF, "rise", 0.02), 1.0)

    def stack(times):
        trace = np.full_like(times, 0.9)
        trace[len(times) // 2] = level
        return trace

    times, columns = falling_run(case, stack)
    result = playback.result_of(case, times, columns, ["Y", "n1"], HALF, VDD, "fall", BOUNDS)
    assert result.excursions == (["n1"] if excursion else [])


def test_result_of_counts_a_missing_output_edge():
    case = Case(Point(0.1, 0.01), "rise", measure.ramp(0.1, VDD, HALF, "rise", 0.02), 1.0)
    times, columns = falling_run(case, lambda t: np.full_like(t, 0.9))
    columns[:, 1] = np.maximum(columns[:, 1], 0.3 * VDD)
    result = playback.result_of(case, times, columns, ["Y", "n1"], HALF, VDD, "fall", BOUNDS)
    assert result.missing == 1 and result.transition is None and result.edge_time is None
    assert result.crossings == ()


# Run schedule

class Bench:
    """A session of made-up results: a point finds its edge once its stop reaches `needs`.

    Every point crosses at 1.0, 1.05 and 1.1 ns with an edge of 0.1 ns.
    """

    def __init__(self, needs, drop=False):
        self.needs = needs
        self.drop = drop
        self.calls = []

    def __call__(self, runs, tag):
        results = [self.result(run.case) for run in runs]
        self.calls.append((tag, [run.case for run in runs], results))
        return results[:-1] if self.drop else results

    def result(self, case):
        if case.stop < self.needs[case.point]:
            return Result(case.point, case.edge, None, None, window=case.window)
        return Result(case.point, case.edge, 0.05, 0.1, edge_time=0.1, window=case.window,
                      crossings=(1.0, 1.05, 1.1))

    def tags(self):
        return [tag for tag, _, _ in self.calls]

    def points(self, tag):
        return [[case.point for case in cases] for name, cases, _ in self.calls if name == tag]


class Locator:
    def __init__(self):
        self.calls = []

    def __call__(self, run, result):
        self.calls.append(result.point)
        return playback.locate(run, result)


FOUND = Window(0.8, 1.2, 0.015)


def runs_of(*stops, windows=None):
    windows = windows or [None] * len(stops)
    return [Run(None, Case(Point(1.0, k), "rise", [], stop, window))
            for k, (stop, window) in enumerate(zip(stops, windows))]


def windows_equal(found, expected):
    return (found.start, found.end, found.spacing) == pytest.approx(
        (expected.start, expected.end, expected.spacing))


@pytest.mark.parametrize("need, coarse, fine", [
    (2.0, 1, True),
    (4.0, 2, True),
    (16.0, 4, True),
    (16.001, 4, False),
    (math.inf, 4, False),
])
def test_two_runs_double_the_stop_up_to_the_limit(need, coarse, fine):
    bench = Bench({Point(1.0, 0): need})
    results = playback.two_runs(runs_of(2.0), bench, Locator())

    assert bench.tags() == [f"coarse{k}" for k in range(coarse)] + (["fine"] if fine else [])
    stops = [cases[0].stop for _, cases, _ in bench.calls]
    assert stops[:coarse] == [2.0 * 2 ** k for k in range(coarse)]
    if fine:
        assert stops[-1] == stops[coarse - 1]
        assert results[0] is bench.calls[-1][2][0] and results[0].missing == 0
        assert windows_equal(results[0].window, FOUND)
    else:
        # the miss is kept from the last coarse run
        assert results[0] is bench.calls[-1][2][0]
        assert results[0].missing == 2 and results[0].window is None


@pytest.mark.parametrize("need, fine", [(4.0, True), (4.001, False)])
def test_two_runs_follow_the_doubling_limit(monkeypatch, need, fine):
    monkeypatch.setattr(playback, "STOP_DOUBLINGS", 1)
    bench = Bench({Point(1.0, 0): need})
    playback.two_runs(runs_of(2.0), bench, Locator())
    assert bench.tags() == ["coarse0", "coarse1"] + (["fine"] if fine else [])


def test_two_runs_give_one_fine_run_with_the_located_window():
    bench = Bench({Point(1.0, k): 2.0 for k in range(3)})
    locator = Locator()
    results = playback.two_runs(runs_of(2.0, 2.0, 2.0), bench, locator)

    assert bench.tags() == ["coarse0", "fine"]
    assert locator.calls == [Point(1.0, k) for k in range(3)]
    fine = bench.calls[1][1]
    assert [case.point for case in fine] == [Point(1.0, k) for k in range(3)]
    assert all(windows_equal(case.window, FOUND) for case in fine)
    assert [result.point for result in results] == [Point(1.0, k) for k in range(3)]
    assert all(result.window is case.window for result, case in zip(results, fine))


def test_two_runs_keep_the_order_of_a_mixed_batch():
    needs = {Point(1.0, 0): 2.0, Point(1.0, 1): 4.0, Point(1.0, 2): math.inf, Point(1.0, 3): 2.0}
    bench = Bench(needs)
    results = playback.two_runs(runs_of(2.0, 2.0, 2.0, 2.0), bench, Locator())

    assert bench.tags() == ["coarse0", "coarse1", "coarse2", "coarse3", "fine"]
    assert bench.points("coarse1") == [[Point(1.0, 1), Point(1.0, 2)]]
    assert bench.points("coarse3") == [[Point(1.0, 2)]]
    assert bench.points("fine") == [[Point(1.0, 0), Point(1.0, 1), Point(1.0, 3)]]
    assert [case.stop for case in bench.calls[-1][1]] == [2.0, 4.0, 2.0]
    assert [result.point for result in results] == [Point(1.0, k) for k in range(4)]
    assert [result.missing for result in results] == [0, 0, 2, 0]


def test_two_runs_need_a_run():
    with pytest.raises(PlaybackError):
        playback.two_runs([], Bench({}), Locator())


# Bench crossings run from 1.0 to 1.1 ns with an edge of 0.1 ns, so a given window
# must start by 0.85 ns (three quarters of a 0.2 ns lead) and end from 1.175 ns on.
FRAMING = [Window(0.8, 1.2, 0.01), Window(0.85, 1.175, 0.02)]


def test_windowed_runs_with_framing_windows_take_one_session():
    bench = Bench({Point(1.0, k): 2.0 for k in range(2)})
    locator = Locator()
    results = playback.windowed_runs(runs_of(2.0, 2.0, windows=FRAMING), bench, locator)

    assert bench.tags() == ["given"] and locator.calls == []
    assert [result.window for result in results] == FRAMING


def test_windows_cut_at_the_start_or_the_stop_frame():
    bench = Bench({Point(1.0, 0): 1.15, Point(1.0, 1): 1.15})
    windows = [Window(0.0, 1.15, 0.01), Window(0.95, 1.2, 0.01)]
    results = playback.windowed_runs(runs_of(1.15, 1.15, windows=windows), bench, Locator())
    # the first window runs from the start and ends at the stop; the second has too short a lead
    assert bench.points("given") == [[Point(1.0, 0), Point(1.0, 1)]]
    assert bench.points("coarse0") == [[Point(1.0, 1)]]
    assert results[0].window == windows[0]


@pytest.mark.parametrize("window", [
    Window(1.0 + 1e-9, 1.1, 0.01),
    Window(0.9, 1.1 - 1e-9, 0.01),
    Window(1.2, 1.5, 0.01),
    Window(0.85 + 1e-9, 1.2, 0.01),
    Window(0.8, 1.175 - 1e-9, 0.01),
])
def test_windowed_runs_rerun_a_window_that_does_not_hold(window):
    bench = Bench({Point(1.0, 0): 2.0})
    results = playback.windowed_runs(runs_of(2.0, windows=[window]), bench, Locator())

    assert bench.tags() == ["given", "coarse0", "fine"]
    assert bench.calls[1][1][0].window is None
    assert windows_equal(results[0].window, FOUND)


def test_windowed_runs_rerun_a_miss():
    bench = Bench({Point(1.0, 0): 4.0})
    results = playback.windowed_runs(runs_of(2.0, windows=[Window(0.9, 1.2, 0.01)]), bench,
                                     Locator())
    assert bench.tags() == ["given", "coarse0", "coarse1", "fine"]
    assert results[0].missing == 0 and windows_equal(results[0].window, FOUND)


def test_windowed_runs_keep_the_order_of_a_mixed_batch():
    holds, fails = Window(0.8, 1.2, 0.01), Window(1.05, 1.2, 0.01)
    bench = Bench({Point(1.0, k): 2.0 for k in range(5)})
    runs = runs_of(2.0, 2.0, 2.0, 2.0, 2.0, windows=[None, fails, holds, None, holds])
    results = playback.windowed_runs(runs, bench, Locator())

    assert bench.tags() == ["given", "coarse0", "fine"]
    assert bench.points("given") == [[Point(1.0, 1), Point(1.0, 2), Point(1.0, 4)]]
    assert bench.points("coarse0") == [[Point(1.0, 0), Point(1.0, 1), Point(1.0, 3)]]
    assert [result.point for result in results] == [Point(1.0, k) for k in range(5)]
    assert [result.window == holds for result in results] == [False, False, True, False, True]


@pytest.mark.parametrize("schedule", ["two_runs", "windowed_runs"])
def test_a_session_that_drops_a_result_raises(schedule):
    bench = Bench({Point(1.0, k): 2.0 for k in range(2)}, drop=True)
    window = Window(0.9, 1.2, 0.01)
    runs = runs_of(2.0, 2.0, windows=[window, window] if schedule == "windowed_runs" else None)
    with pytest.raises(PlaybackError):
        getattr(playback, schedule)(runs, bench, Locator())


# CSM playback with a stand-in session

def stand_in(calls, edge_at):
    """A csm_session whose output falls over 0.2 ns from edge_at[point], cut at the stop."""

    def session(model, cases, run_dir, name):
        calls.append((run_dir.name, [case.point for case in cases], [case.window for case in cases]))
        traces = []
        for case in cases:
            times, vin = recorded(case.wave, case.stop)
            start = edge_at[case.point]
            vout = np.interp(times, [start, start + 0.2], [VDD, 0.0])
            traces.append((times, np.column_stack([vin, vout])))
        return traces

    return session


FAST, SLOW = Point(0.1, 0.01), Point(0.2, 0.01)


def test_play_runs_coarse_then_fine(monkeypatch, tmp_path):
    # the stop of SLOW falls before its output reaches 20%, so it runs again at twice the stop
    calls = []
    monkeypatch.setattr(playback, "csm_session", stand_in(calls, {FAST: 0.2, SLOW: 0.5}))
    results = playback.play(csm([1e-3]), [FAST, SLOW], "rise", THRESHOLDS, None, tmp_path)

    assert [call[:2] for call in calls] == [("csm_coarse0", [FAST, SLOW]), ("csm_coarse1", [SLOW]),
                                            ("csm_fine", [FAST, SLOW])]
    assert [result.point for result in results] == [FAST, SLOW]
    assert all(result.missing == 0 and result.excursions == [] for result in results)
    assert results[0].crossings == pytest.approx((0.24, 0.3, 0.36))
    assert windows_equal(results[1].window, window_around((0.54, 0.6, 0.66), 0.12))


def test_play_with_windows(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(playback, "csm_session", stand_in(calls, {FAST: 0.2, SLOW: 0.2}))
    # windows are cut at the stop, and one past the stop is dropped, so that point runs coarse
    model = csm([1e-3])
    windows = [Window(0.05, 0.5, 0.02), Window(30.0, 40.0, 0.5)]
    results = playback.play(model, [FAST, SLOW], "rise", THRESHOLDS, None, tmp_path,
                            windows=windows)

    assert [call[:2] for call in calls] == [("csm_given", [FAST]), ("csm_coarse0", [SLOW]),
                                            ("csm_fine", [SLOW])]
    wave = playback.ramp_points(FAST, model, THRESHOLDS, None, "rise")
    stop = playback.stop_time(model, "rise", FAST, wave[-1][0] - wave[0][0])
    assert calls[0][2] == [Window(0.05, stop, 0.02)] and calls[1][2] == [None]
    assert results[0].window == Window(0.05, stop, 0.02)


@pytest.mark.parametrize("count", [1, 3])
def test_play_needs_one_window_a_point(monkeypatch, tmp_path, count):
    monkeypatch.setattr(playback, "csm_session", stand_in([], {FAST: 0.2, SLOW: 0.2}))
    with pytest.raises(PlaybackError, match="windows for 2 points"):
        playback.play(csm([1e-3]), [FAST, SLOW], "rise", THRESHOLDS, None, tmp_path,
                      windows=[None] * count)


# Charge lookup

# corners of every interval differ; the last interval holds a=1, b=4, c=-2, d=7
CHARGE = Table([np.array([-0.6, 0.2, 1.1, 2.4]), np.array([-0.6, 0.5, 2.4])],
               np.array([[0.5, 1.5, -1.0],
                         [2.0, -0.5, 3.0],
                         [0.8, 1.0, -2.0],
                         [-1.5, 4.0, 7.0]]))


@pytest.mark.parametrize("point, expected", [
    # u = 9/13, w = 12/19: (28 a + 63 b + 48 c + 108 d) / 247
    ((2.0, 1.7), 940 / 247),
    # u = 1/3, w = 6/11: (10 * 2.0 + 5 * 0.8 + 12 * -0.5 + 6 * 1.0) / 33
    ((0.5, 0.0), 8 / 11),
    # held at the edge beyond the table, as XSPICE does: (7 b + 12 d) / 19
    ((3.0, 1.7), 112 / 19),
    ((0.2, 0.5), -0.5),
])
def test_charge_at(point, expected):
    assert charge_at(CHARGE, "dn", list(point), VDD) == pytest.approx(expected, rel=1e-12)
    mirrored = [VDD - v for v in point]
    assert charge_at(CHARGE, "up", mirrored, VDD) == pytest.approx(expected, rel=1e-12)


def test_charge_at_rank_1():
    table = Table([np.array([-0.6, 0.4, 2.4])], np.array([0.0, 3.0, -1.0]))
    assert charge_at(table, "dn", [1.4], VDD) == pytest.approx(1.0)
    assert charge_at(table, "up", [0.4], VDD) == pytest.approx(1.0)


@pytest.mark.parametrize("voltages", [[0.5], [0.5, 0.0, 1.0]])
def test_charge_at_needs_one_voltage_per_axis(voltages):
    with pytest.raises((PlaybackError, ValueError)):
        charge_at(CHARGE, "dn", voltages, VDD)


def test_padded():
    table = Table([np.array([-0.6, 0.4, 2.4])], np.array([0.0, 3.0, -1.0]))
    axes, values = padded(table)
    assert len(axes) == 2
    assert np.array_equal(axes[0], table.axes[0])
    assert np.array_equal(axes[1], [-1.0, 1.0])
    assert values.shape == (3, 2)
    assert np.array_equal(values[:, 0], table.values)
    assert np.array_equal(values[:, 1], table.values)

    axes, values = padded(CHARGE)
    assert axes is CHARGE.axes and values is CHARGE.values


# Agreement with a ten times finer step

@pytest.mark.parametrize("value, finer, inside", [
    # 0.5% of 100 ps is 0.5 ps
    (0.1004999, 0.1, True),
    (0.1005001, 0.1, False),
    (0.0995001, 0.1, True),
    (0.0994999, 0.1, False),
    # under 20 ps the 0.1 ps floor sets the limit
    (0.0100999, 0.01, True),
    (0.0101001, 0.01, False),
    (-0.0050999, -0.005, True),
    (-0.0051001, -0.005, False),
])
def test_step_share_limit(value, finer, inside):
    assert (playback.step_share(value, finer) <= 1) is inside
    assert playback.step_share(finer, finer) == 0


@pytest.mark.parametrize("value, finer", [(None, 0.1), (0.1, None), (math.nan, 0.1), (0.1, math.inf)])
def test_step_share_needs_two_values(value, finer):
    with pytest.raises(PlaybackError):
        playback.step_share(value, finer)


# Charge between the two end states

def linear_charge_csm():
    """Net n drives one element (Q = 2 n fF) and gates another (Q = 3 n fF), both on (n, y)."""
    axis = np.array([-0.6, 0.0, 0.9, 2.4])

    def charges(slope):
        return {"n": Table([axis, axis], slope * axis[:, None] + 0.0 * axis[None, :])}

    elements = [{"name": "dn0", "network": "dn", "axes": ["n", "y"], "currents": ["n"]},
                {"name": "dn1", "network": "dn", "axes": ["n", "y"], "currents": ["y"]}]
    tables = {"dn0": SimpleNamespace(charges=charges(2.0)), "dn1": SimpleNamespace(charges=charges(3.0))}
    states = {"rise": {"n": 0.0, "y": 1.8}, "fall": {"n": 1.8, "y": 0.0}}
    return SimpleNamespace(elements=elements, tables=tables, states=states, vdd=1.8)


def test_state_charge_by_hand():
    csm = linear_charge_csm()
    assert playback.state_charge(csm, "n") == pytest.approx(2.0 * 1.8 + 3.0 * 1.8)
    assert playback.state_charge(csm, "n", gates_only=True) == pytest.approx(3.0 * 1.8)


def test_state_charge_without_its_table_fails():
    csm = linear_charge_csm()
    del csm.tables["dn1"].charges["n"]
    with pytest.raises(KeyError):
        playback.state_charge(csm, "n")
