"""DC characterisation: axes, charges, sweeps and AC grids, planes, distinct elements and sensitivities."""

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hisens import characterise, elements, kit, logic, netlist, parametric, spice
from hisens.characterise import (AC_FREQUENCY, CharacteriseError, axis, integrate, read_capacitances,
                                 read_sweep, refine_planes, refine_planes_3d, to_table_frame)

RUNS = kit.ROOT / "build" / "run" / "tests" / "characterise"

# non-uniform grids
X = np.array([-0.6, -0.45, -0.1, 0.2, 0.25, 0.7, 1.1, 1.6, 2.0, 2.4])
Y = np.array([-0.6, -0.3, 0.1, 0.5, 0.6, 1.0, 1.7, 2.4])
Z = np.array([-0.6, 0.0, 0.9, 1.3, 2.4])


# Axis

# ceil((vdd + 1.6) / step) steps up from -0.8 V
@pytest.mark.parametrize("vdd, step, count, top", [
    (1.8, 0.05, 68 + 1, -0.8 + 68 * 0.05),
    (1.8, 0.1, 34 + 1, -0.8 + 34 * 0.1),
    (1.53, 0.1, 32 + 1, -0.8 + 32 * 0.1),
    (1.44, 0.05, 61 + 1, -0.8 + 61 * 0.05),
    (1.95, 0.1, 36 + 1, -0.8 + 36 * 0.1),
    (1.8001, 0.05, 69 + 1, -0.8 + 69 * 0.05),
    (1.7999, 0.05, 68 + 1, -0.8 + 68 * 0.05),
])
def test_axis_ends_on_a_whole_step(vdd, step, count, top):
    values = axis(vdd, step)
    assert values[0] == pytest.approx(-characterise.MARGIN)
    assert values[-1] == pytest.approx(top)
    assert vdd + characterise.MARGIN <= values[-1] + 1e-9 < vdd + characterise.MARGIN + step
    assert len(values) == count
    assert np.allclose(np.diff(values), step)
    assert characterise.step_of(values) == pytest.approx(step)


# Charge integration

def test_integrate_2d():
    x, y = np.meshgrid(X, Y, indexing="ij")
    charge = 3 * x * y + x ** 2 - 2 * y
    gradient = [3 * y + 2 * x, 3 * x - 2 + 0 * y]
    found = integrate([X, Y], gradient)
    assert found[0, 0] == pytest.approx(0, abs=1e-9)
    assert np.allclose(found, charge - charge[0, 0], atol=1e-7)


def test_integrate_3d():
    x, y, z = np.meshgrid(X, Y, Z, indexing="ij")
    charge = 3 * x * y + x ** 2 - 2 * y + 0.5 * x * y * z - z ** 2
    gradient = [3 * y + 2 * x + 0.5 * y * z, 3 * x - 2 + 0.5 * x * z, 0.5 * x * y - 2 * z]
    found = integrate([X, Y, Z], gradient)
    assert np.allclose(found, charge - charge[0, 0, 0], atol=1e-7)


def test_integrate_rails_keep_a_margin_curl_out_of_the_rail_range():
    grid = axis(1.8, 0.1)
    x, y = np.meshgrid(grid, grid, indexing="ij")
    charge = 3 * x * y + x ** 2 - 2 * y
    gradient = [3 * y + 2 * x, 3 * x - 2 + 0 * y]

    # a rotational field where the first axis lies below the lower rail
    gradient[0] = gradient[0] + np.where(x < 0, 0.4 * y, 0.0)
    rows = (grid >= 0) & (grid <= 1.8)
    pairs = rows[:-1] & rows[1:]

    def slope_error(found):
        along_x = np.diff(found - charge, axis=0)[np.ix_(pairs, rows)]
        along_y = np.diff(found - charge, axis=1)[np.ix_(rows, pairs)]
        return max(np.abs(along_x).max(), np.abs(along_y).max())

    plain = slope_error(integrate([grid, grid], gradient))
    weighted = slope_error(integrate([grid, grid], gradient, rails=(0.0, 1.8)))
    assert weighted < 0.25 * plain


def test_integrate_rails_leave_an_exact_gradient_alone():
    x, y = np.meshgrid(X, Y, indexing="ij")
    charge = 3 * x * y + x ** 2 - 2 * y
    gradient = [3 * y + 2 * x, 3 * x - 2 + 0 * y]
    found = integrate([X, Y], gradient, rails=(0.0, 1.8))
    assert np.allclose(found, charge - charge[0, 0], atol=1e-7)


def test_integrate_error_stays_local():
    # a charge grid as dense as the 100 mV one, with uneven spacing
    size = 31
    grid = np.linspace(-0.6, 2.4, size)
    grid[1:-1] += 0.3 * (grid[1] - grid[0]) * np.sin(np.arange(1, size - 1))
    x, y = np.meshgrid(grid, grid, indexing="ij")
    gradient = [3 * y + 2 * x, 3 * x - 2 + 0 * y]
    clean = integrate([grid, grid], gradient)

    i = j = size // 2
    gradient[0][i, j] += 1.0
    change = np.abs(integrate([grid, grid], gradient) - clean)

    # a path integral would carry this jump into every point beyond the error
    jump = 0.5 * (grid[i + 1] - grid[i - 1])
    distance = np.maximum(np.abs(np.arange(size)[:, None] - i), np.abs(np.arange(size)[None, :] - j))
    worst = np.unravel_index(change.argmax(), change.shape)
    assert distance[worst] <= 1
    assert change[distance >= 5].max() < 0.1 * jump


# Sweep files

def write_pairs(path, scale, columns):
    """An ngspice wrdata file: scale, then value, for every vector."""
    rows = []
    for index, value in enumerate(scale):
        rows.append(" ".join(f"{value:.10e} {column[index]:.10e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")


def test_read_sweep_rank_2(tmp_path):
    first, second = np.arange(3), np.arange(4)
    # ngspice runs the first axis outermost
    order = [(i, j) for i in first for j in second]
    scale = [0.25 * j for i, j in order]
    columns = [[100 * i + j for i, j in order], [-(100 * i + j) for i, j in order]]
    write_pairs(tmp_path / "sweep.dat", scale, columns)

    currents = read_sweep(tmp_path / "sweep.dat", 2, (3, 4))
    expected = 100 * first[:, None] + second[None, :]
    assert np.array_equal(currents[0], expected)
    assert np.array_equal(currents[1], -expected)


def test_read_sweep_rank_3(tmp_path):
    # one appended block per value of the third axis, each swept like rank 2
    order = [(i, j, k) for k in range(2) for i in range(3) for j in range(4)]
    scale = [0.25 * j for i, j, k in order]
    write_pairs(tmp_path / "sweep.dat", scale, [[100 * i + 10 * j + k for i, j, k in order]])

    [current] = read_sweep(tmp_path / "sweep.dat", 1, (3, 4, 2))
    i, j, k = np.meshgrid(np.arange(3), np.arange(4), np.arange(2), indexing="ij")
    assert np.array_equal(current, 100 * i + 10 * j + k)


@pytest.mark.parametrize("points", [11, 13])
def test_read_sweep_wrong_point_count(tmp_path, points):
    write_pairs(tmp_path / "sweep.dat", np.arange(points), [np.arange(points)])
    with pytest.raises(CharacteriseError, match=f"{points} points, expected 12"):
        read_sweep(tmp_path / "sweep.dat", 1, (3, 4))


def test_read_sweep_wrong_vector_count(tmp_path):
    write_pairs(tmp_path / "sweep.dat", np.arange(12), [np.arange(12)])
    with pytest.raises(spice.SpiceError, match="expected 4 columns"):
        read_sweep(tmp_path / "sweep.dat", 2, (3, 4))


def test_read_sweep_garbled_or_missing(tmp_path):
    (tmp_path / "garbled.dat").write_text("0.0 1.0\n0.25 nan(ind)\n")
    with pytest.raises((ValueError, spice.SpiceError)):
        read_sweep(tmp_path / "garbled.dat", 1, (2,))
    with pytest.raises(spice.SpiceError, match="no data file"):
        read_sweep(tmp_path / "missing.dat", 1, (2,))


# Capacitance files

def write_ac(path, matrix, column, drop=None, frequencies=None):
    """One AC sweep as wrdata writes it: frequency, real and imaginary part for every vector."""
    rank, count = matrix.shape[0], matrix.shape[2]
    points = list(np.ndindex(*(count,) * rank))
    if frequencies is None:
        frequencies = AC_FREQUENCY + np.arange(len(points))
    rows = []
    for k, point in enumerate(points):
        if k == drop:
            continue
        omega = 2 * math.pi * frequencies[k]
        words = []
        for row in range(rank):
            words += [f"{frequencies[k]:.10e}", "1.0e-9", f"{-matrix[(row, column) + point] * omega:.10e}"]
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")
    return path


def synthetic_capacitances(rank, count):
    shape = (rank, rank) + (count,) * rank
    return np.random.default_rng(5).uniform(0.1e-15, 2e-15, shape)


@pytest.mark.parametrize("rank", [1, 2, 3])
def test_read_capacitances(tmp_path, rank):
    matrix = synthetic_capacitances(rank, 3)
    paths = [write_ac(tmp_path / f"ac{column}.dat", matrix, column) for column in range(rank)]
    assert np.allclose(read_capacitances(paths, rank, 3), matrix, rtol=1e-9)


def test_read_capacitances_missing_point(tmp_path):
    matrix = synthetic_capacitances(2, 3)
    paths = [write_ac(tmp_path / "ac0.dat", matrix, 0), write_ac(tmp_path / "ac1.dat", matrix, 1, drop=4)]
    with pytest.raises(CharacteriseError, match="8 AC points, expected 9"):
        read_capacitances(paths, 2, 3)


def test_read_capacitances_point_off_its_frequency(tmp_path):
    # a point one hertz off belongs to another grid point
    matrix = synthetic_capacitances(2, 3)
    frequencies = AC_FREQUENCY + np.arange(9.0)
    frequencies[5] += 1
    paths = [write_ac(tmp_path / "ac0.dat", matrix, 0, frequencies=frequencies),
             write_ac(tmp_path / "ac1.dat", matrix, 1)]
    with pytest.raises(CharacteriseError, match="one hertz apart"):
        read_capacitances(paths, 2, 3)


def test_read_capacitances_missing_sweep(tmp_path):
    matrix = synthetic_capacitances(2, 3)
    with pytest.raises(CharacteriseError, match="1 AC sweeps for an element of rank 2"):
        read_capacitances([write_ac(tmp_path / "ac0.dat", matrix, 0)], 2, 3)
    with pytest.raises(spice.SpiceError, match="no data file"):
        read_capacitances([tmp_path / "ac0.dat", tmp_path / "absent.dat"], 2, 3)


def test_read_capacitances_short_line(tmp_path):
    matrix = synthetic_capacitances(2, 3)
    path = write_ac(tmp_path / "ac0.dat", matrix, 0)
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError):
        read_capacitances([path, write_ac(tmp_path / "ac1.dat", matrix, 1)], 2, 3)


# Sweep order, AC grid and capacitance sign in ngspice

