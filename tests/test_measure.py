"""Delay, slew and input edges on waveforms whose crossings are worked out by hand."""

import numpy as np
import pytest

from hisens import kit, kitlib, measure

VDD = 1.8
NS = 1e-9

HD = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate=1.0)
HDLL = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, derate=0.75)

# Input rises 0 to 1.8 V from 1 to 3 ns: 50% at 2.0, 20% at 1.4, 80% at 2.6.
# Output falls at -1.2 V/ns from 2.5 to 3.0 ns, then at -0.6 V/ns to 5 ns:
# 80% (1.44 V) at 2.8, 50% (0.9 V) at 3.5, 20% (0.36 V) at 4.4.
T = np.array([0.0, 1.0, 2.5, 3.0, 5.0, 6.0]) * NS
VIN = np.array([0.0, 0.0, 1.35, 1.8, 1.8, 1.8])
VOUT = np.array([1.8, 1.8, 1.8, 1.2, 0.0, 0.0])


def test_hand_crossings():
    assert measure.crossing(T, VIN, 0.9, "rise") == pytest.approx(2.0 * NS)
    assert measure.crossing(T, VOUT, 1.44, "fall") == pytest.approx(2.8 * NS)
    assert measure.crossing(T, VOUT, 0.36, "fall") == pytest.approx(4.4 * NS)


def test_monotone_edges_have_one_crossing():
    for v, level, edge in ((VIN, 0.9, "rise"), (VOUT, 1.44, "fall"), (VOUT, 0.36, "fall")):
        assert measure.last_crossing(T, v, level, edge) == measure.crossing(T, v, level, edge)


@pytest.mark.parametrize("th", [HD, HDLL])
def test_delay_input_rise_output_fall(th):
    assert measure.delay(T, VIN, VOUT, VDD, th, "rise", "fall") == pytest.approx(1.5 * NS)


def test_rise_transition_with_hd_and_hdll_derate():
    assert measure.transition(T, VIN, VDD, HD, "rise") == pytest.approx(1.2 * NS)
    assert measure.transition(T, VIN, VDD, HDLL, "rise") == pytest.approx(1.6 * NS)


def test_fall_transition_with_hd_and_hdll_derate():
    assert measure.transition(T, VOUT, VDD, HD, "fall") == pytest.approx(1.6 * NS)
    assert measure.transition(T, VOUT, VDD, HDLL, "fall") == pytest.approx(1.6 / 0.75 * NS)


def test_delay_below_zero_is_kept():
    # output falls through 50% at 1.5 ns, before the input reaches it at 2.0 ns
    vout = np.array([1.8, 1.2, 0.6, 0.0, 0.0, 0.0])
    t = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 6.0]) * NS
    vin = np.array([0.0, 0.0, 0.9, 1.8, 1.8, 1.8])
    assert measure.delay(t, vin, vout, VDD, HD, "rise", "fall") == pytest.approx(-0.5 * NS)


def test_thresholds_follow_the_edge():
    th = measure.Thresholds(0.55, 0.45, 0.6, 0.4, 0.1, 0.9, 0.15, 0.85, derate=0.8)
    # input 55% (0.99 V) at 2.1 ns, output 40% (0.72 V) at 3.0 + 0.48 / 0.6 = 3.8 ns
    assert measure.delay(T, VIN, VOUT, VDD, th, "rise", "fall") == pytest.approx(1.7 * NS)
    # 10% at 1.2 ns, 90% at 2.8 ns
    assert measure.transition(T, VIN, VDD, th, "rise") == pytest.approx(1.6 / 0.8 * NS)


def test_missing_crossing_gives_none():
    flat = np.full(T.size, 0.3)
    assert measure.crossing(T, flat, 0.9, "rise") is None
    assert measure.delay(T, VIN, flat, VDD, HD, "rise", "fall") is None
    assert measure.delay(T, flat, VOUT, VDD, HD, "rise", "fall") is None
    assert measure.transition(T, flat, VDD, HD, "rise") is None
    assert measure.crossing(T, VIN, 0.9, "fall") is None


