"""Written Liberty between its grid points against transistor runs of the kit netlist."""

import pytest

from hisens import build, grid, kit, liberty, model, netlist, playback, spice

# (transition ns, load pF): the point of the grid-rule finding on hd inv_8, in
# the interval that a relative rule left coarse, and a cell centre near the
# middle of the kit's grid
POINTS = [(1.29, 0.186), (0.202, 0.0146)]
TABLES = {"rise": ("cell_fall", "fall_transition"), "fall": ("cell_rise", "rise_transition")}


def allowance(reference):
    return max(0.05 * abs(reference), 0.002)


@pytest.mark.parametrize("lib", kit.LIBRARIES)
def test_inv_8_between_grid_points(lib, tmp_path):
    corner = kit.corner(lib, "tt")
    full = kit.cell_name(lib, "inv_8")
    path = kit.ROOT / "build" / "lib" / lib / "tt" / f"{full}.lib"
    assert path.exists(), f"no written Liberty {path}: the build has not run"
    tables = liberty.read_tables(path)[full]["A"]
    csm = model.load(model.model_path(kit.ROOT, lib, "tt", "inv_8"))[0]
    thresholds, driver = build.timing_conventions(lib, corner)
    subckt = netlist.read_cell(lib, "inv_8").subckt()

    rows = []
    for edge, (delay_table, slew_table) in TABLES.items():
        points = [playback.Point(*point) for point in POINTS]
        measured = playback.reference(csm, subckt, spice.header(corner), points, edge,
                                      thresholds, driver, tmp_path / edge, corner=corner)
        for result in measured:
            assert result.missing == 0, f"{lib} {edge} {result.point}: no crossing"
            for name, value in ((delay_table, result.delay), (slew_table, result.transition)):
                index_1, index_2, values = tables[name]
                table_value = grid.bilinear(index_1, index_2, values, result.point.transition,
                                            result.point.load)
                share = abs(table_value - value) / allowance(value)
                rows.append((name, result.point, table_value, value, share))
    print()
    for name, point, table_value, value, share in rows:
        print(f"{lib} {name} {point.transition} ns {1000 * point.load:.1f} fF: Liberty "
              f"{1000 * table_value:.2f} ps, transistors {1000 * value:.2f} ps, share {share:.3f}")
    worst = max(rows, key=lambda row: row[4])
    assert worst[4] <= 1, f"{lib} {worst[0]} at {worst[1]}: share {worst[4]:.3f}"
