"""Parameter vectors, their ranges and files, delvto lines, and the CSM formed at a vector."""

import json
import math
from dataclasses import asdict, replace
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from hisens import characterise, parametric, playback
from hisens.characterise import ElementTables, Table
from hisens.model import ArcCsm
from hisens.parametric import PARAMETERS, ParameterError, Vector
from hisens.playback import Case, PlaybackError, Point, Run

VDD = 1.8
VECTOR = Vector(n_shift=0.037, p_shift=-0.062, droop=0.085)
ENDS = [(name, end) for name in PARAMETERS for end in parametric.RANGES[name]]


# Range

@pytest.mark.parametrize("name, value", [
    ("n_shift", 0.1001), ("n_shift", -0.1001),
    ("p_shift", 0.1001), ("p_shift", -0.1001),
    ("droop", 0.151), ("droop", -0.001),
])
def test_check_refuses_a_value_just_past_its_range(name, value):
    with pytest.raises(ParameterError) as raised:
        parametric.check(Vector(**{name: value}))
    message = str(raised.value)
    assert name in message
    assert not any(other in message for other in PARAMETERS if other != name)


@pytest.mark.parametrize("name, value", ENDS)
def test_check_takes_each_end_of_a_range(name, value):
    vector = Vector(**{name: value})
    assert parametric.check(vector) is vector


def test_check_takes_a_vector_inside_the_range():
    assert parametric.check(VECTOR) is VECTOR
    assert parametric.check(parametric.NOMINAL) is parametric.NOMINAL


def test_check_names_every_parameter_outside():
    with pytest.raises(ParameterError) as raised:
        parametric.check(Vector(n_shift=0.2, p_shift=-0.3, droop=0.5))
    assert all(name in str(raised.value) for name in PARAMETERS)


def stored_meta(**ranges):
    """Model metadata as the build writes it, through JSON, with some ranges replaced."""
    record = parametric.parameter_record()
    for name, values in ranges.items():
        record[name]["range"] = values
    return json.loads(json.dumps({"parameters": record}))


def test_stored_ranges_read_back_the_build_record():
    assert parametric.stored_ranges(stored_meta()) == parametric.RANGES


def test_check_against_narrower_stored_ranges():
    ranges = parametric.stored_ranges(stored_meta(n_shift=[-0.05, 0.05], droop=[0.0, 0.1]))
    assert parametric.check(Vector(n_shift=0.05, droop=0.1), ranges)
    for vector, name in ((Vector(n_shift=0.0501), "n_shift"), (Vector(droop=0.1001), "droop")):
        with pytest.raises(ParameterError, match=name):
            parametric.check(vector, ranges)


@pytest.mark.parametrize("meta", [{}, {"parameters": {}}, {"parameters": None}])
def test_stored_ranges_of_a_model_without_sensitivities(meta):
    with pytest.raises(ParameterError, match="no sensitivities"):
        parametric.stored_ranges(meta)


@pytest.mark.parametrize("meta", [
    {"parameters": {"n_shift": {"range": [-0.1, 0.1]}, "p_shift": {"range": [-0.1, 0.1]}}},
    stored_meta(droop=[0.0]),
    stored_meta(p_shift="wide"),
    stored_meta(n_shift=[None, 0.1]),
    stored_meta(n_shift=["low", 0.1]),
    {"parameters": ["n_shift", "p_shift", "droop"]},
    {"parameters": {"n_shift": 0.1, "p_shift": 0.1, "droop": 0.15}},
])
def test_stored_ranges_of_a_broken_record(meta):
    with pytest.raises(ParameterError, match="broken"):
        parametric.stored_ranges(meta)


# Vector

@pytest.mark.parametrize("name", PARAMETERS)
@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "0.01", None])
def test_vector_refuses_a_value_that_is_not_a_finite_number(name, value):
    with pytest.raises(ParameterError, match=name):
        Vector(**{name: value})


def test_vector_label_and_nominal():
    assert VECTOR.label() == "n +37.0 mV, p -62.0 mV, droop 8.50%"
    assert Vector().is_nominal() and Vector(droop=-0.0).is_nominal()
    assert not Vector(p_shift=1e-6).is_nominal()


# Drawn vectors

def test_draw_is_fixed_by_its_seed():
    assert parametric.draw(20) == parametric.draw(20)
    assert parametric.draw(20, seed=7) == parametric.draw(20, seed=7)
    assert parametric.draw(20, seed=7) != parametric.draw(20)
    assert parametric.draw(5) == parametric.draw(20)[:5]


def test_draw_stays_in_range_and_reaches_near_each_end():
    vectors = parametric.draw(50)
    assert len(vectors) == 50
    for vector in vectors:
        parametric.check(vector)
    for name in PARAMETERS:
        low, high = parametric.RANGES[name]
        values = [getattr(vector, name) for vector in vectors]
        assert min(values) < low + 0.05 * (high - low)
        assert max(values) > high - 0.05 * (high - low)


def test_draw_over_stored_ranges():
    ranges = parametric.stored_ranges(stored_meta(n_shift=[-0.02, 0.01]))
    values = [vector.n_shift for vector in parametric.draw(50, ranges=ranges)]
    assert -0.02 <= min(values) and max(values) < 0.01


# Vector files

def vector_file(tmp_path, text):
    path = tmp_path / "vectors.csv"
    path.write_text(text)
    return path


def test_read_vectors(tmp_path):
    path = vector_file(tmp_path, "# drawn by hand\nn_shift_mv,p_shift_mv,droop_pct\n"
                                 "20,-35.5,3\n\n-100, 100 ,15\n0,0,0\n")
    found = parametric.read_vectors(path)
    assert len(found) == 3
    assert (found[0].n_shift, found[0].p_shift, found[0].droop) == pytest.approx((0.02, -0.0355, 0.03))
    assert (found[1].n_shift, found[1].p_shift, found[1].droop) == pytest.approx((-0.1, 0.1, 0.15))
    assert found[2].is_nominal()


def test_read_vectors_in_another_column_order(tmp_path):
    path = vector_file(tmp_path, "droop_pct, p_shift_mv, n_shift_mv\n7.5,-12,40\n")
    [vector] = parametric.read_vectors(path)
    assert (vector.n_shift, vector.p_shift, vector.droop) == pytest.approx((0.04, -0.012, 0.075))


def test_read_vectors_of_a_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="no vector file"):
        parametric.read_vectors(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, match", [
    ("", "no header"),
    ("# a comment alone\n\n", "no header"),
    ("n_shift_mv,p_shift_mv,droop_pct\n", "no vector"),
    ("n_shift_mv,p_shift_mv,droop_pct\n10,20,1\n10,20\n", "row 3 has 2 entries"),
    ("n_shift_mv,p_shift_mv,droop_pct\n10,,1\n", "row 2: p_shift_mv"),
    ("n_shift_mv,p_shift_mv,droop_pct\n10,20,1,4\n", "row 2 has 4 entries"),
    ("n_shift_mv,p_shift_mv,droop_pct\nabc,20,1\n", "n_shift_mv is 'abc'"),
    ("n_shift_mv,p_shift_mv,droop_pct\n10,nan,1\n", "p_shift_mv is 'nan'"),
    ("n_shift_mv,p_shift_mv,droop_pct\n10,20,inf\n", "droop_pct is 'inf'"),
    ("n_shift_mv,p_shift_mv,droop_pct\n10,20,-inf\n", "droop_pct is '-inf'"),
    ("n_shift_mv,p_shift_mv,droop\n10,20,1\n", "columns"),
    ("n_shift_mv,p_shift_mv\n10,20\n", "columns"),
    ("n_shift_mv,p_shift_mv,droop_pct,corner\n10,20,1,tt\n", "columns"),
    ("n_shift_mv,n_shift_mv,droop_pct\n10,20,1\n", "columns"),
    ("10,20,1\n", "columns"),
])
def test_read_vectors_refuses_a_bad_file(tmp_path, text, match):
    with pytest.raises(ParameterError, match=match):
        parametric.read_vectors(vector_file(tmp_path, text))


