"""DC characterisation of model elements: current and charge tables.

Every distinct element of a cell's arc-states is characterised alone, in its
own ngspice process, so that a sweep evaluates that element's devices and no
others. DC sweeps give the current drawn out of each model node. An AC analysis
near 10 MHz at each point of a coarser grid gives the small-signal capacitance
matrix, which is integrated over the grid into port charges. Pull-up tables
are indexed by VPWR - v, pull-down tables by v.
"""

import math
import time
from dataclasses import dataclass, field, replace
from itertools import combinations

import numpy as np
from scipy.sparse import coo_matrix, diags
from scipy.sparse.linalg import cg

from . import decks, parametric, spice

# Table margin beyond the rails. hd inv_8 driven by a 0.01 ns edge into
# 0.5 fF kicks its output to 2.218 V, past a 0.4 V margin.
MARGIN = 0.8
CURRENT_STEP = 0.04
CURRENT_STEP_3D = 0.1
CHARGE_STEP = 0.1
AC_FREQUENCY = 1e7
CHECK_SHARE = 0.01
# along a gate axis a miss is taken against the current at the point, never below this share of peak
CHECK_FLOOR = 0.003
# weight of a charge equation with an end outside the rails
MARGIN_WEIGHT = 0.1
# conjugate gradients of the charge integration: relative residual and iteration limit
INTEGRATE_TOLERANCE = 1e-14
INTEGRATE_ITERATIONS = 20000
POINT_LIMIT = {1: 8000, 2: 12000, 3: 60000}
# sensitivities are swept on the charge grid and stored within this many points,
# taking every other point of an axis while a table is larger
SENSITIVITY_POINT_LIMIT = 30000

RAIL_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class CharacteriseError(Exception):
    pass


@dataclass
class Table:
    axes: list
    values: np.ndarray

    def __post_init__(self):
        shape = tuple(len(axis) for axis in self.axes)
        if self.values.shape != shape:
            raise CharacteriseError(f"table of shape {self.values.shape} on axes {shape}")
        if not np.all(np.isfinite(self.values)):
            raise CharacteriseError("table holds a value that is not finite")


@dataclass
class ElementTables:
    name: str
    network: str
    axes: list
    currents: dict
    charges: dict
    check: dict = field(default_factory=dict)
    # (kind "I" or "Q", net) to {parameter: Table of the change per unit of the parameter}
    sensitivities: dict = field(default_factory=dict)
    # (kind, net) to {threshold shift: [slope Table of each segment between parametric.KNOTS[kind]]}
    segments: dict = field(default_factory=dict)


def axis(vdd, step):
    """Uniform from -MARGIN to the first whole step at or past vdd + MARGIN.

    The sweeps and the AC bias take a uniform axis, so at a supply that is
    not a whole number of steps (1.44 V, 1.53 V, 1.95 V) the top end goes up
    to the next step rather than being cut short.
    """
    low, high = -MARGIN, vdd + MARGIN
    count = int(math.ceil((high - low) / step - 1e-9))
    return np.round(low + step * np.arange(count + 1), 9)


def element_key(element):
    """Elements with the same devices, held nets and axes give the same tables."""
    return (element.network, tuple(element.axes), tuple(element.currents),
            tuple(sorted(element.held.items())), tuple(device.line() for device in element.devices))


# Deck

def node_names(prefix, element):
    """Deck node of every net an element touches; nets inside the element stay private.

    A pull-up element's low nets go to `vlow`, a 0 V source, so that a supply
    droop can be set on the rail its tables are not referenced to (DROOP_NODE).
    """
    low = LOW_NODE if element.network == "up" else "0"
    names = {}
    for net in element.nets:
        if net in element.axes:
            names[net] = f"{prefix}_x{element.axes.index(net)}"
        elif net in element.held:
            names[net] = "vpwr" if element.held[net] else low
        elif net in RAIL_NODES:
            names[net] = low if RAIL_NODES[net] == "0" else RAIL_NODES[net]
        else:
            names[net] = f"{prefix}_n{len(names)}"
    return names


LOW_NODE = "vlow"
# the rail a droop moves: pull-up tables are read from VPWR, so there the low rail
# rises by the droop instead, which gives the same voltages between every terminal
DROOP_NODE = {"up": LOW_NODE, "dn": "vpwr"}


def source(prefix, index):
    """The source that forces one axis and carries its current."""
    return f"v{prefix}_x{index}"


def element_lines(prefix, element, charge_values):
    """The element's devices, a source on each axis and the AC bias behind it."""
    names = node_names(prefix, element)
    lines = [f"* {prefix}: {element.network} element {element.name}"]
    if LOW_NODE in names.values():
        lines.append(f"{LOW_NODE} {LOW_NODE} 0 0")
    for device in element.devices:
        lines.append(device.line(name=f"{device.name}_{prefix}", nodes=names))
    for index in range(element.rank):
        lines.append(f"{source(prefix, index)} {prefix}_x{index} {prefix}_b{index} dc 0 ac 0")
    lines += ac_bias_lines(prefix, element.rank, charge_values)
    return lines


