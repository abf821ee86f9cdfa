"""Input edges of every kind, checked at crossings worked out from their parameters."""

import math
from functools import lru_cache

import numpy as np
import pytest
from scipy.optimize import brentq

from hisens import kit, kitlib, measure, waves

VDD = 1.8
START = 0.1
LIBS = ("hd", "hdll")
DIRECTIONS = ("rise", "fall")

# Both kits slew at 20/80%, so their ramps have a 20-80% time of the
# transition times the derate. These transitions give 0.3 ns in both, and a
# ramp of 0.5 ns from rail to rail.
TRANSITION = {"hd": 0.3, "hdll": 0.4}
TIME_20_80 = 0.3
DURATION = 0.5


@lru_cache(maxsize=None)
def conventions(lib):
    return measure.conventions(kitlib.header(lib, kit.corner(lib, "tt")))


def columns(points):
    t, v = zip(*points)
    return np.array(t), np.array(v)


def level(share, direction):
    """Volts at a share of the swing, counted from the edge's starting rail."""
    return VDD * (share if direction == "rise" else 1.0 - share)


def last(points, share, direction):
    t, v = columns(points)
    return measure.last_crossing(t, v, level(share, direction), direction)


def time_20_80(points, direction):
    return last(points, 0.8, direction) - last(points, 0.2, direction)


def edge_points(edge, lib, direction, start=START):
    th, driver = conventions(lib)
    return waves.corners(edge, VDD, th, driver, direction, start)


def delay_to_output(points, lib, direction, middle=5.0):
    """Delay from the edge to an output that crosses mid-supply the other way at `middle` ns."""
    far, near = (0.0, VDD) if direction == "rise" else (VDD, 0.0)
    output = [(0.0, near), (middle - 0.1, near), (middle + 0.1, far), (middle + 1.0, far)]
    t_in, v_in = columns(points)
    t_out, v_out = columns(output)
    t = np.union1d(t_in, t_out)
    vin = np.interp(t, t_in, v_in)
    vout = np.interp(t, t_out, v_out)
    out_edge = "fall" if direction == "rise" else "rise"
    return measure.delay(t, vin, vout, VDD, conventions(lib)[0], direction, out_edge)


def check_rails(points, direction, start=START):
    t, v = columns(points)
    assert np.all(np.diff(t) > 0)
    assert t[0] == start
    assert (v[0], v[-1]) == ((0.0, VDD) if direction == "rise" else (VDD, 0.0))


# kit conventions the hand values rest on

@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
def test_kit_ramp_of_the_hand_transitions(lib, direction):
    th, driver = conventions(lib)
    points = measure.ramp(TRANSITION[lib], VDD, th, direction, START, driver)
    assert time_20_80(points, direction) == pytest.approx(TIME_20_80, rel=1e-6)
    assert points[-1][0] - points[0][0] == pytest.approx(DURATION, rel=1e-6)


# ramp

@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
def test_ramp_is_the_kit_ramp(lib, direction):
    th, driver = conventions(lib)
    edge = waves.Edge("ramp", 0.7)
    assert edge_points(edge, lib, direction) == measure.ramp(0.7, VDD, th, direction, START, driver)


# exponential

@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
def test_exponential_crossings(lib, direction):
    tau = TIME_20_80 / math.log(4.0)
    points = edge_points(waves.Edge("exp", TRANSITION[lib]), lib, direction)
    check_rails(points, direction)

    # 50% at tau ln 2, 20-80% in tau ln 4
    assert last(points, 0.5, direction) == pytest.approx(START + tau * math.log(2.0))
    assert time_20_80(points, direction) == pytest.approx(tau * math.log(4.0))

    # every level is a corner of its own
    t, v = columns(points)
    for share in waves.LEVELS:
        time = START - tau * math.log(1.0 - share)
        k = np.argmin(np.abs(t - time))
        assert (t[k], v[k]) == pytest.approx((time, level(share, direction)))
        assert last(points, share, direction) == pytest.approx(time)

    # 20/80% slews in both kits, so the slew is the transition
    th, _ = conventions(lib)
    assert measure.transition(t, v, VDD, th, direction) == pytest.approx(TRANSITION[lib])
    middle = START + tau * math.log(2.0)
    assert delay_to_output(points, lib, direction) == pytest.approx(5.0 - middle)


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("transition", [0.01, 0.3, 1.5])
def test_exponential_follows_its_curve(lib, direction, transition):
    th, _ = conventions(lib)
    tau = transition * th.derate / math.log(4.0)
    points = edge_points(waves.Edge("exp", transition), lib, direction, start=0.0)
    t, v = columns(points)
    assert len(points) < 40

    # within 0.5% of VDD up to 99.9% of the swing
    dense = np.linspace(0.0, tau * math.log(1000.0), 20001)
    rise = VDD * (1.0 - np.exp(-dense / tau))
    true = rise if direction == "rise" else VDD - rise
    assert np.max(np.abs(np.interp(dense, t, v) - true)) < 0.005 * VDD
    assert v[-2] == pytest.approx(level(0.999, direction))


