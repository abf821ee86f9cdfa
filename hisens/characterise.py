"""DC characterisation of model elements: current and charge tables.

Every element of every arc-state of a cell is placed in one deck with its own
forcing sources, so the sky130 models load once per cell and corner. DC sweeps
give the current drawn out of each model node; an AC analysis at 10 MHz at each
point of a coarser grid gives the small-signal capacitance matrix, which is
integrated over the grid into port charges. Pull-up tables are indexed by
VPWR - v, pull-down tables by v.
"""

import math
import re
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import lsqr

from . import decks, spice
from .elements import RAIL_OF

# Table margin beyond the rails. hd inv_8 driven by a 0.01 ns edge into
# 0.5 fF kicks its output to 2.218 V at 1.80 V, past a 0.4 V margin.
MARGIN = 0.6
CURRENT_STEP = 0.05
CHARGE_STEP = 0.1
AC_FREQUENCY = 1e7
CHECK_SHARE = 0.01
POINT_LIMIT = {1: 8000, 2: 8000, 3: 60000}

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
    low, high = -MARGIN, vdd + MARGIN
    count = int(math.floor((high - low) / step + 1e-9))
    values = low + step * np.arange(count + 1)
    if values[-1] < high - 1e-9:
        values = np.append(values, high)
    return np.round(values, 9)


# Deck

def node_names(arc_index, element_index, element):
    """Deck node of every net an element touches; nets inside the element stay private."""
    prefix = f"e{arc_index}_{element_index}"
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
    return prefix, names


def element_lines(arc_index, element_index, element):
    prefix, names = node_names(arc_index, element_index, element)
    lines = [f"* {prefix}: {element.network} element {element.name}"]
    for device in element.devices:
        lines.append(device.line(name=f"{device.name}_{prefix}", nodes=names))
    for index in range(element.rank):
        lines.append(f"v{prefix}_x{index} {prefix}_x{index} 0 dc 0 ac 0")
    return prefix, lines