def sweep_commands(prefix, element, axes_values, data_name):
    """Control lines for a DC sweep of one element over the given absolute-voltage axes."""
    sources = [source(prefix, index) for index in range(element.rank)]
    # wrdata reads "-i(a) -i(b)" as one difference, so each current gets its own vector
    write = [f"let cur{k} = -i({sources[element.axes.index(net)]})"
             for k, net in enumerate(element.currents)]
    write.append(f"wrdata {data_name} " + " ".join(f"cur{k}" for k in range(len(element.currents))))
    lines = []
    if element.rank == 1:
        values = axes_values[0]
        lines.append(f"dc {sources[0]} {values[0]:.9g} {values[-1]:.9g} {step_of(values):.9g}")
        lines += write
    elif element.rank == 2:
        first, second = axes_values
        lines.append(f"dc {sources[1]} {second[0]:.9g} {second[-1]:.9g} {step_of(second):.9g} "
                     f"{sources[0]} {first[0]:.9g} {first[-1]:.9g} {step_of(first):.9g}")
        lines += write
    else:
        first, second, third = axes_values
        lines.append("set appendwrite")
        for value in third:
            lines.append(f"alter {sources[2]} dc = {value:.9g}")
            lines.append(f"dc {sources[1]} {second[0]:.9g} {second[-1]:.9g} {step_of(second):.9g} "
                         f"{sources[0]} {first[0]:.9g} {first[-1]:.9g} {step_of(first):.9g}")
            lines += write
            lines.append("destroy")
        lines.append("unset appendwrite")
        lines.append(f"alter {sources[2]} dc = 0")
    return lines


def step_of(values):
    if len(values) < 2:
        raise CharacteriseError("a sweep needs two points")
    steps = np.diff(values)
    if np.ptp(steps) > 1e-6:
        raise CharacteriseError("a DC sweep needs a uniform axis")
    return float(steps[0])


def ac_bias_lines(prefix, rank, values):
    """B-sources that move every axis to its charge grid point from the AC frequency.

    A B-source that reads `hertz` makes ngspice solve the operating point again
    at each frequency of an AC sweep, so one sweep of count**rank points, one
    hertz apart from AC_FREQUENCY, visits the whole charge grid (point k at
    AC_FREQUENCY + k, axis 0 outermost). We use this instead of a loop in the
    control language, whose commands cost more than the analyses of a small
    element, because ngspice reads /proc twice before each command.

    Each bias sits in series with its axis source and is 0 while hertz is 0,
    so the DC sweeps see their own sources alone as long as they run before
    the first AC analysis. u(0) is 0.5 in ngspice, hence u(hertz - 1).
    """
    offset = f"(hertz - {AC_FREQUENCY:.9g} + 0.5)"
    lines = []
    for index in range(rank):
        inner = len(values) ** (rank - 1 - index)
        position = f"(floor({offset} / {inner}) - {len(values)} * floor({offset} / {inner * len(values)}))"
        lines.append(f"b{prefix}_x{index} {prefix}_b{index} 0 v = u(hertz - 1) * "
                     f"({values[0]:.9g} + {step_of(values):.9g} * {position})")
    return lines


def ac_frequencies(count):
    return AC_FREQUENCY + np.arange(count)


def ac_commands(prefix, element, values, label=""):
    """One AC sweep over the charge grid per axis, with the stimulus on that axis."""
    rank = element.rank
    sources = [source(prefix, index) for index in range(rank)]
    count = len(values) ** rank
    last = ac_frequencies(count)[-1]
    lines = []
    for column in range(rank):
        for index, name in enumerate(sources):
            lines.append(f"alter {name} ac = {1 if index == column else 0}")
        lines.append(f"ac lin {count} {AC_FREQUENCY:.9g} {last:.9g}")
        lines.append(f"wrdata {prefix}_ac{column}{label}.dat " + " ".join(f"i({name})" for name in sources))
        lines.append("destroy")
    return lines


# Tables

def integrate(axes_values, gradient, rails=None):
    """Least-squares potential Q on the grid whose gradient along axis j is gradient[j].

    Each grid edge gives one equation (Q[p + e_j] - Q[p]) / h = mean of the two
    end-point gradients. Q is anchored to zero at the first grid point.

    With `rails` (low, high), an edge with an end outside that range weighs
    MARGIN_WEIGHT. A row whose charge an inner net shares between channels is
    not an exact gradient, mostly where a node is driven past a rail, and at
    full weight the margins bent its slopes where the cell switches.
    """
    return integrate_many(axes_values, [gradient], rails)[0]