# two slopes

# Slopes in swing per ns for a 20-80% time of 0.3 ns:
#   knee 0.4, ratio 2:   4/3 then 8/3, so 20% at 0.15, the knee at 0.3,
#                        50% at 0.3375, 80% at 0.45 and the far rail at 0.525
#   knee 0.7, ratio 0.5: 7/3 then 7/6, so 20% at 3/35, 50% at 3/14, the knee
#                        at 0.3, 80% at 0.3 + 3/35 and the far rail at 0.3 + 9/35
TWO_SLOPES = [
    (0.4, 2.0, {0.2: 0.15, 0.5: 0.3375, 0.8: 0.45}, (0.3, 0.525)),
    (0.7, 0.5, {0.2: 3 / 35, 0.5: 3 / 14, 0.8: 0.3 + 3 / 35}, (0.3, 0.3 + 9 / 35)),
]


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("knee, ratio, crossings, corner_times", TWO_SLOPES)
def test_two_slope_crossings(lib, direction, knee, ratio, crossings, corner_times):
    edge = waves.Edge("two_slope", TRANSITION[lib], knee=knee, ratio=ratio)
    points = edge_points(edge, lib, direction)
    check_rails(points, direction)
    t, v = columns(points)
    assert t - START == pytest.approx([0.0, *corner_times])
    assert v[1] == pytest.approx(level(knee, direction))

    for share, time in crossings.items():
        assert last(points, share, direction) == pytest.approx(START + time)
    assert time_20_80(points, direction) == pytest.approx(TIME_20_80)
    th, _ = conventions(lib)
    assert measure.transition(t, v, VDD, th, direction) == pytest.approx(TRANSITION[lib])
    assert delay_to_output(points, lib, direction) == pytest.approx(5.0 - START - crossings[0.5])


# bump

def bump_curve(lib, amplitude, centre, width, lead=0.0):
    """The kit ramp plus a Gaussian of the given full width at half maximum, as a rising share."""
    th, driver = conventions(lib)
    ramp_t, ramp_v = columns(measure.ramp(TRANSITION[lib], 1.0, th, "rise", 0.0, driver))
    duration = ramp_t[-1] - ramp_t[0]
    middle = centre * duration
    full_width = width * duration

    def curve(t):
        t = np.asarray(t) - lead
        return (np.interp(t, ramp_t, ramp_v)
                + amplitude * np.exp(-4.0 * math.log(2.0) * ((t - middle) / full_width) ** 2))
    return curve