def test_write_vectors_reads_back(tmp_path):
    vectors = parametric.draw(12) + [Vector(-0.1, 0.1, 0.15), Vector(0.1, -0.1, 0.0), parametric.NOMINAL]
    path = tmp_path / "bench" / "vectors.csv"
    parametric.write_vectors(path, vectors)
    assert path.read_text().splitlines()[0] == ",".join(parametric.FILE_COLUMNS)

    found = parametric.read_vectors(path)
    assert len(found) == len(vectors)
    for read, written in zip(found, vectors):
        # within half the last written digit: 1e-6 mV and 1e-6 %
        for name, digit in (("n_shift", 1e-9), ("p_shift", 1e-9), ("droop", 1e-8)):
            assert getattr(read, name) == pytest.approx(getattr(written, name), rel=0, abs=0.51 * digit)
        parametric.check(read)


# Threshold shift lines

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def test_device_path_is_the_bsim4_instance_in_lower_case():
    assert parametric.device_path("xdut.X2", NFET) == "m.xdut.x2.msky130_fd_pr__nfet_01v8"
    assert parametric.device_path("X0_e1_0", PFET) == "m.x0_e1_0.msky130_fd_pr__pfet_01v8_hvt"


def test_own_lines_keep_each_delvto_in_the_constants_plot():
    paths = ["m.xdut.x0.mnfet", "m.xdut.x1.mpfet"]
    assert parametric.own_lines(paths) == [
        "setplot const", "let own0 = @m.xdut.x0.mnfet[delvto]", "let own1 = @m.xdut.x1.mpfet[delvto]"]
    assert parametric.own_lines([]) == []


@pytest.mark.parametrize("vector, n_line, p_line", [
    (Vector(n_shift=0.025), "own0 + 0.025", "own1 + 0"),
    (Vector(n_shift=-0.025), "own0 - 0.025", "own1 + 0"),
    (Vector(p_shift=0.025), "own0 + 0", "own1 - 0.025"),
    (Vector(p_shift=-0.025), "own0 + 0", "own1 + 0.025"),
    (Vector(n_shift=0.01, p_shift=0.03, droop=0.1), "own0 + 0.01", "own1 - 0.03"),
    (parametric.NOMINAL, "own0 + 0", "own1 + 0"),
])
def test_shift_lines_raise_nfet_and_lower_pfet_delvto(vector, n_line, p_line):
    paths = ["m.xdut.x0.mnfet", "m.xdut.x1.mpfet"]
    assert parametric.shift_lines(paths, ["n", "p"], vector) == [
        f"alter @m.xdut.x0.mnfet[delvto] = {n_line}", f"alter @m.xdut.x1.mpfet[delvto] = {p_line}"]


def test_shift_lines_follow_each_device_polarity():
    lines = parametric.shift_lines(["a", "b", "c"], ["p", "n", "p"], Vector(n_shift=0.02, p_shift=0.05))
    assert lines == ["alter @a[delvto] = own0 - 0.05", "alter @b[delvto] = own1 + 0.02",
                     "alter @c[delvto] = own2 - 0.05"]


# Resampled tables

def bilinear(axes, a=0.3, b=1.7, c=-0.9, d=2.3):
    x, y = np.meshgrid(*axes, indexing="ij")
    return a + b * x + c * y + d * x * y


def trilinear(axes):
    x, y, z = np.meshgrid(*axes, indexing="ij")
    return 0.3 + 1.7 * x - 0.9 * y + 0.6 * z + 2.3 * x * y - 0.4 * x * z + 1.1 * y * z - 0.7 * x * y * z


COARSE = [np.array([-0.8, -0.1, 0.6, 1.5, 2.6]), np.array([-0.8, 0.4, 0.9, 2.0, 2.6])]
# every target point off the coarse grid in both axes, the last one in the last interval
TARGET = [np.array([-0.75, -0.42, 0.05, 0.58, 1.23, 2.31, 2.55]),
          np.array([-0.61, 0.2, 0.47, 1.9, 2.13, 2.58])]


def test_resampled_is_exact_for_a_bilinear_table():
    table = Table(COARSE, bilinear(COARSE))
    found = parametric.resampled(table, TARGET)
    assert found.shape == (7, 6)
    assert np.allclose(found, bilinear(TARGET), rtol=0, atol=1e-12)


def test_resampled_takes_each_axis_in_its_own_order():
    # a table whose axes differ in length and range fails outright if they are swapped
    axes = [np.array([-0.8, 0.3, 2.6]), np.array([0.0, 0.5, 1.0, 1.5])]
    target = [np.array([-0.5, 1.7, 2.2]), np.array([0.2, 0.7, 0.9, 1.4, 1.45])]
    found = parametric.resampled(Table(axes, bilinear(axes, 1.0, 4.0, -3.0, 0.5)), target)
    assert np.allclose(found, bilinear(target, 1.0, 4.0, -3.0, 0.5), rtol=0, atol=1e-12)


@pytest.mark.parametrize("rank", [1, 3])
def test_resampled_in_other_ranks(rank):
    axes = [COARSE[0], COARSE[1], np.array([-0.8, 1.0, 2.6])][:rank]
    target = [TARGET[0], TARGET[1], np.array([-0.3, 0.99, 2.59])][:rank]
    if rank == 1:
        values, expected = 0.3 + 1.7 * axes[0], 0.3 + 1.7 * target[0]
    else:
        values, expected = trilinear(axes), trilinear(target)
    assert np.allclose(parametric.resampled(Table(axes, values), target), expected, rtol=0, atol=1e-12)


def test_resampled_holds_the_edge_value_past_the_table():
    table = Table(COARSE, bilinear(COARSE))
    target = [np.array([-1.0, 0.0, 2.8]), np.array([-0.9, 1.0, 3.0])]
    held = [np.clip(target[0], -0.8, 2.6), np.clip(target[1], -0.8, 2.6)]
    assert np.allclose(parametric.resampled(table, target), bilinear(held), rtol=0, atol=1e-12)


def test_resampled_refuses_another_rank():
    with pytest.raises(ParameterError, match="rank 2 on a table of rank 3"):
        parametric.resampled(Table(COARSE, bilinear(COARSE)), TARGET + [np.array([0.0, 1.0])])


# Formed tables

def sensitivity_set(axes):
    """A sensitivity of each parameter, every one a bilinear table with its own corners."""
    return {"n_shift": Table(axes, bilinear(axes, 2.0, 0.5, -1.2, 0.8)),
            "p_shift": Table(axes, bilinear(axes, -1.5, 0.9, 0.4, -0.6)),
            "droop": Table(axes, bilinear(axes, 0.7, -2.1, 1.3, 0.2))}


def test_formed_at_zero_deflection_is_the_nominal_table():
    nominal = Table(TARGET, bilinear(TARGET, 5.0, 1.0, 2.0, 3.0))
    for sensitivities in (sensitivity_set(COARSE), {}):
        found = parametric.formed(nominal, sensitivities, parametric.NOMINAL)
        assert np.array_equal(found.values, nominal.values)
        assert all(np.array_equal(a, b) for a, b in zip(found.axes, nominal.axes))