def integrate_many(axes_values, gradients, rails=None):
    """`integrate` for several gradients on one grid.

    The normal equations of the edge equations are a weighted graph Laplacian
    with the anchor added, which is positive definite, so conjugate gradients
    with a diagonal preconditioner solve them. On a 3D charge grid of 42,875
    points that takes about a second, where a sparse LU took 12 to 35 s and
    the least-squares iteration 30 s, and a 3D element's charge and
    sensitivity tables need a dozen such solutions.
    """
    shape = tuple(len(values) for values in axes_values)
    index = np.arange(int(np.prod(shape))).reshape(shape)
    inside = np.ones(shape, dtype=bool)
    if rails is not None:
        for k, values in enumerate(axes_values):
            within = (np.asarray(values) >= rails[0] - 1e-9) & (np.asarray(values) <= rails[1] + 1e-9)
            inside &= within.reshape([-1 if m == k else 1 for m in range(len(shape))])
    rows, cols, data = [], [], []
    rhs = [[] for _ in gradients]
    equation = 0
    for j, values in enumerate(axes_values):
        steps = np.diff(values)
        low = [slice(None)] * len(shape)
        high = [slice(None)] * len(shape)
        low[j] = slice(0, -1)
        high[j] = slice(1, None)
        start = index[tuple(low)].ravel()
        end = index[tuple(high)].ravel()
        width = np.broadcast_to(
            steps.reshape([-1 if k == j else 1 for k in range(len(shape))]), index[tuple(low)].shape).ravel()
        weight = np.where((inside[tuple(low)] & inside[tuple(high)]).ravel(), 1.0, MARGIN_WEIGHT)
        for found, gradient in zip(rhs, gradients):
            found.append(weight * 0.5 * (gradient[j][tuple(low)] + gradient[j][tuple(high)]).ravel())
        count = len(start)
        ids = equation + np.arange(count)
        rows += [ids, ids]
        cols += [end, start]
        data += [weight / width, -weight / width]
        equation += count
    rows.append(np.array([equation]))
    cols.append(np.array([0]))
    data.append(np.array([1.0]))
    matrix = coo_matrix((np.concatenate(data), (np.concatenate(rows), np.concatenate(cols))),
                        shape=(equation + 1, index.size)).tocsr()
    normal = (matrix.T @ matrix).tocsr()
    preconditioner = diags(1.0 / normal.diagonal())
    solutions = []
    for found in rhs:
        right = matrix.T @ np.concatenate(found + [np.array([0.0])])
        solution, info = cg(normal, right, rtol=INTEGRATE_TOLERANCE, atol=0.0, maxiter=INTEGRATE_ITERATIONS,
                            M=preconditioner)
        if info != 0:
            raise CharacteriseError(f"charge integration on {shape} points did not converge "
                                    f"in {INTEGRATE_ITERATIONS} iterations")
        solutions.append(solution.reshape(shape))
    return solutions


def interpolate_midpoints(values, along):
    """Linear estimate at the mid-point of every interval along one axis."""
    low = [slice(None)] * values.ndim
    high = [slice(None)] * values.ndim
    low[along] = slice(0, -1)
    high[along] = slice(1, None)
    return 0.5 * (values[tuple(low)] + values[tuple(high)])


def to_table_frame(element, values_abs, arrays, vdd):
    """Pull-up tables are indexed by VPWR - v: mirror every axis."""
    if element.network != "up":
        return [np.array(axis_) for axis_ in values_abs], arrays
    axes = [np.round(vdd - np.array(axis_)[::-1], 9) for axis_ in values_abs]
    flipped = {}
    for key, array in arrays.items():
        flipped[key] = np.flip(array, axis=tuple(range(array.ndim)))
    return axes, flipped


def read_sweep(path, count, shape):
    _, columns = spice.read_wrdata(path, count)
    if columns.shape[0] != int(np.prod(shape)):
        raise CharacteriseError(f"{path}: {columns.shape[0]} points, expected {int(np.prod(shape))}")
    # ngspice sweeps the last-named source outermost: axis 0, then 1, then 2 (rank 3 loops outside)
    ordered = shape[::-1] if len(shape) == 3 else shape
    arrays = []
    for column in range(count):
        block = columns[:, column]
        if len(shape) == 3:
            block = block.reshape(shape[2], shape[0], shape[1]).transpose(1, 2, 0)
        else:
            block = block.reshape(ordered)
        arrays.append(block)
    return arrays


def read_capacitances(paths, rank, count):
    """C[i][j] on the charge grid from the AC sweeps of one element, one file per column j."""
    if len(paths) != rank:
        raise CharacteriseError(f"{len(paths)} AC sweeps for an element of rank {rank}")
    shape = (count,) * rank
    expected = ac_frequencies(count ** rank)
    matrix = np.empty((rank, rank) + shape)
    for column, path in enumerate(paths):
        frequencies, currents = spice.read_wrdata(path, rank, complex_values=True)
        if len(frequencies) != len(expected) or np.max(np.abs(frequencies - expected)) > 1e-3:
            raise CharacteriseError(f"{path}: {len(frequencies)} AC points, expected {len(expected)} "
                                    f"one hertz apart from {AC_FREQUENCY:g} Hz")
        # Im(Y) of the quasi-static device models is omega C, so each point takes its own omega
        omega = 2 * math.pi * frequencies
        for row in range(rank):
            # the source current flows into its + node, so the element takes -i
            matrix[(row, column)] = (-currents[:, row].imag / omega).reshape(shape)
    return matrix


