"""Node extremes of CSM playback against a finer step, on the built models."""

from hisens import build, kit, model, netlist, playback, spice
from hisens.playback import Point

CORNER = "tt"

# Step refinement that stands for an exact playback, for both step controls
FINE = 20

# Largest allowed error of a recorded node extreme, a tenth of the table margin
EXTREME_TOLERANCE_V = 0.06


def arc_state(lib, cell, key):
    return model.arc_state(kit.ROOT, lib, CORNER, cell, key)


# Stack node kick at the playback step

# The fine window follows the slow output edge at this load, while the stack
# node between the B and C transistors is kicked by the 0.0125 ns input ramp
# long before it. The transistor netlist peaks at 1.728 V on that node.
def test_stack_node_extreme_at_playback_step(tmp_path):
    csm = arc_state("hdll", "nand3_1", "C_A1_B1")
    corner = kit.corner("hdll", CORNER)
    thresholds, driver = build.timing_conventions("hdll", corner)
    point = [Point(0.01, 0.0995736)]

    chosen = playback.play(csm, point, "rise", thresholds, driver, tmp_path / "chosen")[0]
    fine = playback.play(csm, point, "rise", thresholds, driver, tmp_path / "fine",
                         windows=[chosen.window], step_scale=1 / FINE)[0]

    peak, exact = chosen.extremes["sndB"][1], fine.extremes["sndB"][1]
    assert fine.steps > 5 * chosen.steps
    assert abs(peak - exact) < EXTREME_TOLERANCE_V, (
        f"sndB peak {peak:.3f} V in {chosen.steps} steps, {exact:.3f} V in {fine.steps} steps")


# Output kick against the table margin

def test_inv_8_output_kick_needs_the_wider_margin(tmp_path):
    """hd inv_8 driven by a 0.01 ns edge into 0.5 fF: the transistors kick Y past VDD + 0.4 V."""
    csm = arc_state("hd", "inv_8", "A")
    corner = kit.corner("hd", CORNER)
    thresholds, driver = build.timing_conventions("hd", corner)
    point = [Point(0.01, 0.0005)]
    subckt = netlist.read_cell("hd", "inv_8").subckt()

    measured = playback.reference(csm, subckt, spice.header(corner), point, "rise", thresholds,
                                  driver, tmp_path / "reference", corner=corner)[0]
    played = playback.play(csm, point, "rise", thresholds, driver, tmp_path / "csm")[0]
    low, high = playback.table_range(csm)

    peak = measured.extremes["Y"][1]
    print(f"\nhd inv_8 Y peaks at {peak:.3f} V in the transistors, "
          f"{played.extremes['Y'][1]:.3f} V in the CSM, table up to {high:.2f} V")
    assert peak > corner.vdd + 0.4
    assert peak < high
    assert not played.excursions