def test_sweep_order_and_capacitance_sign_in_ngspice():
    rank2 = SimpleNamespace(rank=2, axes=["g", "d"], currents=["d"])
    rank3 = SimpleNamespace(rank=3, axes=["g", "a", "b"], currents=["a", "b"])
    first, second, third = np.array([0.0, 0.5, 1.0]), np.array([0.0, 0.25, 0.5, 0.75]), np.array([-0.2, 0.3])
    charge_values = np.array([0.0, 0.9])
    deck_lines = [
        "* hisens test: sweep order and capacitance sign",
        "vp_x0 p0 0 dc 0 ac 0", "vp_x1 p1 0 dc 0 ac 0",
        "bp p1 0 i = 1e-3 * (10 * v(p0) + v(p1))",
        "vq_x0 q0 0 dc 0 ac 0", "vq_x1 q1 0 dc 0 ac 0", "vq_x2 q2 0 dc 0 ac 0",
        "bqa q1 0 i = 1e-3 * (100 * v(q0) + 10 * v(q1) + v(q2))",
        "bqb q2 0 i = -1e-3 * (100 * v(q0) + 10 * v(q1) + v(q2))",
        "vc_x0 c0 cb0 dc 0 ac 0", "vc_x1 c1 cb1 dc 0 ac 0",
        *characterise.ac_bias_lines("c", 2, charge_values),
        "c0 c0 0 2p", "cm c0 c1 0.5p", "c1 c1 0 3p",
    ]
    control = [".control"]
    control += characterise.sweep_commands("p", rank2, [first, second], "p.dat") + ["destroy all"]
    control += characterise.sweep_commands("q", rank3, [first, second, third], "q.dat") + ["destroy all"]
    control += characterise.ac_commands("c", rank2, charge_values)
    control += ["quit", ".endc", ".end"]

    folder = spice.prepare(RUNS / "sweep_order")
    for stale in folder.glob("*.dat"):
        stale.unlink()
    spice.run("\n".join(deck_lines + control) + "\n", folder, "order")

    # currents come out as drawn from the model node into ground
    [current] = read_sweep(folder / "p.dat", 1, (3, 4))
    assert np.allclose(current, 1e-3 * (10 * first[:, None] + second[None, :]), atol=1e-12)
    i, j, k = np.meshgrid(first, second, third, indexing="ij")
    into_a, into_b = read_sweep(folder / "q.dat", 2, (3, 4, 2))
    assert np.allclose(into_a, 1e-3 * (100 * i + 10 * j + k), atol=1e-12)
    assert np.allclose(into_b, -1e-3 * (100 * i + 10 * j + k), atol=1e-12)

    # dQ0/dv0 = c0 + cm, dQ0/dv1 = -cm, dQ1/dv1 = c1 + cm
    found = read_capacitances([folder / "c_ac0.dat", folder / "c_ac1.dat"], 2, 2)
    expected = np.array([[2.5e-12, -0.5e-12], [-0.5e-12, 3.5e-12]])
    for point in np.ndindex(2, 2):
        assert np.allclose(found[(slice(None), slice(None)) + point], expected, rtol=1e-9)


def test_ac_sweep_visits_the_charge_grid():
    """Every AC point of the swept bias against its own operating point and AC analysis."""
    device = netlist.Device("X1", "D", "G", "VGND", "VNB", "sky130_fd_pr__nfet_01v8",
                            {"w": "650000u", "l": "150000u"})
    element = elements.Element("dn0", "dn", [device], ["G", "D"], ["D"], {})
    # drain values clear of 0 V, where vds = 0 leaves BSIM4's charge partition to rounding
    values = np.array([0.3, 0.9, 1.5])
    corner = kit.corner("hd", "tt")
    folder = spice.prepare(RUNS / "ac_grid")
    for stale in folder.glob("*.dat"):
        stale.unlink()
    spice.run(characterise.element_deck("probe", "e", element, corner, {}, values, ac=True), folder, "swept")
    swept = read_capacitances([folder / "e_ac0.dat", folder / "e_ac1.dat"], 2, len(values))

    lines = ["* hisens test: AC at each point", spice.header(corner).rstrip(), f"vpwr vpwr 0 {corner.vdd:g}",
             device.line(nodes={"D": "d", "G": "g", "VGND": "0", "VNB": "0"}),
             "vg g 0 dc 0 ac 0", "vd d 0 dc 0 ac 0", ".control"]
    for i, gate in enumerate(values):
        for j, drain in enumerate(values):
            lines += [f"alter vg dc = {gate}", f"alter vd dc = {drain}"]
            for column in range(2):
                lines += [f"alter vg ac = {int(column == 0)}", f"alter vd ac = {int(column == 1)}",
                          "ac lin 1 1e7 1e7", f"print imag(i(vg)) imag(i(vd)) > point_{i}_{j}_{column}.txt",
                          "destroy"]
    lines += ["quit", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "points")
    for i, j, column in np.ndindex(len(values), len(values), 2):
        text = (folder / f"point_{i}_{j}_{column}.txt").read_text()
        readings = [float(value) for value in re.findall(r"= (\S+)", text)]
        point = -np.array(readings) / (2 * math.pi * AC_FREQUENCY)
        assert np.allclose(swept[:, column, i, j], point, rtol=1e-6), (i, j, column)


# Plane refinement

SIZE = 11
GRID = np.linspace(0.0, 1.0, SIZE)
MIDS = 0.5 * (GRID[:-1] + GRID[1:])
CHANNEL = SimpleNamespace(axes=["Y", "n"], currents=["Y", "n"])
GATE = SimpleNamespace(axes=["A", "Y"], currents=["Y"])


def planar(first, second):
    return 2.0 + first[:, None] - 0.5 * second[None, :]


def sweeps(misses0=(), misses1=()):
    """Sweeps of a plane on Y and of no current on n, with (interval, share of peak) misses added."""
    currents = {"Y": planar(GRID, GRID), "n": np.zeros((SIZE, SIZE))}
    peak = np.abs(currents["Y"]).max()
    mid0 = planar(MIDS, GRID)
    mid1 = planar(GRID, MIDS)
    for interval, share in misses0:
        mid0[interval, 3] += share * peak
    for interval, share in misses1:
        mid1[4, interval] += share * peak
    measured = {"mid0": [mid0, np.zeros(mid0.shape)], "mid1": [mid1, np.zeros(mid1.shape)],
                "centre": [planar(MIDS, MIDS), np.zeros((SIZE - 1, SIZE - 1))]}
    return currents, measured


def refine(misses0=(), misses1=()):
    currents, measured = sweeps(misses0, misses1)
    return refine_planes(CHANNEL, GRID, MIDS, measured, currents)


def test_refine_planes_only_on_the_failing_axis():
    tables, axes, check = refine(misses0=[(2, 0.05), (6, 0.03)])
    assert check["planes_added"] == [2, 0]
    assert check["planes_left_over"] == [0, 0]
    assert check["edge_error_share"][0] == pytest.approx(0.05)
    assert check["edge_error_share"][1] == pytest.approx(0.0, abs=1e-12)
    assert np.allclose(axes[0], np.sort(np.concatenate([GRID, MIDS[[2, 6]]])))
    assert np.array_equal(axes[1], GRID)

    # new planes take the measured mid-point rows, old planes keep their values
    _, measured = sweeps(misses0=[(2, 0.05), (6, 0.03)])
    table = tables["Y"]
    assert table.shape == (SIZE + 2, SIZE)
    assert np.array_equal(table[3], measured["mid0"][0][2])
    assert np.array_equal(table[8], measured["mid0"][0][6])
    assert np.array_equal(np.delete(table, [3, 8], axis=0), planar(GRID, GRID))
    assert tables["n"].shape == table.shape


def test_refine_planes_other_axis():
    tables, axes, check = refine(misses1=[(7, 0.02)])
    assert check["planes_added"] == [0, 1]
    assert np.array_equal(axes[0], GRID)
    assert np.allclose(axes[1], np.sort(np.append(GRID, MIDS[7])))
    assert tables["Y"].shape == (SIZE, SIZE + 1)


@pytest.mark.parametrize("share, planes", [(0.0101, 1), (0.0099, 0)])
def test_refine_planes_check_share(share, planes):
    tables, axes, check = refine(misses0=[(4, share)])
    assert check["planes_added"] == [planes, 0]
    assert len(axes[0]) == SIZE + planes


@pytest.mark.parametrize("misses, chosen", [
    ([(2, 0.05), (6, 0.03)], 2),
    ([(2, 0.03), (6, 0.05)], 6),
])
def test_refine_planes_worst_first_within_the_limit(monkeypatch, misses, chosen):
    monkeypatch.setitem(characterise.POINT_LIMIT, 2, SIZE * (SIZE + 1))
    _, axes, check = refine(misses0=misses)
    assert check["planes_added"] == [1, 0]
    assert check["planes_left_over"] == [1, 0]
    assert np.allclose(axes[0], np.sort(np.append(GRID, MIDS[chosen])))


def test_refine_planes_limit_just_below_one_plane(monkeypatch):
    monkeypatch.setitem(characterise.POINT_LIMIT, 2, SIZE * (SIZE + 1) - 1)
    tables, axes, check = refine(misses0=[(2, 0.05)])
    assert check["planes_added"] == [0, 0]
    assert check["planes_left_over"] == [1, 0]
    assert np.array_equal(axes[0], GRID)
    assert tables["Y"].shape == (SIZE, SIZE)



@pytest.mark.parametrize("misses0, misses1, axis_chosen", [
    ([(2, 0.05)], [(4, 0.02)], 0),
    ([(2, 0.02)], [(4, 0.05)], 1),
])
def test_refine_planes_worst_first_across_axes(monkeypatch, misses0, misses1, axis_chosen):
    monkeypatch.setitem(characterise.POINT_LIMIT, 2, SIZE * (SIZE + 1))
    _, _, check = refine(misses0, misses1)
    added = [0, 0]
    added[axis_chosen] = 1
    assert check["planes_added"] == added


def without_centre(measured):
    return {label: values for label, values in measured.items() if label != "centre"}


def test_refine_planes_on_one_axis_needs_no_centre_sweep():
    currents, measured = sweeps(misses0=[(2, 0.05)], misses1=[])
    expected = refine_planes(CHANNEL, GRID, MIDS, measured, currents)

    def centre():
        raise AssertionError("the centre sweep was asked for")

    found = refine_planes(CHANNEL, GRID, MIDS, without_centre(measured), currents, centre)
    assert found[2] == expected[2]
    assert all(np.array_equal(a, b) for a, b in zip(found[1], expected[1]))
    assert np.array_equal(found[0]["Y"], expected[0]["Y"])


def test_refine_planes_on_both_axes_measures_the_centre_once():
    currents, measured = sweeps(misses0=[(2, 0.05)], misses1=[(7, 0.02)])
    calls = []

    def centre():
        calls.append(1)
        return measured["centre"]

    tables, axes, check = refine_planes(CHANNEL, GRID, MIDS, without_centre(measured), currents, centre)
    assert calls == [1]
    assert check["planes_added"] == [1, 1]
    # the new row and column cross at a cell centre
    row = int(np.argmin(np.abs(axes[0] - MIDS[2])))
    column = int(np.argmin(np.abs(axes[1] - MIDS[7])))
    assert tables["Y"][row, column] == measured["centre"][0][2, 7]


# Plane refinement along a gate axis

def gated(first, second):
    """A current that grows with A and with Y, zero at Y = 0 V and linear along each axis; peak 1 A."""
    return first[:, None] * second[None, :]


def refine_gate(mid0=None, mid1=None):
    """refine_planes of GATE on gated(), with mid-point readings {(row, column): amperes} put in place."""
    currents = {"Y": gated(GRID, GRID)}
    measured = {"mid0": [gated(MIDS, GRID)], "mid1": [gated(GRID, MIDS)], "centre": [gated(MIDS, MIDS)]}
    for label, readings in (("mid0", mid0), ("mid1", mid1)):
        for point, value in (readings or {}).items():
            measured[label][0][point] = value
    return refine_planes(GATE, GRID, MIDS, measured, currents)