@dataclass(frozen=True)
class Deflection:
    """One deflected run of an element: its parameter and value, the lines that set it, and
    whether its capacitances are swept too."""
    label: str
    parameter: str
    value: float
    lines: tuple
    ac: bool = True
    # the element's own threshold shift under a droop run, for the droop's change with shift
    at: float = 0.0


def device_paths(prefix, element):
    """The BSIM4 instance of every device of the element as its deck names it."""
    return [parametric.device_path(f"{device.name}_{prefix}", device.model) for device in element.devices]


@dataclass(frozen=True)
class Deflected:
    """What an element's deck deflects: its runs, the device paths, the lines that restore nominal,
    and `base` lines that shift every device before the first sweep."""
    runs: tuple = ()
    paths: tuple = ()
    restore: tuple = ()
    base: tuple = ()
    # the axis of every deflected DC sweep: the charge grid, every other point of it for 3D
    grid: tuple = ()


NONE = Deflected()


def deflections(prefix, element, vdd):
    """Deflected runs of an element, each setting every device and the droop rail in full.

    A threshold shift of a polarity the element has no device of, or a droop
    of a rail it does not touch, leaves its tables as they are, so it has no
    run and a sensitivity of zero.
    """
    names = node_names(prefix, element)
    paths = device_paths(prefix, element)
    polarities = [device.polarity for device in element.devices]
    node = DROOP_NODE["up" if element.network == "up" else "dn"]

    def lines(vector):
        level = vdd * (1 - vector.droop) if node == "vpwr" else vdd * vector.droop
        rail = [f"alter {node} dc = {level:.9g}"] if node in names.values() else []
        return tuple(parametric.shift_lines(paths, polarities, vector) + rail)

    found = []
    for name in parametric.SHIFTS:
        if parametric.POLARITY_OF[name] not in polarities:
            continue
        for knot in parametric.KNOTS["I"]:
            if knot == 0.0:
                continue
            vector = parametric.Vector(**{name: knot})
            # only the charge knots sweep capacitance, and a 3D element, where an AC sweep costs
            # 9 s, only the step pair
            knots = parametric.KNOTS["Q"] if element.rank < 3 else parametric.PAIR_KNOTS
            ac = any(abs(knot - other) < 1e-12 for other in knots)
            found.append(Deflection(f"{name}_{parametric.label(knot)}", name, knot, lines(vector), ac=ac))
    if node in names.values():
        for knot in parametric.DROOP_KNOTS[1:]:
            label = "droop" if knot == parametric.STEPS["droop"] else f"droop_{round(100 * knot)}pct"
            found.append(Deflection(label, "droop", knot, lines(parametric.Vector(droop=knot))))
        step = parametric.STEPS["droop"]
        # a droop moves the held gates, whose devices a shift moves too, so the droop is also
        # taken at every current knot of the element's own polarity
        own = parametric.own_shift(element.network)
        if parametric.POLARITY_OF[own] in polarities:
            for knot in parametric.KNOTS["I"]:
                if knot != 0.0:
                    vector = parametric.Vector(**{own: knot, "droop": step})
                    found.append(Deflection(f"droop_{parametric.label(knot)}", "droop", step, lines(vector),
                                            ac=False, at=knot))
    return Deflected(tuple(found), tuple(paths), lines(parametric.NOMINAL) if found else ())


def shifted(prefix, element, shift):
    """Every device of the element at a threshold shift, for all of its sweeps."""
    paths = device_paths(prefix, element)
    lines = parametric.shift_lines(paths, [device.polarity for device in element.devices], shift)
    return Deflected(paths=tuple(paths), base=tuple(lines))


def element_deck(cell, prefix, element, corner, sweeps, charge_values, ac, deflected=NONE):
    """One element's deck: the DC sweeps, each deflection's sweep, then the AC sweeps if `ac`.

    `deflected` is what `deflections` returns. Every DC sweep runs before the
    first AC analysis, whose bias sources would otherwise stay on (see
    ac_bias_lines). A deflection's DC sweep and AC sweeps are on the charge grid.
    """
    runs, restore = deflected.runs, deflected.restore
    rank = element.rank
    commands = ["save " + " ".join(f"i({source(prefix, index)})" for index in range(rank))]
    commands += parametric.own_lines(deflected.paths)
    commands += deflected.base
    for label, axes_values in sweeps.items():
        commands += sweep_commands(prefix, element, axes_values, f"{prefix}_{label}.dat")
        commands.append("destroy all")
    for run in runs:
        commands += run.lines
        commands += sweep_commands(prefix, element, [deflected.grid] * rank, f"{prefix}_{run.label}.dat")
        commands.append("destroy all")
    commands += restore
    if ac:
        commands += ac_commands(prefix, element, charge_values)
        for run in (run for run in runs if run.ac):
            commands += run.lines
            commands += ac_commands(prefix, element, charge_values, f"_{run.label}")
        commands += restore
    return decks.render("dc_characterise", cell=cell, element=prefix,
                        corner=corner.name, header=spice.header(corner).rstrip(), vdd=f"{corner.vdd:.9g}",
                        netlist=element_lines(prefix, element, charge_values), commands=commands)


