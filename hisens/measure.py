"""Delay and slew as Liberty defines them, and the input edges that go with them."""

from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Thresholds:
    """Thresholds as fractions of the swing, and the library's slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not np.isfinite(value):
                raise ValueError(f"threshold {name} is not finite")
            if name != "derate" and not 0.0 < value < 1.0:
                raise ValueError(f"threshold {name} = {value} is not a fraction of the swing")
        if not 0.0 < self.derate <= 1.0:
            raise ValueError(f"slew derate {self.derate} is outside (0, 1]")
        for edge in EDGES:
            lower, upper = self.slew_levels(edge)
            if lower >= upper:
                raise ValueError(f"{edge} slew thresholds {lower} and {upper} are not in order")

    def slew_levels(self, edge):
        """Lower and upper slew thresholds of an edge."""
        _edge(edge)
        if edge == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall


@dataclass(frozen=True)
class Driver:
    """A normalized_driver_waveform: times[i, j] to reach voltages[j] at transitions[i]."""
    transitions: tuple
    voltages: tuple
    times: tuple

    def __post_init__(self):
        transitions = np.asarray(self.transitions, dtype=float)
        voltages = np.asarray(self.voltages, dtype=float)
        times = np.asarray(self.times, dtype=float)
        if transitions.ndim != 1 or voltages.ndim != 1 or transitions.size < 2 or voltages.size < 2:
            raise ValueError("driver waveform needs two or more transitions and voltages")
        if times.shape != (transitions.size, voltages.size):
            raise ValueError(f"driver times have shape {times.shape}, expected "
                             f"{(transitions.size, voltages.size)}")
        if not (np.all(np.isfinite(transitions)) and np.all(np.isfinite(voltages))
                and np.all(np.isfinite(times))):
            raise ValueError("driver waveform holds a value that is not finite")
        if not (np.all(np.diff(transitions) > 0) and np.all(np.diff(voltages) > 0)):
            raise ValueError("driver waveform indices are not strictly increasing")
        if voltages[0] != 0.0 or voltages[-1] != 1.0:
            raise ValueError("driver waveform voltages must run from 0 to 1")
        if not np.all(np.diff(times, axis=1) > 0):
            raise ValueError("driver waveform times are not increasing with voltage")


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return edge


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and voltage differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError("waveform time is not strictly increasing")
    return t, v


def _crossings(t, v, level, direction):
    t, v = _waveform(t, v)
    _edge(direction)
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")

    if direction == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    else:
        hits = (v[:-1] > level) & (v[1:] <= level)
    k = np.nonzero(hits)[0]
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times, v[-1]


def crossing(t, v, level, direction, after=None):
    """Time of the first crossing of level in direction at or after `after`, or None.

    The time is interpolated linearly between the two samples that bracket
    the level. A sample exactly on the level counts as reached.
    """
    times, _ = _crossings(t, v, level, direction)
    if after is not None:
        times = times[times >= after]
    return float(times[0]) if times.size else None


def last_crossing(t, v, level, direction, after=None):
    """Time of the last crossing of level in direction, or None.

    A waveform whose last sample lies on the near side of the level never
    settles past it and has no crossing, whatever it did before. A last
    crossing before `after` gives None too. Crossings are interpolated as in
    crossing().
    """
    times, final = _crossings(t, v, level, direction)
    settled = final >= level if direction == "rise" else final <= level
    if not settled or not times.size:
        return None
    if after is not None and times[-1] < after:
        return None
    return float(times[-1])


def delay(t, vin, vout, vdd, th, in_edge, out_edge, after=None):
    """Output threshold crossing less input threshold crossing, or None.

    Each waveform is measured at its last crossing in its own edge
    direction, so an input or output that crosses its threshold more than
    once is timed where it settles. A delay below zero (a slow input) is
    measured as such.
    """
    _edge(in_edge)
    _edge(out_edge)
    input_level = th.input_rise if in_edge == "rise" else th.input_fall
    output_level = th.output_rise if out_edge == "rise" else th.output_fall
    start = last_crossing(t, vin, input_level * vdd, in_edge, after)
    end = last_crossing(t, vout, output_level * vdd, out_edge, after)
    if start is None or end is None:
        return None
    return end - start


def transition(t, v, vdd, th, edge, after=None):
    """Liberty transition of an edge, or None when a threshold is not crossed.

    The edge is timed between its last crossings of the two slew thresholds.
    Liberty defines slew_derate_from_library as the factor that turns a table
    slew into the time between the slew thresholds, so the table value is the
    measured time divided by the derate.
    """
    lower, upper = th.slew_levels(edge)
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    start = last_crossing(t, v, first * vdd, edge, after)
    if start is None:
        return None
    end = last_crossing(t, v, second * vdd, edge, start)
    if end is None:
        return None
    return (end - start) / th.derate


def ramp(transition, vdd, th, edge, start, driver=None):
    """Input edge of a Liberty transition as PWL points [(t, v), ...].

    With a driver waveform its times are interpolated linearly in transition,
    and extrapolated from the end intervals outside its index. Without one the
    edge is straight, and its time between the slew thresholds is the
    transition times the derate. Times share the unit of the transition.
    """
    _edge(edge)
    if not (np.isfinite(transition) and transition > 0):
        raise ValueError(f"transition {transition} must be positive")
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd} must be positive")

    if driver is None:
        lower, upper = th.slew_levels(edge)
        voltages = np.array([0.0, 1.0])
        times = np.array([0.0, transition * th.derate / (upper - lower)])
    else:
        voltages = np.asarray(driver.voltages, dtype=float)
        table = np.asarray(driver.times, dtype=float)
        index = np.asarray(driver.transitions, dtype=float)
        i = int(np.clip(np.searchsorted(index, transition) - 1, 0, index.size - 2))
        share = (transition - index[i]) / (index[i + 1] - index[i])
        times = table[i] + share * (table[i + 1] - table[i])
        if not np.all(np.diff(times) > 0):
            raise ValueError(f"driver waveform gives no rising edge at transition {transition}")
        times = times - times[0]

    levels = voltages if edge == "rise" else 1.0 - voltages
    return [(float(start + time), float(vdd * level)) for time, level in zip(times, levels)]


# kit Liberty header

HEADER_KEYS = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


def conventions(header):
    """Thresholds and driver waveform of a kit header (hisens.kitlib.Header)."""
    try:
        fractions = {field: header.thresholds[key] / 100.0 for field, key in HEADER_KEYS.items()}
    except KeyError as err:
        raise ValueError(f"the Liberty header states no {err}") from err
    thresholds = Thresholds(**fractions, derate=header.slew_derate)
    waveform = header.driver_waveform
    if waveform is None:
        return thresholds, None
    driver = Driver(tuple(waveform.index_1), tuple(waveform.index_2),
                    tuple(tuple(row) for row in waveform.values))
    return thresholds, driver