def roots(curve, share, begin, end):
    grid = np.linspace(begin, end, 20001)
    offset = curve(grid) - share
    found = np.nonzero(np.sign(offset[:-1]) != np.sign(offset[1:]))[0]
    return [brentq(lambda t: curve(t) - share, grid[k], grid[k + 1], xtol=1e-14) for k in found]


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("amplitude", [0.15, -0.1])
def test_bump_far_from_the_thresholds_keeps_the_ramp_crossings(lib, direction, amplitude):
    # a bump of 0.025 ns at 0.475 ns lies seven sigma past 80% at 0.4 ns
    edge = waves.Edge("bump", TRANSITION[lib], amplitude=amplitude, centre=0.95, width=0.05)
    points = edge_points(edge, lib, direction)
    check_rails(points, direction)

    for share, time in ((0.2, 0.1), (0.5, 0.25), (0.8, 0.4)):
        assert last(points, share, direction) == pytest.approx(START + time, rel=1e-6)
    th, _ = conventions(lib)
    t, v = columns(points)
    assert measure.transition(t, v, VDD, th, direction) == pytest.approx(TRANSITION[lib], rel=1e-6)

    # the ramp is at 95% under the peak
    if amplitude > 0:
        assert max(v) > 1.09 * VDD if direction == "rise" else min(v) < -0.09 * VDD


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("amplitude, centre", [(-0.15, 0.6), (0.15, 0.4)])
def test_bump_crossing_mid_supply_three_times(lib, direction, amplitude, centre):
    # Under the peak the ramp is at 60% (40%), and the bump takes it back
    # below (above) 50%, so the edge crosses mid-supply three times.
    edge = waves.Edge("bump", TRANSITION[lib], amplitude=amplitude, centre=centre, width=0.05)
    points = edge_points(edge, lib, direction)
    check_rails(points, direction)
    curve = bump_curve(lib, amplitude, centre, 0.05)
    first, back, settled = roots(curve, 0.5, 0.0, DURATION)
    assert first < centre * DURATION < settled

    t, v = columns(points)
    middle = VDD / 2
    other = "fall" if direction == "rise" else "rise"
    assert measure.crossing(t, v, middle, direction) == pytest.approx(START + first, abs=1e-9)
    assert measure.crossing(t, v, middle, other) == pytest.approx(START + back, abs=1e-9)
    assert measure.last_crossing(t, v, middle, direction) \
        == pytest.approx(START + settled, abs=1e-9)
    assert delay_to_output(points, lib, direction) == pytest.approx(5.0 - START - settled, abs=1e-9)

    # 20% and 80% lie far from the bump
    th, _ = conventions(lib)
    assert measure.transition(t, v, VDD, th, direction) == pytest.approx(TRANSITION[lib], rel=1e-6)


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
def test_bump_at_the_start_undershoots_and_moves_the_ramp(lib, direction):
    amplitude, width = -0.1, 0.2
    edge = waves.Edge("bump", TRANSITION[lib], amplitude=amplitude, centre=0.0, width=width)
    points = edge_points(edge, lib, direction)
    check_rails(points, direction)
    t, v = columns(points)

    # the ramp starts where the Gaussian has risen to BUMP_CUT
    sigma = width * DURATION / (2.0 * math.sqrt(2.0 * math.log(2.0)))
    lead = sigma * math.sqrt(2.0 * math.log(abs(amplitude) / waves.BUMP_CUT))
    assert last(points, 0.8, direction) == pytest.approx(START + lead + 0.4, rel=1e-6)
    assert (min(v) < -0.09 * VDD) if direction == "rise" else (max(v) > 1.09 * VDD)

    curve = bump_curve(lib, amplitude, 0.0, width, lead)
    for share in (0.2, 0.5):
        settled = roots(curve, share, 0.0, 1.0)[-1]
        assert last(points, share, direction) == pytest.approx(START + settled)


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("amplitude, centre, width", [
    (0.15, 0.0, 0.05), (-0.15, 0.5, 0.05), (0.15, 1.0, 0.2), (-0.15, 0.3, 0.2), (0.04, 0.7, 0.12),
])
def test_bump_follows_ramp_plus_gaussian(lib, direction, amplitude, centre, width):
    edge = waves.Edge("bump", TRANSITION[lib], amplitude=amplitude, centre=centre, width=width)
    points = edge_points(edge, lib, direction, start=0.0)
    t, v = columns(points)
    assert len(points) < 60

    sigma = width * DURATION / (2.0 * math.sqrt(2.0 * math.log(2.0)))
    reach = sigma * math.sqrt(2.0 * math.log(abs(amplitude) / waves.BUMP_CUT))
    curve = bump_curve(lib, amplitude, centre, width, max(0.0, reach - centre * DURATION))
    dense = np.linspace(0.0, t[-1] + DURATION, 40001)
    rise = VDD * curve(dense)
    true = rise if direction == "rise" else VDD - rise
    assert np.max(np.abs(np.interp(dense, t, v) - true)) < 0.005 * VDD


# every kind

def kind_edges(transition):
    return [waves.Edge("ramp", transition), waves.Edge("exp", transition),
            waves.Edge("two_slope", transition, knee=0.25, ratio=4.0),
            waves.Edge("bump", transition, amplitude=0.1, centre=0.5, width=0.05)]


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("transition", [0.01, 0.0531329, 0.65, 1.5])
def test_every_kind_has_the_kit_ramp_20_80_time(lib, direction, transition):
    th, driver = conventions(lib)
    expected = time_20_80(measure.ramp(transition, VDD, th, direction, START, driver), direction)
    for edge in kind_edges(transition):
        points = edge_points(edge, lib, direction)
        check_rails(points, direction)
        assert time_20_80(points, direction) == pytest.approx(expected, rel=1e-9), edge.kind