def run_element(cell, prefix, element, corner, run_dir, deck_name, sweeps, charge_values, ac,
                deflected=NONE):
    """Sweep currents by label, and the capacitance matrix by label if `ac`, from one ngspice process.

    The nominal capacitance has the label "", a deflection's its own label.
    """
    rank = element.rank
    runs = deflected.runs
    read = dict(sweeps) | {run.label: [deflected.grid] * rank for run in runs}
    sweep_files = {label: run_dir / f"{prefix}_{label}.dat" for label in read}
    ac_labels = ["", *(f"_{run.label}" for run in runs if run.ac)] if ac else []
    ac_files = {label: [run_dir / f"{prefix}_ac{column}{label}.dat" for column in range(rank)]
                for label in ac_labels}
    every_file = [*sweep_files.values(), *(path for paths in ac_files.values() for path in paths)]

    # wrdata appends under appendwrite, so files left by an earlier run would be read as ours
    for path in every_file:
        path.unlink(missing_ok=True)

    deck = element_deck(cell, prefix, element, corner, sweeps, charge_values, ac, deflected)
    log = spice.run(deck, run_dir, deck_name)
    spice.check_temperature(log, corner)

    measured = {}
    for label, axes_values in read.items():
        shape = tuple(len(values) for values in axes_values)
        measured[label] = read_sweep(sweep_files[label], len(element.currents), shape)
    capacitance = {label.removeprefix("_"): read_capacitances(paths, rank, len(charge_values))
                   for label, paths in ac_files.items()}
    for path in every_file:
        path.unlink()
    return measured, capacitance


def element_tables(cell, prefix, element, corner, run_dir, name, sensitivities=True, shift=None):
    """Current and charge tables of one element, in the table frame, with their sensitivities.

    `shift` (a parametric.Vector whose droop is zero) characterises the
    element with its devices' thresholds shifted, as a second simulation of
    the model formed at that vector; such tables take no sensitivities.
    """
    vdd = corner.vdd
    rank = element.rank
    grid = axis(vdd, CURRENT_STEP_3D if rank == 3 else CURRENT_STEP)
    mids = np.round(0.5 * (grid[:-1] + grid[1:]), 9)
    charge_grid = axis(vdd, CHARGE_STEP)
    if shift is not None and not shift.is_nominal():
        if shift.droop:
            raise CharacteriseError("a droop is characterised as a corner at its own supply")
        deflected = shifted(prefix, element, shift)
    else:
        deflected = deflections(prefix, element, vdd) if sensitivities else NONE

    sweeps = {"grid": [grid] * rank}
    if rank >= 2:
        for along in range(rank):
            sweeps[f"mid{along}"] = [mids if k == along else grid for k in range(rank)]
    # Deflected currents are swept on the charge grid, and so is the nominal they are differenced
    # against; a 40 mV grid cost 2.6 times the characterisation of inv_8 and nand3_1. A 3D
    # element's go straight to every other point, where its tables are thinned to anyway, and
    # its nominal is the grid sweep at those points.
    keep = list(range(0, len(charge_grid), 2)) if rank == 3 else list(range(len(charge_grid)))
    sensitivity_grid = charge_grid[keep]
    deflected = replace(deflected, grid=tuple(sensitivity_grid))
    same_grid = len(grid) == len(charge_grid) and np.allclose(grid, charge_grid)
    if deflected.runs and not same_grid:
        sweeps["sensitivity_grid"] = [sensitivity_grid] * rank
    measured, capacitance = run_element(cell, prefix, element, corner, run_dir, f"{name}_{prefix}", sweeps,
                                        charge_grid, ac=True, deflected=deflected)
    if deflected.runs and same_grid:
        measured["sensitivity_grid"] = [values[np.ix_(*[keep] * rank)] for values in measured["grid"]]
    # the refinement's own decks take the same shift, none of the deflections
    base = replace(deflected, runs=(), restore=())

    currents_abs = {net: measured["grid"][k] for k, net in enumerate(element.currents)}
    check = {}
    axes_abs = [grid.copy() for _ in range(rank)]
    if rank == 2:
        def centre():
            found, _ = run_element(cell, prefix, element, corner, run_dir, f"{name}_{prefix}_centre",
                                   {"centre": [mids, mids]}, charge_grid, ac=False, deflected=base)
            return found["centre"]
        currents_abs, axes_abs, check = refine_planes(element, grid, mids, measured, currents_abs, centre)
    elif rank == 3:
        def crossing(label, axes_values):
            found, _ = run_element(cell, prefix, element, corner, run_dir, f"{name}_{prefix}_{label}",
                                   {label: axes_values}, charge_grid, ac=False, deflected=base)
            return found[label]
        currents_abs, axes_abs, check = refine_planes_3d(element, grid, mids, measured, currents_abs,
                                                         crossing)

    charges_abs = element_charges(element, capacitance[""], charge_grid, vdd)
    axes, currents = to_table_frame(element, axes_abs, currents_abs, vdd)
    charge_axes, charges = to_table_frame(element, [charge_grid] * rank, charges_abs, vdd)
    sensitivities, segments = sensitivity_tables(element, measured, capacitance, deflected.runs, sensitivity_grid,
                                                 charge_grid, vdd)
    return ElementTables(element.name, element.network, list(element.axes),
                         {net: Table(axes, currents[net]) for net in element.currents},
                         {net: Table(charge_axes, charges[net]) for net in element.axes},
                         check, sensitivities, segments)


