"""Parameter vectors: threshold shifts and supply droop, their range, and the model at a vector.

A vector holds an n and a p threshold shift (volts) and a supply droop (a
fraction of the corner's supply). A positive shift is a larger threshold
magnitude for both polarities, which the kit test fixed as `delvto` raised
on an nfet and lowered on a pfet. The model at a vector is formed in numpy
from the stored tables: a threshold shift moves each table along its slopes
between knots (piecewise linear, exact at every knot), a droop by its
sensitivity at the element's own shift, and the result, resampled onto the
nominal grid, is played at the drooped supply.
"""

import csv
import math
import numbers
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import characterise

PARAMETERS = ("n_shift", "p_shift", "droop")

# finite-difference steps: central for the shifts, one-sided over the whole range for droop
SHIFT_STEP = 0.010
STEPS = {"n_shift": SHIFT_STEP, "p_shift": SHIFT_STEP, "droop": 0.15}
RANGES = {"n_shift": (-0.100, 0.100), "p_shift": (-0.100, 0.100), "droop": (0.0, 0.15)}
UNITS = {"n_shift": "V", "p_shift": "V", "droop": "fraction of vdd"}
DIFFERENCES = {"n_shift": "central", "p_shift": "central", "droop": "one-sided"}

# knots of the piecewise-linear threshold sensitivity of current and of charge
# tables; the step pair beside zero also gives the central difference
KNOTS = {"I": (-0.100, -0.075, -0.050, -0.025, -SHIFT_STEP, 0.0, SHIFT_STEP, 0.025, 0.050, 0.075, 0.100),
         "Q": (-0.100, -0.050, -SHIFT_STEP, 0.0, SHIFT_STEP, 0.050, 0.100)}
# a 3D element sweeps its capacitance at the step pair alone, so its charges stay linear
PAIR_KNOTS = (-SHIFT_STEP, 0.0, SHIFT_STEP)
SHIFTS = ("n_shift", "p_shift")

for _knots in (*KNOTS.values(), PAIR_KNOTS):
    if list(_knots) != sorted(set(_knots)) or 0.0 not in _knots:
        raise ValueError(f"threshold-shift knots {_knots} must rise through zero")
# knots of the piecewise-linear droop, 5% apart
DROOP_KNOTS = (0.0, 0.05, 0.10, 0.15)


def segments_of(knots):
    return tuple(zip(knots[:-1], knots[1:]))


# delvto moves by this sign times a positive shift, by device polarity
DELVTO_SIGN = {"n": 1.0, "p": -1.0}
POLARITY_OF = {"n_shift": "n", "p_shift": "p"}

# vector files and the command line give shifts in mV and droop in percent
FILE_COLUMNS = ("n_shift_mv", "p_shift_mv", "droop_pct")
FILE_SCALES = {"n_shift_mv": 1e-3, "p_shift_mv": 1e-3, "droop_pct": 1e-2}

# rounding slack of a range end, far below any step
RANGE_SLACK = 1e-12

VECTOR_SEED = 20261220


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Vector:
    n_shift: float = 0.0
    p_shift: float = 0.0
    droop: float = 0.0

    def __post_init__(self):
        for name in PARAMETERS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ParameterError(f"{name} is {value!r}, not a finite number")
            object.__setattr__(self, name, float(value))

    def label(self):
        return (f"n {1000 * self.n_shift:+.1f} mV, p {1000 * self.p_shift:+.1f} mV, "
                f"droop {100 * self.droop:.2f}%")

    def is_nominal(self):
        return all(getattr(self, name) == 0.0 for name in PARAMETERS)


NOMINAL = Vector()


def parameter_record():
    """Metadata of the stored sensitivities: unit, step, difference and valid range of each."""
    record = {name: {"unit": UNITS[name], "step": STEPS[name], "difference": DIFFERENCES[name],
                     "range": list(RANGES[name])} for name in PARAMETERS}
    for name in SHIFTS:
        record[name]["current_knots"] = list(KNOTS["I"])
        record[name]["charge_knots"] = list(KNOTS["Q"])
    record["droop"]["knots"] = list(DROOP_KNOTS)
    return record


def label(value):
    """A deflection's tag by its shift in mV (p10, m25), for file names."""
    millivolts = round(1000 * value)
    return f"{'p' if millivolts >= 0 else 'm'}{abs(millivolts)}"


def overlaps(deflection, knots):
    """Signed length of [0, deflection] inside each segment between knots, so that the sum of
    slope times overlap is the change."""
    low, high = min(0.0, deflection), max(0.0, deflection)
    sign = 1.0 if deflection >= 0 else -1.0
    return [sign * max(0.0, min(high, upper) - max(low, lower)) for lower, upper in segments_of(knots)]


