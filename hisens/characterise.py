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
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import lsqr

from . import decks, spice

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
POINT_LIMIT = {1: 8000, 2: 12000, 3: 60000}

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
    """Deck node of every net an element touches; nets inside the element stay private."""
    names = {}
    for net in element.nets:
        if net in element.axes:
            names[net] = f"{prefix}_x{element.axes.index(net)}"
        elif net in element.held:
            names[net] = "vpwr" if element.held[net] else "0"
        elif net in RAIL_NODES:
            names[net] = RAIL_NODES[net]
        else:
            names[net] = f"{prefix}_n{len(names)}"
    return names


def source(prefix, index):
    """The source that forces one axis and carries its current."""
    return f"v{prefix}_x{index}"


def element_lines(prefix, element, charge_values):
    """The element's devices, a source on each axis and the AC bias behind it."""
    names = node_names(prefix, element)
    lines = [f"* {prefix}: {element.network} element {element.name}"]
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


def ac_commands(prefix, element, values):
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
        lines.append(f"wrdata {prefix}_ac{column}.dat " + " ".join(f"i({name})" for name in sources))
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
    shape = tuple(len(values) for values in axes_values)
    index = np.arange(int(np.prod(shape))).reshape(shape)
    inside = np.ones(shape, dtype=bool)
    if rails is not None:
        for k, values in enumerate(axes_values):
            within = (np.asarray(values) >= rails[0] - 1e-9) & (np.asarray(values) <= rails[1] + 1e-9)
            inside &= within.reshape([-1 if m == k else 1 for m in range(len(shape))])
    rows, cols, data, rhs = [], [], [], []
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
        slope = 0.5 * (gradient[j][tuple(low)] + gradient[j][tuple(high)]).ravel()
        weight = np.where((inside[tuple(low)] & inside[tuple(high)]).ravel(), 1.0, MARGIN_WEIGHT)
        count = len(start)
        ids = equation + np.arange(count)
        rows += [ids, ids]
        cols += [end, start]
        data += [weight / width, -weight / width]
        rhs.append(weight * slope)
        equation += count
    rows.append(np.array([equation]))
    cols.append(np.array([0]))
    data.append(np.array([1.0]))
    rhs.append(np.array([0.0]))
    matrix = coo_matrix((np.concatenate(data), (np.concatenate(rows), np.concatenate(cols))),
                        shape=(equation + 1, index.size)).tocsr()
    solution = lsqr(matrix, np.concatenate(rhs), atol=1e-12, btol=1e-12, iter_lim=20 * index.size)[0]
    return solution.reshape(shape)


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


def element_deck(cell, prefix, element, corner, sweeps, charge_values, ac):
    """One element's deck: the given DC sweeps, then the AC sweeps over the charge grid if `ac`."""
    commands = ["save " + " ".join(f"i({source(prefix, index)})" for index in range(element.rank))]
    for label, axes_values in sweeps.items():
        commands += sweep_commands(prefix, element, axes_values, f"{prefix}_{label}.dat")
        commands.append("destroy all")
    if ac:
        commands += ac_commands(prefix, element, charge_values)
    return decks.render("dc_characterise", cell=cell, element=prefix,
                        corner=corner.name, header=spice.header(corner).rstrip(), vdd=f"{corner.vdd:g}",
                        netlist=element_lines(prefix, element, charge_values), commands=commands)


def run_element(cell, prefix, element, corner, run_dir, deck_name, sweeps, charge_values, ac):
    """Sweep currents by label, and the capacitance matrix if `ac`, from one ngspice process."""
    rank = element.rank
    sweep_files = {label: run_dir / f"{prefix}_{label}.dat" for label in sweeps}
    ac_files = [run_dir / f"{prefix}_ac{column}.dat" for column in range(rank)] if ac else []

    # wrdata appends under appendwrite, so files left by an earlier run would be read as ours
    for path in [*sweep_files.values(), *ac_files]:
        path.unlink(missing_ok=True)

    deck = element_deck(cell, prefix, element, corner, sweeps, charge_values, ac)
    log = spice.run(deck, run_dir, deck_name)
    spice.check_temperature(log, corner)

    measured = {}
    for label, axes_values in sweeps.items():
        shape = tuple(len(values) for values in axes_values)
        measured[label] = read_sweep(sweep_files[label], len(element.currents), shape)
    capacitance = read_capacitances(ac_files, rank, len(charge_values)) if ac else None
    for path in [*sweep_files.values(), *ac_files]:
        path.unlink()
    return measured, capacitance


def element_tables(cell, prefix, element, corner, run_dir, name):
    """Current and charge tables of one element, in the table frame."""
    vdd = corner.vdd
    rank = element.rank
    grid = axis(vdd, CURRENT_STEP_3D if rank == 3 else CURRENT_STEP)
    mids = np.round(0.5 * (grid[:-1] + grid[1:]), 9)
    charge_grid = axis(vdd, CHARGE_STEP)

    sweeps = {"grid": [grid] * rank}
    if rank >= 2:
        for along in range(rank):
            sweeps[f"mid{along}"] = [mids if k == along else grid for k in range(rank)]
    measured, capacitance = run_element(cell, prefix, element, corner, run_dir, f"{name}_{prefix}", sweeps,
                                        charge_grid, ac=True)

    currents_abs = {net: measured["grid"][k] for k, net in enumerate(element.currents)}
    check = {}
    axes_abs = [grid.copy() for _ in range(rank)]
    if rank == 2:
        def centre():
            found, _ = run_element(cell, prefix, element, corner, run_dir, f"{name}_{prefix}_centre",
                                   {"centre": [mids, mids]}, charge_grid, ac=False)
            return found["centre"]
        currents_abs, axes_abs, check = refine_planes(element, grid, mids, measured, currents_abs, centre)
    elif rank == 3:
        def crossing(label, axes_values):
            found, _ = run_element(cell, prefix, element, corner, run_dir, f"{name}_{prefix}_{label}",
                                   {label: axes_values}, charge_grid, ac=False)
            return found[label]
        currents_abs, axes_abs, check = refine_planes_3d(element, grid, mids, measured, currents_abs,
                                                         crossing)

    charges_abs = {}
    for row, net in enumerate(element.axes):
        gradient = [capacitance[row, column] * 1e15 for column in range(rank)]
        charges_abs[net] = integrate([charge_grid] * rank, gradient, rails=(0.0, vdd))

    axes, currents = to_table_frame(element, axes_abs, currents_abs, vdd)
    charge_axes, charges = to_table_frame(element, [charge_grid] * rank, charges_abs, vdd)
    return ElementTables(element.name, element.network, list(element.axes),
                         {net: Table(axes, currents[net]) for net in element.currents},
                         {net: Table(charge_axes, charges[net]) for net in element.axes},
                         check)


def characterise_cell(arc_models, corner, run_dir, name="dc"):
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
                                               run_dir, name)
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