def test_refine_planes_gate_axis_takes_the_local_current():
    # the table gives 0.25 * 0.4 = 0.1 A at both points, read as 0.095 A:
    # 0.005 A is 0.5% of peak but 5.3% of the reading
    _, axes, check = refine_gate(mid0={(2, 4): 0.095}, mid1={(4, 2): 0.095})
    assert check["planes_added"] == [1, 0]
    assert np.allclose(axes[0], np.sort(np.append(GRID, MIDS[2])))
    assert np.array_equal(axes[1], GRID)


@pytest.mark.parametrize("share, planes", [(0.0101, 1), (0.0099, 0)])
def test_refine_planes_gate_axis_check_share(share, planes):
    # the table gives 0.25 * 1.0 = 0.25 A, which is `share` of a reading of 0.25 / (1 + share) too high
    _, _, check = refine_gate(mid0={(2, 10): 0.25 / (1 + share)})
    assert check["planes_added"] == [planes, 0]


@pytest.mark.parametrize("share, planes", [(0.0101, 1), (0.0099, 0)])
def test_refine_planes_gate_axis_floor(share, planes):
    # the table gives 0 A at Y = 0 V, so the whole reading is the miss, against CHECK_FLOOR of the 1 A peak
    _, _, check = refine_gate(mid0={(2, 0): share * characterise.CHECK_FLOOR})
    assert check["planes_added"] == [planes, 0]
    assert check["edge_error_share"][0] == pytest.approx(share)


@pytest.mark.parametrize("shares, chosen", [((0.05, 0.03), 2), ((0.03, 0.05), 6)])
def test_refine_planes_gate_axis_worst_first_within_the_limit(monkeypatch, shares, chosen):
    # The table gives 0.1 A on interval 2 and 0.65 A on interval 6. In the first case the worse share is
    # the smaller miss in amperes (0.0048 A against 0.019 A).
    monkeypatch.setitem(characterise.POINT_LIMIT, 2, SIZE * (SIZE + 1))
    _, axes, check = refine_gate(mid0={(2, 4): 0.1 / (1 + shares[0]), (6, 10): 0.65 / (1 + shares[1])})
    assert check["planes_added"] == [1, 0]
    assert check["planes_left_over"] == [1, 0]
    assert np.allclose(axes[0], np.sort(np.append(GRID, MIDS[chosen])))


def test_refine_planes_gate_axis_stores_the_local_share():
    # table 0.1 A, reading 0.08 A: 0.02 A is 25% of the reading and 2% of peak
    _, _, check = refine_gate(mid0={(2, 4): 0.08}, mid1={(4, 2): 0.08})
    assert check["edge_error_share"] == pytest.approx([0.25, 0.02])


# Plane refinement in 3D

SIZE_3D = 6
GRID_3D = np.linspace(0.0, 1.0, SIZE_3D)
MIDS_3D = 0.5 * (GRID_3D[:-1] + GRID_3D[1:])
ONE_PLANE_3D = SIZE_3D ** 2 * (SIZE_3D + 1)
ELEMENT_3D = SimpleNamespace(currents=["Y"])


def trilinear(first, second, third):
    a, b, c = np.meshgrid(first, second, third, indexing="ij")
    return 2.0 + a - 0.5 * b + 0.25 * c + 0.3 * a * b * c


def miss_point(along, interval):
    """Where a miss on one axis is placed: grid points 2 and 3 on the other two axes."""
    others = iter((2, 3))
    return tuple(interval if k == along else next(others) for k in range(3))


def sweeps_3d(misses):
    """Grid and mid-point sweeps of a trilinear table, with misses {axis: [(interval, share)]} added."""
    currents = {"Y": trilinear(GRID_3D, GRID_3D, GRID_3D)}
    peak = np.abs(currents["Y"]).max()
    measured = {"grid": [currents["Y"]]}
    for along in range(3):
        values = trilinear(*[MIDS_3D if k == along else GRID_3D for k in range(3)])
        for interval, share in misses.get(along, ()):
            values[miss_point(along, interval)] += share * peak
        measured[f"mid{along}"] = [values]
    return currents, measured


class Crossing:
    """Stand-in for the crossing sweeps: records each call and returns the exact table."""

    def __init__(self):
        self.calls = []

    def __call__(self, label, axes_values):
        self.calls.append((label, [len(values) for values in axes_values]))
        return [trilinear(*axes_values)]


def refine_3d(misses):
    currents, measured = sweeps_3d(misses)
    crossing = Crossing()
    tables, axes, check = refine_planes_3d(ELEMENT_3D, GRID_3D, MIDS_3D, measured, currents, crossing)
    return tables, axes, check, crossing.calls


def refined_axis(intervals):
    return np.sort(np.concatenate([GRID_3D, MIDS_3D[list(intervals)]]))


def test_refine_planes_3d_only_on_the_failing_axis():
    tables, axes, check, calls = refine_3d({1: [(1, 0.05), (3, 0.03)]})
    assert check["planes_added"] == [0, 2, 0]
    assert check["planes_left_over"] == [0, 0, 0]
    assert check["edge_error_share"] == pytest.approx([0.0, 0.05, 0.0], abs=1e-12)
    assert np.array_equal(axes[0], GRID_3D) and np.array_equal(axes[2], GRID_3D)
    assert np.allclose(axes[1], refined_axis([1, 3]))
    assert calls == []

    # new planes take the measured mid-point sweep, old planes keep the grid
    _, measured = sweeps_3d({1: [(1, 0.05), (3, 0.03)]})
    table = tables["Y"]
    assert table.shape == (SIZE_3D, SIZE_3D + 2, SIZE_3D)
    assert np.array_equal(table[:, 2, :], measured["mid1"][0][:, 1, :])
    assert np.array_equal(table[:, 5, :], measured["mid1"][0][:, 3, :])
    assert np.array_equal(np.delete(table, [2, 5], axis=1), trilinear(GRID_3D, GRID_3D, GRID_3D))


@pytest.mark.parametrize("share, planes", [(0.0101, 1), (0.0099, 0)])
def test_refine_planes_3d_check_share(share, planes):
    tables, axes, check, _ = refine_3d({2: [(4, share)]})
    assert check["planes_added"] == [0, 0, planes]
    assert tables["Y"].shape == (SIZE_3D, SIZE_3D, SIZE_3D + planes)


@pytest.mark.parametrize("misses, chosen", [
    ([(1, 0.05), (3, 0.03)], 1),
    ([(1, 0.03), (3, 0.05)], 3),
])
def test_refine_planes_3d_worst_first_within_the_limit(monkeypatch, misses, chosen):
    monkeypatch.setitem(characterise.POINT_LIMIT, 3, ONE_PLANE_3D)
    tables, axes, check, _ = refine_3d({0: misses})
    assert check["planes_added"] == [1, 0, 0]
    assert check["planes_left_over"] == [1, 0, 0]
    assert np.allclose(axes[0], refined_axis([chosen]))
    assert tables["Y"].size == ONE_PLANE_3D


def test_refine_planes_3d_limit_just_below_one_plane(monkeypatch):
    monkeypatch.setitem(characterise.POINT_LIMIT, 3, ONE_PLANE_3D - 1)
    tables, axes, check, calls = refine_3d({0: [(2, 0.05)], 1: [(4, 0.03)]})
    assert check["planes_added"] == [0, 0, 0]
    assert check["planes_left_over"] == [1, 1, 0]
    assert all(np.array_equal(values, GRID_3D) for values in axes)
    assert np.array_equal(tables["Y"], trilinear(GRID_3D, GRID_3D, GRID_3D))
    assert calls == []


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0), (0, 2), (2, 0), (1, 2), (2, 1)])
def test_refine_planes_3d_worst_first_across_axes(monkeypatch, first, second):
    monkeypatch.setitem(characterise.POINT_LIMIT, 3, ONE_PLANE_3D)
    _, _, check, calls = refine_3d({first: [(2, 0.05)], second: [(4, 0.02)]})
    added = [0, 0, 0]
    added[first] = 1
    assert check["planes_added"] == added
    left = [0, 0, 0]
    left[second] = 1
    assert check["planes_left_over"] == left
    assert calls == []


@pytest.mark.parametrize("refined, labels", [
    ((0, 1), ["mid01"]),
    ((0, 2), ["mid02"]),
    ((1, 2), ["mid12"]),
    ((0, 1, 2), ["mid01", "mid02", "mid12", "mid012"]),
])
def test_refine_planes_3d_measures_each_crossing_once(refined, labels):
    tables, axes, check, calls = refine_3d({along: [(along + 1, 0.02)] for along in refined})
    assert [label for label, _ in calls] == labels
    for label, lengths in calls:
        assert lengths == [len(MIDS_3D) if str(k) in label[3:] else SIZE_3D for k in range(3)]
    assert check["planes_added"] == [int(k in refined) for k in range(3)]

    # crossing values land where the new planes cross, mid-point misses where they were measured
    expected = trilinear(*axes)
    peak = np.abs(trilinear(GRID_3D, GRID_3D, GRID_3D)).max()
    for along in refined:
        point = miss_point(along, along + 1)
        values = [GRID_3D[i] if k != along else MIDS_3D[i] for k, i in enumerate(point)]
        expected[tuple(int(np.argmin(np.abs(axes[k] - values[k]))) for k in range(3))] += 0.02 * peak
    assert np.allclose(tables["Y"], expected, rtol=0, atol=1e-12)


# Sweeps of an element by rank

@pytest.mark.parametrize("rank, step, labels", [
    (1, characterise.CURRENT_STEP, ["grid"]),
    (2, characterise.CURRENT_STEP, ["grid", "mid0", "mid1"]),
    (3, characterise.CURRENT_STEP_3D, ["grid", "mid0", "mid1", "mid2"]),
])
def test_element_tables_sweeps_by_rank(monkeypatch, tmp_path, rank, step, labels):
    corner = kit.corner("hd", "tt")
    grid = axis(corner.vdd, step)
    mids = np.round(0.5 * (grid[:-1] + grid[1:]), 9)
    asked = []

    def fake_run(cell, prefix, element, corner, run_dir, deck_name, sweeps, charge_values, ac,
                 deflected=characterise.NONE):
        asked.append({label: [len(values) for values in axes_values]
                      for label, axes_values in sweeps.items()})
        measured = {label: [sum(np.meshgrid(*axes_values, indexing="ij"))]
                    for label, axes_values in sweeps.items()}
        count = len(charge_values)
        capacitance = {"": np.full((rank, rank) + (count,) * rank, 1e-15)} if ac else {}
        return measured, capacitance

    monkeypatch.setattr(characterise, "run_element", fake_run)
    # a coarse charge grid keeps the 3D charge integration short
    monkeypatch.setattr(characterise, "CHARGE_STEP", 0.5)
    element = SimpleNamespace(name="dn0", network="dn", rank=rank, axes=["A", "n", "Y"][-rank:],
                              currents=["Y"])
    tables = characterise.element_tables("cell", "e0", element, corner, tmp_path, "dc", sensitivities=False)

    # a planar table meets every mid-point, so no further sweep is asked for
    assert len(asked) == 1
    assert list(asked[0]) == labels
    assert asked[0]["grid"] == [len(grid)] * rank
    for along, label in enumerate(labels[1:]):
        assert asked[0][label] == [len(mids) if k == along else len(grid) for k in range(rank)]
    assert [len(values) for values in tables.currents["Y"].axes] == [len(grid)] * rank


# Distinct elements

def nand3_arc_models():
    cell = netlist.read_cell("hd", "nand3_1")
    arcs = [logic.Arc("A", "Y", {"B": 1, "C": 1}, "negative_unate"),
            logic.Arc("B", "Y", {"A": 1, "C": 1}, "negative_unate"),
            logic.Arc("C", "Y", {"A": 1, "B": 1}, "negative_unate")]
    return [elements.arc_model(cell, arc) for arc in arcs]


