"""Output edges, deck grouping, step control and charge lookup of the playback."""

import numpy as np
import pytest

from hisens import measure, playback
from hisens.characterise import ElementTables, Table
from hisens.model import ArcCsm
from hisens.playback import PlaybackError, Point, Result, charge_at, groups, output_edge, padded, resolved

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


# Deck groups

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
    return ArcCsm("sky130_fd_sc_hd__inv_8", "hd", {"name": "tt", "vdd": VDD}, "A", "Y", {},
                  "negative_unate", ["Y"], elements, tables, {})


def split_load(transition, first_load, dn_peak, spread=3.0, elements=1):
    """The load whose settle time is `spread` times that of `first_load` (pF)."""
    ramp = transition / (0.8 - 0.2)
    base = playback.START_NS + 1.2 * ramp + 0.05
    scale = playback.SETTLE * (VDD / dn_peak * elements) * 1e-3
    settle = base + scale * (first_load + 0.005)
    return (spread * settle - base) / scale - 0.005


@pytest.mark.parametrize("peaks", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_groups_split_by_settle_time(peaks):
    # a rising input makes a falling output, so the weaker pull-down element sets the time
    model = csm(peaks)
    limit = split_load(0.1, 0.001, min(peaks), elements=len(peaks))
    inside = [Point(0.1, 0.001), Point(0.1, 0.999 * limit)]
    assert groups(inside, model, "rise", THRESHOLDS, None) == [inside]

    past = [Point(0.1, 1.001 * limit), Point(0.1, 0.001)]
    assert groups(past, model, "rise", THRESHOLDS, None) == [[Point(0.1, 0.001)],
                                                            [Point(0.1, 1.001 * limit)]]


def test_groups_compare_with_the_first_load_of_a_group():
    model = csm([1e-3])
    first = split_load(0.1, 0.001, 1e-3)
    second = split_load(0.1, 1.001 * first, 1e-3)
    points = [Point(0.1, load) for load in (0.001, 0.999 * first, 1.001 * first, 0.999 * second,
                                            1.001 * second)]
    found = groups(list(reversed(points)), model, "rise", THRESHOLDS, None)
    assert found == [points[:2], points[2:4], points[4:]]


def test_groups_keep_one_transition_each():
    model = csm([1e-3])
    points = [Point(0.5, 0.002), Point(0.05, 0.001), Point(0.5, 0.001), Point(0.05, 0.002)]
    found = groups(points, model, "rise", THRESHOLDS, None)
    assert found == [[Point(0.05, 0.001), Point(0.05, 0.002)],
                     [Point(0.5, 0.001), Point(0.5, 0.002)]]


def test_groups_spread():
    model = csm([1e-3])
    load = 0.999 * split_load(0.1, 0.001, 1e-3, spread=2.0)
    points = [Point(0.1, 0.001), Point(0.1, load)]
    assert groups(points, model, "rise", THRESHOLDS, None, spread=2.0) == [points]
    assert len(groups(points, model, "rise", THRESHOLDS, None, spread=1.9)) == 2


def test_groups_need_the_driving_network():
    model = csm([])
    with pytest.raises(PlaybackError, match="no dn element"):
        groups([Point(0.1, 0.001), Point(0.1, 0.002)], model, "rise", THRESHOLDS, None)


# Step control

def result(edge_time):
    return Result(Point(0.1, 0.001), "rise", 0.05, 0.1, edge_time=edge_time)


@pytest.mark.parametrize("edges, wanted", [
    ([0.05, 0.08], 0.0005),
    ([0.08, 0.05], 0.0005),
    ([0.02, 0.05], 0.0002),
    ([None, 0.02], 0.0002),
])
def test_resolved(edges, wanted):
    results = [result(edge) for edge in edges]
    assert resolved(results, wanted) is None
    assert resolved(results, 1.00005 * wanted) is None
    assert resolved(results, 1.0002 * wanted) == pytest.approx(wanted)
    assert resolved(results, 2 * wanted) == pytest.approx(wanted)


def test_resolved_without_output_edges():
    assert resolved([result(None)], 0.001) is None
    assert resolved([result(None)], 1.0) is None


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