def element_charges(element, capacitance, charge_grid, vdd):
    """Port charges (fC) on the charge grid, in absolute voltages, from one capacitance matrix."""
    rank = element.rank
    gradients = [[capacitance[row, column] * 1e15 for column in range(rank)] for row in range(rank)]
    return dict(zip(element.axes, integrate_many([charge_grid] * rank, gradients, rails=(0.0, vdd))))


def thinned(axes, values, limit=SENSITIVITY_POINT_LIMIT):
    """Every other point of every axis, the last kept, until the table holds at most `limit` points."""
    axes = [np.asarray(axis_) for axis_ in axes]
    while int(np.prod([len(axis_) for axis_ in axes])) > limit:
        keep = [sorted(set(range(0, len(axis_), 2)) | {len(axis_) - 1}) for axis_ in axes]
        if all(len(k) == len(axis_) for k, axis_ in zip(keep, axes)):
            raise CharacteriseError(f"a sensitivity table of {[len(a) for a in axes]} points cannot be "
                                    f"thinned under {limit}")
        values = values[np.ix_(*keep)]
        axes = [axis_[k] for axis_, k in zip(axes, keep)]
    return axes, values


def quotient(parameter, upper, lower, step):
    """The change per unit of a parameter between two deflections `step` apart."""
    return (upper - lower) / step


def sensitivity_tables(element, measured, capacitance, runs, grid, charge_grid, vdd):
    """Sensitivities and segments of every current and charge table, in the table frame.

    Segments: a table's slopes between neighbouring knots of each threshold
    shift and of droop (a 3D element's charges have none), and for a current
    table with a droop rail its droop sensitivity at every knot of its own
    shift. Sensitivities: a shift's is the central difference of the step
    pair, the mean of the two slopes beside zero, so it comes from the same
    quotients the model plays; droop's is the one-sided difference over the
    whole step. A parameter with no run at all has zero tables, and one with
    runs but a missing knot is an error. Every slope is formed by `quotient`.
    The integration is linear, so a charge sensitivity or slope is the
    integral of the capacitance difference. Returns (sensitivities, segments).
    """
    if not runs:
        return {}, {}
    rank = element.rank
    shape = (len(grid),) * rank
    charge_shape = (len(charge_grid),) * rank
    by_value = {(run.parameter, round(run.value, 9)): run.label for run in runs if run.at == 0.0}
    droop_at = {round(run.at, 9): run.label for run in runs if run.parameter == "droop" and run.at != 0.0}

    def label_of(parameter, value):
        return "" if value == 0.0 else by_value.get((parameter, round(value, 9)))

    def has_runs(parameter):
        return any(key[0] == parameter for key in by_value)

    def run_label(parameter, value):
        label = label_of(parameter, value)
        if label is None:
            raise CharacteriseError(f"{element.name}: {parameter} has runs but none at {value:g}")
        return label

    def slopes(parameter, values_of, knots):
        """Slope of each segment between knots; None for a parameter with no run at all."""
        if not has_runs(parameter):
            return None
        return [quotient(parameter, values_of(run_label(parameter, upper)), values_of(run_label(parameter, lower)),
                         upper - lower)
                for lower, upper in parametric.segments_of(knots)]

    def central(found, knots):
        """The central difference of the step pair: the mean of the two slopes beside zero."""
        zero = list(knots).index(0.0)
        return 0.5 * (found[zero - 1] + found[zero])

    droop_knots = (0.0, parametric.STEPS["droop"])
    charge_knots = parametric.KNOTS["Q"] if rank < 3 else parametric.PAIR_KNOTS
    arrays = {}
    for k, net in enumerate(element.currents):
        current = lambda label: measured[label or "sensitivity_grid"][k]  # noqa: E731
        for parameter in parametric.SHIFTS:
            found = slopes(parameter, current, parametric.KNOTS["I"])
            arrays[("I", net, parameter)] = np.zeros(shape) if found is None else central(found, parametric.KNOTS["I"])
            for index in range(len(parametric.KNOTS["I"]) - 1):
                arrays[("sI", net, parameter, index)] = np.zeros(shape) if found is None else found[index]
        found = slopes("droop", current, droop_knots)
        arrays[("I", net, "droop")] = np.zeros(shape) if found is None else found[0]
        found = slopes("droop", current, parametric.DROOP_KNOTS)
        if found is not None:
            for index, slope in enumerate(found):
                arrays[("sI", net, "droop", index)] = slope
        if droop_at:
            own = parametric.own_shift(element.network)
            step = parametric.STEPS["droop"]
            for index, knot in enumerate(parametric.KNOTS["I"]):
                if knot == 0.0:
                    found = arrays[("I", net, "droop")]
                else:
                    found = quotient("droop", current(droop_at[round(knot, 9)]), current(run_label(own, knot)),
                                     step)
                arrays[("dI", net, "droop_at_shift", index)] = found

    def integrated(matrix):
        return ({net: np.zeros(charge_shape) for net in element.axes} if matrix is None
                else element_charges(element, matrix, charge_grid, vdd))

    capacitance_of = lambda label: capacitance[label]  # noqa: E731
    for parameter in parametric.SHIFTS:
        found = slopes(parameter, capacitance_of, charge_knots)
        charges = integrated(None if found is None else central(found, charge_knots))
        for net in element.axes:
            arrays[("Q", net, parameter)] = charges[net]
        # a 3D element's charges stay linear, on the step pair
        if rank < 3:
            for index in range(len(charge_knots) - 1):
                charges = integrated(None if found is None else found[index])
                for net in element.axes:
                    arrays[("sQ", net, parameter, index)] = charges[net]
    found = slopes("droop", capacitance_of, droop_knots)
    charges = integrated(None if found is None else found[0])
    for net in element.axes:
        arrays[("Q", net, "droop")] = charges[net]
    found = slopes("droop", capacitance_of, parametric.DROOP_KNOTS)
    for index, slope in enumerate(found or []):
        charges = integrated(slope)
        for net in element.axes:
            arrays[("sQ", net, "droop", index)] = charges[net]
    currents = {key: values for key, values in arrays.items() if key[0] in ("I", "sI", "dI")}
    charges = {key: values for key, values in arrays.items() if key[0] in ("Q", "sQ")}
    current_axes, currents = to_table_frame(element, [grid] * rank, currents, vdd)
    charge_axes, charges = to_table_frame(element, [charge_grid] * rank, charges, vdd)
    sensitivities, segments = {}, {}
    for key, values in (currents | charges).items():
        axes = current_axes if key[0] in ("I", "sI", "dI") else charge_axes
        table_axes, table_values = thinned(axes, values)
        table = Table(table_axes, table_values)
        if key[0] in ("sI", "sQ", "dI"):
            kind, net, parameter, _ = key
            segments.setdefault((kind[1], net), {}).setdefault(parameter, []).append(table)
        else:
            kind, net, parameter = key
            sensitivities.setdefault((kind, net), {})[parameter] = table
    return sensitivities, segments