def stored_ranges(meta):
    """The valid range of each parameter from a model's metadata; ParameterError if it has none."""
    record = meta.get("parameters")
    if not record:
        raise ParameterError("the model stores no sensitivities; rebuild it with this version")
    try:
        ranges = {name: (float(record[name]["range"][0]), float(record[name]["range"][1]))
                  for name in PARAMETERS}
    except (KeyError, TypeError, IndexError, ValueError) as err:
        raise ParameterError(f"the model's parameter record is broken: {err}") from err
    for name, (low, high) in ranges.items():
        if not (math.isfinite(low) and math.isfinite(high) and low <= high):
            raise ParameterError(f"the model's parameter record is broken: {name} ranges from {low} to {high}")
    if any("current_knots" not in record[name] for name in SHIFTS) or "knots" not in record["droop"]:
        raise ParameterError("the model stores no knots, so its sensitivities are linear; rebuild it with this version")
    return ranges


def check(vector, ranges=None):
    """ParameterError naming every parameter of `vector` outside its range."""
    ranges = ranges or RANGES
    outside = []
    for name in PARAMETERS:
        low, high = ranges[name]
        value = getattr(vector, name)
        if not (low - RANGE_SLACK <= value <= high + RANGE_SLACK):
            outside.append(f"{name} {display(name, value)} outside "
                           f"{display(name, low)} to {display(name, high)}")
    if outside:
        raise ParameterError("vector out of the stored range: " + "; ".join(outside))
    return vector


def display(name, value):
    return f"{100 * value:g}%" if name == "droop" else f"{1000 * value:g} mV"


def draw(count, seed=VECTOR_SEED, ranges=None):
    """`count` vectors drawn uniformly over the whole range with a fixed seed."""
    ranges = ranges or RANGES
    rng = np.random.default_rng(seed)
    found = []
    for _ in range(count):
        values = {name: float(rng.uniform(*ranges[name])) for name in PARAMETERS}
        found.append(Vector(**values))
    return found


def read_vectors(path):
    """Vectors of a CSV file with the columns n_shift_mv, p_shift_mv and droop_pct.

    Every row must give all three as numbers; a missing or garbled entry,
    an unknown column or an empty file is an error naming the line.
    """
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no vector file {path}")
    # a spreadsheet's export may start with a byte-order mark
    with open(path, newline="", encoding="utf-8-sig") as handle:
        rows = list(csv.reader(line for line in handle if line.strip() and not line.startswith("#")))
    if not rows:
        raise ParameterError(f"{path}: holds no header and no vector")
    header = [word.strip() for word in rows[0]]
    if sorted(header) != sorted(FILE_COLUMNS):
        raise ParameterError(f"{path}: columns {', '.join(header)}, expected {', '.join(FILE_COLUMNS)}")
    vectors = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ParameterError(f"{path}: row {number} has {len(row)} entries, expected {len(header)}")
        values = {}
        for column, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise ParameterError(f"{path}: row {number}: {column} is {text.strip()!r}, "
                                     f"not a number") from None
            if not math.isfinite(value):
                raise ParameterError(f"{path}: row {number}: {column} is {text.strip()!r}")
            values[column] = value * FILE_SCALES[column]
        vectors.append(Vector(values["n_shift_mv"], values["p_shift_mv"], values["droop_pct"]))
    if not vectors:
        raise ParameterError(f"{path}: holds no vector")
    return vectors


def write_vectors(path, vectors):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FILE_COLUMNS)
        for vector in vectors:
            writer.writerow([f"{1000 * vector.n_shift:.6f}", f"{1000 * vector.p_shift:.6f}",
                             f"{100 * vector.droop:.6f}"])


# Threshold shift in ngspice

def device_path(instance, model):
    """The BSIM4 instance inside a kit wrapper subcircuit (`m.xdut.x0.msky130_fd_pr__nfet_01v8`)."""
    return f"m.{instance}.m{model}".lower()


def own_lines(paths):
    """Control lines that keep each device's own delvto in a vector of the constants plot.

    The kit sets delvto itself (the hd pfets of 1 um read -14 mV at tt), so
    a shift is added to that value. A vector of the constants plot outlives
    every analysis and `destroy all`, and keeps its full precision, where a
    `set` variable would round it to six digits.
    """
    lines = ["setplot const"] if paths else []
    for index, path in enumerate(paths):
        lines.append(f"let own{index} = @{path}[delvto]")
    return lines


def shift_lines(paths, polarities, vector):
    """alter lines that set every device's delvto to its own value shifted by the vector."""
    lines = []
    for index, (path, polarity) in enumerate(zip(paths, polarities)):
        shift = vector.n_shift if polarity == "n" else vector.p_shift
        change = DELVTO_SIGN[polarity] * shift
        lines.append(f"alter @{path}[delvto] = own{index} {'-' if change < 0 else '+'} {abs(change):.9g}")
    return lines


# The model at a vector

def weights(source, target):
    """Matrix W with W @ values linear in `source` at the points of `target`, held at the ends."""
    source = np.asarray(source, dtype=float)
    target = np.clip(np.asarray(target, dtype=float), source[0], source[-1])
    upper = np.clip(np.searchsorted(source, target, side="right"), 1, len(source) - 1)
    lower = upper - 1
    share = (target - source[lower]) / (source[upper] - source[lower])
    matrix = np.zeros((len(target), len(source)))
    rows = np.arange(len(target))
    matrix[rows, lower] = 1.0 - share
    matrix[rows, upper] += share
    return matrix