def test_element_key_merges_only_identical_elements():
    models = nand3_arc_models()
    keys = {(model.key, element.name): characterise.element_key(element)
            for model in models for element in model.elements}
    assert len(keys) == 9
    # the A transistor between Y and the upper stack node, gate held high in arcs B and C
    assert keys[("B_A1_C1", "dn1")] == keys[("C_A1_B1", "dn2")]
    assert len(set(keys.values())) == 8


def test_characterise_cell_measures_each_distinct_element_once(monkeypatch, tmp_path):
    models = nand3_arc_models()
    measured = []

    def fake_tables(cell, prefix, element, corner, run_dir, name, sensitivities=True, shift=None):
        measured.append(prefix)
        return characterise.ElementTables(element.name, element.network, list(element.axes), {}, {},
                                          {"prefix": prefix})

    monkeypatch.setattr(characterise, "element_tables", fake_tables)
    results, _ = characterise.characterise_cell(models, kit.corner("hd", "tt"), tmp_path)
    assert len(measured) == 8 and len(set(measured)) == 8
    assert set(results) == {(model.key, element.name) for model in models for element in model.elements}
    for (key, name), tables in results.items():
        assert tables.name == name
    assert results[("C_A1_B1", "dn2")].check == results[("B_A1_C1", "dn1")].check


# Pull-up frame

def test_to_table_frame_mirrors_pull_up_axes():
    vdd = 1.8
    first, second = np.array([-0.6, 0.1, 0.9, 2.4]), np.array([-0.6, 0.3, 2.4])
    values = np.arange(12.0).reshape(4, 3) ** 1.5
    element = SimpleNamespace(network="up")
    axes, tables = to_table_frame(element, [first, second], {"Y": values}, vdd)

    assert np.allclose(axes[0], [-0.6, 0.9, 1.7, 2.4])
    assert np.allclose(axes[1], [-0.6, 1.5, 2.4])
    # table entry at (u0, u1) is the absolute entry at (VPWR - u0, VPWR - u1)
    for i, u0 in enumerate(axes[0]):
        for j, u1 in enumerate(axes[1]):
            a = int(np.argmin(np.abs(first - (vdd - u0))))
            b = int(np.argmin(np.abs(second - (vdd - u1))))
            assert tables["Y"][i, j] == values[a, b]


def test_to_table_frame_keeps_pull_down():
    first, second = np.array([-0.6, 0.1, 2.4]), np.array([-0.6, 0.3, 2.4])
    values = np.arange(9.0).reshape(3, 3)
    axes, tables = to_table_frame(SimpleNamespace(network="dn"), [first, second], {"Y": values}, 1.8)
    assert np.array_equal(axes[0], first) and np.array_equal(axes[1], second)
    assert tables["Y"] is values


# Parameter deflections

CASES = Path(__file__).parent / "cases"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def case_elements(name, pin, side):
    cell = netlist.read_cell("hd", name, CASES / f"elements_{name.removeprefix('case_')}.spice")
    arc = elements.arc_model(cell, logic.Arc(pin, "Y", side, "negative_unate"))
    return {element.name: element for element in arc.elements}


def shift_of(element, prefix, polarity, value):
    """Expected delvto lines of every device of an element when one polarity shifts by `value` (V)."""
    lines = []
    for index, device in enumerate(element.devices):
        own = "n" if "nfet" in device.model else "p"
        change = (value if own == polarity else 0.0) * parametric.DELVTO_SIGN[own]
        path = parametric.device_path(f"{device.name}_{prefix}", device.model)
        lines.append(f"alter @{path}[delvto] = own{index} {'-' if change < 0 else '+'} {abs(change):g}")
    return lines


KNOT_TAGS = ("m100", "m75", "m50", "m25", "m10", "p10", "p25", "p50", "p75", "p100")
KNOT_VALUES = (-0.1, -0.075, -0.05, -0.025, -0.01, 0.01, 0.025, 0.05, 0.075, 0.1)


# the charge knots, whose runs alone sweep capacitance
CHARGE_TAGS = ("m100", "m50", "m10", "p10", "p50", "p100")
CHARGE_KNOT_VALUES = (-0.1, -0.05, -0.01, 0.01, 0.05, 0.1)


def knot_runs(parameter):
    """(label, parameter, value, ac, own shift) of every knot run of a shift."""
    return [(f"{parameter}_{tag}", parameter, value, tag in CHARGE_TAGS, 0.0)
            for tag, value in zip(KNOT_TAGS, KNOT_VALUES)]


# the droop knots at 5, 10 and 15%, each with its capacitance
DROOP_RUNS = [("droop_5pct", "droop", 0.05, True, 0.0), ("droop_10pct", "droop", 0.1, True, 0.0),
              ("droop", "droop", 0.15, True, 0.0)]


def droop_runs():
    """The full droop at every current knot of the own shift, without capacitance."""
    return [(f"droop_{tag}", "droop", 0.15, False, value) for tag, value in zip(KNOT_TAGS, KNOT_VALUES)]


def summary(deflected):
    return [(run.label, run.parameter, run.value, run.ac, run.at) for run in deflected.runs]


def test_node_names_send_the_low_nets_of_a_pull_up_element_to_vlow():
    nor2 = case_elements("case_nor2", "A", {"B": 0})
    assert characterise.node_names("e0", nor2["up1"])["B"] == "vlow"
    assert characterise.node_names("e0", nor2["dn0"])["B"] == "0"
    assert characterise.node_names("e0", nor2["dn0"])["VGND"] == "0"
    nand2 = case_elements("case_nand2", "A", {"B": 1})
    assert characterise.node_names("e0", nand2["up0"])["B"] == "vpwr"
    assert characterise.node_names("e0", nand2["dn0"])["B"] == "vpwr"


def test_element_lines_hold_vlow_only_where_it_is_used():
    nor2 = case_elements("case_nor2", "A", {"B": 0})
    values = np.array([0.0, 0.9, 1.8])
    lines = characterise.element_lines("e0", nor2["up1"], values)
    assert lines[1] == "vlow vlow 0 0"
    assert "X1_e0 e0_x0 vlow e0_x1 vpwr sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in lines
    for name in ("up0", "dn0"):
        lines = characterise.element_lines("e0", nor2[name], values)
        assert not any(line.startswith("vlow") for line in lines)


def test_pull_up_element_with_a_low_net_gets_p_knots_and_a_droop_on_vlow():
    up1 = case_elements("case_nor2", "A", {"B": 0})["up1"]
    deflected = characterise.deflections("e1", up1, 1.8)
    assert summary(deflected) == knot_runs("p_shift") + DROOP_RUNS + droop_runs()
    for run in deflected.runs[:10]:
        assert run.lines == (*shift_of(up1, "e1", "p", run.value), "alter vlow dc = 0"), run.label
    assert [run.lines for run in deflected.runs[10:13]] == [
        (*shift_of(up1, "e1", "p", 0.0), f"alter vlow dc = {level}") for level in ("0.09", "0.18", "0.27")]
    for run in deflected.runs[13:]:
        assert run.lines == (*shift_of(up1, "e1", "p", run.at), "alter vlow dc = 0.27"), run.label

    # a positive p shift lowers the pfet's delvto
    by_label = {run.label: run for run in deflected.runs}
    device = "alter @m.x1_e1.msky130_fd_pr__pfet_01v8_hvt[delvto]"
    assert by_label["p_shift_p10"].lines[0] == f"{device} = own0 - 0.01"
    assert by_label["p_shift_m75"].lines[0] == f"{device} = own0 + 0.075"
    assert by_label["p_shift_p100"].lines[0] == f"{device} = own0 - 0.1"
    assert by_label["droop_m25"].lines[0] == f"{device} = own0 + 0.025"
    assert by_label["droop_p50"].lines[0] == f"{device} = own0 - 0.05"
    assert deflected.paths == ("m.x1_e1.msky130_fd_pr__pfet_01v8_hvt",)
    assert deflected.restore == (*shift_of(up1, "e1", "p", 0.0), "alter vlow dc = 0")
    assert deflected.base == () and deflected.grid == ()


@pytest.mark.parametrize("name", ["up0", "dn0"])
def test_element_without_a_droop_rail_gets_no_droop_run(name):
    element = case_elements("case_nor2", "A", {"B": 0})[name]
    polarity = "p" if name.startswith("up") else "n"
    deflected = characterise.deflections("e0", element, 1.8)
    assert summary(deflected) == knot_runs(f"{polarity}_shift")
    for run in deflected.runs:
        assert run.lines == tuple(shift_of(element, "e0", polarity, run.value)), run.label
    assert deflected.restore == tuple(shift_of(element, "e0", polarity, 0.0))


def test_pull_down_element_with_a_net_held_high_gets_n_knots_and_a_droop_on_vpwr():
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    deflected = characterise.deflections("e0", dn0, 1.8)
    assert summary(deflected) == knot_runs("n_shift") + DROOP_RUNS + droop_runs()
    assert len(deflected.paths) == len(dn0.devices) == 4
    for run in deflected.runs[:10]:
        assert run.lines == (*shift_of(dn0, "e0", "n", run.value), "alter vpwr dc = 1.8"), run.label
    assert [run.lines for run in deflected.runs[10:13]] == [
        (*shift_of(dn0, "e0", "n", 0.0), f"alter vpwr dc = {level}") for level in ("1.71", "1.62", "1.53")]
    for run in deflected.runs[13:]:
        assert run.lines == (*shift_of(dn0, "e0", "n", run.at), "alter vpwr dc = 1.53"), run.label
    assert deflected.restore == (*shift_of(dn0, "e0", "n", 0.0), "alter vpwr dc = 1.8")

    # a positive n shift raises the nfet's delvto
    by_label = {run.label: run for run in deflected.runs}
    assert by_label["n_shift_m25"].lines[0].endswith("[delvto] = own0 - 0.025")
    assert by_label["n_shift_p50"].lines[3].endswith("[delvto] = own3 + 0.05")
    assert by_label["droop_m100"].lines[3].endswith("[delvto] = own3 - 0.1")

    # a pull-up gate held high sits on vpwr, which a pull-up droop leaves alone
    up0 = case_elements("case_nand2", "A", {"B": 1})["up0"]
    assert summary(characterise.deflections("e0", up0, 1.8)) == knot_runs("p_shift")


