"""XSPICE table files and elements, played back in ngspice."""

import numpy as np
import pytest

from hisens import kit, measure, spice, xspice

RUNS = kit.ROOT / "build" / "run" / "test_xspice"
CASES = kit.ROOT / "tests" / "cases"


def run_folder(name):
    return RUNS / name


def bilinear(x, y, values, px, py):
    i = np.searchsorted(x, px) - 1
    j = np.searchsorted(y, py) - 1
    u = (px - x[i]) / (x[i + 1] - x[i])
    w = (py - y[j]) / (y[j + 1] - y[j])
    return ((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
            + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])


def trilinear(x, y, z, values, px, py, pz):
    k = np.searchsorted(z, pz) - 1
    s = (pz - z[k]) / (z[k + 1] - z[k])
    return ((1 - s) * bilinear(x, y, values[:, :, k], px, py)
            + s * bilinear(x, y, values[:, :, k + 1], px, py))


def play_points(folder, path, rank, points):
    """Table currents at DC points, one instance per point into a 1 ohm resistor."""
    lines = ["table playback"]
    lines.append(xspice.model_card("probe", path, rank).strip())
    for n, point in enumerate(points):
        inputs = []
        for axis, value in zip("xyz", point):
            lines.append(f"v{axis}{n} {axis}{n} 0 {value:.12e}")
            inputs.append(f"%v({axis}{n})")
        lines.append(xspice.current_element(f"p{n}", inputs, f"out{n}", "probe").strip())
        lines.append(f"r{n} out{n} 0 1")
    vectors = " ".join(f"v(out{n})" for n in range(len(points)))
    lines += [".control", "op", f"wrdata points.dat {vectors}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "points")
    _, columns = spice.read_wrdata(folder / "points.dat", len(points))
    # current drawn out of a node into ground pulls it negative
    return -columns[0]


# table2D

X2 = np.array([-0.4, 0.05, 0.6, 1.1, 2.2])
Y2 = np.array([-0.4, 0.3, 0.45, 1.6])
VALUES2 = np.random.default_rng(11).uniform(-3e-3, 3e-3, (X2.size, Y2.size))
POINTS2 = [(0.31, 0.37),
           (1.83, 1.21),
           (1.83, -0.11),
           (-0.29, 1.52),
           (0.6, 0.9)]


def test_table2d_is_bilinear_off_grid_and_in_last_interval():
    corners = [VALUES2[0, 0], VALUES2[0, -1], VALUES2[-1, 0], VALUES2[-1, -1]]
    assert len(set(corners)) == 4
    folder = run_folder("table2d")
    path = xspice.write_table2d(folder / "probe.tbl", X2, Y2, VALUES2)

    got = play_points(folder, path, 2, POINTS2)

    expected = [bilinear(X2, Y2, VALUES2, px, py) for px, py in POINTS2]
    assert got == pytest.approx(expected, rel=1e-7, abs=1e-12)


def test_table2d_reads_back():
    folder = run_folder("table2d_read")
    path = xspice.write_table2d(folder / "read.tbl", X2, Y2, VALUES2)
    axes, values = xspice.read_table(path, 2)
    assert np.array_equal(axes[0], X2) and np.array_equal(axes[1], Y2)
    assert values == pytest.approx(VALUES2, rel=1e-10)


# table3D

X3 = np.array([0.0, 0.2, 1.3])
Y3 = np.array([-0.4, 0.5, 0.8, 2.2])
Z3 = np.array([-0.4, 0.9, 1.0, 1.9])
VALUES3 = np.random.default_rng(12).uniform(-2e-3, 2e-3, (X3.size, Y3.size, Z3.size))
POINTS3 = [(0.11, 0.62, 0.93),
           (1.07, 1.95, 1.44),
           (0.71, -0.15, 1.72),
           (0.05, 1.11, 0.2)]


def test_table3d_is_trilinear_off_grid_and_in_last_interval():
    corners = {VALUES3[i, j, k] for i in (0, -1) for j in (0, -1) for k in (0, -1)}
    assert len(corners) == 8
    folder = run_folder("table3d")
    path = xspice.write_table3d(folder / "probe.tbl", X3, Y3, Z3, VALUES3)

    got = play_points(folder, path, 3, POINTS3)

    expected = [trilinear(X3, Y3, Z3, VALUES3, *point) for point in POINTS3]
    assert got == pytest.approx(expected, rel=1e-7, abs=1e-12)


def test_table3d_reads_back():
    folder = run_folder("table3d_read")
    path = xspice.write_table3d(folder / "read.tbl", X3, Y3, Z3, VALUES3)
    axes, values = xspice.read_table(path, 3)
    assert [list(axis) for axis in axes] == [list(X3), list(Y3), list(Z3)]
    assert values == pytest.approx(VALUES3, rel=1e-10)


# charge element

def linear_charge(folder, capacitance_ff):
    volts = np.linspace(-0.4, 2.2, 14)
    dummy = np.array([0.0, 1.0])
    charge = np.outer(capacitance_ff * volts, np.ones(dummy.size))
    path = xspice.write_table2d(folder / "charge.tbl", volts, dummy, charge)
    return (xspice.model_card("charge", path, 2)
            + "vdummy dummy 0 0\n"
            + xspice.charge_element("qn", ["%v(n)", "%v(dummy)"], "n", "charge", 1e-15))


def test_linear_charge_charges_with_time_constant_rc():
    folder = run_folder("charge_step")
    deck = ("linear charge table behind a resistor\n"
            + linear_charge(folder, 100.0)
            + "vin in 0 pwl(0 0 0.1n 0 0.101n 1)\n"
            + "r1 in n 10k\n"
            + ".tran 1p 6n\n"
            + ".control\nrun\nwrdata step.dat v(n)\n.endc\n.end\n")
    spice.run(deck, folder, "step")
    t, columns = spice.read_wrdata(folder / "step.dat", 1)
    v = columns[:, 0]

    crossing = measure.crossing(t, v, 1 - np.exp(-1), "rise", after=0.1e-9)
    tau = crossing - 0.1005e-9
    assert tau == pytest.approx(10e3 * 100e-15, rel=0.01)
    assert np.all(np.diff(v[t > 0.101e-9]) >= -1e-9)
    assert v[-1] == pytest.approx(1 - np.exp(-5.9), abs=0.01)


def test_linear_charge_discharges_from_initial_condition():
    folder = run_folder("charge_ic")
    node = xspice.charge_node("qn")
    deck = ("linear charge table released from 1 V\n"
            + linear_charge(folder, 100.0)
            + "r1 n 0 10k\n"
            + f".ic v(n)=1 v({node})=100\n"
            + ".tran 1p 4n uic\n"
            + ".control\nrun\nwrdata release.dat v(n)\n.endc\n.end\n")
    spice.run(deck, folder, "release")
    t, columns = spice.read_wrdata(folder / "release.dat", 1)

    crossing = measure.crossing(t, columns[:, 0], np.exp(-1), "fall")
    assert crossing == pytest.approx(1e-9, rel=0.01)


# current element

def test_current_element_draws_current_out_of_node():
    folder = run_folder("current_sign")
    axis = np.array([-1.0, 3.0])
    path = xspice.write_table2d(folder / "constant.tbl", axis, axis, np.full((2, 2), 1e-3))
    deck = ("constant table current\n"
            + xspice.model_card("sink", path, 2)
            + xspice.current_element("sink", ["%v(n)", "%v(top)"], "n", "sink")
            + "vtop top 0 1\nr1 top n 1k\n"
            + ".control\nop\nwrdata sign.dat v(n)\n.endc\n.end\n")
    spice.run(deck, folder, "sign")
    _, columns = spice.read_wrdata(folder / "sign.dat", 1)
    assert columns[0, 0] == pytest.approx(0.0, abs=1e-9)


def test_gain_scales_table():
    folder = run_folder("gain")
    path = xspice.write_table2d(folder / "gain.tbl", X2, Y2, VALUES2)
    card = xspice.model_card("probe", path, 2, gain=-2.5)
    deck = ("table gain\n" + card
            + "vx x 0 0.31\nvy y 0 0.37\n"
            + xspice.current_element("p", ["%v(x)", "%v(y)"], "out", "probe")
            + "r1 out 0 1\n.control\nop\nwrdata gain.dat v(out)\n.endc\n.end\n")
    spice.run(deck, folder, "gain")
    _, columns = spice.read_wrdata(folder / "gain.dat", 1)
    assert -columns[0, 0] == pytest.approx(-2.5 * bilinear(X2, Y2, VALUES2, 0.31, 0.37), rel=1e-7)


# bad tables

@pytest.mark.parametrize("case", ["xspice_nonincreasing.tbl", "xspice_cut_row.tbl",
                                  "xspice_cut_inside.tbl", "xspice_garbled.tbl"])
def test_bad_table_file_is_refused(case):
    with pytest.raises(ValueError):
        xspice.model_card("bad", CASES / case, 2)


def test_table_cut_inside_a_row_stops_ngspice():
    folder = run_folder("cut_inside")
    deck = ("table cut inside a row\n"
            f'.model bad table2d (order=2 offset=0 gain=1 file="{CASES / "xspice_cut_inside.tbl"}")\n'
            "vx x 0 0.5\n"
            + xspice.current_element("bad", ["%v(x)", "%v(x)"], "out", "bad")
            + "r1 out 0 1\n.op\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder, "cut_inside")


def test_missing_table_file_is_refused():
    with pytest.raises(ValueError):
        xspice.model_card("gone", run_folder("missing") / "none.tbl", 2)


def test_rank_mismatch_is_refused():
    folder = run_folder("rank")
    path = xspice.write_table2d(folder / "rank.tbl", X2, Y2, VALUES2)
    with pytest.raises(ValueError):
        xspice.model_card("probe", path, 3)


@pytest.mark.parametrize("x", [[0.0, 0.0, 1.0], [0.0, 1.0, 0.999], [0.0, np.nan, 1.0]])
def test_axis_not_strictly_increasing_is_refused(x):
    with pytest.raises(ValueError):
        xspice.write_table2d(run_folder("axis") / "axis.tbl", x, [0.0, 1.0], np.zeros((3, 2)))


def test_wrong_shape_or_value_is_refused():
    folder = run_folder("shape")
    with pytest.raises(ValueError):
        xspice.write_table2d(folder / "shape.tbl", [0.0, 1.0], [0.0, 1.0, 2.0], np.zeros((3, 2)))
    with pytest.raises(ValueError):
        xspice.write_table2d(folder / "shape.tbl", [0.0, 1.0], [0.0, 1.0], [[0.0, np.inf], [0.0, 0.0]])
    with pytest.raises(ValueError):
        xspice.write_table3d(folder / "shape.tbl", [0.0, 1.0], [0.0, 1.0], [0.0, 1.0], np.zeros((2, 2)))


def test_bad_names_are_refused():
    with pytest.raises(ValueError):
        xspice.current_element("p q", ["%v(a)", "%v(b)"], "n", "model")
    with pytest.raises(ValueError):
        xspice.current_element("p", ["%v(a)"], "n", "model")
    with pytest.raises(ValueError):
        xspice.charge_element("q", ["%v(a)", "%v(b)"], "n", "model", 0.0)