def characterise_cell(arc_models, corner, run_dir, name="dc", sensitivities=True, shift=None):
    """Tables of every element of every arc-state, one ngspice process per distinct element."""
    started = time.process_time()
    run_dir = spice.prepare(run_dir)
    cell = arc_models[0].cell

    measured = {}
    results = {}
    for arc_index, model in enumerate(arc_models):
        for element_index, element in enumerate(model.elements):
            key = element_key(element)
            if key not in measured:
                measured[key] = element_tables(cell, f"e{arc_index}_{element_index}", element, corner,
                                               run_dir, name, sensitivities, shift)
            results[(model.key, element.name)] = replace(measured[key], name=element.name)
    return results, time.process_time() - started


def gate_axis(element, along):
    """True where the element's axis is a net that gates it, not one on its channel."""
    return element.axes[along] not in element.currents


def refine_planes(element, grid, mids, measured, currents, centre=None):
    """Edge mid-point check of a 2D table and one pass of planes on the failing axes.

    An interval whose mid-point misses by more than CHECK_SHARE of the table's
    peak current gets a plane at its mid-point, worst first, within the point
    limit. Along a gate axis the miss is taken against the current at the
    mid-point instead, with CHECK_FLOOR of the peak as its least, and both
    kinds of share rank in one queue. The measured mid-point sweeps supply
    the new planes' values. The cell-centre sweep is read only when both axes
    gain planes, from measured["centre"] or else from calling `centre`.
    """
    peak = max(float(np.max(np.abs(values))) for values in currents.values())
    worst = {0: np.zeros(len(mids)), 1: np.zeros(len(mids))}
    for k, net in enumerate(element.currents):
        grid_values = currents[net]
        for along, label in ((0, "mid0"), (1, "mid1")):
            estimate = interpolate_midpoints(grid_values, along)
            truth = measured[label][k]
            # A stage switches where both its networks carry a small share of their peak, so
            # along a gate axis the miss counts against the current there.
            scale = np.maximum(np.abs(truth), CHECK_FLOOR * peak) if gate_axis(element, along) else peak
            error = np.abs(estimate - truth) / scale
            worst[along] = np.maximum(worst[along], error.max(axis=1 - along))
    check = {"peak_a": peak,
             "edge_error_share": [float(worst[0].max()), float(worst[1].max())]}

    failing = {along: [i for i in np.argsort(-worst[along]) if worst[along][i] > CHECK_SHARE]
               for along in (0, 1)}
    chosen = {0: [], 1: []}
    size = [len(grid), len(grid)]
    queue = sorted(((worst[along][i], along, int(i)) for along in (0, 1) for i in failing[along]),
                   reverse=True)
    for _, along, i in queue:
        grown = list(size)
        grown[along] += 1
        if grown[0] * grown[1] > POINT_LIMIT[2]:
            continue
        chosen[along].append(i)
        size = grown
    check["planes_added"] = [len(chosen[0]), len(chosen[1])]
    check["planes_left_over"] = [len(failing[0]) - len(chosen[0]), len(failing[1]) - len(chosen[1])]
    if not chosen[0] and not chosen[1]:
        return currents, [grid.copy(), grid.copy()], check

    # merge planes: full value grid on (grid + mids) then keep the chosen rows and columns
    full_axis = np.sort(np.concatenate([grid, mids]))
    keep0 = sorted(set(range(0, len(full_axis), 2)) | {2 * i + 1 for i in chosen[0]})
    keep1 = sorted(set(range(0, len(full_axis), 2)) | {2 * i + 1 for i in chosen[1]})
    # centres that no plane reaches stay NaN, which Table refuses should one slip through
    centres = [np.full((len(mids), len(mids)), np.nan)] * len(element.currents)
    if chosen[0] and chosen[1]:
        centres = measured["centre"] if "centre" in measured else centre()
    refined = {}
    for k, net in enumerate(element.currents):
        full = np.empty((len(full_axis), len(full_axis)))
        full[0::2, 0::2] = currents[net]
        full[1::2, 0::2] = measured["mid0"][k]
        full[0::2, 1::2] = measured["mid1"][k]
        full[1::2, 1::2] = centres[k]
        refined[net] = full[np.ix_(keep0, keep1)]
    return refined, [full_axis[keep0], full_axis[keep1]], check