def sweep_commands(prefix, element, axes_values, data_name):
    """Control lines for a DC sweep of one element over the given absolute-voltage axes."""
    sources = [f"v{prefix}_x{index}" for index in range(element.rank)]
    # wrdata reads "-i(a) -i(b)" as one difference, so each current gets its own vector
    write = [f"let cur{k} = -i(v{prefix}_x{element.axes.index(net)})"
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


def ac_commands(prefix, element, values, tag):
    """Nested loops over the charge grid with one AC analysis per axis at each point."""
    rank = element.rank
    sources = [f"v{prefix}_x{index}" for index in range(rank)]
    lines = []
    for level in range(rank):
        lines.append(f"let i{level} = 0")
        lines.append(f"while i{level} < {len(values)}")
        lines.append(f"alter {sources[level]} dc = {values[0]:.9g} + {step_of(values):.9g} * i{level}")
    indices = " ".join(f"$&i{level}" for level in range(rank))
    for column in range(rank):
        for index, source in enumerate(sources):
            lines.append(f"alter {source} ac = {1 if index == column else 0}")
        lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for index, source in enumerate(sources):
            lines.append(f"let c{index} = imag(i({source}))")
        readings = " ".join(f"$&c{index}" for index in range(rank))
        lines.append(f"echo {tag} {column} {indices} {readings}")
        lines.append("destroy")
    for level in reversed(range(rank)):
        lines.append(f"let i{level} = i{level} + 1")
        lines.append("end")
    for source in sources:
        lines.append(f"alter {source} ac = 0")
        lines.append(f"alter {source} dc = 0")
    return lines


# Tables

def integrate(axes_values, gradient):
    """Least-squares potential Q on the grid whose gradient along axis j is gradient[j].

    Each grid edge gives one equation (Q[p + e_j] - Q[p]) / h = mean of the two
    end-point gradients. Q is anchored to zero at the first grid point.
    """
    shape = tuple(len(values) for values in axes_values)
    index = np.arange(int(np.prod(shape))).reshape(shape)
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
        count = len(start)
        ids = equation + np.arange(count)
        rows += [ids, ids]
        cols += [end, start]
        data += [1.0 / width, -1.0 / width]
        rhs.append(slope)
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


def read_capacitances(log, tag, rank, count):
    """C[i][j] on the charge grid from the AC echo lines of one element."""
    shape = (count,) * rank
    matrix = np.full((rank, rank) + shape, np.nan)
    pattern = re.compile(rf"^{re.escape(tag)} (.*)$", re.M)
    seen = 0
    for match in pattern.finditer(log):
        words = match.group(1).split()
        if len(words) != 1 + 2 * rank:
            raise CharacteriseError(f"garbled capacitance line: {match.group(0)!r}")
        try:
            column = int(words[0])
            point = tuple(int(float(word)) for word in words[1:1 + rank])
            readings = [float(word) for word in words[1 + rank:]]
        except ValueError as err:
            raise CharacteriseError(f"garbled capacitance line: {match.group(0)!r}") from err
        if not 0 <= column < rank or any(not 0 <= index < count for index in point):
            raise CharacteriseError(f"capacitance line out of range: {match.group(0)!r}")
        for row in range(rank):
            # the source current flows into its + node, so the element takes -i
            matrix[(row, column) + point] = -readings[row] / (2 * math.pi * AC_FREQUENCY)
        seen += 1
    if seen != rank * count ** rank or not np.all(np.isfinite(matrix)):
        raise CharacteriseError(f"{tag}: {seen} capacitance readings, expected {rank * count ** rank}")
    return matrix


def characterise_cell(arc_models, corner, run_dir, name="dc"):
    """Tables of every element of every arc-state, from one ngspice process."""
    vdd = corner.vdd
    grid = axis(vdd, CURRENT_STEP)
    mids = np.round(0.5 * (grid[:-1] + grid[1:]), 9)
    charge_grid = axis(vdd, CHARGE_STEP)

    netlist = []
    control = []
    plans = []
    for arc_index, model in enumerate(arc_models):
        for element_index, element in enumerate(model.elements):
            prefix, lines = element_lines(arc_index, element_index, element)
            netlist += lines
            rank = element.rank
            sweeps = {"grid": [grid] * rank}
            if rank == 2:
                sweeps["mid0"] = [mids, grid]
                sweeps["mid1"] = [grid, mids]
                sweeps["centre"] = [mids, mids]
            for label, axes_values in sweeps.items():
                control += sweep_commands(prefix, element, axes_values, f"{prefix}_{label}.dat")
                control.append("destroy all")
            tag = f"CAP_{prefix}"
            control += ac_commands(prefix, element, charge_grid, tag)
            plans.append((model, element, prefix, sweeps, tag))
    deck = decks.render("dc_characterise", cell=arc_models[0].cell, corner=corner.name,
                        header=spice.header(corner).rstrip(), vdd=f"{vdd:g}", elements=netlist,
                        sweeps=control)

    started = time.process_time()
    run_dir = spice.prepare(run_dir)
    for stale in run_dir.glob("*.dat"):
        stale.unlink()
    log = spice.run(deck, run_dir, name)
    spice.check_temperature(log, corner)

    results = {}
    for model, element, prefix, sweeps, tag in plans:
        rank = element.rank
        count = len(element.currents)
        measured = {}
        for label, axes_values in sweeps.items():
            shape = tuple(len(values) for values in axes_values)
            measured[label] = read_sweep(run_dir / f"{prefix}_{label}.dat", count, shape)
        for label in sweeps:
            (run_dir / f"{prefix}_{label}.dat").unlink()
        capacitance = read_capacitances(log, tag, rank, len(charge_grid))

        currents_abs = {net: measured["grid"][k] for k, net in enumerate(element.currents)}
        check = {}
        axes_abs = [grid.copy() for _ in range(rank)]
        if rank == 2:
            currents_abs, axes_abs, check = refine_planes(element, grid, mids, measured, currents_abs)

        charges_abs = {}
        for row, net in enumerate(element.axes):
            gradient = [capacitance[row, column] * 1e15 for column in range(rank)]
            charges_abs[net] = integrate([charge_grid] * rank, gradient)

        axes, currents = to_table_frame(element, axes_abs, currents_abs, vdd)
        charge_axes, charges = to_table_frame(element, [charge_grid] * rank, charges_abs, vdd)
        results[(model.key, element.name)] = ElementTables(
            element.name, element.network, list(element.axes),
            {net: Table(axes, currents[net]) for net in element.currents},
            {net: Table(charge_axes, charges[net]) for net in element.axes},
            check)
    return results, time.process_time() - started


def refine_planes(element, grid, mids, measured, currents):
    """Edge mid-point check of a 2D table and one pass of planes on the failing axes.

    An interval whose mid-point misses by more than CHECK_SHARE of the table's
    peak current gets a plane at its mid-point, worst first, within the point
    limit. The measured mid-point sweeps supply the new planes' values.
    """
    peak = max(float(np.max(np.abs(values))) for values in currents.values())
    worst = {0: np.zeros(len(mids)), 1: np.zeros(len(mids))}
    for k, net in enumerate(element.currents):
        grid_values = currents[net]
        for along, label in ((0, "mid0"), (1, "mid1")):
            estimate = interpolate_midpoints(grid_values, along)
            error = np.abs(estimate - measured[label][k]) / peak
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
    refined = {}
    for k, net in enumerate(element.currents):
        full = np.empty((len(full_axis), len(full_axis)))
        full[0::2, 0::2] = currents[net]
        full[1::2, 0::2] = measured["mid0"][k]
        full[0::2, 1::2] = measured["mid1"][k]
        full[1::2, 1::2] = measured["centre"][k]
        refined[net] = full[np.ix_(keep0, keep1)]
    return refined, [full_axis[keep0], full_axis[keep1]], check
