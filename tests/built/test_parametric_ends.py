"""Models formed at the ends of the parameter range against the cells characterised there."""

import dataclasses

import pytest

from hisens import bench, build, kit, kitlib, model, parametric, playback, waves
from hisens.parametric import Vector
from hisens.playback import Load

ROOT = kit.ROOT
LIB = "hd"
CORNER = "tt"

# In nand3_1 C_A1_B1 the switching transistor sits at the bottom of the n stack.
ARCS = [("inv_8", "A"), ("nand3_1", "C_A1_B1")]
VECTORS = [Vector(0.100, 0.100, 0.15), Vector(-0.100, -0.100, 0.15)]
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")

# The formed model interpolates the deflected tables, so it is held to the
# interpolation share of the sign-off allowance.
INTERPOLATION_SHARE = 0.3

# Cases over the bound, named as in case_name, with their measured shares. A
# listed case must stay over the bound, which keeps the list true.
# The shift tables are stored on the charge grid, which is coarser than the
# current grid. Between its points the formed inv_8 currents at +100 mV miss
# the rebuilt ones by 20 to 40 times what they miss on them.
LISTED_MISSES = (
    "inv_8 A p100 rise delay",  # 1.634
    "inv_8 A p100 rise transition",  # 2.346
    "inv_8 A p100 fall delay",  # 0.739
    "inv_8 A p100 fall transition",  # 2.968
    "inv_8 A m100 rise delay",  # 0.777
    "inv_8 A m100 rise transition",  # 0.985
    "inv_8 A m100 fall delay",  # 0.305
    "nand3_1 C_A1_B1 p100 rise transition",  # 0.657
    "nand3_1 C_A1_B1 p100 fall transition",  # 0.355
    "nand3_1 C_A1_B1 m100 rise delay",  # 2.381
    "nand3_1 C_A1_B1 m100 rise transition",  # 0.817
)


def tag(vector):
    return parametric.label(vector.n_shift)


def case_name(short, key, vector, edge, quantity):
    return f"{short} {key} {tag(vector)} {edge} {quantity}"


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """Arc-states of a cell characterised at a vector, one build per cell and vector.

    The droop is taken as a corner at its own supply and the threshold shifts
    on every device. The corner keeps its name, so each build needs a root of
    its own.
    """
    built = {}

    def arc_state(short, key, vector):
        if (short, vector) not in built:
            corner = kit.corner(LIB, CORNER)
            drooped = dataclasses.replace(corner, vdd=corner.vdd * (1 - vector.droop))
            root = tmp_path_factory.mktemp(f"{short}_{tag(vector)}")
            path = build.build_models(LIB, short, drooped, root=root,
                                      shift=Vector(vector.n_shift, vector.p_shift, 0.0))
            built[(short, vector)] = model.load(path)
        found = [csm for csm in built[(short, vector)] if csm.key == key]
        assert len(found) == 1
        return found[0]

    return arc_state


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("vector", VECTORS, ids=tag)
@pytest.mark.parametrize("short, key", ARCS, ids=[short for short, _ in ARCS])
def test_formed_model_at_range_end_against_rebuilt_model(short, key, vector, edge, rebuilt, tmp_path):
    corner = kit.corner(LIB, CORNER)
    # thresholds are fractions of the supply, so the nominal corner's serve the drooped one
    thresholds, driver = build.timing_conventions(LIB, corner)
    indices = kitlib.cell_indices(LIB, corner, kit.cell_name(LIB, short))
    transition, load = float(indices.index_1[-1]), float(indices.index_2[0])

    formed = parametric.at(model.arc_state(ROOT, LIB, CORNER, short, key), vector)
    reference = rebuilt(short, key, vector)
    assert reference.vdd == pytest.approx(formed.vdd, abs=1e-9)

    wave = waves.corners(waves.Edge("ramp", transition), formed.vdd, thresholds, driver, edge,
                         playback.START_NS)
    played = {}
    for name, csm in (("formed", formed), ("rebuilt", reference)):
        case = playback.wave_case(csm, edge, wave, Load("cap", near=load), transition)
        [played[name]] = playback.play_cases(csm, [case], thresholds, tmp_path / name)
        assert not played[name].missing, f"{name} model: {played[name].missing} missing crossings"

    print(f"\n{LIB} {short} {key} at {vector.label()}, input {edge}, {transition} ns ramp into {load} pF:")
    failures = []
    for quantity in QUANTITIES:
        value, truth = (getattr(played[name], quantity) for name in ("formed", "rebuilt"))
        share = abs(value - truth) / bench.allowance(truth)
        case = case_name(short, key, vector, edge, quantity)
        print(f"  {quantity}: formed {1000 * value:.3f} ps, rebuilt {1000 * truth:.3f} ps, "
              f"share {share:.3f}")
        if case in LISTED_MISSES:
            if share <= INTERPOLATION_SHARE:
                failures.append(f"{case} is listed as a miss but meets the bound at share {share:.3f}")
        elif share > INTERPOLATION_SHARE:
            failures.append(f"{case}: formed {value} ns against rebuilt {truth} ns, share {share:.3f}")
    assert not failures, "\n".join(failures)
