"""The transistor reference at the bench's step rule against a ten times finer step."""

import pytest

from hisens import bench, build, kit, kitlib, model, netlist, playback, spice

FINER = 0.1


@pytest.mark.parametrize("lib", kit.LIBRARIES)
def test_reference_at_a_bench_point_against_a_finer_step(lib, tmp_path):
    corner = kit.corner(lib, "tt")
    csm = [arc for arc in model.load(model.model_path(kit.ROOT, lib, "tt", "nand3_1"))
           if arc.key == "C_A1_B1"][0]
    thresholds, driver = build.timing_conventions(lib, corner)
    indices = kitlib.cell_indices(lib, corner, kit.cell_name(lib, "nand3_1"))
    point = bench.unseen_points(indices, 0, "nand3_1")[0]
    subckt = netlist.read_cell(lib, "nand3_1").subckt()

    played = playback.play(csm, [point], "rise", thresholds, driver, tmp_path / "csm")[0]
    ruled, finer = (playback.reference(csm, subckt, spice.header(corner), [point], "rise",
                                       thresholds, driver, tmp_path / name, corner=corner,
                                       windows=[played.window], step_scale=scale)[0]
                    for name, scale in (("rule", 1.0), ("finer", FINER)))
    assert finer.steps > 5 * ruled.steps
    print()
    for name in ("delay", "transition"):
        value, fine = getattr(ruled, name), getattr(finer, name)
        share = playback.step_share(value, fine)
        print(f"{lib} nand3_1 C rise at {point}: {name} {value * 1e3:.4f} ps, "
              f"finer {fine * 1e3:.4f} ps, share {share:.3f}")
        assert share <= 1, f"{lib} {name}: {value} against {fine} at a ten times finer step"