def test_formed_adds_each_resampled_sensitivity_times_its_deflection():
    nominal = Table(TARGET, bilinear(TARGET, 5.0, 1.0, 2.0, 3.0))
    sensitivities = sensitivity_set(COARSE)
    found = parametric.formed(nominal, sensitivities, VECTOR)
    expected = nominal.values + sum(getattr(VECTOR, name) * bilinear(TARGET, *coefficients)
                                    for name, coefficients in (("n_shift", (2.0, 0.5, -1.2, 0.8)),
                                                               ("p_shift", (-1.5, 0.9, 0.4, -0.6)),
                                                               ("droop", (0.7, -2.1, 1.3, 0.2))))
    assert np.allclose(found.values, expected, rtol=0, atol=1e-12)
    assert np.array_equal(nominal.values, bilinear(TARGET, 5.0, 1.0, 2.0, 3.0))


@pytest.mark.parametrize("name", PARAMETERS)
def test_formed_needs_the_sensitivity_of_a_deflected_parameter(name):
    nominal = Table(TARGET, bilinear(TARGET))
    others = {other: table for other, table in sensitivity_set(COARSE).items() if other != name}
    assert parametric.formed(nominal, others, Vector(**{name: 0.0}))
    with pytest.raises(ParameterError, match=f"no {name} sensitivity"):
        parametric.formed(nominal, others, Vector(**{name: 0.01}))


# Knots and segments

CURRENT_KNOTS = parametric.KNOTS["I"]
CHARGE_KNOTS = parametric.KNOTS["Q"]


def test_knots_hold_the_central_pair_and_segments_join_neighbours():
    assert CURRENT_KNOTS == (-0.1, -0.075, -0.05, -0.025, -0.01, 0.0, 0.01, 0.025, 0.05, 0.075, 0.1)
    assert CHARGE_KNOTS == (-0.1, -0.05, -0.01, 0.0, 0.01, 0.05, 0.1)
    assert set(CHARGE_KNOTS) <= set(CURRENT_KNOTS)
    for knots in (CURRENT_KNOTS, CHARGE_KNOTS):
        segments = parametric.segments_of(knots)
        assert len(segments) == len(knots) - 1
        assert segments[0] == (-0.1, knots[1]) and segments[-1] == (knots[-2], 0.1)
        assert (-0.01, 0.0) in segments and (0.0, 0.01) in segments
        assert all(a[1] == b[0] for a, b in zip(segments[:-1], segments[1:]))
        for name in parametric.SHIFTS:
            assert parametric.STEPS[name] in knots and -parametric.STEPS[name] in knots
            assert (knots[0], knots[-1]) == parametric.RANGES[name]


def test_parameter_record_keeps_the_knots_of_the_shifts():
    record = json.loads(json.dumps(parametric.parameter_record()))
    for name in parametric.SHIFTS:
        assert record[name]["current_knots"] == [-0.1, -0.075, -0.05, -0.025, -0.01, 0.0,
                                                 0.01, 0.025, 0.05, 0.075, 0.1]
        assert record[name]["charge_knots"] == [-0.1, -0.05, -0.01, 0.0, 0.01, 0.05, 0.1]
        assert record[name]["step"] == 0.01 and record[name]["difference"] == "central"
    assert "current_knots" not in record["droop"] and "charge_knots" not in record["droop"]


@pytest.mark.parametrize("value, tag", [
    (0.01, "p10"), (-0.01, "m10"), (0.025, "p25"), (-0.025, "m25"), (0.05, "p50"), (-0.05, "m50"),
    (0.075, "p75"), (-0.075, "m75"), (0.1, "p100"), (-0.1, "m100"),
])
def test_label_names_a_shift_by_its_millivolts(value, tag):
    assert parametric.label(value) == tag


@pytest.mark.parametrize("deflection, expected", [
    (0.0, [0, 0, 0, 0, 0, 0, 0, 0, 0, 0]),
    (0.004, [0, 0, 0, 0, 0, 0.004, 0, 0, 0, 0]),
    (-0.004, [0, 0, 0, 0, -0.004, 0, 0, 0, 0, 0]),
    (-0.09, [-0.015, -0.025, -0.025, -0.015, -0.01, 0, 0, 0, 0, 0]),
    (0.025, [0, 0, 0, 0, 0, 0.01, 0.015, 0, 0, 0]),
    (-0.05, [0, 0, -0.025, -0.015, -0.01, 0, 0, 0, 0, 0]),
    (0.01, [0, 0, 0, 0, 0, 0.01, 0, 0, 0, 0]),
    (0.06, [0, 0, 0, 0, 0, 0.01, 0.015, 0.025, 0.01, 0]),
    (-0.017, [0, 0, 0, -0.007, -0.01, 0, 0, 0, 0, 0]),
    (0.1, [0, 0, 0, 0, 0, 0.01, 0.015, 0.025, 0.025, 0.025]),
    (-0.1, [-0.025, -0.025, -0.025, -0.015, -0.01, 0, 0, 0, 0, 0]),
])
def test_overlaps_of_the_current_knots_by_hand(deflection, expected):
    found = parametric.overlaps(deflection, CURRENT_KNOTS)
    assert len(found) == len(CURRENT_KNOTS) - 1
    assert found == pytest.approx(expected, rel=0, abs=1e-15)


@pytest.mark.parametrize("deflection, expected", [
    (0.0, [0, 0, 0, 0, 0, 0]),
    (0.006, [0, 0, 0, 0.006, 0, 0]),
    (-0.08, [-0.03, -0.04, -0.01, 0, 0, 0]),
    (0.05, [0, 0, 0, 0.01, 0.04, 0]),
    (0.03, [0, 0, 0, 0.01, 0.02, 0]),
    (0.1, [0, 0, 0, 0.01, 0.04, 0.05]),
    (-0.1, [-0.05, -0.04, -0.01, 0, 0, 0]),
])
def test_overlaps_of_the_charge_knots_by_hand(deflection, expected):
    assert parametric.overlaps(deflection, CHARGE_KNOTS) == pytest.approx(expected, rel=0, abs=1e-15)


@pytest.mark.parametrize("knots", [CURRENT_KNOTS, CHARGE_KNOTS])
@pytest.mark.parametrize("deflection", [*np.linspace(-0.1, 0.1, 41),
                                        *np.random.default_rng(3).uniform(-0.1, 0.1, 40)])
def test_overlaps_add_up_to_the_deflection(knots, deflection):
    found = parametric.overlaps(deflection, knots)
    assert sum(found) == pytest.approx(deflection, rel=0, abs=1e-15)
    assert all(length * deflection >= 0 for length in found)


# Formed tables with shift segments

def knot_coefficients(name, knot):
    """Bilinear coefficients of a table at one knot, each bending in its own way with the shift.

    Both shifts take the same table at zero, which is the nominal one.
    """
    if name == "n_shift":
        return (5.0 * math.exp(knot / 0.04), 1.0 + 30 * knot ** 2, 2.0 - math.sin(20 * knot), 3.0 + 40 * knot)
    return (5.0 * math.exp(-knot / 0.06), 1.0 - 25 * knot, 2.0 + 15 * knot ** 2, 3.0 * math.cos(12 * knot))


def knot_table(name, knot, axes):
    return Table(axes, bilinear(axes, *knot_coefficients(name, knot)))


def slope_tables(name, knots, axes=COARSE):
    """Slope tables of every segment from the knot tables of one shift."""
    return [Table(axes, (bilinear(axes, *knot_coefficients(name, upper))
                         - bilinear(axes, *knot_coefficients(name, lower))) / (upper - lower))
            for lower, upper in parametric.segments_of(knots)]


KNOT_SETS = {"current": CURRENT_KNOTS, "charge": CHARGE_KNOTS}
SEGMENTED = {kind: {name: slope_tables(name, knots) for name in parametric.SHIFTS}
             for kind, knots in KNOT_SETS.items()}


def formed_at_shift(kind, name, value):
    nominal = knot_table(name, 0.0, TARGET)
    return parametric.formed(nominal, {}, Vector(**{name: value}), SEGMENTED[kind], KNOT_SETS[kind]).values


def knot_cases():
    return [(kind, knot) for kind, knots in KNOT_SETS.items() for knot in knots]


