"""XSPICE table2D and table3D files and the netlist lines that play them back.

We write each current or charge table as a table file for ngspice's table
code models and build the instance lines around it. The behaviour below was
found with ngspice 45 and its standard table.cm:

* A file holds the point counts (x, y, then z), one a line, then one line of
  axis values per axis, then the data. Each data line is one y row and holds
  the nx values along x. A 3D file holds nz such blocks, one per z plane.
  Lines starting with '*' are comments.
* Inputs are taken in port order, so the first input indexes x, the second y
  and the third z.
* With order=2 the value is exact bilinear (trilinear) interpolation on a
  non-uniform grid, the last interval included. Outside the grid the edge
  value is held.
* A current output `%id(n 0)` or `%i(n)` with a positive value draws current
  out of n through the instance into ground.
* A file cut off inside a row stops ngspice, but one cut off at the end of a
  row is read without complaint and the missing rows come out as zeros, and a
  non-increasing axis is accepted too. `model_card` reads the file back
  strictly for that reason.
* A charge node needs its own `.ic` under `uic`, or its capacitor starts
  empty and the first step dumps the whole charge into the model node.
"""

import os
import re
from pathlib import Path

import numpy as np

NAME = re.compile(r"^[A-Za-z0-9_]+$")


def _axis(values, label):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"axis {label} needs at least two points, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"axis {label} holds a value that is not finite")
    if not np.all(np.diff(axis) > 0):
        raise ValueError(f"axis {label} is not strictly increasing")
    return axis


def _numbers(values):
    return " ".join(f"{value:.10e}" for value in values)


def _write(path, axes, values):
    axes = [_axis(axis, label) for axis, label in zip(axes, "xyz")]
    values = np.asarray(values, dtype=float)
    shape = tuple(axis.size for axis in axes)
    if values.shape != shape:
        raise ValueError(f"values have shape {values.shape}, the axes need {shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("table holds a value that is not finite")

    lines = [f"* hisens table{len(axes)}d"]
    lines += [str(size) for size in shape]
    lines += [_numbers(axis) for axis in axes]
    planes = values[..., np.newaxis] if len(axes) == 2 else values
    for k in range(planes.shape[2]):
        if len(axes) == 3:
            lines.append(f"* z = {axes[2][k]:.10e}")
        for j in range(shape[1]):
            lines.append(_numbers(planes[:, j, k]))

    # Write under a temporary name and rename, so that a parallel job never
    # reads a half-written table.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.part")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


def write_table2d(path, x, y, values):
    """Write values[i, j] at (x[i], y[j]) as a table2D file."""
    return _write(path, (x, y), values)


def write_table3d(path, x, y, z, values):
    """Write values[i, j, k] at (x[i], y[j], z[k]) as a table3D file."""
    return _write(path, (x, y, z), values)


def read_table(path, rank):
    """Axes and values of a table file, with values indexed as in write_table2d/3d.

    Raises ValueError on any line that does not fit the counts.
    """
    path = Path(path)
    if rank not in (2, 3):
        raise ValueError(f"table rank must be 2 or 3, got {rank}")
    if not path.exists():
        raise ValueError(f"no table file {path}")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("*")]

    def floats(tokens, where):
        try:
            return np.array([float(token) for token in tokens])
        except ValueError as err:
            raise ValueError(f"{path}: {where} holds a non-number") from err

    if len(lines) < 2 * rank:
        raise ValueError(f"{path}: header is cut short")
    shape = []
    for index in range(rank):
        tokens = lines[index]
        if len(tokens) != 1 or not tokens[0].isdigit():
            raise ValueError(f"{path}: point count {index + 1} is not one integer")
        shape.append(int(tokens[0]))
    axes = []
    for index, size in enumerate(shape):
        tokens = lines[rank + index]
        if len(tokens) != size:
            raise ValueError(f"{path}: axis {'xyz'[index]} has {len(tokens)} values, expected {size}")
        axes.append(_axis(floats(tokens, f"axis {'xyz'[index]}"), "xyz"[index]))

    rows = lines[2 * rank:]
    expected = int(np.prod(shape[1:]))
    if len(rows) != expected:
        raise ValueError(f"{path}: {len(rows)} data rows, expected {expected}")
    for number, row in enumerate(rows):
        if len(row) != shape[0]:
            raise ValueError(f"{path}: data row {number + 1} has {len(row)} values, expected {shape[0]}")
    data = floats([token for row in rows for token in row], "data")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: table holds a value that is not finite")

    # rows run over y fastest, then z, each holding x
    values = data.reshape(list(reversed(shape))).transpose()
    return tuple(axes), values


def model_card(model, path, rank, gain=1.0):
    """The .model line of a table file; the file is read back first."""
    _name(model)
    path = Path(path).resolve()
    if '"' in str(path) or any(char.isspace() for char in str(path)):
        raise ValueError(f"table path {path} holds a quote or a blank")
    read_table(path, rank)
    if not np.isfinite(gain):
        raise ValueError(f"gain {gain} is not finite")
    return (f".model {model} table{rank}d (order=2 offset=0 gain={gain:.10e} "
            f'file="{path}")\n')


def _name(name):
    if not NAME.match(name):
        raise ValueError(f"name {name!r} must be letters, digits and underscores")
    return name


def _inputs(inputs):
    if len(inputs) not in (2, 3) or not all(isinstance(port, str) and port.strip() for port in inputs):
        raise ValueError(f"a table takes two or three input ports, got {inputs!r}")
    return " ".join(inputs)


def current_element(name, inputs, node, model):
    """Instance a{name}, whose table value in amperes is drawn out of node into ground."""
    return f"a{_name(name)} {_inputs(inputs)} %id({node} 0) {_name(model)}\n"


def charge_node(name):
    return f"q_{_name(name)}"


def charge_element(name, inputs, node, model, scale):
    """Lines that make the table's value times scale (coulombs) a charge held on node.

    The table drives charge_node(name) as a voltage. A capacitor of scale
    farads from there to a zero-volt source carries dQ/dt, and a current
    controlled current source draws that current out of node.
    """
    if not (np.isfinite(scale) and scale > 0):
        raise ValueError(f"charge scale {scale} must be positive")
    charge = charge_node(name)
    sense = f"qs_{name}"
    return (f"a{name} {_inputs(inputs)} %v({charge}) {_name(model)}\n"
            f"c{name} {charge} {sense} {scale:.10e}\n"
            f"v{name} {sense} 0 0\n"
            f"f{name} {node} 0 v{name} 1\n")
