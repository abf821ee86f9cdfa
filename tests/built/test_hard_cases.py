"""Cases that probes of the playback found hard, each against the transistor netlist."""

import pytest

from hisens import bench, build, kit, model, netlist, playback, spice, waves
from hisens.playback import Load, Run

CORNER = "tt"


def compared(tmp_path, lib, cell, key, edge, shapes, loads):
    """CSM and transistor results of every shape into every load, and the delay and slew shares."""
    csm = model.arc_state(kit.ROOT, lib, CORNER, cell, key)
    corner = kit.corner(lib, CORNER)
    thresholds, driver = build.timing_conventions(lib, corner)
    cases = [playback.wave_case(csm, edge, waves.corners(shape, csm.vdd, thresholds, driver, edge,
                                                         playback.START_NS), load, shape.transition)
             for shape in shapes for load in loads]
    played = playback.play_cases(csm, cases, thresholds, tmp_path / "csm")
    runs = [Run(csm, case) for case in cases]
    measured = playback.reference_runs(runs, netlist.read_cell(lib, cell).subckt(),
                                       spice.header(corner), thresholds, tmp_path / "reference",
                                       corner=corner)
    found = []
    for case, model_result, reference in zip(cases, played, measured):
        shares = [abs(getattr(model_result, name) - getattr(reference, name))
                  / bench.allowance(getattr(reference, name)) for name in ("delay", "transition")]
        print(f"\n{lib} {cell} {key} {edge} {case.point}: delay {1000 * model_result.delay:.2f} ps "
              f"against {1000 * reference.delay:.2f} ps, shares {shares[0]:.2f} and {shares[1]:.2f}, "
              f"excursions {model_result.excursions}")
        found.append((model_result, reference, shares))
    return found


# Slow ramps on hd buf_8 (R6-1 in the design review table)

def test_buf_8_at_slow_ramps(tmp_path):
    shapes = [waves.Edge("ramp", 4.0939155445209545), waves.Edge("ramp", 5.0)]
    loads = [Load("cap", near=0.0005), Load("cap", near=0.0036223), Load("cap", near=0.02)]
    for model_result, _, shares in compared(tmp_path, "hd", "buf_8", "A", "rise", shapes, loads):
        assert max(shares) <= 1
        assert not model_result.excursions


# A bump that stalls the input at the switching point (R6-3)

def test_inv_8_bump_that_stalls_at_the_switching_point(tmp_path):
    """Share 1.14 with the peak-share table check, 0.96 with the gate-axis rule."""
    shapes = [waves.Edge("bump", 0.3, amplitude=-0.15, centre=0.6, width=0.1)]
    [(_, _, shares)] = compared(tmp_path, "hd", "inv_8", "A", "rise", shapes, [Load("cap", near=0.005)])
    assert max(shares) <= 1


# The steepest edges of the drawn ranges

@pytest.mark.parametrize("lib", kit.LIBRARIES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inv_8_kick_of_the_steepest_two_slope_edge(tmp_path, lib, edge):
    """A 0.01 ns two-slope edge whose last fifth is five times steeper kicks the output past a rail.

    The hdll transistors reach -0.673 V and 2.424 V, so the tables must reach further.
    """
    shapes = [waves.Edge("two_slope", 0.01, knee=0.8, ratio=5.0),
              waves.Edge("bump", 0.01, amplitude=0.15, centre=1.0, width=0.05)]
    for model_result, reference, shares in compared(tmp_path, lib, "inv_8", "A", edge, shapes,
                                                     [Load("cap", near=0.0005)]):
        assert not model_result.excursions, reference.extremes
        assert max(shares) <= 1


# The stress shape that found R7-1: a two-slope edge at 1.5 ns, knee 0.5, ratio 5, into 0.5 fF

STRESS = waves.Edge("two_slope", 1.5, knee=0.5, ratio=5.0)


def test_xor2_1_arc_b_with_its_dead_end_kept(tmp_path):
    """Share 1.75 before the third keep rule (R7-5), 0.13 with it."""
    [(_, _, shares)] = compared(tmp_path, "hd", "xor2_1", "B_A0", "rise", [STRESS],
                                [Load("cap", near=0.0005)])
    assert max(shares) <= 1


def test_xor2_1_arc_a_at_the_stress_shape(tmp_path):
    """Share 1.21 before the weighted charge fit (R7-7), 0.84 with it."""
    [(_, _, shares)] = compared(tmp_path, "hd", "xor2_1", "A_B1", "rise", [STRESS],
                                [Load("cap", near=0.0005)])
    assert max(shares) <= 1


def test_a21oi_2_b1_at_the_stress_shape(tmp_path):
    """Share 1.09 in the bench before the weighted charge fit (R7-7), 0.57 with it."""
    [(_, _, shares)] = compared(tmp_path, "hdll", "a21oi_2", "B1_A11_A20", "rise", [STRESS],
                                [Load("cap", near=0.0005)])
    assert max(shares) <= 1