def segment_cases():
    return [(kind, lower, upper) for kind, knots in KNOT_SETS.items()
            for lower, upper in parametric.segments_of(knots)]


@pytest.mark.parametrize("name", parametric.SHIFTS)
@pytest.mark.parametrize("kind, knot", knot_cases())
def test_formed_with_segments_is_exact_at_every_knot(name, kind, knot):
    # slope tables bilinear on the coarse grid resample exactly onto the target grid
    expected = bilinear(TARGET, *knot_coefficients(name, knot))
    assert np.allclose(formed_at_shift(kind, name, knot), expected, rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("name", parametric.SHIFTS)
@pytest.mark.parametrize("kind, knot", [(kind, knot) for kind, knot in knot_cases() if abs(knot) < 0.1])
def test_formed_with_segments_is_continuous_across_a_knot(name, kind, knot):
    at_knot = formed_at_shift(kind, name, knot)
    largest = max(float(np.max(np.abs(parametric.resampled(slope, TARGET))))
                  for slope in SEGMENTED[kind][name])
    for offset in (-1e-9, 1e-9):
        near = formed_at_shift(kind, name, knot + offset)
        assert np.max(np.abs(near - at_knot)) <= 1e-9 * largest * (1 + 1e-6)


@pytest.mark.parametrize("name", parametric.SHIFTS)
@pytest.mark.parametrize("kind, lower, upper", segment_cases())
def test_formed_with_segments_is_linear_between_knots(name, kind, lower, upper):
    low, high = formed_at_shift(kind, name, lower), formed_at_shift(kind, name, upper)
    for share in (0.2, 0.5, 0.9):
        found = formed_at_shift(kind, name, lower + share * (upper - lower))
        assert np.allclose(found, (1 - share) * low + share * high, rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("name", parametric.SHIFTS)
def test_formed_with_segments_bends_at_a_knot(name):
    # the tables at 10, 25 and 50 mV do not lie on one line, so neither does the formed table
    halfway = formed_at_shift("current", name, 0.025)
    ends = 0.625 * formed_at_shift("current", name, 0.01) + 0.375 * formed_at_shift("current", name, 0.05)
    assert np.max(np.abs(halfway - ends)) > 1e-3


def test_formed_with_segments_adds_both_shifts_and_a_linear_droop():
    nominal = knot_table("n_shift", 0.0, TARGET)
    droop = Table(COARSE, bilinear(COARSE, 0.7, -2.1, 1.3, 0.2))
    vector = Vector(n_shift=0.05, p_shift=-0.075, droop=0.1)
    found = parametric.formed(nominal, {"droop": droop}, vector, SEGMENTED["current"], CURRENT_KNOTS)
    expected = (bilinear(TARGET, *knot_coefficients("n_shift", 0.05))
                + bilinear(TARGET, *knot_coefficients("p_shift", -0.075)) - nominal.values
                + 0.1 * bilinear(TARGET, 0.7, -2.1, 1.3, 0.2))
    assert np.allclose(found.values, expected, rtol=1e-12, atol=1e-12)
    assert all(np.array_equal(a, b) for a, b in zip(found.axes, TARGET))


def test_formed_with_segments_leaves_the_linear_shift_sensitivity_aside():
    nominal = knot_table("n_shift", 0.0, TARGET)
    wrong = {name: Table(COARSE, np.full((5, 5), 1e6)) for name in parametric.SHIFTS}
    found = parametric.formed(nominal, wrong, Vector(n_shift=0.025), SEGMENTED["current"], CURRENT_KNOTS)
    assert np.allclose(found.values, bilinear(TARGET, *knot_coefficients("n_shift", 0.025)),
                       rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("kind, count", [("current", 9), ("current", 11), ("current", 6), ("charge", 10),
                                         ("charge", 0)])
def test_formed_refuses_a_wrong_count_of_segments(kind, count):
    nominal = knot_table("n_shift", 0.0, TARGET)
    slopes = (SEGMENTED["current"]["n_shift"] * 2)[:count]
    with pytest.raises(ParameterError, match=f"{count} segment slopes on {len(KNOT_SETS[kind])} knots"):
        parametric.formed(nominal, {}, Vector(n_shift=0.02), {"n_shift": slopes}, KNOT_SETS[kind])


# Formed tables with a droop between its knots and at the own shift

DROOP_KNOTS = parametric.DROOP_KNOTS


def droop_coefficients(droop):
    """Bilinear coefficients of a table at one droop, bending differently between every pair of knots."""
    return (5.0 - 9 * droop + 60 * droop ** 2, 1.0 + 4 * droop ** 2, 2.0 - math.sin(25 * droop),
            3.0 + 2 * droop - 50 * droop ** 3)


def cross_coefficients(knot):
    """Bilinear coefficients of the full droop's sensitivity at an own shift, unlike at every knot."""
    return (0.7 + 80 * knot ** 2, -2.1 * math.exp(knot / 0.05), 1.3 - 6 * knot, 0.2 + math.sin(30 * knot))


DROOP_SLOPES = [Table(COARSE, (bilinear(COARSE, *droop_coefficients(upper))
                               - bilinear(COARSE, *droop_coefficients(lower))) / (upper - lower))
                for lower, upper in parametric.segments_of(DROOP_KNOTS)]
CROSS = [Table(COARSE, bilinear(COARSE, *cross_coefficients(knot))) for knot in CURRENT_KNOTS]
WITH_DROOP = dict(SEGMENTED["current"], droop=DROOP_SLOPES, droop_at_shift=CROSS)
OTHER_SHIFT = {"n_shift": "p_shift", "p_shift": "n_shift"}


def droop_change(droop, axes=TARGET):
    return bilinear(axes, *droop_coefficients(droop)) - bilinear(axes, *droop_coefficients(0.0))


def cross_at(shift, axes=TARGET):
    """The cross table at an own shift, linear between its neighbouring knots."""
    upper = next(k for k in range(1, len(CURRENT_KNOTS)) if shift <= CURRENT_KNOTS[k])
    lower = upper - 1
    share = (shift - CURRENT_KNOTS[lower]) / (CURRENT_KNOTS[upper] - CURRENT_KNOTS[lower])
    return ((1 - share) * bilinear(axes, *cross_coefficients(CURRENT_KNOTS[lower]))
            + share * bilinear(axes, *cross_coefficients(CURRENT_KNOTS[upper])))


def formed_with_droop(vector, own, segments=WITH_DROOP):
    nominal = knot_table("n_shift", 0.0, TARGET)
    return parametric.formed(nominal, {}, vector, segments, CURRENT_KNOTS, own).values


def droop_part(vector, own):
    """What the droop adds to the formed table on top of the vector's shifts."""
    return formed_with_droop(vector, own) - formed_with_droop(replace(vector, droop=0.0), own)


def test_droop_knots_span_the_droop_range():
    assert DROOP_KNOTS == (0.0, 0.05, 0.1, 0.15)
    assert (DROOP_KNOTS[0], DROOP_KNOTS[-1]) == parametric.RANGES["droop"]
    assert DROOP_KNOTS[-1] == parametric.STEPS["droop"]
    assert json.loads(json.dumps(parametric.parameter_record()))["droop"]["knots"] == [0.0, 0.05, 0.1, 0.15]


@pytest.mark.parametrize("own", parametric.SHIFTS)
@pytest.mark.parametrize("droop", DROOP_KNOTS)
def test_formed_with_droop_segments_is_exact_at_every_droop_knot(own, droop):
    # at no shift the droop at the own shift adds nothing
    found = formed_with_droop(Vector(droop=droop), own)
    expected = knot_table("n_shift", 0.0, TARGET).values + droop_change(droop)
    assert np.allclose(found, expected, rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("lower, upper", parametric.segments_of(DROOP_KNOTS))
def test_formed_with_droop_segments_is_linear_between_droop_knots(lower, upper):
    low, high = formed_with_droop(Vector(droop=lower), "n_shift"), formed_with_droop(Vector(droop=upper), "n_shift")
    for share in (0.2, 0.5, 0.9):
        found = formed_with_droop(Vector(droop=lower + share * (upper - lower)), "n_shift")
        assert np.allclose(found, (1 - share) * low + share * high, rtol=1e-12, atol=1e-12)


def test_formed_with_droop_segments_bends_at_a_droop_knot():
    halfway = formed_with_droop(Vector(droop=0.075), "n_shift")
    ends = 0.5 * (formed_with_droop(Vector(droop=0.05), "n_shift") + formed_with_droop(Vector(droop=0.1), "n_shift"))
    line = 0.5 * (formed_with_droop(Vector(droop=0.0), "n_shift") + formed_with_droop(Vector(droop=0.15), "n_shift"))
    assert np.allclose(halfway, ends, rtol=1e-12, atol=1e-12)
    assert np.max(np.abs(halfway - line)) > 1e-3


def test_cross_tables_differ_at_every_knot():
    corners = {tuple(np.round(table.values[[0, 0, -1, -1], [0, -1, 0, -1]], 9)) for table in CROSS}
    assert len(corners) == len(CURRENT_KNOTS)


@pytest.mark.parametrize("own", parametric.SHIFTS)
@pytest.mark.parametrize("knot", CURRENT_KNOTS)
def test_formed_with_the_droop_at_the_own_shift_is_exact_at_every_knot(own, knot):
    found = formed_with_droop(Vector(**{own: knot, "droop": 0.15}), own)
    expected = (bilinear(TARGET, *knot_coefficients(own, knot)) + droop_change(0.15)
                + 0.15 * (bilinear(TARGET, *cross_coefficients(knot)) - bilinear(TARGET, *cross_coefficients(0.0))))
    assert np.allclose(found, expected, rtol=1e-12, atol=1e-12)


@pytest.mark.parametrize("own", parametric.SHIFTS)
@pytest.mark.parametrize("lower, upper", parametric.segments_of(CURRENT_KNOTS))
def test_formed_with_the_droop_at_the_own_shift_is_linear_between_knots(own, lower, upper):
    low = bilinear(TARGET, *cross_coefficients(lower))
    high = bilinear(TARGET, *cross_coefficients(upper))
    for share in (0.2, 0.5, 0.9):
        shift = lower + share * (upper - lower)
        found = droop_part(Vector(**{own: shift, "droop": 0.1}), own) - droop_change(0.1)
        expected = 0.1 * ((1 - share) * low + share * high - bilinear(TARGET, *cross_coefficients(0.0)))
        assert np.allclose(found, expected, rtol=1e-9, atol=1e-9), shift


@pytest.mark.parametrize("own", parametric.SHIFTS)
def test_formed_with_the_droop_at_the_own_shift_follows_that_shift_alone(own):
    other = OTHER_SHIFT[own]
    vector = Vector(**{own: 0.04, other: -0.075, "droop": 0.1})
    found = droop_part(vector, own)
    assert np.allclose(found, droop_change(0.1) + 0.1 * (cross_at(0.04) - cross_at(0.0)), rtol=1e-9, atol=1e-9)
    wrong = droop_change(0.1) + 0.1 * (cross_at(-0.075) - cross_at(0.0))
    assert not np.allclose(found, wrong, rtol=0, atol=1e-3)

    # the other shift moves the table, never its droop
    for value in (-0.1, 0.0, 0.033, 0.1):
        assert np.allclose(droop_part(replace(vector, **{other: value}), own), found, rtol=1e-9, atol=1e-9), value
    for value in (-0.1, 0.0, 0.025, 0.1):
        at_knots = Vector(**{own: 0.05, other: value, "droop": 0.1})
        full = (bilinear(TARGET, *knot_coefficients(own, 0.05)) + bilinear(TARGET, *knot_coefficients(other, value))
                - knot_table("n_shift", 0.0, TARGET).values + droop_change(0.1)
                + 0.1 * (cross_at(0.05) - cross_at(0.0)))
        assert np.allclose(formed_with_droop(at_knots, own), full, rtol=1e-9, atol=1e-9), value


def test_formed_with_droop_segments_leaves_the_linear_droop_aside():
    nominal = knot_table("n_shift", 0.0, TARGET)
    wrong = {"droop": Table(COARSE, np.full((5, 5), 1e6))}
    found = parametric.formed(nominal, wrong, Vector(p_shift=-0.05, droop=0.1), WITH_DROOP, CURRENT_KNOTS,
                              "p_shift")
    expected = (bilinear(TARGET, *knot_coefficients("p_shift", -0.05)) + droop_change(0.1)
                + 0.1 * (cross_at(-0.05) - cross_at(0.0)))
    assert np.allclose(found.values, expected, rtol=1e-9, atol=1e-9)


def test_formed_adds_the_droop_at_the_own_shift_to_a_linear_droop():
    nominal = knot_table("n_shift", 0.0, TARGET)
    linear = {"droop": Table(COARSE, bilinear(COARSE, 0.7, -2.1, 1.3, 0.2))}
    segments = dict(SEGMENTED["current"], droop_at_shift=CROSS)
    found = parametric.formed(nominal, linear, Vector(n_shift=0.025, droop=0.06), segments, CURRENT_KNOTS,
                              "n_shift")
    expected = (bilinear(TARGET, *knot_coefficients("n_shift", 0.025)) + 0.06 * bilinear(TARGET, 0.7, -2.1, 1.3, 0.2)
                + 0.06 * (cross_at(0.025) - cross_at(0.0)))
    assert np.allclose(found.values, expected, rtol=1e-9, atol=1e-9)


@pytest.mark.parametrize("knots", [(), (0.0,)])
def test_formed_refuses_shift_segments_without_two_knots(knots):
    nominal = knot_table("n_shift", 0.0, TARGET)
    with pytest.raises(ParameterError, match="segments need their knots"):
        parametric.formed(nominal, {}, Vector(n_shift=0.02), SEGMENTED["current"], knots)


def test_formed_refuses_a_wrong_count_of_droop_segments():
    nominal = knot_table("n_shift", 0.0, TARGET)
    segments = dict(WITH_DROOP, droop=DROOP_SLOPES[:2])
    with pytest.raises(ParameterError, match="2 segment slopes on 4 knots"):
        parametric.formed(nominal, {}, Vector(droop=0.05), segments, CURRENT_KNOTS, "n_shift")


@pytest.mark.parametrize("tables, own, match", [
    (CROSS[:-1], "n_shift", "10 tables on 11 knots"),
    (CROSS + CROSS[:1], "p_shift", "12 tables on 11 knots"),
    (CROSS, None, "needs the element's own shift, not None"),
    (CROSS, "droop", "needs the element's own shift, not 'droop'"),
])
def test_formed_refuses_droop_at_shift_tables_off_the_knots_or_without_an_own_shift(tables, own, match):
    nominal = knot_table("n_shift", 0.0, TARGET)
    segments = dict(WITH_DROOP, droop_at_shift=tables)
    with pytest.raises(ParameterError, match=match):
        parametric.formed(nominal, {}, Vector(n_shift=0.02, droop=0.05), segments, CURRENT_KNOTS, own)


# Formed tables against nominal plus deflected sensitivities

def refined_axis(step, planes):
    """An axis of the build at `step` with mid-planes added after the given intervals."""
    grid = characterise.axis(VDD, step)
    mids = np.round(0.5 * (grid[:-1] + grid[1:]), 9)
    return np.sort(np.concatenate([grid, mids[list(planes)]]))


NOMINAL_AXES = [refined_axis(characterise.CURRENT_STEP, (30, 41, 84)),
                refined_axis(characterise.CURRENT_STEP, (22,))]
SENSITIVITY_AXES = [characterise.axis(VDD, characterise.CHARGE_STEP)] * 2


def smooth_sensitivities(axes):
    """Sensitivities that are not bilinear and not symmetric in their two axes."""
    x, y = np.meshgrid(*axes, indexing="ij")
    return {"n_shift": 2.0 + 0.3 * np.sin(2 * x) + 0.2 * np.cos(3 * y) + 0.15 * x * y,
            "p_shift": -1.5 + 0.25 * np.cos(2.5 * x + 0.4) - 0.2 * np.sin(1.7 * y) + 0.1 * x ** 2,
            "droop": 0.8 + 0.4 * x - 0.3 * y + 0.2 * np.sin(3 * x * y)}


def spread_around(values, axes, nominal_axes, point):
    """max - min of a sensitivity over its cells that hold the corners of the nominal cell at `point`."""
    block = []
    for along, value in enumerate(point):
        fine, coarse = nominal_axes[along], axes[along]
        i = int(np.clip(np.searchsorted(fine, value, side="right") - 1, 0, len(fine) - 2))
        low = int(np.clip(np.searchsorted(coarse, fine[i], side="right") - 1, 0, len(coarse) - 2))
        high = int(np.clip(np.searchsorted(coarse, fine[i + 1], side="left"), 1, len(coarse) - 1))
        block.append(slice(low, high + 1))
    return float(np.ptp(values[tuple(block)]))


def formed_errors(wrong=None):
    """Error of the formed table against nominal plus each deflected sensitivity, and its bound.

    The formed table is bilinear on the nominal grid, and at each of its nodes
    a sensitivity is read bilinearly from its own grid. So between nodes the
    formed table takes a mean of sensitivity values from the sensitivity
    cells that hold the nominal cell's corners, as the exact reading at the
    point does. Per parameter the two differ by at most the spread of those
    values, so the error is at most the sum of |deflection| times that spread.
    `wrong(name, table)` swaps in a faulty sensitivity to show that the bound
    catches it.
    """
    x, y = np.meshgrid(*NOMINAL_AXES, indexing="ij")
    nominal = Table(NOMINAL_AXES, 1e-3 * np.tanh(3 * (x - 0.9)) * (1 + 0.4 * y))
    values = smooth_sensitivities(SENSITIVITY_AXES)
    sensitivities = {name: Table(SENSITIVITY_AXES, values[name]) for name in PARAMETERS}
    if wrong is not None:
        sensitivities = {name: wrong(name, table) for name, table in sensitivities.items()}
    formed = parametric.formed(nominal, sensitivities, VECTOR)

    # off every grid, with the last interval of both axes
    rng = np.random.default_rng(22)
    points = np.vstack([rng.uniform(-0.8, 2.6, (400, 2)), [[2.59, 2.58], [2.57, -0.79], [-0.79, 2.59]]])
    played = RegularGridInterpolator(NOMINAL_AXES, formed.values)(points)
    exact = RegularGridInterpolator(NOMINAL_AXES, nominal.values)(points)
    bound = np.full(len(points), 1e-12)
    for name in PARAMETERS:
        deflection = getattr(VECTOR, name)
        exact = exact + deflection * RegularGridInterpolator(SENSITIVITY_AXES, values[name])(points)
        spreads = [spread_around(values[name], SENSITIVITY_AXES, NOMINAL_AXES, point) for point in points]
        bound += abs(deflection) * np.array(spreads)
    return np.abs(played - exact), bound


def test_formed_table_stays_within_its_bound_of_nominal_plus_sensitivities():
    error, bound = formed_errors()
    assert np.all(error <= bound)


@pytest.mark.parametrize("fault", ["axes swapped", 2.0, 0.5, 1.2, -1.0])
def test_formed_table_bound_catches_a_faulty_sensitivity(fault):
    def wrong(name, table):
        if fault == "axes swapped":
            return Table(table.axes, table.values.T)
        return Table(table.axes, fault * table.values)

    error, bound = formed_errors(wrong)
    assert np.max(error / bound) > 2


# A small arc-state

AXES = [np.array([-0.8, 0.2, 0.9, 1.6, 2.6]), np.array([-0.8, 0.0, 1.1, 1.8, 2.6])]


def tables_of(name, network, offset):
    """Current and charge tables of one element, and a sensitivity of each to every parameter."""
    currents = {"Y": Table(AXES, bilinear(AXES, offset, 1.0, -0.5, 0.25))}
    charges = {"A": Table(AXES, bilinear(AXES, offset + 1, 0.2, 0.3, 0.0)),
               "Y": Table(AXES, bilinear(AXES, offset + 2, -0.1, 0.6, 0.05))}
    sensitivities = {}
    for kind, net in (("I", "Y"), ("Q", "A"), ("Q", "Y")):
        sensitivities[(kind, net)] = {
            parameter: Table(AXES, bilinear(AXES, offset + 10 * k + len(net), 0.1 * k, -0.2, 0.3))
            for k, parameter in enumerate(PARAMETERS, start=1)}
    return ElementTables(name, network, ["A", "Y"], currents, charges, {"peak_a": 1e-3}, sensitivities)


def arc_state(meta=None, side=None, pin="A"):
    side = side or {}
    elements = [{"name": name, "network": network, "axes": ["A", "Y"], "currents": ["Y"]}
                for name, network in (("dn0", "dn"), ("up0", "up"))]
    tables = {"dn0": tables_of("dn0", "dn", 0.0), "up0": tables_of("up0", "up", 5.0)}
    states = {"rise": {"A": 0.0, "Y": VDD, "n0": 1.42}, "fall": {"A": VDD, "Y": 0.0, "n0": 0.0}}
    meta = {"parameters": parametric.parameter_record(), "inputs": [pin, *side]} if meta is None else meta
    return ArcCsm("sky130_fd_sc_hd__nand2_1", "hd", {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0},
                  pin, "Y", side, "negative_unate", ["Y"], elements, tables, states, meta)


def test_at_forms_every_table_at_the_drooped_supply():
    nominal = arc_state()
    found = parametric.at(nominal, VECTOR)

    assert found.vdd == pytest.approx(VDD * (1 - VECTOR.droop))
    assert {key: value for key, value in found.corner.items() if key != "vdd"} == {
        "name": "tt", "process": "tt", "temp": 25.0}
    for edge, levels in nominal.states.items():
        scaled = {net: value * (1 - VECTOR.droop) for net, value in levels.items()}
        assert found.states[edge] == pytest.approx(scaled)
    assert found.meta["vector"] == asdict(VECTOR)
    assert found.meta["parameters"] == nominal.meta["parameters"]

    for name, tables in nominal.tables.items():
        formed = found.tables[name]
        assert (formed.name, formed.network, formed.axes, formed.check) == (
            tables.name, tables.network, tables.axes, tables.check)
        assert formed.sensitivities == {}
        groups = (("I", tables.currents, formed.currents), ("Q", tables.charges, formed.charges))
        for kind, before, after in groups:
            assert set(after) == set(before)
            for net, table in before.items():
                sensitivities = tables.sensitivities[(kind, net)]
                expected = table.values + sum(getattr(VECTOR, parameter) * sensitivity.values
                                              for parameter, sensitivity in sensitivities.items())
                assert np.allclose(after[net].values, expected, rtol=0, atol=1e-12), (name, kind, net)
                assert all(np.array_equal(a, b) for a, b in zip(after[net].axes, table.axes))


# the parts of n +37 mV and p -62 mV in each segment of the current and of the charge knots
VECTOR_PARTS = {
    "I": {"n_shift": [0, 0, 0, 0, 0, 0.01, 0.015, 0.012, 0, 0],
          "p_shift": [0, -0.012, -0.025, -0.015, -0.01, 0, 0, 0, 0, 0]},
    "Q": {"n_shift": [0, 0, 0, 0.01, 0.027, 0],
          "p_shift": [-0.012, -0.04, -0.01, 0, 0, 0]},
}


def by_segments(table, sensitivities, slopes, kind):
    change = sum(part * slope.values for shift in parametric.SHIFTS
                 for part, slope in zip(VECTOR_PARTS[kind][shift], slopes[shift]))
    return table.values + change + VECTOR.droop * sensitivities["droop"].values


def by_sensitivities(table, sensitivities):
    return table.values + sum(getattr(VECTOR, parameter) * sensitivity.values
                              for parameter, sensitivity in sensitivities.items())


def test_at_forms_every_table_by_its_segments_and_droop_linearly():
    nominal = arc_state()
    for tables in nominal.tables.values():
        tables.segments = {(kind, net): {name: slope_tables(name, parametric.KNOTS[kind], AXES)
                                         for name in parametric.SHIFTS}
                           for kind, net in (("I", "Y"), ("Q", "A"), ("Q", "Y"))}
    found = parametric.at(nominal, VECTOR)

    for name, tables in nominal.tables.items():
        formed = found.tables[name]
        assert formed.segments == {} and formed.sensitivities == {}
        groups = (("I", tables.currents, formed.currents), ("Q", tables.charges, formed.charges))
        for kind, before, after in groups:
            for net, table in before.items():
                sensitivities, slopes = tables.sensitivities[(kind, net)], tables.segments[(kind, net)]
                expected = by_segments(table, sensitivities, slopes, kind)
                assert np.allclose(after[net].values, expected, rtol=0, atol=1e-12), (name, kind, net)
                linear = by_sensitivities(table, sensitivities)
                assert not np.allclose(after[net].values, linear, rtol=0, atol=1e-3), (name, kind, net)


def test_at_forms_a_table_without_segments_linearly():
    nominal = arc_state()
    for tables in nominal.tables.values():
        tables.segments = {("I", "Y"): {name: slope_tables(name, CURRENT_KNOTS, AXES)
                                        for name in parametric.SHIFTS}}
    found = parametric.at(nominal, VECTOR)

    for name, tables in nominal.tables.items():
        formed = found.tables[name]
        expected = by_segments(tables.currents["Y"], tables.sensitivities[("I", "Y")],
                               tables.segments[("I", "Y")], "I")
        assert np.allclose(formed.currents["Y"].values, expected, rtol=0, atol=1e-12), name
        for net, table in tables.charges.items():
            expected = by_sensitivities(table, tables.sensitivities[("Q", net)])
            assert np.allclose(formed.charges[net].values, expected, rtol=0, atol=1e-12), (name, net)


def knot_change(name, knot, axes):
    return bilinear(axes, *knot_coefficients(name, knot)) - bilinear(axes, *knot_coefficients(name, 0.0))


@pytest.mark.parametrize("network, own", [("up", "p_shift"), ("dn", "n_shift")])
def test_element_at_takes_the_droop_of_a_current_at_its_own_shift(network, own):
    tables = tables_of("e0", network, 0.0)
    tables.segments = {("I", "Y"): WITH_DROOP, ("Q", "A"): {"droop": DROOP_SLOPES}}
    vector = Vector(n_shift=0.05, p_shift=-0.075, droop=0.1)
    found = parametric.element_at(tables, vector)

    shifted = (tables.currents["Y"].values + knot_change("n_shift", 0.05, AXES)
               + knot_change("p_shift", -0.075, AXES) + droop_change(0.1, AXES))
    expected = shifted + 0.1 * (cross_at(getattr(vector, own), AXES) - cross_at(0.0, AXES))
    assert np.allclose(found.currents["Y"].values, expected, rtol=1e-9, atol=1e-9)
    other = getattr(vector, OTHER_SHIFT[own])
    wrong = shifted + 0.1 * (cross_at(other, AXES) - cross_at(0.0, AXES))
    assert not np.allclose(found.currents["Y"].values, wrong, rtol=0, atol=1e-3)

    # a charge takes its droop between the droop knots, or linearly without them, and no own shift
    for net, table in tables.charges.items():
        linear = tables.sensitivities[("Q", net)]
        expected = (table.values + vector.n_shift * linear["n_shift"].values
                    + vector.p_shift * linear["p_shift"].values)
        expected = expected + (droop_change(0.1, AXES) if net == "A" else 0.1 * linear["droop"].values)
        assert np.allclose(found.charges[net].values, expected, rtol=0, atol=1e-9), net
    assert found.segments == {} and found.sensitivities == {}


@pytest.mark.parametrize("vector", [VECTOR, parametric.NOMINAL])
def test_at_without_tables_keeps_the_supply_levels_and_vector(vector):
    nominal = arc_state()
    found = parametric.at(nominal, vector, tables=False)
    assert found is not nominal and found.tables == {}
    assert found.vdd == pytest.approx(VDD * (1 - vector.droop))
    assert found.states["rise"]["Y"] == pytest.approx(VDD * (1 - vector.droop))
    assert found.meta["vector"] == asdict(vector)
    assert playback.run_vector(run_of(found)) == vector
    assert nominal.tables["dn0"].currents and "vector" not in nominal.meta
    with pytest.raises(ParameterError, match="droop"):
        parametric.at(nominal, Vector(droop=0.2), tables=False)


def test_at_leaves_the_nominal_model_as_it_was():
    nominal = arc_state()
    kept = nominal.tables["dn0"].currents["Y"].values.copy()
    parametric.at(nominal, VECTOR)
    assert nominal.vdd == VDD and "vector" not in nominal.meta
    assert nominal.states["rise"]["Y"] == VDD
    assert np.array_equal(nominal.tables["dn0"].currents["Y"].values, kept)
    assert nominal.tables["dn0"].sensitivities


def test_at_the_nominal_vector_returns_the_same_model():
    nominal = arc_state()
    assert parametric.at(nominal, parametric.NOMINAL) is nominal
    assert parametric.at(nominal, Vector()) is nominal


@pytest.mark.parametrize("vector, name", [
    (Vector(droop=0.2), "droop"), (Vector(n_shift=-0.11), "n_shift"), (Vector(p_shift=0.1001), "p_shift")])
def test_at_refuses_a_vector_out_of_range(vector, name):
    with pytest.raises(ParameterError, match=name):
        parametric.at(arc_state(), vector)


def test_at_takes_the_model_stored_range():
    meta = stored_meta(p_shift=[-0.03, 0.03]) | {"inputs": ["A"]}
    assert parametric.at(arc_state(meta), Vector(p_shift=0.03)).vdd == VDD
    with pytest.raises(ParameterError, match="p_shift"):
        parametric.at(arc_state(meta), Vector(p_shift=0.031))


def test_at_refuses_a_model_without_sensitivities():
    with pytest.raises(ParameterError, match="no sensitivities"):
        parametric.at(arc_state({"inputs": ["A"]}), VECTOR)


def test_at_refuses_an_element_without_its_sensitivities():
    nominal = arc_state()
    nominal.tables["up0"].sensitivities = {}
    with pytest.raises(ParameterError, match="no n_shift sensitivity"):
        parametric.at(nominal, VECTOR)


# Vectors of reference runs

def run_of(csm):
    return Run(csm, Case(Point(0.1, 0.005), "rise", [(0.02, 0.0), (0.12, csm.vdd)], 1.0))


def test_run_vector_of_nominal_and_formed_models():
    nominal = arc_state()
    assert playback.run_vector(run_of(nominal)) == parametric.NOMINAL
    assert playback.run_vector(run_of(parametric.at(nominal, VECTOR))) == VECTOR

    stored = arc_state(dict(nominal.meta, vector={"n_shift": 0.0, "p_shift": 0.02, "droop": 0.0}))
    assert playback.run_vector(run_of(stored)) == Vector(p_shift=0.02)


NETLIST = """* two cells, one of them with a comment and a continued device line
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
* pull-up
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
X2 Y A sndA VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 sndA B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_shifted_devices_of_both_copies():
    paths, polarities = playback.shifted_devices("sky130_fd_sc_hd__nand2_1", NETLIST, ["xdut", "xrecv"])
    devices = [("x0", PFET, "p"), ("x1", PFET, "p"), ("x2", NFET, "n"), ("x3", NFET, "n")]
    assert paths == [f"m.{copy}.{name}.m{model}" for copy in ("xdut", "xrecv") for name, model, _ in devices]
    assert polarities == [polarity for _ in range(2) for _, _, polarity in devices]


def test_shifted_devices_of_the_driver_alone():
    paths, polarities = playback.shifted_devices("sky130_fd_sc_hd__inv_1", NETLIST, ["xdut"])
    assert (paths, polarities) == (["m.xdut.x0.msky130_fd_pr__nfet_01v8"], ["n"])


def test_shifted_devices_of_a_netlist_without_the_cell():
    with pytest.raises(PlaybackError, match="no .subckt sky130_fd_sc_hd__nor2_1"):
        playback.shifted_devices("sky130_fd_sc_hd__nor2_1", NETLIST, ["xdut"])


# Reference decks of parametric runs

class Stop(Exception):
    pass


def session_deck(monkeypatch, tmp_path, runs, vdd=VDD, structure=playback.Structure()):
    """The deck a reference session would hand to ngspice."""
    decks = []

    def run(deck, run_dir, name="deck", allow=()):
        decks.append(deck)
        raise Stop

    monkeypatch.setattr(playback.spice, "run", run)
    with pytest.raises(Stop):
        playback.reference_session("sky130_fd_sc_hd__nand2_1", ["A", "B"], "Y", NETLIST, "* models\n", vdd,
                                   runs, tmp_path / "ref", "ref", None, structure)
    return decks[0]


def control_lines(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_reference_session_sets_each_run_vector_and_supply(monkeypatch, tmp_path):
    nominal = arc_state(side={"B": 1})
    drooped = parametric.at(nominal, VECTOR)
    control = control_lines(session_deck(monkeypatch, tmp_path, [run_of(nominal), run_of(drooped)]))

    paths, _ = playback.shifted_devices("sky130_fd_sc_hd__nand2_1", NETLIST, ["xdut"])
    own = parametric.own_lines(paths)
    assert control[:len(own)] == own
    starts = [k for k, line in enumerate(control) if line.startswith("tran ")]
    assert len(starts) == 2
    first, second = control[len(own):starts[0]], control[starts[0] + 1:starts[1]]

    assert first[:4] == parametric.shift_lines(paths, ["p", "p", "n", "n"], parametric.NOMINAL)
    assert first[4] == "alter vpwr dc = 1.8"
    assert any(line.startswith("alter @vin_B[pwl] = [ 0.000000000e+00 1.8 ") for line in first)

    second = second[second.index("destroy all") + 1:]
    assert second[:4] == [f"alter @{paths[0]}[delvto] = own0 + 0.062",
                          f"alter @{paths[1]}[delvto] = own1 + 0.062",
                          f"alter @{paths[2]}[delvto] = own2 + 0.037",
                          f"alter @{paths[3]}[delvto] = own3 + 0.037"]
    assert second[4] == f"alter vpwr dc = {VDD * (1 - VECTOR.droop):.9g}"
    assert any(line.startswith(f"alter @vin_B[pwl] = [ 0.000000000e+00 {VDD * (1 - VECTOR.droop):.9g} ")
               for line in second)


def test_reference_session_of_nominal_runs_shifts_nothing(monkeypatch, tmp_path):
    nominal = arc_state(side={"B": 1})
    control = control_lines(session_deck(monkeypatch, tmp_path, [run_of(nominal), run_of(nominal)]))
    assert not any("delvto" in line or line.startswith("alter vpwr") for line in control)


def test_reference_session_shifts_the_next_cell_copy_too(monkeypatch, tmp_path):
    nominal = arc_state(side={"B": 1})
    receiver = arc_state(side={"A": 1}, pin="B")
    structure = playback.Structure(receiver=receiver, receiver_key=(receiver.cell, receiver.pin))
    control = control_lines(session_deck(monkeypatch, tmp_path, [run_of(parametric.at(nominal, VECTOR))],
                                         structure=structure))
    paths, _ = playback.shifted_devices("sky130_fd_sc_hd__nand2_1", NETLIST, ["xdut", "xrecv"])
    assert control[:len(paths) + 1] == parametric.own_lines(paths)
    assert sum("[delvto] = own" in line for line in control) == 8


def test_reference_session_refuses_a_drooped_supply_without_a_vector(monkeypatch, tmp_path):
    nominal = arc_state(side={"B": 1})
    lowered = arc_state(dict(nominal.meta), side={"B": 1})
    lowered.corner = dict(lowered.corner, vdd=1.7)
    monkeypatch.setattr(playback.spice, "run", lambda *args, **kwargs: pytest.fail("a deck was run"))
    with pytest.raises(PlaybackError, match="a run at 1.7 V in a nominal deck at 1.8 V"):
        playback.reference_session("sky130_fd_sc_hd__nand2_1", ["A", "B"], "Y", NETLIST, "* models\n", VDD,
                                   [run_of(nominal), run_of(lowered)], tmp_path / "ref", "ref", None)


def test_forget_models_empties_the_written_record():
    playback._written["stale"] = "model"
    playback.forget_models()
    assert playback._written == {}


# Records and inputs from elsewhere

@pytest.mark.parametrize("bad", [[0.1, -0.1], [float("nan"), 0.1], [-0.1, float("inf")]])
def test_stored_ranges_refuse_a_reversed_or_non_finite_range(bad):
    record = parametric.parameter_record()
    record["n_shift"]["range"] = bad
    with pytest.raises(parametric.ParameterError, match="broken"):
        parametric.stored_ranges({"parameters": record})


def test_vector_takes_numpy_numbers_and_refuses_booleans():
    vector = parametric.Vector(np.float32(0.02), np.int64(0), np.float64(0.05))
    assert vector.n_shift == pytest.approx(0.02) and type(vector.p_shift) is float
    with pytest.raises(parametric.ParameterError):
        parametric.Vector(n_shift=True)


def test_read_vectors_takes_a_byte_order_mark(tmp_path):
    path = tmp_path / "vectors.csv"
    path.write_bytes("\ufeffn_shift_mv,p_shift_mv,droop_pct\n10,-20,5\n".encode("utf-8"))
    assert parametric.read_vectors(path) == [parametric.Vector(0.01, -0.02, 0.05)]


# Models the knots cannot serve

def test_a_model_without_knots_is_refused():
    record = parametric.parameter_record()
    for name in parametric.SHIFTS:
        del record[name]["current_knots"]
    with pytest.raises(parametric.ParameterError, match="no knots"):
        parametric.stored_ranges({"parameters": record})
    record = parametric.parameter_record()
    del record["droop"]["knots"]
    with pytest.raises(parametric.ParameterError, match="no knots"):
        parametric.stored_ranges({"parameters": record})


def test_a_whole_cell_element_is_refused_away_from_nominal():
    csm = SimpleNamespace(cell="sky130_fd_sc_hd__buf_8", key="A", meta={"parameters": parametric.parameter_record()},
                          elements=[{"name": "dn0", "whole": True}])
    assert parametric.at(csm, parametric.NOMINAL) is csm
    with pytest.raises(parametric.ParameterError, match="both networks"):
        parametric.at(csm, parametric.Vector(n_shift=0.02))