# drawing

def kit_index_1(lib):
    return kitlib.cell_indices(lib, kit.corner(lib, "tt"), "inv_1").index_1


@pytest.mark.parametrize("kind", waves.KINDS)
def test_draw_with_a_fixed_seed_repeats(kind):
    index_1 = kit_index_1("hd")
    first = [waves.draw(kind, np.random.default_rng(7), index_1) for _ in range(2)]
    assert first[0] == first[1]
    assert waves.draw(kind, np.random.default_rng(8), index_1) != first[0]


@pytest.mark.parametrize("lib", LIBS)
@pytest.mark.parametrize("kind", waves.KINDS)
def test_draws_stay_in_range(lib, kind):
    index_1 = kit_index_1(lib)
    rng = np.random.default_rng(2024)
    edges = [waves.draw(kind, rng, index_1) for _ in range(300)]
    assert all(edge.kind == kind for edge in edges)

    transitions = np.array([edge.transition for edge in edges])
    assert np.all((transitions >= index_1[0]) & (transitions <= index_1[-1]))
    # log-uniform, so about half lie below the geometric mean
    middle = math.sqrt(index_1[0] * index_1[-1])
    assert 0.4 < np.mean(transitions < middle) < 0.6

    if kind == "two_slope":
        assert all(0.2 <= edge.knee <= 0.8 and 0.2 <= edge.ratio <= 5.0 for edge in edges)
    if kind == "bump":
        amplitudes = np.array([edge.amplitude for edge in edges])
        assert np.all(np.abs(amplitudes) <= 0.15)
        assert np.any(amplitudes > 0) and np.any(amplitudes < 0)
        assert all(0.0 <= edge.centre <= 1.0 and 0.05 <= edge.width <= 0.2 for edge in edges)

    th, driver = conventions(lib)
    for edge in edges[:50]:
        for direction in DIRECTIONS:
            points = waves.corners(edge, VDD, th, driver, direction, START)
            check_rails(points, direction)
            assert len(points) < 60


# validation

@pytest.mark.parametrize("fields, value", [
    (dict(kind="two_slope", knee=0.19, ratio=1.0), "0.19"),
    (dict(kind="two_slope", knee=0.81, ratio=1.0), "0.81"),
    (dict(kind="two_slope", knee=0.5, ratio=0.19), "0.19"),
    (dict(kind="two_slope", knee=0.5, ratio=5.1), "5.1"),
    (dict(kind="bump", amplitude=0.151, centre=0.5, width=0.1), "0.151"),
    (dict(kind="bump", amplitude=-0.151, centre=0.5, width=0.1), "-0.151"),
    (dict(kind="bump", amplitude=0.1, centre=0.5, width=0.049), "0.049"),
    (dict(kind="bump", amplitude=0.1, centre=0.5, width=0.201), "0.201"),
    (dict(kind="bump", amplitude=0.1, centre=1.01, width=0.1), "1.01"),
    (dict(kind="bump", amplitude=0.1, centre=0.5), "None"),
    (dict(kind="exp", transition=0.0), "0.0"),
    (dict(kind="ramp", transition=-0.1), "-0.1"),
    (dict(kind="exp", knee=0.5), "0.5"),
    (dict(kind="sine"), "sine"),
])
def test_out_of_range_edges_raise(fields, value):
    values = dict(transition=0.2)
    values.update(fields)
    with pytest.raises(ValueError, match=value):
        waves.Edge(**values)


def test_range_limits_are_accepted():
    waves.Edge("two_slope", 0.2, knee=0.2, ratio=0.2)
    waves.Edge("two_slope", 0.2, knee=0.8, ratio=5.0)
    waves.Edge("bump", 0.2, amplitude=-0.15, centre=0.0, width=0.05)
    waves.Edge("bump", 0.2, amplitude=0.15, centre=1.0, width=0.2)


def test_bad_draws_and_directions_raise():
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        waves.draw("sine", rng, (0.01, 1.5))
    with pytest.raises(ValueError):
        waves.draw("exp", rng, (0.0, 1.5))
    th, driver = conventions("hd")
    with pytest.raises(ValueError):
        waves.corners(waves.Edge("exp", 0.2), VDD, th, driver, "up", START)