def test_whole_element_gets_both_shifts_and_a_droop_on_vpwr():
    devices = [netlist.Device("X0", "Y", "A", "VPWR", "VPB", PFET),
               netlist.Device("X1", "Y", "A", "VGND", "VNB", NFET)]
    element = elements.Element("dn0", "dn", devices, ["A", "Y"], ["Y"], {}, whole=True)
    deflected = characterise.deflections("e0", element, 1.95)
    assert summary(deflected) == knot_runs("n_shift") + knot_runs("p_shift") + DROOP_RUNS + droop_runs()
    assert [run.label for run in deflected.runs if run.ac] == [
        *(f"n_shift_{tag}" for tag in CHARGE_TAGS), *(f"p_shift_{tag}" for tag in CHARGE_TAGS),
        "droop_5pct", "droop_10pct", "droop"]

    by_label = {run.label: run for run in deflected.runs}
    assert by_label["n_shift_p10"].lines[:2] == (
        "alter @m.x0_e0.msky130_fd_pr__pfet_01v8_hvt[delvto] = own0 + 0",
        "alter @m.x1_e0.msky130_fd_pr__nfet_01v8[delvto] = own1 + 0.01")
    assert by_label["n_shift_m25"].lines[:2] == (
        "alter @m.x0_e0.msky130_fd_pr__pfet_01v8_hvt[delvto] = own0 + 0",
        "alter @m.x1_e0.msky130_fd_pr__nfet_01v8[delvto] = own1 - 0.025")
    assert by_label["p_shift_p10"].lines[:2] == (
        "alter @m.x0_e0.msky130_fd_pr__pfet_01v8_hvt[delvto] = own0 - 0.01",
        "alter @m.x1_e0.msky130_fd_pr__nfet_01v8[delvto] = own1 + 0")
    assert by_label["p_shift_m100"].lines[:2] == (
        "alter @m.x0_e0.msky130_fd_pr__pfet_01v8_hvt[delvto] = own0 + 0.1",
        "alter @m.x1_e0.msky130_fd_pr__nfet_01v8[delvto] = own1 + 0")
    for run in deflected.runs[:20]:
        assert run.lines[2] == "alter vpwr dc = 1.95"
    assert by_label["droop_5pct"].lines[2] == f"alter vpwr dc = {1.95 * 0.95:.9g}"
    assert by_label["droop"].lines[2] == f"alter vpwr dc = {1.95 * 0.85:.9g}"

    # a whole element takes its droop along the n shift, and the pfet stays put
    for run in deflected.runs[23:]:
        assert run.lines == (*shift_of(element, "e0", "n", run.at), f"alter vpwr dc = {1.95 * 0.85:.9g}")
    assert by_label["droop_p75"].lines[:2] == (
        "alter @m.x0_e0.msky130_fd_pr__pfet_01v8_hvt[delvto] = own0 + 0",
        "alter @m.x1_e0.msky130_fd_pr__nfet_01v8[delvto] = own1 + 0.075")


def test_element_without_a_device_of_its_own_polarity_takes_the_droop_at_nominal_alone():
    devices = [netlist.Device("X0", "Y", "A", "VPWR", "VPB", PFET)]
    element = elements.Element("dn0", "dn", devices, ["A", "Y"], ["Y"], {})
    deflected = characterise.deflections("e0", element, 1.8)
    assert summary(deflected) == knot_runs("p_shift") + DROOP_RUNS


def test_shifted_sets_every_device_before_the_sweeps():
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    deflected = characterise.shifted("e0", dn0, parametric.Vector(n_shift=-0.03, p_shift=0.05))
    assert deflected.runs == () and deflected.restore == ()
    assert len(deflected.paths) == 4
    assert deflected.base == tuple(f"alter @{path}[delvto] = own{k} - 0.03"
                                   for k, path in enumerate(deflected.paths))


# Element decks with deflections

CHARGE_VALUES = np.array([-0.8, 0.0, 0.8, 1.6, 2.4])


def deck_commands(monkeypatch, element, deflected, sweeps, ac=True):
    monkeypatch.setattr(characterise.spice, "header", lambda corner: "* models\n")
    corner = SimpleNamespace(name="tt", vdd=1.8)
    deck = characterise.element_deck("cell", "e0", element, corner, sweeps, CHARGE_VALUES, ac, deflected)
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index("quit")]


def up1_deflected(grid):
    up1 = case_elements("case_nor2", "A", {"B": 0})["up1"]
    return up1, replace(characterise.deflections("e0", up1, 1.8), grid=tuple(grid))


def test_element_deck_runs_each_deflection_after_the_nominal_sweeps(monkeypatch):
    grid = np.array([-0.8, 0.2, 1.2, 2.2])
    up1, deflected = up1_deflected(grid)
    commands = deck_commands(monkeypatch, up1, deflected, {"grid": [grid, grid]})

    expected = ["save i(ve0_x0) i(ve0_x1)", *parametric.own_lines(deflected.paths)]
    expected += characterise.sweep_commands("e0", up1, [grid, grid], "e0_grid.dat") + ["destroy all"]
    for run in deflected.runs:
        sweep = characterise.sweep_commands("e0", up1, [grid, grid], f"e0_{run.label}.dat")
        expected += [*run.lines, *sweep, "destroy all"]
    expected += [*deflected.restore, *characterise.ac_commands("e0", up1, CHARGE_VALUES)]
    for label in (*(f"p_shift_{tag}" for tag in CHARGE_TAGS), "droop_5pct", "droop_10pct", "droop"):
        [run] = [run for run in deflected.runs if run.label == label]
        expected += [*run.lines, *characterise.ac_commands("e0", up1, CHARGE_VALUES, f"_{label}")]
    expected += deflected.restore
    assert commands == expected


def test_element_deck_sweeps_capacitance_of_the_charge_knots_and_droop_alone(monkeypatch):
    grid = np.array([-0.8, 0.2, 1.2, 2.2])
    up1, deflected = up1_deflected(grid)
    commands = deck_commands(monkeypatch, up1, deflected, {"grid": [grid, grid]})

    written = [line.split()[1] for line in commands if line.startswith("wrdata ")]
    labels = ("", *(f"_p_shift_{tag}" for tag in CHARGE_TAGS), "_droop_5pct", "_droop_10pct", "_droop")
    assert [name for name in written if "_ac" in name] == [
        f"e0_ac{column}{label}.dat" for label in labels for column in (0, 1)]
    assert [name for name in written if "_ac" not in name] == [
        "e0_grid.dat", *(f"e0_p_shift_{tag}.dat" for tag in KNOT_TAGS), "e0_droop_5pct.dat",
        "e0_droop_10pct.dat", "e0_droop.dat", *(f"e0_droop_{tag}.dat" for tag in KNOT_TAGS)]
    assert sum(line.startswith("ac lin") for line in commands) == len(labels) * 2

    # without AC the deflections still sweep their currents
    plain = deck_commands(monkeypatch, up1, deflected, {"grid": [grid, grid]}, ac=False)
    assert not any(line.startswith("ac lin") for line in plain)
    assert sum(line.startswith("wrdata ") for line in plain) == 1 + len(deflected.runs)


def test_element_deck_of_a_shifted_element_shifts_before_the_first_sweep(monkeypatch):
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    deflected = characterise.shifted("e0", dn0, parametric.Vector(n_shift=0.04))
    grid = np.array([-0.8, 0.2, 1.2, 2.2])
    commands = deck_commands(monkeypatch, dn0, deflected, {"grid": [grid, grid]}, ac=False)
    shifts = parametric.own_lines(deflected.paths) + list(deflected.base)
    assert commands[1:1 + len(shifts)] == shifts
    sweep = characterise.sweep_commands("e0", dn0, [grid, grid], "e0_grid.dat")
    assert commands[1 + len(shifts):] == sweep + ["destroy all"]


def test_element_deck_without_deflections_is_unchanged(monkeypatch):
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    grid = np.array([-0.8, 0.2, 1.2, 2.2])
    commands = deck_commands(monkeypatch, dn0, characterise.NONE, {"grid": [grid, grid]})
    sweep = characterise.sweep_commands("e0", dn0, [grid, grid], "e0_grid.dat")
    assert commands == (["save i(ve0_x0) i(ve0_x1)", *sweep, "destroy all"]
                        + characterise.ac_commands("e0", dn0, CHARGE_VALUES))
    assert not any("delvto" in line or "own" in line for line in commands)


def fake_ngspice(grid, values, rank, currents):
    """A stand-in for spice.run that writes every wrdata file of a deck, DC sweeps on `grid` and AC
    sweeps on `values`; returns the names written."""
    written = []
    points = list(np.ndindex(*(len(grid),) * rank))
    capacitance = synthetic_capacitances(rank, len(values))

    def run(deck, run_dir, name="deck", allow=()):
        for line in deck.splitlines():
            if not line.startswith("wrdata "):
                continue
            file_name = line.split()[1]
            written.append(file_name)
            column = re.match(r"e0_ac(\d)", file_name)
            if column:
                write_ac(run_dir / file_name, capacitance, int(column.group(1)))
            else:
                scale = [grid[point[-1]] for point in points]
                write_pairs(run_dir / file_name, scale, [np.arange(len(points)) + k for k in range(currents)])
        return ""

    return run, written, capacitance


@pytest.mark.parametrize("ac", [True, False])
def test_run_element_reads_the_capacitance_of_ac_runs_alone(monkeypatch, tmp_path, ac):
    grid, values = np.array([-0.8, 0.0, 0.8, 1.6, 2.4]), np.array([0.0, 0.9, 1.8])
    up1, deflected = up1_deflected(grid)
    run, written, matrix = fake_ngspice(grid, values, 2, len(up1.currents))
    monkeypatch.setattr(characterise.spice, "run", run)
    monkeypatch.setattr(characterise.spice, "header", lambda corner: "* models\n")
    monkeypatch.setattr(characterise.spice, "check_temperature", lambda log, corner: None)
    corner = SimpleNamespace(name="tt", vdd=1.8)

    measured, capacitance = characterise.run_element("cell", "e0", up1, corner, tmp_path, "dc_e0",
                                                     {"grid": [grid, grid]}, values, ac, deflected)
    assert set(measured) == {"grid"} | {run.label for run in deflected.runs}
    assert {f"droop_{tag}" for tag in KNOT_TAGS} <= set(measured)
    assert all(found[0].shape == (5, 5) for found in measured.values())
    if ac:
        assert set(capacitance) == {"", *(f"p_shift_{tag}" for tag in CHARGE_TAGS), "droop_5pct", "droop_10pct",
                                    "droop"}
        for found in capacitance.values():
            assert np.allclose(found, matrix, rtol=1e-9)
    else:
        assert capacitance == {}
        assert not any("_ac" in name for name in written)
    assert not list(tmp_path.glob("*.dat"))


# Thinned sensitivity tables

def grid_table(*lengths):
    axes = [np.linspace(-0.8, 2.6, length) for length in lengths]
    return axes, np.arange(float(np.prod(lengths))).reshape(lengths)


def test_thinned_leaves_a_table_under_the_limit():
    axes, values = grid_table(5, 7)
    found_axes, found = characterise.thinned(axes, values, limit=35)
    assert all(np.array_equal(a, b) for a, b in zip(found_axes, axes))
    assert np.array_equal(found, values)


def test_thinned_keeps_every_other_point_and_the_last():
    axes, values = grid_table(10, 7)
    found_axes, found = characterise.thinned(axes, values, limit=40)
    rows, columns = [0, 2, 4, 6, 8, 9], [0, 2, 4, 6]
    assert np.array_equal(found_axes[0], axes[0][rows]) and np.array_equal(found_axes[1], axes[1][columns])
    assert np.array_equal(found, values[np.ix_(rows, columns)])
    assert found_axes[0][-1] == 2.6 and found_axes[1][-1] == 2.6


def test_thinned_halves_again_while_over_the_limit():
    axes, values = grid_table(35, 35)
    found_axes, found = characterise.thinned(axes, values, limit=100)
    kept = [0, 4, 8, 12, 16, 20, 24, 28, 32, 34]
    assert found.shape == (10, 10)
    assert np.array_equal(found_axes[0], axes[0][kept])
    assert np.array_equal(found, values[np.ix_(kept, kept)])


def test_thinned_brings_a_3d_charge_grid_table_under_the_stored_limit():
    count = len(axis(1.8, characterise.CHARGE_STEP))
    assert count ** 3 > characterise.SENSITIVITY_POINT_LIMIT
    axes, values = grid_table(count, count, count)
    found_axes, found = characterise.thinned(axes, values)
    assert found.shape == (18, 18, 18)
    assert found[-1, -1, -1] == values[-1, -1, -1]


@pytest.mark.parametrize("lengths, limit", [((2, 2), 3), ((2, 3), 3), ((1, 2), 1)])
def test_thinned_table_that_cannot_get_under_the_limit(lengths, limit):
    axes, values = grid_table(*lengths)
    with pytest.raises(CharacteriseError, match="cannot be thinned"):
        characterise.thinned(axes, values, limit=limit)


