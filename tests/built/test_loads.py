"""RC pi, next-cell and shared-folder playback on the built models, against second simulations."""

import numpy as np
import pytest
from scipy.integrate import trapezoid

from hisens import build, kit, measure, model, playback
from hisens.playback import Load

CORNER = "tt"
TRANSITION = 0.1


def arc_state(lib, cell, key):
    return model.arc_state(kit.ROOT, lib, CORNER, cell, key)


def conventions(lib):
    return build.timing_conventions(lib, kit.corner(lib, CORNER))


def ramp(csm, lib, edge):
    thresholds, driver = conventions(lib)
    return measure.ramp(TRANSITION, csm.vdd, thresholds, edge, playback.START_NS, driver)


# RC pi with a vanishing resistor

@pytest.mark.parametrize("lib, cell, key", [("hd", "nand3_1", "A_B1_C1"), ("hdll", "inv_8", "A")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_pi_at_one_milliohm_equals_the_summed_capacitor(tmp_path, lib, cell, key, edge):
    csm = arc_state(lib, cell, key)
    thresholds, _ = conventions(lib)
    wave = ramp(csm, lib, edge)
    loads = [Load("rc_pi", near=0.004, resistance=1e-3, far=0.011), Load("cap", near=0.015)]
    pi, cap = (playback.play_wave(csm, wave, load, edge, thresholds, tmp_path / load.kind)
               for load in loads)
    for name in ("delay", "transition"):
        assert getattr(pi, name) == pytest.approx(getattr(cap, name), rel=0.005), name


# Charge that a next cell takes

@pytest.mark.parametrize("lib", kit.LIBRARIES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_next_cell_charge_against_its_tables(tmp_path, lib, edge):
    """The integral of the current into the receiver's input against its charge tables.

    The receiver (nand3_1 B with A and C high) swings its input and its
    output, so the charge between its two states is the whole Miller charge
    as its tables give it.
    """
    driver_csm = arc_state(lib, "nand3_1", "A_B1_C1")
    receiver = arc_state(lib, "nand3_1", "B_A1_C1")
    thresholds, _ = conventions(lib)
    load = Load("next_cell", receiver=receiver, receiver_load=0.002)
    case = playback.wave_case(driver_csm, edge, ramp(driver_csm, lib, edge), load, TRANSITION)
    # long enough for the receiver's output to settle too
    case.stop *= 4
    times, columns = playback.csm_session(driver_csm, [case], tmp_path / "charge", "charge",
                                          extra=["i(vrx)"])[0]
    current = columns[:, -1]
    taken = float(trapezoid(current, times * 1e-9)) * 1e15

    expected = playback.state_charge(receiver, receiver.pin)
    out_edge = playback.output_edge(driver_csm.sense, edge)
    if out_edge == "fall":
        expected = -expected
    print(f"\n{lib} next-cell input takes {taken:.3f} fC, its tables give {expected:.3f} fC")
    assert abs(taken - expected) <= max(0.02 * abs(expected), 0.05)


# Start state of the next cell

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_next_cell_starts_at_its_truth_table_levels(tmp_path, monkeypatch, edge):
    """Before the input edge the driver's output holds its level.

    A receiver whose nodes start at 0 V under uic draws a burst of charge
    from the driver at the start, a false edge that once measured as a
    delay of -537 ps. It shows where the driver's output starts high (input
    rise): zeroed, the receiver's input starts 1.8 V below it.
    """
    lib = "hd"
    driver_csm = arc_state(lib, "nand3_1", "A_B1_C1")
    receiver = arc_state(lib, "nand3_1", "B_A1_C1")
    thresholds, _ = conventions(lib)
    load = Load("next_cell", receiver=receiver, receiver_load=0.002)
    wave = ramp(driver_csm, lib, edge)
    case = playback.wave_case(driver_csm, edge, wave, load, TRANSITION)
    start_level = driver_csm.states[edge][driver_csm.output]

    def early_swing(folder):
        times, columns = playback.csm_session(driver_csm, [case], tmp_path / folder, folder)[0]
        before = times < wave[0][0]
        return float(np.max(np.abs(columns[before, 1] - start_level)))

    held = early_swing("levels")
    monkeypatch.setattr(playback, "receiver_state",
                        lambda csm, out_edge: {net: 0.0 for net in csm.states["rise"]})
    zeroed = early_swing("zeroed")
    print(f"\nbefore the edge the output moves {held * 1000:.2f} mV with truth-table levels, "
          f"{zeroed * 1000:.0f} mV with zeroed receiver nodes")
    assert held < 0.01 * driver_csm.vdd
    if edge == "rise":
        assert zeroed > 0.1 * driver_csm.vdd


# Two cells played from one folder

def test_two_cells_share_a_table_folder(tmp_path):
    """hd and hdll nand3_1 have the same arc-state and element names; their tables must not mix."""
    played = {}
    for lib in kit.LIBRARIES:
        csm = arc_state(lib, "nand3_1", "A_B1_C1")
        thresholds, _ = conventions(lib)
        wave = ramp(csm, lib, "rise")
        load = Load("cap", near=0.01)
        alone = playback.play_wave(csm, wave, load, "rise", thresholds, tmp_path / lib / "alone")
        shared = playback.play_wave(csm, wave, load, "rise", thresholds, tmp_path / "shared", name=lib)
        played[lib] = (alone, shared)
    again = arc_state("hd", "nand3_1", "A_B1_C1")
    thresholds, _ = conventions("hd")
    last = playback.play_wave(again, ramp(again, "hd", "rise"), Load("cap", near=0.01), "rise",
                              thresholds, tmp_path / "shared", name="hd_again")

    tables = sorted((tmp_path / "shared" / "tables").glob("*.tbl"))
    assert any("hd__nand3_1" in path.name for path in tables)
    assert any("hdll__nand3_1" in path.name for path in tables)
    for lib, (alone, shared) in played.items():
        assert shared.delay == pytest.approx(alone.delay, rel=1e-9), lib
    assert last.delay == pytest.approx(played["hd"][0].delay, rel=1e-9)
    assert played["hd"][0].delay != pytest.approx(played["hdll"][0].delay, rel=1e-3)
