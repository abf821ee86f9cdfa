"""DC characterisation: axes, charges, ngspice sweeps and AC grids, planes and distinct elements."""

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from hisens import characterise, elements, kit, logic, netlist, spice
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

    def fake_run(cell, prefix, element, corner, run_dir, deck_name, sweeps, charge_values, ac):
        asked.append({label: [len(values) for values in axes_values]
                      for label, axes_values in sweeps.items()})
        measured = {label: [sum(np.meshgrid(*axes_values, indexing="ij"))]
                    for label, axes_values in sweeps.items()}
        count = len(charge_values)
        capacitance = np.full((rank, rank) + (count,) * rank, 1e-15) if ac else None
        return measured, capacitance

    monkeypatch.setattr(characterise, "run_element", fake_run)
    # a coarse charge grid keeps the 3D charge integration short
    monkeypatch.setattr(characterise, "CHARGE_STEP", 0.5)
    element = SimpleNamespace(name="dn0", network="dn", rank=rank, axes=["A", "n", "Y"][-rank:],
                              currents=["Y"])
    tables = characterise.element_tables("cell", "e0", element, corner, tmp_path, "dc")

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

    def fake_tables(cell, prefix, element, corner, run_dir, name):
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