# Sensitivity tables from measured runs

VDD_SENSITIVITY = 1.8
# the nominal sweep on the current grid, which a sensitivity never reads
CURRENT_GRID = np.array([-0.8, -0.2, 0.4, 1.0, 1.6, 2.2, 2.6])
# every deflected sweep, and the nominal one it is differenced against, is on the charge grid
CHARGE_GRID = np.array([-0.8, 0.1, 1.0, 1.9, 2.6])
CHANNEL_2D = SimpleNamespace(network="up", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
# a knot run's current is the nominal one times exp(shift / bend), a bend per shift and current
BENDS = {"n_shift": (0.04, -0.06), "p_shift": (-0.05, 0.03)}
# a droop scales the current by 1 - fall x droop x (1 + shift / bend) + curve x droop^2, one of each per current
DROOP_FALLS = (1.3, 0.9)
DROOP_BENDS = (0.08, -0.12)
DROOP_CURVES = (2.0, -1.5)
# the capacitances of a charge knot run scale as exp(shift / bend)
CHARGE_BENDS = {"n_shift": 0.05, "p_shift": -0.08}
DROOP_KNOT_TAGS = {0.05: "droop_5pct", 0.1: "droop_10pct", 0.15: "droop"}


def with_zero(knots):
    return tuple(sorted((*knots, 0.0)))


SEGMENT_ENDS = {"I": list(zip(with_zero(KNOT_VALUES)[:-1], with_zero(KNOT_VALUES)[1:])),
                "Q": list(zip(with_zero(CHARGE_KNOT_VALUES)[:-1], with_zero(CHARGE_KNOT_VALUES)[1:]))}
DROOP_ENDS = [(0.0, 0.05), (0.05, 0.1), (0.1, 0.15)]


def own_shift(element):
    return "p_shift" if element.network == "up" else "n_shift"


def nominal_current(index, v0, v1):
    """Two nominal currents of the absolute axis voltages, unlike each other and nowhere zero on the grid."""
    if index == 0:
        return 1 + v0 ** 2 - 0.3 * v1 + 0.1 * v0 * v1
    return -0.5 * (1 + v0 ** 3 - 0.3 * v1 + 0.1 * v0 * v1)


def droop_factor(index, shift, droop):
    return 1 - DROOP_FALLS[index] * droop * (1 + shift / DROOP_BENDS[index]) + DROOP_CURVES[index] * droop ** 2


def current(index, shift, value, droop, v0, v1):
    """A current at one threshold shift and a droop, exponential in the shift and bent in the droop."""
    return nominal_current(index, v0, v1) * math.exp(value / BENDS[shift][index]) * droop_factor(index, value, droop)


CAPACITANCE = np.array([[2.0e-15, -0.4e-15], [-0.7e-15, 3.0e-15]])


def capacitances(scale):
    """A constant, unsymmetric capacitance matrix over the charge grid (farads)."""
    matrix = scale * CAPACITANCE
    return np.broadcast_to(matrix[:, :, None, None], (2, 2) + (len(CHARGE_GRID),) * 2).copy()


def charge(scale, net, v0, v1):
    """The charge of `capacitances(scale)` at absolute voltages, zero at the grid's first point (fC)."""
    row = scale * 1e15 * CAPACITANCE[["Y", "pmid"].index(net)]
    return row[0] * (v0 - CHARGE_GRID[0]) + row[1] * (v1 - CHARGE_GRID[0])


def capacitance_scale(parameter, value):
    if parameter == "droop":
        return 1 - 2 * value + 4 * value ** 2
    return math.exp(value / CHARGE_BENDS[parameter])


def measured_runs(parameters, own="n_shift"):
    """Sweeps, capacitances and runs of every knot of the given shifts, and of droop if it is named.

    As `deflections` does, the full droop is also taken at every current knot
    of the own shift when the element has a device of that polarity.
    """
    mesh = np.meshgrid(CHARGE_GRID, CHARGE_GRID, indexing="ij")
    coarse = np.meshgrid(CURRENT_GRID, CURRENT_GRID, indexing="ij")
    measured = {"grid": [nominal_current(k, *coarse) for k in range(2)],
                "sensitivity_grid": [nominal_current(k, *mesh) for k in range(2)]}
    capacitance = {"": capacitances(1.0)}
    runs = []
    for parameter in parameters:
        if parameter == "droop":
            continue
        for tag, value in zip(KNOT_TAGS, KNOT_VALUES):
            label = f"{parameter}_{tag}"
            measured[label] = [current(k, parameter, value, 0.0, *mesh) for k in range(2)]
            if tag in CHARGE_TAGS:
                capacitance[label] = capacitances(capacitance_scale(parameter, value))
            runs.append(characterise.Deflection(label, parameter, value, (), ac=tag in CHARGE_TAGS))
    if "droop" in parameters:
        for value, label in DROOP_KNOT_TAGS.items():
            measured[label] = [current(k, own, 0.0, value, *mesh) for k in range(2)]
            capacitance[label] = capacitances(capacitance_scale("droop", value))
            runs.append(characterise.Deflection(label, "droop", value, ()))
        if own in parameters:
            for tag, value in zip(KNOT_TAGS, KNOT_VALUES):
                measured[f"droop_{tag}"] = [current(k, own, value, 0.15, *mesh) for k in range(2)]
                runs.append(characterise.Deflection(f"droop_{tag}", "droop", 0.15, (), ac=False, at=value))
    return measured, capacitance, tuple(runs)


def sensitivity_tables(element, parameters):
    measured, capacitance, runs = measured_runs(parameters, own_shift(element))
    return characterise.sensitivity_tables(element, measured, capacitance, runs, CHARGE_GRID, CHARGE_GRID,
                                           VDD_SENSITIVITY)


def absolute(element, axes):
    """Absolute voltages of the table axes: VPWR - u for a pull-up element."""
    if element.network == "up":
        axes = [VDD_SENSITIVITY - np.asarray(values) for values in axes]
    return np.meshgrid(*axes, indexing="ij")


def expected_slope(element, axes, kind, net, parameter, lower, upper, parameters):
    """The difference quotient of the hand-written runs between two deflections, at the table points."""
    v0, v1 = absolute(element, axes)
    if parameter not in parameters:
        return np.zeros(v0.shape)
    if kind == "Q":
        # the charge is linear in the capacitance scale
        change = capacitance_scale(parameter, upper) - capacitance_scale(parameter, lower)
        return charge(change, net, v0, v1) / (upper - lower)
    index = element.currents.index(net)

    def at(value):
        if parameter == "droop":
            return current(index, own_shift(element), 0.0, value, v0, v1)
        return current(index, parameter, value, 0.0, v0, v1)

    return (at(upper) - at(lower)) / (upper - lower)


def expected_sensitivity(element, axes, kind, net, parameter, parameters):
    """Central quotient of the 10 mV pair, or droop against nominal, at the table points."""
    lower, upper = (0.0, 0.15) if parameter == "droop" else (-0.01, 0.01)
    return expected_slope(element, axes, kind, net, parameter, lower, upper, parameters)


def expected_droop_at(element, axes, net, knot):
    """The full droop's quotient at an own shift by hand: a exp(knot / b) (0.15 g - c (1 + knot / d))."""
    v0, v1 = absolute(element, axes)
    index = element.currents.index(net)
    return (nominal_current(index, v0, v1) * math.exp(knot / BENDS[own_shift(element)][index])
            * (0.15 * DROOP_CURVES[index] - DROOP_FALLS[index] * (1 + knot / DROOP_BENDS[index])))


SENSITIVITY_CASES = [
    ("up", ("p_shift", "droop")),
    ("dn", ("n_shift",)),
    ("dn", ("n_shift", "p_shift", "droop")),
    ("dn", ("p_shift", "droop")),
]


def frame_of(network, grid):
    return np.round(VDD_SENSITIVITY - grid[::-1], 9) if network == "up" else grid


def segment_names(element, kind, parameters):
    """The segments a table should hold: both shifts, the droop knots with a droop, and at a current
    table the droop at every shift knot where the element has its own polarity."""
    names = {"n_shift", "p_shift"}
    if "droop" in parameters:
        names.add("droop")
        if kind == "I" and own_shift(element) in parameters:
            names.add("droop_at_shift")
    return names


@pytest.mark.parametrize("network, parameters", SENSITIVITY_CASES)
def test_sensitivity_tables_difference_each_parameter_in_the_table_frame(network, parameters):
    element = SimpleNamespace(network=network, rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    sensitivities, _ = sensitivity_tables(element, parameters)

    assert set(sensitivities) == {("I", "Y"), ("I", "pmid"), ("Q", "Y"), ("Q", "pmid")}
    frame = frame_of(network, CHARGE_GRID)
    for (kind, net), by_parameter in sensitivities.items():
        assert set(by_parameter) == set(parametric.PARAMETERS)
        for parameter, table in by_parameter.items():
            assert all(np.allclose(values, frame, rtol=0, atol=1e-12) for values in table.axes)
            expected = expected_sensitivity(element, table.axes, kind, net, parameter, parameters)
            assert np.allclose(table.values, expected, rtol=1e-6, atol=1e-6), (kind, net, parameter)


@pytest.mark.parametrize("network, parameters", SENSITIVITY_CASES)
def test_sensitivity_tables_slope_each_segment_between_its_knots(network, parameters):
    element = SimpleNamespace(network=network, rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    _, segments = sensitivity_tables(element, parameters)

    assert set(segments) == {("I", "Y"), ("I", "pmid"), ("Q", "Y"), ("Q", "pmid")}
    frame = frame_of(network, CHARGE_GRID)
    for (kind, net), by_name in segments.items():
        assert set(by_name) == segment_names(element, kind, parameters)
        ends = {shift: SEGMENT_ENDS[kind] for shift in parametric.SHIFTS}
        if "droop" in by_name:
            ends["droop"] = DROOP_ENDS
        for name, slope_ends in ends.items():
            slopes = by_name[name]
            assert len(slopes) == len(slope_ends)
            for table, (lower, upper) in zip(slopes, slope_ends):
                assert all(np.allclose(values, frame, rtol=0, atol=1e-12) for values in table.axes)
                expected = expected_slope(element, table.axes, kind, net, name, lower, upper, parameters)
                if name not in parameters:
                    assert np.array_equal(table.values, expected)
                # the charges come out of an iterative integration
                tolerance = (1e-9, 1e-12) if kind == "I" else (1e-6, 1e-6)
                assert np.allclose(table.values, expected, *tolerance), (kind, net, name, lower, upper)


def test_sensitivity_tables_bend_the_droop_between_its_knots():
    element = SimpleNamespace(network="dn", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    sensitivities, segments = sensitivity_tables(element, ("n_shift", "droop"))
    for key in (("I", "Y"), ("I", "pmid"), ("Q", "Y")):
        slopes = [table.values for table in segments[key]["droop"]]
        assert np.max(np.abs(slopes[0] - slopes[2])) > 1e-3 * np.max(np.abs(slopes[0])), key
        # the three slopes over 5% each add up to the one-sided difference over 15%
        assert np.allclose(sum(slopes) / 3, sensitivities[key]["droop"].values, rtol=1e-6, atol=1e-9), key


@pytest.mark.parametrize("network, parameters", [
    ("up", ("p_shift", "droop")),
    ("dn", ("n_shift", "p_shift", "droop")),
])
def test_sensitivity_tables_take_the_droop_at_every_current_knot_of_the_own_shift(network, parameters):
    element = SimpleNamespace(network=network, rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    sensitivities, segments = sensitivity_tables(element, parameters)

    frame = frame_of(network, CHARGE_GRID)
    for net in element.currents:
        tables = segments[("I", net)]["droop_at_shift"]
        assert len(tables) == len(parametric.KNOTS["I"])
        for table, knot in zip(tables, parametric.KNOTS["I"]):
            assert all(np.allclose(values, frame, rtol=0, atol=1e-12) for values in table.axes)
            expected = expected_droop_at(element, table.axes, net, knot)
            assert np.allclose(table.values, expected, rtol=1e-9, atol=1e-12), (net, knot)
        # the table at zero shift is the nominal droop sensitivity itself
        nominal = sensitivities[("I", net)]["droop"]
        assert np.array_equal(tables[parametric.KNOTS["I"].index(0.0)].values, nominal.values)
        # the droop moves the current differently at every knot
        assert len({round(float(table.values[0, 0]), 9) for table in tables}) == len(tables)
    assert "droop_at_shift" not in segments[("Q", "Y")] and "droop_at_shift" not in segments[("Q", "pmid")]


def test_sensitivity_tables_of_a_droop_without_the_own_shift_take_no_droop_at_shift():
    element = SimpleNamespace(network="dn", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    sensitivities, segments = sensitivity_tables(element, ("p_shift", "droop"))
    assert not any("droop_at_shift" in by_name for by_name in segments.values())
    assert all(len(by_name["droop"]) == 3 for by_name in segments.values())
    assert np.any(sensitivities[("I", "Y")]["droop"].values != 0)


def test_sensitivity_tables_droop_by_hand_at_one_point():
    element = SimpleNamespace(network="dn", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    _, segments = sensitivity_tables(element, ("n_shift", "droop"))
    # At -0.8 V on both axes the Y current is 1.944. At +50 mV it is exp(1.25) = 3.4903430 of that, and
    # a 15% droop changes it by 0.15 x 2 x 0.15 - 1.3 x 0.15 x (1 + 0.05 / 0.08) = -0.271875 of it.
    assert segments[("I", "Y")]["droop_at_shift"][8].values[0, 0] == pytest.approx(
        1.944 * 3.4903430 * -0.271875 / 0.15, rel=1e-7)
    # at -100 mV the droop raises the current, by 0.045 - 1.3 x 0.15 x (1 - 1.25) = 0.09375 of exp(-2.5)
    assert segments[("I", "Y")]["droop_at_shift"][0].values[0, 0] == pytest.approx(
        1.944 * 0.0820850 * 0.09375 / 0.15, rel=1e-6)
    # from 10 to 15% at nominal shift the factor goes from 1 - 0.13 + 0.02 to 1 - 0.195 + 0.045
    assert segments[("I", "Y")]["droop"][2].values[0, 0] == pytest.approx(1.944 * -0.04 / 0.05, rel=1e-9)


def test_sensitivity_tables_slope_by_hand_at_one_point():
    element = SimpleNamespace(network="dn", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    _, segments = sensitivity_tables(element, ("n_shift",))
    # at -0.8 V on both axes the Y current is 1.944, and from 50 to 75 mV it grows by
    # exp(0.075 / 0.04) - exp(0.05 / 0.04) = 3.0304762 of that
    assert segments[("I", "Y")]["n_shift"][8].values[0, 0] == pytest.approx(235.6498264, rel=1e-9)
    # from -10 to 0 mV, against the nominal sweep
    assert segments[("I", "Y")]["n_shift"][4].values[0, 0] == pytest.approx(
        1.944 * (1 - math.exp(-0.25)) / 0.01, rel=1e-9)
    # the Y charge at 2.6 V on both axes is 3.4 * (2 - 0.4) fC at nominal, and from
    # 10 to 50 mV its capacitance grows by exp(1) - exp(0.2) = 1.4968791 of that
    assert segments[("Q", "Y")]["n_shift"][4].values[-1, -1] == pytest.approx(203.575554, rel=1e-6)


def test_sensitivity_tables_of_a_pull_up_element_are_mirrored():
    measured, capacitance, runs = measured_runs(("p_shift", "droop"), "p_shift")
    sensitivities, segments = characterise.sensitivity_tables(CHANNEL_2D, measured, capacitance, runs,
                                                              CHARGE_GRID, CHARGE_GRID, VDD_SENSITIVITY)
    table = sensitivities[("I", "Y")]["droop"]
    # the table's first point is VPWR - 2.6 V on both axes, the sweep's last point
    plain = (measured["droop"][0] - measured["sensitivity_grid"][0]) / 0.15
    assert table.axes[0][0] == pytest.approx(-0.8)
    assert table.values[0, 0] == pytest.approx(plain[-1, -1])
    assert table.values[-1, 0] == pytest.approx(plain[0, -1])

    slope = segments[("I", "pmid")]["p_shift"][7]
    plain = (measured["p_shift_p50"][1] - measured["p_shift_p25"][1]) / 0.025
    assert np.allclose(slope.values, np.flip(plain), rtol=1e-12, atol=0)
    assert slope.values[0, -1] == pytest.approx(plain[-1, 0])

    droop = segments[("I", "Y")]["droop"][1]
    plain = (measured["droop_10pct"][0] - measured["droop_5pct"][0]) / 0.05
    assert np.allclose(droop.values, np.flip(plain), rtol=1e-12, atol=0)
    droop = segments[("I", "Y")]["droop_at_shift"][1]
    plain = (measured["droop_m75"][0] - measured["p_shift_m75"][0]) / 0.15
    assert np.allclose(droop.values, np.flip(plain), rtol=1e-12, atol=0)


def test_sensitivity_tables_without_runs():
    measured, capacitance, _ = measured_runs(())
    assert characterise.sensitivity_tables(CHANNEL_2D, measured, capacitance, (), CHARGE_GRID, CHARGE_GRID,
                                           VDD_SENSITIVITY) == ({}, {})


# One quotient for every sensitivity

BOTH_POLARITIES = SimpleNamespace(network="dn", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
DROOP_SEGMENTS = ("droop", "droop_at_shift")


def quotient_tables():
    return sensitivity_tables(BOTH_POLARITIES, ("n_shift", "p_shift", "droop"))


def same_droop_segments(found, expected):
    for key, by_name in expected.items():
        for name in DROOP_SEGMENTS:
            assert (name in by_name) == (name in found[key]), (key, name)
            for index, table in enumerate(by_name.get(name, [])):
                found_values = found[key][name][index].values
                assert np.allclose(found_values, table.values, rtol=1e-12, atol=0), (key, name, index)


def test_quotient_of_the_wrong_p_sign_turns_every_p_slope_and_no_n_slope(monkeypatch):
    sensitivities, segments = quotient_tables()
    plain = characterise.quotient

    def flipped(parameter, upper, lower, step):
        if parameter == "p_shift":
            return plain(parameter, lower, upper, step)
        return plain(parameter, upper, lower, step)

    monkeypatch.setattr(characterise, "quotient", flipped)
    found_sensitivities, found_segments = quotient_tables()

    for key, by_shift in segments.items():
        for index, table in enumerate(by_shift["p_shift"]):
            found = found_segments[key]["p_shift"][index].values
            assert np.any(found != table.values), (key, index)
            assert np.allclose(found, -table.values, rtol=1e-9, atol=1e-12), (key, index)
        for index, table in enumerate(by_shift["n_shift"]):
            assert np.allclose(found_segments[key]["n_shift"][index].values, table.values, rtol=1e-12, atol=0)
    same_droop_segments(found_segments, segments)
    for key, by_parameter in sensitivities.items():
        found = found_sensitivities[key]
        assert np.any(found["p_shift"].values != by_parameter["p_shift"].values), key
        expected = -by_parameter["p_shift"].values
        assert np.allclose(found["p_shift"].values, expected, rtol=1e-9, atol=1e-12), key
        for parameter in ("n_shift", "droop"):
            assert np.allclose(found[parameter].values, by_parameter[parameter].values, rtol=1e-12, atol=0)


def test_quotient_of_a_thousandfold_step_shrinks_every_shift_slope(monkeypatch):
    sensitivities, segments = quotient_tables()
    plain = characterise.quotient

    def scaled(parameter, upper, lower, step):
        return plain(parameter, upper, lower, step if parameter == "droop" else 1000 * step)

    monkeypatch.setattr(characterise, "quotient", scaled)
    found_sensitivities, found_segments = quotient_tables()

    for key, by_shift in segments.items():
        for shift in parametric.SHIFTS:
            for index, table in enumerate(by_shift[shift]):
                found = found_segments[key][shift][index].values
                assert np.allclose(found, table.values / 1000, rtol=1e-9, atol=1e-15), (key, shift, index)
    same_droop_segments(found_segments, segments)
    for key, by_parameter in sensitivities.items():
        for parameter in parametric.SHIFTS:
            expected = by_parameter[parameter].values / 1000
            assert np.allclose(found_sensitivities[key][parameter].values, expected, rtol=1e-9, atol=1e-15)
        assert np.allclose(found_sensitivities[key]["droop"].values, by_parameter["droop"].values,
                           rtol=1e-12, atol=0)


def test_quotient_of_a_droop_that_takes_its_step_twice_halves_every_droop_table(monkeypatch):
    sensitivities, segments = quotient_tables()
    plain = characterise.quotient

    def doubled(parameter, upper, lower, step):
        return plain(parameter, upper, lower, 2 * step if parameter == "droop" else step)

    monkeypatch.setattr(characterise, "quotient", doubled)
    found_sensitivities, found_segments = quotient_tables()

    for key, by_name in segments.items():
        for name in DROOP_SEGMENTS:
            for index, table in enumerate(by_name.get(name, [])):
                found = found_segments[key][name][index].values
                assert np.allclose(found, table.values / 2, rtol=1e-9, atol=1e-12), (key, name, index)
        expected = sensitivities[key]["droop"].values / 2
        assert np.allclose(found_sensitivities[key]["droop"].values, expected, rtol=1e-9, atol=1e-12), key
        for shift in parametric.SHIFTS:
            for index, table in enumerate(by_name[shift]):
                assert np.allclose(found_segments[key][shift][index].values, table.values, rtol=1e-12, atol=0)


# Sensitivities of an element's tables

def deflected_run(slopes):
    """A stand-in for run_element: planar sweeps, each deflection moving every current by slope x value.

    A droop run at an own shift moves the currents by that shift's slope too.
    Only runs with `ac` get a capacitance, which grows by 5 times the
    deflection, so every charge quotient is 5 times the nominal charge.
    """
    asked = []

    def fake_run(cell, prefix, element, corner, run_dir, deck_name, sweeps, charge_values, ac,
                 deflected=characterise.NONE):
        asked.append((dict(sweeps), deflected))
        measured = {label: [sum(np.meshgrid(*axes_values, indexing="ij"))] * len(element.currents)
                    for label, axes_values in sweeps.items()}
        planar = sum(np.meshgrid(*[np.array(deflected.grid)] * element.rank, indexing="ij"))
        own = "p_shift" if element.network == "up" else "n_shift"
        capacitance = {}
        if ac:
            shape = (element.rank, element.rank) + (len(charge_values),) * element.rank
            capacitance[""] = np.full(shape, 1e-15)
        for run in deflected.runs:
            moved = planar + run.value * slopes[run.parameter] + run.at * slopes.get(own, 0.0)
            measured[run.label] = [moved] * len(element.currents)
            if ac and run.ac:
                capacitance[run.label] = np.full(capacitance[""].shape, 1e-15 * (1 + 5 * run.value))
        return measured, capacitance

    return fake_run, asked


@pytest.mark.parametrize("current_step", [characterise.CURRENT_STEP, 0.5])
def test_element_tables_measure_sensitivities(monkeypatch, tmp_path, current_step):
    corner = kit.corner("hd", "tt")
    up1 = case_elements("case_nor2", "A", {"B": 0})["up1"]
    fake_run, asked = deflected_run({"p_shift": 3e-4, "droop": -2e-3})
    monkeypatch.setattr(characterise, "run_element", fake_run)
    monkeypatch.setattr(characterise, "CHARGE_STEP", 0.5)
    monkeypatch.setattr(characterise, "CURRENT_STEP", current_step)
    tables = characterise.element_tables("cell", "e0", up1, corner, tmp_path, "dc")

    [(asked_sweeps, deflected)] = asked
    charge_grid = axis(corner.vdd, 0.5)
    # a current grid that is the charge grid is not swept twice
    if current_step == 0.5:
        assert list(asked_sweeps) == ["grid", "mid0", "mid1"]
    else:
        assert list(asked_sweeps) == ["grid", "mid0", "mid1", "sensitivity_grid"]
        assert all(np.array_equal(values, charge_grid) for values in asked_sweeps["sensitivity_grid"])
    assert np.array_equal(deflected.grid, charge_grid)
    assert summary(deflected) == knot_runs("p_shift") + DROOP_RUNS + droop_runs()

    assert set(tables.sensitivities) == {("I", "Y"), ("I", "pmid"), ("Q", "Y"), ("Q", "pmid")}
    assert set(tables.segments) == {("I", "Y"), ("I", "pmid"), ("Q", "Y"), ("Q", "pmid")}
    frame = np.round(corner.vdd - charge_grid[::-1], 9)
    for net in ("Y", "pmid"):
        found = tables.sensitivities[("I", net)]
        assert np.allclose(found["p_shift"].values, 3e-4, rtol=1e-9, atol=0)
        assert np.allclose(found["droop"].values, -2e-3, rtol=1e-9, atol=0)
        assert np.array_equal(found["n_shift"].values, np.zeros(found["n_shift"].values.shape))
        assert all(np.allclose(values, frame) for values in found["p_shift"].axes)
        charge_change = tables.sensitivities[("Q", net)]["p_shift"].values
        assert np.allclose(charge_change, 5 * tables.charges[net].values, rtol=1e-6, atol=1e-6)

        # the currents and capacitances move linearly, so every segment of a kind takes one slope
        by_name = tables.segments[("I", net)]
        assert set(by_name) == {"n_shift", "p_shift", "droop", "droop_at_shift"}
        assert len(by_name["p_shift"]) == len(by_name["n_shift"]) == 10
        for table in by_name["p_shift"]:
            assert np.allclose(table.values, 3e-4, rtol=1e-8, atol=0)
            assert all(np.allclose(values, frame) for values in table.axes)
        for table in by_name["n_shift"]:
            assert np.array_equal(table.values, np.zeros(table.values.shape))
        assert len(by_name["droop"]) == 3 and len(by_name["droop_at_shift"]) == 11
        for table in by_name["droop"] + by_name["droop_at_shift"]:
            assert np.allclose(table.values, -2e-3, rtol=1e-8, atol=0)
            assert all(np.allclose(values, frame) for values in table.axes)
        by_name = tables.segments[("Q", net)]
        assert set(by_name) == {"n_shift", "p_shift", "droop"}
        assert len(by_name["p_shift"]) == len(by_name["n_shift"]) == 6 and len(by_name["droop"]) == 3
        for table in by_name["p_shift"] + by_name["droop"]:
            assert np.allclose(table.values, 5 * tables.charges[net].values, rtol=1e-6, atol=1e-6)
        for table in by_name["n_shift"]:
            assert np.array_equal(table.values, np.zeros(table.values.shape))


@pytest.mark.parametrize("rank", [1, 2, 3])
def test_element_tables_difference_the_deflections_on_the_charge_grid(monkeypatch, tmp_path, rank):
    corner = kit.corner("hd", "tt")
    charge_grid = axis(corner.vdd, characterise.CHARGE_STEP)
    run = characterise.Deflection("n_shift_p10", "n_shift", 0.01, (), ac=False)
    monkeypatch.setattr(characterise, "deflections",
                        lambda prefix, element, vdd: characterise.Deflected(runs=(run,)))
    fake_run, asked = deflected_run({"n_shift": 1e-3})
    monkeypatch.setattr(characterise, "run_element", fake_run)
    handed = []

    def fake_sensitivities(element, measured, capacitance, runs, grid, charge_values, vdd):
        handed.append((measured, runs, grid, charge_values))
        return {}, {}

    monkeypatch.setattr(characterise, "sensitivity_tables", fake_sensitivities)
    element = SimpleNamespace(name="dn0", network="dn", rank=rank, axes=["A", "n", "Y"][-rank:],
                              currents=["Y"])
    characterise.element_tables("cell", "e0", element, corner, tmp_path, "dc")

    [(asked_sweeps, deflected)] = asked
    [(measured, runs, grid, charge_values)] = handed
    assert runs == (run,)
    # a 3D element's deflections go to every other point of the charge grid
    swept = charge_grid[::2] if rank == 3 else charge_grid
    assert np.array_equal(deflected.grid, swept)
    assert np.array_equal(grid, swept) and np.array_equal(charge_values, charge_grid)
    assert measured["sensitivity_grid"][0].shape == (len(swept),) * rank
    assert measured["n_shift_p10"][0].shape == (len(swept),) * rank
    if rank == 3:
        # the 3D current grid is the charge grid, so its own sweep gives the nominal at those points
        assert characterise.CURRENT_STEP_3D == characterise.CHARGE_STEP
        assert "sensitivity_grid" not in asked_sweeps
        assert np.array_equal(measured["sensitivity_grid"][0], measured["grid"][0][::2, ::2, ::2])
    else:
        assert all(np.array_equal(values, charge_grid) for values in asked_sweeps["sensitivity_grid"])
        assert len(measured["grid"][0]) != len(charge_grid)


def test_element_tables_at_a_threshold_shift_take_no_sensitivities(monkeypatch, tmp_path):
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    fake_run, asked = deflected_run({})
    monkeypatch.setattr(characterise, "run_element", fake_run)
    monkeypatch.setattr(characterise, "CHARGE_STEP", 0.5)
    vector = parametric.Vector(n_shift=0.03)
    tables = characterise.element_tables("cell", "e0", dn0, kit.corner("hd", "tt"), tmp_path, "dc",
                                         shift=vector)

    [(asked_sweeps, deflected)] = asked
    assert list(asked_sweeps) == ["grid", "mid0", "mid1"]
    assert deflected == replace(characterise.shifted("e0", dn0, vector), grid=deflected.grid)
    assert tables.sensitivities == {} and tables.segments == {}


def test_element_tables_without_sensitivities_deflect_nothing(monkeypatch, tmp_path):
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    fake_run, asked = deflected_run({})
    monkeypatch.setattr(characterise, "run_element", fake_run)
    monkeypatch.setattr(characterise, "CHARGE_STEP", 0.5)
    tables = characterise.element_tables("cell", "e0", dn0, kit.corner("hd", "tt"), tmp_path, "dc",
                                         sensitivities=False)
    assert replace(asked[0][1], grid=()) == characterise.NONE
    assert tables.sensitivities == {} and tables.segments == {}


def test_element_tables_refuse_a_droop_as_a_shift(tmp_path):
    dn0 = case_elements("case_nand2", "A", {"B": 1})["dn0"]
    with pytest.raises(CharacteriseError, match="droop"):
        characterise.element_tables("cell", "e0", dn0, kit.corner("hd", "tt"), tmp_path, "dc",
                                    shift=parametric.Vector(n_shift=0.01, droop=0.05))


def test_characterise_cell_passes_sensitivities_and_shift_on(monkeypatch, tmp_path):
    asked = []

    def fake_tables(cell, prefix, element, corner, run_dir, name, sensitivities, shift):
        asked.append((sensitivities, shift))
        return characterise.ElementTables(element.name, element.network, list(element.axes), {}, {})

    monkeypatch.setattr(characterise, "element_tables", fake_tables)
    vector = parametric.Vector(p_shift=-0.02)
    characterise.characterise_cell(nand3_arc_models(), kit.corner("hd", "tt"), tmp_path, sensitivities=False,
                                   shift=vector)
    assert asked and set(asked) == {(False, vector)}


# A missing knot, and a 3D element's charges

def test_sensitivity_tables_refuse_a_shift_with_runs_but_a_missing_knot():
    element = SimpleNamespace(name="dn0", network="dn", rank=2, axes=["Y", "pmid"], currents=["Y", "pmid"])
    measured, capacitance, runs = measured_runs(("n_shift",))
    kept = tuple(run for run in runs if run.value != 0.05)
    assert len(kept) == len(runs) - 1
    with pytest.raises(CharacteriseError, match="n_shift has runs but none at 0.05"):
        characterise.sensitivity_tables(element, measured, capacitance, kept, CHARGE_GRID, CHARGE_GRID,
                                        VDD_SENSITIVITY)


def test_sensitivity_tables_of_a_3d_element_keep_its_charges_linear(monkeypatch):
    # a 3D element has capacitances at the step pair alone
    element = SimpleNamespace(network="dn", rank=3, axes=["A", "Y", "n1"], currents=["Y", "n1"])
    grid = np.round(np.arange(-0.2, 0.21, 0.1), 9)
    mesh = np.meshgrid(grid, grid, grid, indexing="ij")

    def sweep(scale):
        return [scale * (1.0 + mesh[0] + 2 * mesh[1] - mesh[2]), scale * (3.0 - mesh[0] + mesh[2])]

    measured = {"grid": sweep(1.0), "sensitivity_grid": sweep(1.0)}
    capacitance = {"": np.full((3, 3) + (len(grid),) * 3, 1e-15)}
    runs = []
    for knot in parametric.KNOTS["I"]:
        if knot == 0.0:
            continue
        label = f"n_shift_{parametric.label(knot)}"
        measured[label] = sweep(1.0 - 4.0 * knot)
        pair = abs(abs(knot) - parametric.SHIFT_STEP) < 1e-12
        if pair:
            capacitance[label] = np.full((3, 3) + (len(grid),) * 3, (1.0 + knot) * 1e-15)
        runs.append(characterise.Deflection(label, "n_shift", knot, (), ac=pair))
    monkeypatch.setattr(characterise, "MARGIN", 0.2)

    sensitivities, segments = characterise.sensitivity_tables(element, measured, capacitance, tuple(runs), grid,
                                                              grid, 1.8)

    assert "n_shift" in segments[("I", "Y")] and len(segments[("I", "Y")]["n_shift"]) == 10
    assert ("Q", "Y") not in segments and ("Q", "n1") not in segments
    # the charge sensitivity is the central difference of the pair: C grows by 1 fF/V a volt of shift
    slope = np.diff(sensitivities[("Q", "Y")]["n_shift"].values, axis=1)
    assert np.allclose(slope, 0.1, rtol=1e-6, atol=1e-9)


def test_deflections_of_a_3d_element_sweep_capacitance_at_the_step_pair_alone():
    element = SimpleNamespace(name="up1", network="up", rank=3, axes=["A", "Y", "n1"], currents=["Y", "n1"],
                              held={}, devices=[SimpleNamespace(name="X8", model="sky130_fd_pr__pfet_01v8_hvt",
                                                                polarity="p", terminals=("Y", "A", "n1", "VPB"))],
                              nets=["Y", "A", "n1", "VPB"], whole=False)
    deflected = characterise.deflections("e0", element, 1.8)
    swept = sorted(run.value for run in deflected.runs if run.ac and run.parameter == "p_shift")
    assert swept == [-parametric.SHIFT_STEP, parametric.SHIFT_STEP]
    assert len([run for run in deflected.runs if run.parameter == "p_shift"]) == 10