def test_edge_that_stops_short_of_the_upper_threshold_gives_none():
    # reaches 1.43 V, just under the 80% threshold of 1.44 V
    short = np.minimum(VIN, 1.43)
    assert measure.transition(T, short, VDD, HD, "rise") is None
    assert measure.transition(T, np.minimum(VIN, 1.45), VDD, HD, "rise") is not None


def test_two_crossings_pick_the_first_after():
    t = np.arange(7) * NS
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert measure.crossing(t, v, 0.9, "rise") == pytest.approx(0.5 * NS)
    assert measure.crossing(t, v, 0.9, "rise", after=0.6 * NS) == pytest.approx(4.5 * NS)
    assert measure.crossing(t, v, 0.9, "rise", after=0.4 * NS) == pytest.approx(0.5 * NS)
    assert measure.crossing(t, v, 0.9, "rise", after=4.6 * NS) is None


def test_two_crossings_pick_the_last():
    t = np.arange(7) * NS
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    assert measure.last_crossing(t, v, 0.9, "rise") == pytest.approx(4.5 * NS)
    assert measure.last_crossing(t, v, 0.9, "rise", after=2 * NS) == pytest.approx(4.5 * NS)
    assert measure.last_crossing(t, v, 0.9, "rise", after=4.6 * NS) is None
    # the output falls at 1.5 and 5.5 ns
    assert measure.delay(t, v, v[::-1], VDD, HD, "rise", "fall") == pytest.approx(1.0 * NS)
    assert measure.delay(t, v, v[::-1], VDD, HD, "rise", "fall", after=2 * NS) == pytest.approx(1.0 * NS)