def refine_planes_3d(element, grid, mids, measured, currents, crossing):
    """Edge mid-point check of a 3D table and one pass of planes on the failing axes.

    As refine_planes, within POINT_LIMIT[3], but every axis keeps the share
    of the peak current. Where planes are added on two or
    three axes, the lines where they cross are not in any mid-point sweep, so
    `crossing(label, axes_values)` sweeps them, once per set of axes.
    """
    rank = 3
    peak = max(float(np.max(np.abs(values))) for values in currents.values())
    worst = {}
    for along in range(rank):
        worst[along] = np.zeros(len(mids))
        others = tuple(k for k in range(rank) if k != along)
        for k, net in enumerate(element.currents):
            estimate = interpolate_midpoints(currents[net], along)
            error = np.abs(estimate - measured[f"mid{along}"][k]) / peak
            worst[along] = np.maximum(worst[along], np.moveaxis(error, along, 0).max(axis=(1, 2)))
    check = {"peak_a": peak, "edge_error_share": [float(worst[k].max()) for k in range(rank)]}

    queue = sorted(((worst[along][i], along, int(i)) for along in range(rank)
                    for i in range(len(mids)) if worst[along][i] > CHECK_SHARE), reverse=True)
    chosen = {along: [] for along in range(rank)}
    size = [len(grid)] * rank
    for _, along, i in queue:
        grown = list(size)
        grown[along] += 1
        if int(np.prod(grown)) > POINT_LIMIT[3]:
            continue
        chosen[along].append(i)
        size = grown
    failing = [sum(1 for _, along, _ in queue if along == k) for k in range(rank)]
    check["planes_added"] = [len(chosen[k]) for k in range(rank)]
    check["planes_left_over"] = [failing[k] - len(chosen[k]) for k in range(rank)]
    if not any(chosen.values()):
        return currents, [grid.copy() for _ in range(rank)], check

    # every pattern of grid and mid coordinates that the kept planes need
    full_axis = np.sort(np.concatenate([grid, mids]))
    blocks = {(): None}
    for along in range(rank):
        blocks[(along,)] = measured[f"mid{along}"]
    refined_axes = [k for k in range(rank) if chosen[k]]
    for count in (2, 3):
        for subset in combinations(refined_axes, count):
            label = "mid" + "".join(str(k) for k in subset)
            blocks[subset] = crossing(label, [mids if k in subset else grid for k in range(rank)])

    keep = [sorted(set(range(0, len(full_axis), 2)) | {2 * i + 1 for i in chosen[k]})
            for k in range(rank)]
    refined = {}
    for index, net in enumerate(element.currents):
        full = np.full((len(full_axis),) * rank, np.nan)
        for subset, arrays in blocks.items():
            where = tuple(slice(1, None, 2) if k in subset else slice(0, None, 2) for k in range(rank))
            full[where] = currents[net] if subset == () else arrays[index]
        refined[net] = full[np.ix_(*keep)]
    return refined, [full_axis[keep[k]] for k in range(rank)], check