def resampled(table, axes):
    """A table's values, linear between its points, on the grid of `axes`.

    Multilinear interpolation is a product of one linear map per axis, so
    each axis is resampled in turn.
    """
    if len(table.axes) != len(axes):
        raise ParameterError(f"a sensitivity of rank {len(table.axes)} on a table of rank {len(axes)}")
    values = np.asarray(table.values, dtype=float)
    for k, (source, target) in enumerate(zip(table.axes, axes)):
        values = np.moveaxis(np.tensordot(weights(source, target), values, axes=([1], [k])), 0, k)
    return values


def piecewise(slopes, knots, deflection):
    """Sum of each segment's slope table times the part of [0, deflection] inside it, on the slopes' grid."""
    if len(slopes) != len(knots) - 1:
        raise ParameterError(f"{len(slopes)} segment slopes on {len(knots)} knots")
    change = np.zeros_like(np.asarray(slopes[0].values, dtype=float))
    for slope, length in zip(slopes, overlaps(deflection, knots)):
        if length:
            change = change + length * np.asarray(slope.values)
    return characterise.Table(slopes[0].axes, change)


def at_knot(tables, knots, value):
    """Tables given at each knot, linear between them at `value`."""
    if len(tables) != len(knots):
        raise ParameterError(f"{len(tables)} tables on {len(knots)} knots")
    upper = int(np.clip(np.searchsorted(knots, value, side="right"), 1, len(knots) - 1))
    share = (value - knots[upper - 1]) / (knots[upper] - knots[upper - 1])
    return ((1.0 - share) * np.asarray(tables[upper - 1].values) + share * np.asarray(tables[upper].values))


def formed(table, sensitivities, vector, segments=None, knots=(), own=None):
    """Nominal table plus each parameter's change at the vector, on the nominal grid.

    A threshold shift whose `segments` (slope tables between `knots`) are
    given adds the sum of each segment's slope times the part of the shift
    inside it, and a droop with segments does the same on DROOP_KNOTS; a
    parameter without segments adds its sensitivity times its deflection. A
    current table whose droop was also taken at every knot of its element's
    `own` shift (n_shift or p_shift) adds the droop times the change of that
    droop sensitivity from nominal to the own shift.
    """
    values = np.array(table.values, dtype=float)
    segments = segments or {}
    for name in PARAMETERS:
        deflection = getattr(vector, name)
        if deflection == 0.0:
            continue
        if name in segments:
            steps = DROOP_KNOTS if name == "droop" else knots
            if len(steps) < 2:
                raise ParameterError("segments need their knots")
            values = values + resampled(piecewise(segments[name], steps, deflection), table.axes)
        elif name in sensitivities:
            values = values + deflection * resampled(sensitivities[name], table.axes)
        else:
            raise ParameterError(f"no {name} sensitivity for a table")
        if name == "droop" and "droop_at_shift" in segments:
            cross = segments["droop_at_shift"]
            if own not in SHIFTS:
                raise ParameterError(f"a droop taken at every shift knot needs the element's own shift, not {own!r}")
            change = at_knot(cross, knots, getattr(vector, own)) - at_knot(cross, knots, 0.0)
            values = values + deflection * resampled(characterise.Table(cross[0].axes, change), table.axes)
    return characterise.Table([np.array(axis) for axis in table.axes], values)


def own_shift(network):
    """The threshold shift of an element's own devices: p for a pull-up, n for a pull-down or whole one."""
    return "p_shift" if network == "up" else "n_shift"


def element_at(tables, vector):
    """One element's tables at a vector, each parameter by its segments where it has them."""
    own = own_shift(tables.network)
    currents = {net: formed(table, tables.sensitivities.get(("I", net), {}), vector,
                            tables.segments.get(("I", net)), KNOTS["I"], own)
                for net, table in tables.currents.items()}
    charges = {net: formed(table, tables.sensitivities.get(("Q", net), {}), vector,
                           tables.segments.get(("Q", net)), KNOTS["Q"])
               for net, table in tables.charges.items()}
    return replace(tables, currents=currents, charges=charges, sensitivities={}, segments={})


def at(csm, vector, tables=True):
    """The arc-state's CSM at `vector`: formed tables, supply and logic levels at the droop.

    Without `tables` it holds none, for a transistor run of the vector, which
    reads only the supply, the levels and the vector. ParameterError when the
    vector lies outside the range the model stores.
    """
    check(vector, stored_ranges(csm.meta))
    whole = [element["name"] for element in csm.elements if element.get("whole")]
    if whole and not vector.is_nominal():
        raise ParameterError(f"{csm.cell} {csm.key}: element {whole[0]} holds both networks, whose parameters "
                             f"do not add")
    if vector.is_nominal() and tables:
        return csm
    scale = 1.0 - vector.droop
    tables = {name: element_at(element, vector) for name, element in csm.tables.items()} if tables else {}
    corner = dict(csm.corner, vdd=csm.vdd * scale)
    states = {edge: {net: value * scale for net, value in levels.items()}
              for edge, levels in csm.states.items()}
    meta = dict(csm.meta, vector=asdict(vector))
    return replace(csm, corner=corner, tables=tables, states=states, meta=meta)