# Waveforms that cross a threshold more than once
#
# The input rises through 50% (0.9 V) at 1.75 ns, falls back through it at
# 2.5 ns and rises through it for good at 3.25 ns. It crosses 20% (0.36 V)
# rising only at 1.3 ns and 80% (1.44 V) for the last time at 3.7 ns.
# The output falls through 50% at 4.75 ns, rises through it at 5 + 0.3 / 0.9
# ns and falls through it for good at 6.8 ns, on a last segment of
# -0.75 V/ns that crosses 80% at 6.08 ns and 20% at 7.52 ns.
T3 = np.arange(10) * NS
VIN3 = np.array([0.0, 0.0, 1.2, 0.6, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
VOUT3 = np.array([1.8, 1.8, 1.8, 1.8, 1.8, 0.6, 1.5, 0.75, 0.0, 0.0])


def senses(vin, vout, sense):
    """The waveforms as drawn (input rise, output fall) or mirrored about mid-supply."""
    if sense == "rise":
        return vin, vout, "rise", "fall"
    return VDD - vin, VDD - vout, "fall", "rise"


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_three_crossings_measure_at_the_last(sense):
    vin, vout, in_edge, out_edge = senses(VIN3, VOUT3, sense)
    assert measure.crossing(T3, vin, 0.9, in_edge) == pytest.approx(1.75 * NS)
    assert measure.last_crossing(T3, vin, 0.9, in_edge) == pytest.approx(3.25 * NS)
    assert measure.crossing(T3, vout, 0.9, out_edge) == pytest.approx(4.75 * NS)
    assert measure.last_crossing(T3, vout, 0.9, out_edge) == pytest.approx(6.8 * NS)

    for th in (HD, HDLL):
        assert measure.delay(T3, vin, vout, VDD, th, in_edge, out_edge) == pytest.approx(3.55 * NS)
    assert measure.transition(T3, vout, VDD, HD, out_edge) == pytest.approx(1.44 * NS)
    assert measure.transition(T3, vout, VDD, HDLL, out_edge) == pytest.approx(1.44 / 0.75 * NS)
    assert measure.transition(T3, vin, VDD, HD, in_edge) == pytest.approx(2.4 * NS)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_last_crossings_in_either_order(sense):
    # With the two waveforms swapped (and mirrored, so each keeps its
    # sense) the input settles at 6.8 ns, after the output at 3.25 ns.
    vin, vout, in_edge, out_edge = senses(VDD - VOUT3, VDD - VIN3, sense)
    assert measure.delay(T3, vin, vout, VDD, HD, in_edge, out_edge) == pytest.approx(-3.55 * NS)
    vin, vout, in_edge, out_edge = senses(VIN3, VOUT3, sense)
    assert measure.delay(T3, vin, vout, VDD, HD, in_edge, out_edge) == pytest.approx(3.55 * NS)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_edge_that_ends_on_the_near_side_gives_none(sense):
    # the output falls through 50% at 4.75 ns and comes back to rest at 1.5 V
    unsettled = np.concatenate([VOUT3[:7], [1.5, 1.5, 1.5]])
    vin, vout, in_edge, out_edge = senses(VIN3, unsettled, sense)
    assert measure.crossing(T3, vout, 0.9, out_edge) == pytest.approx(4.75 * NS)
    assert measure.last_crossing(T3, vout, 0.9, out_edge) is None
    assert measure.delay(T3, vin, vout, VDD, HD, in_edge, out_edge) is None
    assert measure.transition(T3, vout, VDD, HD, out_edge) is None

    # an input that comes to rest below 50%
    stray, settled, _, _ = senses(np.concatenate([VIN3[:4], [0.6] * 6]), VOUT3, sense)
    assert measure.delay(T3, stray, settled, VDD, HD, in_edge, out_edge) is None

    # a last sample exactly on the level counts as reached
    _, ended, _, _ = senses(VIN3, np.concatenate([VOUT3[:7], [0.9, 0.9, 0.9]]), sense)
    assert measure.last_crossing(T3, ended, 0.9, out_edge) == pytest.approx(7.0 * NS)


@pytest.mark.parametrize("t, v", [
    (T[:-1], VIN),
    (T, VIN[:-1]),
    (T[[0, 2, 1, 3, 4, 5]], VIN),
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 0.5, 1.0, 1.8])),
    (T, np.where(VIN > 1.0, np.nan, VIN)),
    (T[:1], VIN[:1]),
    (np.stack([T, T]), np.stack([VIN, VIN])),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        measure.crossing(t, v, 0.9, "rise")


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        measure.crossing(T, VIN, 0.9, "up")
    with pytest.raises(ValueError):
        measure.transition(T, VIN, VDD, HD, "up")
    with pytest.raises(ValueError):
        measure.delay(T, VIN, VOUT, VDD, HD, "rise", "down")


@pytest.mark.parametrize("fields", [
    dict(derate=1.0001),
    dict(derate=0.0),
    dict(slew_lower_rise=0.8),
    dict(slew_upper_fall=0.19),
    dict(input_rise=1.0),
    dict(output_fall=0.0),
    dict(input_fall=float("nan")),
])
def test_thresholds_past_their_limits_raise(fields):
    values = dict(vars(HD))
    values.update(fields)
    with pytest.raises(ValueError):
        measure.Thresholds(**values)


# input edges

def edge_waveform(points):
    t, v = zip(*points)
    return np.array(t), np.array(v)


@pytest.mark.parametrize("th", [HD, HDLL])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_straight_ramp_has_its_transition(th, edge):
    points = measure.ramp(0.37 * NS, VDD, th, edge, start=1 * NS)
    t, v = edge_waveform(points)
    assert t[0] == 1 * NS
    assert v[0] == (0.0 if edge == "rise" else VDD)
    assert v[-1] == (VDD if edge == "rise" else 0.0)
    assert measure.transition(t, v, VDD, th, edge) == pytest.approx(0.37 * NS)


def test_straight_ramp_full_swing_for_hdll():
    t, _ = edge_waveform(measure.ramp(0.6, VDD, HDLL, "rise", start=0.0))
    assert t[-1] == pytest.approx(0.6 * 0.75 / 0.6)


CASE_DRIVER = measure.Driver((0.1, 0.3), (0.0, 0.5, 1.0), ((0.0, 0.05, 0.2), (0.0, 0.2, 0.5)))


def test_driver_waveform_is_interpolated_in_transition():
    driver = CASE_DRIVER
    t, v = edge_waveform(measure.ramp(0.2, VDD, HD, "rise", start=1.0, driver=driver))
    assert t == pytest.approx([1.0, 1.125, 1.35])
    assert v == pytest.approx([0.0, 0.9, 1.8])

    t, v = edge_waveform(measure.ramp(0.4, VDD, HD, "fall", start=0.0, driver=driver))
    assert t == pytest.approx([0.0, 0.275, 0.65])
    assert v == pytest.approx([1.8, 0.9, 0.0])

    t, _ = edge_waveform(measure.ramp(0.1, VDD, HD, "rise", start=0.0, driver=driver))
    assert t == pytest.approx([0.0, 0.05, 0.2])


@pytest.mark.parametrize("transition", [0.01, 0.2, 0.5, 1.5])
def test_hd_driver_ramp_has_its_transition(transition):
    corner = kit.corner("hd", "tt")
    th, driver = measure.conventions(kitlib.header("hd", corner))
    t, v = edge_waveform(measure.ramp(transition, VDD, th, "fall", start=0.0, driver=driver))
    assert measure.transition(t, v, VDD, th, "fall") == pytest.approx(transition, rel=1e-6)


def test_bad_ramp_raises():
    with pytest.raises(ValueError):
        measure.ramp(0.0, VDD, HD, "rise", start=0.0)
    with pytest.raises(ValueError):
        measure.ramp(0.1, VDD, HD, "up", start=0.0)
    driver = CASE_DRIVER
    # extrapolating this driver down to 0.01 leaves its times falling with voltage
    with pytest.raises(ValueError):
        measure.ramp(0.01, VDD, HD, "rise", start=0.0, driver=driver)


# Liberty headers

@pytest.mark.parametrize("lib, derate", [("hd", 1.0), ("hdll", 0.75)])
def test_kit_conventions(lib, derate):
    th, driver = measure.conventions(kitlib.header(lib, kit.corner(lib, "tt")))
    assert (th.input_rise, th.input_fall, th.output_rise, th.output_fall) == (0.5, 0.5, 0.5, 0.5)
    assert th.slew_levels("rise") == (0.2, 0.8) and th.slew_levels("fall") == (0.2, 0.8)
    assert th.derate == derate
    if lib == "hd":
        assert len(driver.transitions) == 8 and driver.voltages == (0.0, 0.5, 1.0)
    else:
        assert driver is None


def test_conventions_of_a_header_without_a_threshold_raise():
    header = kitlib.header("hd", kit.corner("hd", "tt"))
    del header.thresholds["slew_upper_threshold_pct_fall"]
    with pytest.raises(ValueError, match="slew_upper_threshold_pct_fall"):
        measure.conventions(header)


def test_conventions_of_a_garbled_driver_raise():
    header = kitlib.header("hd", kit.corner("hd", "tt"))
    rows = [list(row) for row in header.driver_waveform.values]
    rows[0] = rows[0][:2]
    header.driver_waveform.values = rows
    with pytest.raises(ValueError):
        measure.conventions(header)


# Driver waveforms

@pytest.mark.parametrize("fields", [
    dict(transitions=(0.1,), times=((0.0, 0.05, 0.2),)),
    dict(voltages=(0.0, 0.6, 0.9)),
    dict(times=((0.0, 0.05, 0.2), (0.0, 0.5, 0.2))),
    dict(transitions=(0.3, 0.1)),
])
def test_bad_driver_raises(fields):
    values = dict(transitions=(0.1, 0.3), voltages=(0.0, 0.5, 1.0),
                  times=((0.0, 0.05, 0.2), (0.0, 0.2, 0.5)))
    values.update(fields)
    with pytest.raises(ValueError):
        measure.Driver(**values)


def test_an_input_that_crosses_again_after_the_output_sets_the_delay():
    """The output settles at 1.21 ns, before the input's last rise through 50% at 1.56 ns.

    The delay is -0.35 ns by the last-crossing rule (R6-2 in the design review
    table), although the output followed the input's first crossing at 1.27 ns.
    """
    t = np.linspace(0.0, 2.0, 2001)
    vin = np.interp(t, [1.0, 1.27, 1.40, 1.48, 1.56, 1.70], [0.0, 0.9, 0.95, 0.85, 0.9, 1.8])
    vout = np.interp(t, [1.11, 1.31], [1.8, 0.0])
    assert measure.delay(t, vin, vout, 1.8, HD, "rise", "fall") == pytest.approx(1.21 - 1.56)
