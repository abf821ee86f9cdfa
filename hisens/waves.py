"""Input edges for playback as PWL corners, of four kinds.

Every kind is set by its 20-80% time, which equals that of the kit's ramp
(hisens.measure.ramp) at the edge's Liberty transition, and a fall mirrors a
rise about VDD/2. Curved edges are sampled densely enough to stay within 0.5%
of VDD of their curve. Their crossings of 10, 20, 50, 80 and 90% are corners
exactly, so measurements on the PWL can be checked against the formula.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import measure

KINDS = ("ramp", "exp", "two_slope", "bump")

KNEE_RANGE = (0.2, 0.8)
RATIO_RANGE = (0.2, 5.0)
AMPLITUDE_LIMIT = 0.15
CENTRE_RANGE = (0.0, 1.0)
WIDTH_RANGE = (0.05, 0.2)

# levels placed as corners, as shares of the swing
LEVELS = (0.1, 0.2, 0.5, 0.8, 0.9)

# sampling of curved edges, in shares of the swing; the chord error and
# the Gaussian tail left off add up to under 0.5% of VDD
CHORD_ERROR = 0.0035
BUMP_CUT = 0.001
EXP_END = 0.999

# corners closer than this share of the edge are merged
MERGE_SHARE = 1e-5

PARAMETERS = {
    "ramp": (),
    "exp": (),
    "two_slope": ("knee", "ratio"),
    "bump": ("amplitude", "centre", "width"),
}

FWHM_PER_SIGMA = 2.0 * math.sqrt(2.0 * math.log(2.0))


def _check_range(name, value, low, high):
    if value is None or not math.isfinite(value) or not low <= value <= high:
        raise ValueError(f"{name} {value} is outside [{low}, {high}]")


@dataclass(frozen=True)
class Edge:
    """One input edge: its kind, Liberty transition (ns) and the kind's own parameters.

    two_slope takes `knee`, the share of the swing where the slope changes
    (0.2 to 0.8), and `ratio`, the second slope over the first (0.2 to 5).
    bump takes `amplitude`, the Gaussian's peak as a share of VDD (at most
    0.15 either way, positive pushes the edge ahead toward its far rail),
    `centre`, its place as a share of the edge duration from the ramp's start
    (0 to 1), and `width`, its full width at half maximum as a share of the
    edge duration (0.05 to 0.2). The edge duration is the kit ramp's time
    from its start to its end. Parameters the kind does not take are None.
    """
    kind: str
    transition: float
    knee: float = None
    ratio: float = None
    amplitude: float = None
    centre: float = None
    width: float = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"edge kind {self.kind!r} is not one of {KINDS}")
        if self.transition is None or not math.isfinite(self.transition) or self.transition <= 0:
            raise ValueError(f"transition {self.transition} must be positive")
        for name in ("knee", "ratio", "amplitude", "centre", "width"):
            if name not in PARAMETERS[self.kind] and getattr(self, name) is not None:
                raise ValueError(f"an edge of kind {self.kind} takes no {name}, "
                                 f"got {getattr(self, name)}")

        if self.kind == "two_slope":
            _check_range("knee", self.knee, *KNEE_RANGE)
            _check_range("ratio", self.ratio, *RATIO_RANGE)
        elif self.kind == "bump":
            _check_range("amplitude", self.amplitude, -AMPLITUDE_LIMIT, AMPLITUDE_LIMIT)
            _check_range("centre", self.centre, *CENTRE_RANGE)
            _check_range("width", self.width, *WIDTH_RANGE)


def draw(kind, rng, index_1):
    """A random edge of `kind` with a transition inside the kit's index_1 range.

    The transition is log-uniform between the first and last entry of
    index_1, every other parameter uniform in its range, and a bump's sign is
    either with equal chance.
    """
    if kind not in KINDS:
        raise ValueError(f"edge kind {kind!r} is not one of {KINDS}")
    low, high = float(index_1[0]), float(index_1[-1])
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low <= high):
        raise ValueError(f"index_1 from {low} to {high} is no range of transitions")

    transition = float(np.exp(rng.uniform(math.log(low), math.log(high))))
    if kind == "two_slope":
        return Edge(kind, transition, knee=float(rng.uniform(*KNEE_RANGE)),
                    ratio=float(rng.uniform(*RATIO_RANGE)))
    if kind == "bump":
        sign = 1.0 if rng.integers(2) else -1.0
        amplitude = sign * float(rng.uniform(0.0, AMPLITUDE_LIMIT))
        return Edge(kind, transition, amplitude=amplitude, centre=float(rng.uniform(*CENTRE_RANGE)),
                    width=float(rng.uniform(*WIDTH_RANGE)))
    return Edge(kind, transition)


def corners(edge, vdd, thresholds, driver, direction, start_ns):
    """PWL corners [(t_ns, volts), ...] of an edge, from its starting rail to the far rail.

    The first corner lies at start_ns. A ramp is exactly hisens.measure.ramp.
    A bump whose leading tail would begin before start_ns moves its ramp
    later, so the first corner still lies on the rail.
    """
    if direction not in measure.EDGES:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd} must be positive")
    if edge.kind == "ramp":
        return measure.ramp(edge.transition, vdd, thresholds, direction, start_ns, driver)

    ramp_times, ramp_progress = _ramp_progress(edge.transition, thresholds, driver, direction)
    if edge.kind == "exp":
        times, progress = _exponential(_time_20_80(ramp_times, ramp_progress))
    elif edge.kind == "two_slope":
        times, progress = _two_slope(_time_20_80(ramp_times, ramp_progress), edge.knee, edge.ratio)
    else:
        times, progress = _bump(ramp_times, ramp_progress, edge.amplitude, edge.centre, edge.width)

    levels = progress if direction == "rise" else 1.0 - progress
    return [(float(start_ns + t), float(vdd * level)) for t, level in zip(times, levels)]


# shapes as progress of the swing against time from the edge start

def _ramp_progress(transition, thresholds, driver, direction):
    points = measure.ramp(transition, 1.0, thresholds, direction, 0.0, driver)
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    return times, (levels if direction == "rise" else 1.0 - levels)


def _time_20_80(times, progress):
    return float(np.interp(0.8, progress, times) - np.interp(0.2, progress, times))


def _exponential(time_20_80):
    tau = time_20_80 / math.log(4.0)

    # step so that each chord stays within CHORD_ERROR of the curve, whose
    # curvature (1 - p) / tau^2 is largest at the start of the step
    times = [0.0]
    end = -tau * math.log(1.0 - EXP_END)
    while times[-1] < end:
        remaining = math.exp(-times[-1] / tau)
        times.append(min(end, times[-1] + tau * math.sqrt(8.0 * CHORD_ERROR / remaining)))
    times = np.array(times)

    level_times = np.array([-tau * math.log(1.0 - level) for level in LEVELS])
    times, progress = _merge(times, 1.0 - np.exp(-times / tau), level_times,
                             np.array(LEVELS), MERGE_SHARE * end)

    # the rail where the curve would reach 99.99%
    return np.append(times, tau * math.log(1e4)), np.append(progress, 1.0)


def _two_slope(time_20_80, knee, ratio):
    first = ((knee - 0.2) + (0.8 - knee) / ratio) / time_20_80
    at_knee = knee / first
    return (np.array([0.0, at_knee, at_knee + (1.0 - knee) / (ratio * first)]),
            np.array([0.0, knee, 1.0]))


def _bump(ramp_times, ramp_progress, amplitude, centre, width):
    duration = ramp_times[-1] - ramp_times[0]
    middle = ramp_times[0] + centre * duration
    sigma = width * duration / FWHM_PER_SIGMA

    def curve(t):
        return (np.interp(t, ramp_times, ramp_progress)
                + amplitude * np.exp(-0.5 * ((t - middle) / sigma) ** 2))

    # Gaussian samples out to where it falls below BUMP_CUT; the PWL is the
    # bare ramp from there on
    half = 0.0
    samples = np.array([])
    if abs(amplitude) > BUMP_CUT:
        half = sigma * math.sqrt(2.0 * math.log(abs(amplitude) / BUMP_CUT))
        step = sigma * math.sqrt(8.0 * CHORD_ERROR / abs(amplitude))
        samples = np.linspace(middle - half, middle + half, math.ceil(2.0 * half / step) + 1)
    begin = min(ramp_times[0], middle - half)
    finish = max(ramp_times[-1], middle + half)
    times = np.concatenate([[begin], ramp_times, samples, [finish]])
    inside = (times > middle - half) & (times < middle + half)
    values = np.where(inside, curve(times), np.interp(times, ramp_times, ramp_progress))

    level_times, level_values = _level_crossings(curve, begin, finish, duration)
    times, progress = _merge(times, values, level_times, level_values, MERGE_SHARE * duration)
    return times - begin, progress


def _level_crossings(curve, begin, finish, duration):
    # scan at a hundredth of the narrowest bump's width, then refine each crossing
    grid = np.linspace(begin, finish, math.ceil((finish - begin) / (0.0005 * duration)) + 1)
    values = curve(grid)
    found_times, found_levels = [], []
    for level in LEVELS:
        offset = values - level
        for k in np.nonzero(np.sign(offset[:-1]) * np.sign(offset[1:]) < 0)[0]:
            found_times.append(brentq(lambda t: curve(t) - level, grid[k], grid[k + 1],
                                      xtol=1e-15 * duration, rtol=4 * np.finfo(float).eps))
            found_levels.append(level)
        for k in np.nonzero(offset == 0.0)[0]:
            found_times.append(grid[k])
            found_levels.append(level)
    return np.array(found_times), np.array(found_levels)


def _merge(times, values, fixed_times, fixed_values, gap):
    """Corners sorted by time, with fixed corners winning over others within `gap`."""
    keep = np.ones(times.size, dtype=bool)
    for t in fixed_times:
        keep &= np.abs(times - t) > gap
    times = np.concatenate([times[keep], fixed_times])
    values = np.concatenate([values[keep], fixed_values])
    order = np.argsort(times, kind="stable")
    times, values = times[order], values[order]

    distinct = np.concatenate([[True], np.diff(times) > gap])
    return times[distinct], values[distinct]
