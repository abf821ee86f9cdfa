"""Kit medians, bench points and share histograms of the report, against values found by hand."""

import json
import shutil
import tomllib

import pytest

from hisens import bench, kit, report

CASES = kit.ROOT / "tests" / "cases"
CASE = CASES / "report_build"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# Worst (delay, slew) share per kind of both hd points files, None where every share is empty
# (the smallest grid point enters its stratum only)
WORST = {("wave", "ramp"): (1.4, 0.9), ("wave", "exp"): (0.5, 2.5),
         ("wave", "two_slope"): (0.8, 0.3), ("wave", "bump"): (0.2, 0.7),
         ("load", "cap"): (0.8, 2.5), ("load", "rc_pi"): (1.4, 0.7),
         ("load", "next_cell"): (0.1, None), ("stratum", "grid"): (1.1, 0.6),
         ("stratum", "drawn"): (1.4, 0.9), ("stratum", "slow"): (0.5, 2.5),
         ("stratum", "stress"): (None, None)}


def test_cell_medians_by_hand():
    # inv_8: |11-10|/10, |18-20|/20, |36-30|/30 = 10%, 10%, 20%; nand3_1: 25%, 20%
    medians = report.cell_medians("hd", "tt", CASE)
    assert medians["sky130_fd_sc_hd__inv_8"] == pytest.approx(10.0)
    assert medians["sky130_fd_sc_hd__nand3_1"] == pytest.approx(22.5)


def test_missing_reference_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no file"):
        report.cell_medians("hd", "tt", tmp_path)


def test_garbled_row_fails(tmp_path):
    folder = tmp_path / "build" / "signoff" / "hd" / "models"
    folder.mkdir(parents=True)
    (folder / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__inv_8,A-Y,c,t,0 0,x,1\n")
    with pytest.raises(report.ReportError, match="unreadable"):
        report.cell_medians("hd", "tt", tmp_path)


def test_empty_reference_file_fails(tmp_path):
    folder = tmp_path / "build" / "signoff" / "hd" / "models"
    folder.mkdir(parents=True)
    (folder / "reference.tt.csv").write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(report.ReportError, match="no entry"):
        report.cell_medians("hd", "tt", tmp_path)


def test_fault_rows_keep_what_sign_off_printed():
    signoff = {"checks": {"faults": {"items": [
        {"name": "axes_swapped_delay", "status": "pass",
         "text": "caught by spec:inv_8_delay_share: 74.2 (at most 1) at tt"},
        {"name": "axes_swapped_excursions", "status": "fail", "text": "no item went from pass to fail"}]}}}
    rows = report.fault_rows("hd", signoff)
    assert rows == [["hd", "axes_swapped_delay", "pass",
                     "caught by spec:inv_8_delay_share: 74.2 (at most 1) at tt"],
                    ["hd", "axes_swapped_excursions", "fail", "no item went from pass to fail"]]
    assert report.fault_rows("hdll", {"checks": {"faults": {"status": "n/a"}}}) == []


def test_fault_rows_without_the_check_fail():
    with pytest.raises(report.ReportError, match="no faults check"):
        report.fault_rows("hd", {"checks": {}})


def signoff_tree(root, with_points=True):
    """A project root with both configurations and, for hd only, a points file per cell."""
    (root / "signoff").mkdir(parents=True)
    for lib in kit.LIBRARIES:
        (root / "signoff" / f"{lib}.toml").write_text(f'include = "signoff/{lib}.limits.toml"\n')
        (root / "signoff" / f"{lib}.limits.toml").write_text('kind = "models"\n')
    if with_points:
        # the depth under the library folder differs on purpose
        for cell, folder in (("inv_8", "tt/inv_8"), ("nand3_1", "runs/tt/nand3_1")):
            bench = root / "build" / "signoff" / "hd" / folder / "bench"
            bench.mkdir(parents=True)
            shutil.copy(CASES / f"report_points_hd_{cell}.csv", bench / "points.csv")
    return root


def test_points_read_with_empty_shares_as_none():
    points = report.read_points(CASES / "report_points_hd_inv_8.csv", "hd")
    assert [point["cell"] for point in points] == ["inv_8"] * 4
    assert points[1]["delay_share"] == pytest.approx(1.4)
    assert points[3]["slew_ns"] is None and points[3]["slew_share"] is None


def test_points_found_at_any_depth(tmp_path):
    files, points = report.library_points("hd", signoff_tree(tmp_path))
    assert len(files) == 2 and len(points) == 8
    assert report.library_points("hdll", tmp_path) == ([], [])


def test_worst_share_per_kind_by_hand(tmp_path):
    _, points = report.library_points("hd", signoff_tree(tmp_path))
    summaries = report.kind_summaries(points)
    assert set(summaries) == set(WORST)
    for kind, (delay, slew) in WORST.items():
        expected = None if delay is None else pytest.approx(delay)
        assert summaries[kind]["delay_worst"] == expected, kind
        expected = None if slew is None else pytest.approx(slew)
        assert summaries[kind]["slew_worst"] == expected, kind


def test_empty_share_is_missing_not_zero(tmp_path):
    _, points = report.library_points("hd", signoff_tree(tmp_path))
    summaries = report.kind_summaries(points)
    assert summaries["load", "next_cell"] == {"points": 1, "delay_missing": 0, "slew_missing": 1,
                                              "delay_worst": pytest.approx(0.1), "slew_worst": None}
    assert summaries["stratum", "grid"]["delay_missing"] == 1
    assert summaries["wave", "two_slope"]["delay_missing"] == 0
    assert report.summary_cells(summaries["load", "next_cell"]) == ["1", "0", "1", "0.1", "none"]
    assert report.share_summary(points)["delay_missing"] == 1
    assert report.share_summary(points)["slew_missing"] == 1


@pytest.mark.parametrize("case, message", [
    ("report_points_missing_column.csv", r"line 1: the header has no column slew_share"),
    ("report_points_garbled.csv", r"line 3: delay_ns '0\.12\.84' is not a number")])
def test_broken_points_file_fails(case, message):
    with pytest.raises(report.ReportError, match=f"report_points_.*{message}"):
        report.read_points(CASES / case, "hd")


def test_points_of_another_library_fail():
    with pytest.raises(report.ReportError, match="line 2: library 'hd' in the hdll"):
        report.read_points(CASES / "report_points_hd_inv_8.csv", "hdll")


def test_histograms_are_png(tmp_path):
    _, points = report.library_points("hd", signoff_tree(tmp_path))
    drawn = report.draw_histograms("hd", points, tmp_path)
    folder = tmp_path / "build" / "reports" / "histograms"
    names = ["hd_share.png", "hd_inv_8_share.png", "hd_nand3_1_share.png"]
    assert [path for _, path, _ in drawn] == [folder / name for name in names]
    assert [summary["points"] for _, _, summary in drawn] == [8, 4, 4]
    for _, path, _ in drawn:
        assert path.read_bytes()[:8] == PNG_SIGNATURE


def test_configuration_files_follow_includes(tmp_path):
    signoff_tree(tmp_path, with_points=False)
    files = report.configuration_files("hd", tmp_path)
    assert files == ["signoff/hd.toml", "signoff/hd.limits.toml"]
    with pytest.raises(report.ReportError, match="no file"):
        report.configuration_files("hd", tmp_path / "elsewhere")


def test_section_lists_figures_and_libraries_without_points(tmp_path):
    text = "\n".join(report.histogram_section(signoff_tree(tmp_path), "abc1234"))
    folder = "build/reports/histograms"
    assert f"| hd | all cells | `{folder}/hd_share.png` | 8 | 1 | 1 | 1.4 | 2.5 |" in text
    assert f"| hd | nand3_1 | `{folder}/hd_nand3_1_share.png` | 4 | 1 | 0 | 1.1 | 0.7 |" in text
    assert "| hd | `signoff/hd.toml`, `signoff/hd.limits.toml` | 2 |" in text
    assert "commit abc1234" in text
    assert "The hdll library has no points file under `build/signoff/hdll/`" in text
    assert "| load | next_cell | 1 | 0 | 1 | 0.1 | none |" in text
    assert not (tmp_path / "build" / "reports" / "histograms" / "hdll_share.png").exists()


def test_bench_cost_sums_both_libraries():
    signoffs = {"hd": {"figures": {"spec.inv_8_bench_core_seconds": 5.5,
                                   "spec.nand3_1_bench_core_seconds": 10.0}},
                "hdll": {"figures": {"spec.inv_8_bench_core_seconds": 3.0,
                                     "spec.nand3_1_bench_core_seconds": 12.25}}}
    assert "took 31 core-seconds" in report.bench_cost(["inv_8", "nand3_1"], signoffs)


def test_bench_cost_names_a_bench_that_printed_none():
    signoffs = {"hd": {"figures": {"spec.inv_8_bench_core_seconds": 5.5}}, "hdll": {"figures": {}}}
    text = report.bench_cost(["inv_8"], signoffs)
    assert "not summed" in text and "hdll inv_8" in text and "hd inv_8" not in text


def test_points_of_planted_faults_are_left_out(tmp_path):
    root = signoff_tree(tmp_path)
    fault = root / "build" / "signoff" / "hd" / "faults" / "charge_dropped" / "run" / "spec" / "bench"
    fault.mkdir(parents=True)
    shutil.copy(CASES / "report_points_hd_inv_8.csv", fault / "points.csv")
    files, points = report.library_points("hd", root)
    assert len(files) == 2 and len(points) == 8
    assert all("faults" not in path.parts for path in files)


# Parametric and sensitivity benches
CELLS = ["inv_8", "nand3_1"]

# param_delay_share, param_slew_share, param_delay_error_pct, param_slew_error_pct,
# param_failed_runs, bench_core_seconds
PARAMETRIC = {("hd", "inv_8"): (0.84, 0.61, 6.3, 4.1, 0, 61.4),
              ("hd", "nand3_1"): (1.37, 0.92, 9.8, 5.5, 0, 140.5),
              ("hdll", "inv_8"): (0.5, 0.4, 3.0, 2.0, 0, 55.0),
              ("hdll", "nand3_1"): (1.1, 0.8, 7.0, 4.0, 1, 130.2)}

# errors (%) for n, p and droop, then model and transistor changes for n, p (ps/mV) and droop
# (ps/%), then bench_core_seconds
SENSITIVITY = {("hd", "inv_8"): (4.2, 3.1, 7.5, 0.21, 0.2, 0.15, 0.16, 0.9, 0.95, 22.0),
               ("hd", "nand3_1"): (12.0, 8.0, 5.0, 0.36, 0.32, 0.45, 0.5, 1.6, 1.5, 48.1),
               ("hdll", "inv_8"): (6.0, 2.0, 9.0, 0.14, 0.16, 0.12, 0.08, 0.7, 0.72, 20.3),
               ("hdll", "nand3_1"): (10.0, 11.0, 4.0, 0.24, 0.25, 0.36, 0.4, 1.2, 1.25, 43.3)}

PARAMETRIC_HEADER = ",".join(bench.POINT_COLUMNS + bench.VECTOR_COLUMNS)
# inv_8: worst delay share 1.8 with one delay missing, worst slew 0.9; nand3_1: 0.7 and 1.25
PARAMETRIC_POINTS = {
    "inv_8": ("hd,tt,sky130_fd_sc_hd__inv_8,A,rise,ramp,cap,0.05,0.0021,0.0301,0.03,0.05,0.0573,"
              "0.06,0.9,vector,-12.5,40.1,3.2\n"
              "hd,tt,sky130_fd_sc_hd__inv_8,A,fall,exp,rc_pi,0.42,0.035,0.131,0.12,1.8,0.1818,0.18,"
              "0.2,vector,87,-66.8,11.8\n"
              "hd,tt,sky130_fd_sc_hd__inv_8,A,rise,two_slope,next_cell,0.9,0.0064,,0.2,,0.31,0.3,"
              "0.6,vector,-100,0,0\n"),
    "nand3_1": ("hd,tt,nand3_1,A,fall,bump,cap,0.3,0.004,0.05,0.05,0,0.07,0.07,1.25,vector,5,5,15\n"
                "hd,tt,nand3_1,B,rise,ramp,rc_pi,1.2,0.01,0.11,0.1,0.7,0.2,0.2,0.1,vector,-40,100,7.5\n")}


def signoff_figures(lib, dropped=()):
    """Figures of the parametric and sensitivity rows, keyed as signoff/LIB.toml names the rows."""
    figures = {}
    for (owner, cell), values in PARAMETRIC.items():
        if owner == lib:
            names = [f"{cell}_param_delay_share", f"{cell}_param_slew_share",
                     f"{cell}_param_delay_error_pct", f"{cell}_param_slew_error_pct",
                     f"{cell}_param_failed_runs", f"{cell}_param_bench_core_seconds"]
            figures |= {f"spec.{name}": value for name, value in zip(names, values)}
    for (owner, cell), values in SENSITIVITY.items():
        if owner == lib:
            names = [f"{cell}_sensitivity_error_pct_n_shift", f"{cell}_sensitivity_error_pct_p_shift",
                     f"{cell}_sensitivity_error_pct_droop", f"{cell}_delay_n_shift_ps_per_mv",
                     f"{cell}_delay_n_shift_reference_ps_per_mv", f"{cell}_delay_p_shift_ps_per_mv",
                     f"{cell}_delay_p_shift_reference_ps_per_mv", f"{cell}_delay_droop_ps_per_pct",
                     f"{cell}_delay_droop_reference_ps_per_pct", f"{cell}_sens_bench_core_seconds"]
            figures |= {f"spec.{name}": value for name, value in zip(names, values)}
    # a nominal figure of the same cell, which no parametric row may pick up
    figures["spec.inv_8_delay_share"] = 0.33
    return {name: value for name, value in figures.items() if name not in dropped}


def read_signoffs(root, dropped=None):
    """Both libraries' report.json written under root, then read back as the report reads them.

    `dropped` maps a library to the figures its run printed none of.
    """
    signoffs = {}
    for lib in kit.LIBRARIES:
        path = root / "build" / "signoff" / lib / "report.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        figures = signoff_figures(lib, (dropped or {}).get(lib, ()))
        path.write_text(json.dumps({"verdict": "PASS", "figures": figures}))
        signoffs[lib] = report.read_json(path)
    return signoffs


def parametric_tree(root):
    """signoff_tree with the hd parametric bench's points files in their own bench folders."""
    signoff_tree(root)
    for cell, rows in PARAMETRIC_POINTS.items():
        folder = root / "build" / "signoff" / "hd" / "spec" / f"{cell}_param" / "tt" / "bench"
        folder.mkdir(parents=True)
        (folder / "points.csv").write_text(PARAMETRIC_HEADER + "\n" + rows)
    # the sensitivity bench leaves run folders and no points file
    (root / "build" / "signoff" / "hd" / "spec" / "inv_8_sens" / "tt" / "bench").mkdir(parents=True)
    return root


def test_parametric_keys_are_spec_rows():
    for lib in kit.LIBRARIES:
        configuration = tomllib.loads((kit.ROOT / "signoff" / f"{lib}.toml").read_text())
        rows = {row["name"] for row in configuration["spec"]}
        for cell in kit.CELLS:
            for bench_kind, names in (("param", report.PARAMETRIC_FIGURES),
                                      ("sens", report.SENSITIVITY_FIGURES)):
                for name in names:
                    key = report.parametric_key(cell, bench_kind, name)
                    assert key.removeprefix("spec.") in rows, (lib, key)


def test_parametric_figures_in_their_rows(tmp_path):
    signoffs = read_signoffs(tmp_path)
    assert report.parametric_rows("hd", CELLS, signoffs["hd"]) == [
        ["hd", "inv_8", "0.84", "0.61", "6.3", "4.1", "0", "61.4"],
        ["hd", "nand3_1", "1.37", "0.92", "9.8", "5.5", "0", "140.5"]]
    assert report.parametric_rows("hdll", CELLS, signoffs["hdll"]) == [
        ["hdll", "inv_8", "0.5", "0.4", "3", "2", "0", "55.0"],
        ["hdll", "nand3_1", "1.1", "0.8", "7", "4", "1", "130.2"]]
    assert report.parametric_rows("hd", ["nand3_1"], signoffs["hd"], "sens") == [
        ["hd", "nand3_1", "12", "8", "5", "0.36", "0.32", "0.45", "0.5", "1.6", "1.5", "48.1"]]

    text = "\n".join(report.sensitivity_section(CELLS, signoffs))
    assert "| hdll | inv_8 | 6 | 2 | 9 | 0.14 | 0.16 | 0.12 | 0.08 | 0.7 | 0.72 | 20.3 |" in text


def test_hd_against_hdll_by_hand(tmp_path):
    # inv_8 n: 0.21 / 0.14 = 1.5 and 0.2 / 0.16 = 1.25; p: 0.15 / 0.12 = 1.25 and 0.16 / 0.08 = 2
    # nand3_1 n: 0.36 / 0.24 = 1.5 and 0.32 / 0.25 = 1.28; p: 0.45 / 0.36 = 1.25 and 0.5 / 0.4 = 1.25
    rows = report.library_comparison(CELLS, read_signoffs(tmp_path))
    assert rows == [["inv_8", "n_shift", "0.21", "0.14", "1.5", "0.2", "0.16", "1.25"],
                    ["inv_8", "p_shift", "0.15", "0.12", "1.25", "0.16", "0.08", "2"],
                    ["nand3_1", "n_shift", "0.36", "0.24", "1.5", "0.32", "0.25", "1.28"],
                    ["nand3_1", "p_shift", "0.45", "0.36", "1.25", "0.5", "0.4", "1.25"]]


def test_hd_against_hdll_with_a_zero_change():
    signoffs = {"hd": {"figures": {"spec.inv_8_delay_n_shift_ps_per_mv": 0.21}},
                "hdll": {"figures": {"spec.inv_8_delay_n_shift_ps_per_mv": 0.0}}}
    row = report.library_comparison(["inv_8"], signoffs)[0]
    assert row == ["inv_8", "n_shift", "0.21", "0", "none", "missing", "missing", "missing"]


def test_missing_figure_is_missing_not_zero(tmp_path):
    dropped = {"hd": {"spec.inv_8_param_failed_runs", "spec.nand3_1_delay_p_shift_reference_ps_per_mv"}}
    signoffs = read_signoffs(tmp_path, dropped)
    hd = report.parametric_rows("hd", CELLS, signoffs["hd"])
    assert hd[0] == ["hd", "inv_8", "0.84", "0.61", "6.3", "4.1", "missing", "61.4"]
    assert report.parametric_rows("hdll", CELLS, signoffs["hdll"])[0][6] == "0"
    sens = report.parametric_rows("hd", CELLS, signoffs["hd"], "sens")
    assert sens[1][8] == "missing"
    rows = report.library_comparison(CELLS, signoffs)
    assert rows[3] == ["nand3_1", "p_shift", "0.45", "0.36", "1.25", "missing", "0.4", "missing"]
    assert "| hd | inv_8 | 0.84 | 0.61 | 6.3 | 4.1 | missing | 61.4 |" in "\n".join(
        report.parametric_section(tmp_path, CELLS, signoffs))
    assert report.parametric_rows("hd", ["buf_8"], signoffs["hd"]) == [["hd", "buf_8"] + ["missing"] * 6]


def test_parametric_cost_against_budget(tmp_path):
    # hd 61.4 + 140.5 + 22.0 + 48.1 = 272.0, hdll 55.0 + 130.2 + 20.3 + 43.3 = 248.8
    text = report.parametric_cost(CELLS, read_signoffs(tmp_path))
    assert "took 521 core-seconds in all" in text
    assert "budget line of 1,300, 779 under it" in text

    signoffs = {lib: {"figures": {"spec.inv_8_param_bench_core_seconds": 700.0,
                                  "spec.inv_8_sens_bench_core_seconds": 50.0}}
                for lib in kit.LIBRARIES}
    assert "took 1,500 core-seconds in all" in report.parametric_cost(["inv_8"], signoffs)
    assert "1,300, 200 over it" in report.parametric_cost(["inv_8"], signoffs)


def test_parametric_cost_with_a_figure_missing(tmp_path):
    signoffs = read_signoffs(tmp_path, {"hdll": {"spec.nand3_1_sens_bench_core_seconds"}})
    text = report.parametric_cost(CELLS, signoffs)
    assert "is missing against their budget line of 1,300" in text
    assert "hdll nand3_1_sens" in text
    assert "hd nand3_1_sens" not in text and "took" not in text and "nand3_1_param" not in text


def test_parametric_points_read_with_their_vector(tmp_path):
    files, points = report.library_points("hd", parametric_tree(tmp_path), parametric=True)
    assert [path.parent.parent.parent.name for path in files] == ["inv_8_param", "nand3_1_param"]
    assert [point["cell"] for point in points] == ["inv_8"] * 3 + ["nand3_1"] * 2
    assert points[1]["n_shift_mv"] == pytest.approx(87)
    assert points[1]["droop_pct"] == pytest.approx(11.8)
    assert points[2]["delay_ns"] is None and points[2]["delay_share"] is None
    assert {point["stratum"] for point in points} == {"vector"}


def test_nominal_points_leave_the_parametric_ones_out(tmp_path):
    root = parametric_tree(tmp_path)
    files, points = report.library_points("hd", root)
    assert len(files) == 2 and len(points) == 8
    assert all(not part.endswith("_param") for path in files for part in path.parts)
    assert all("n_shift_mv" not in point for point in points)


def garbled(row):
    return PARAMETRIC_HEADER + "\n" + row + "\n"


@pytest.mark.parametrize("text, parametric, message", [
    (garbled("hd,tt,inv_8,A,rise,ramp,cap,0.05,0.0021,0.03,0.03,0.1,0.05,0.05,0.2,vector,1O,0,0"), True,
     r"line 2: n_shift_mv '1O' is not a number"),
    (garbled("hd,tt,inv_8,A,rise,ramp,cap,0.05,0.0021,0.03,0.03,0.1,0.05,0.05,0.2,vector,0,-140,0"), True,
     r"line 2: p_shift_mv -140 is outside the model's range -100 to 100"),
    (garbled("hd,tt,inv_8,A,rise,ramp,cap,0.05,0.0021,0.03,0.03,0.1,0.05,0.05,0.2,drawn,0,0,5"), True,
     r"line 2: stratum 'drawn' is not one of vector"),
    (garbled("hd,tt,inv_8,A,rise,ramp,cap,0.05,0.0021,0.03,0.03,0.1,0.05,0.05,0.2,vector,0,0"), True,
     r"line 2: the row and the header differ"),
    (",".join(bench.POINT_COLUMNS) + "\n", True, r"line 1: the header has no column n_shift_mv, "
     r"p_shift_mv, droop_pct"),
    (garbled("hd,tt,inv_8,A,rise,ramp,cap,0.05,0.0021,0.03,0.03,0.1,0.05,0.05,0.2,vector,0,0,5"), False,
     r"line 1: the parametric bench's column n_shift_mv, p_shift_mv, droop_pct in a nominal")])
def test_broken_parametric_points_file_fails(tmp_path, text, parametric, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(report.ReportError, match=f"points.csv, {message}"):
        report.read_points(path, "hd", parametric)


def test_garbled_parametric_file_stops_the_section(tmp_path):
    root = parametric_tree(tmp_path)
    path = root / "build" / "signoff" / "hd" / "spec" / "nand3_1_param" / "tt" / "bench" / "points.csv"
    path.write_text(PARAMETRIC_HEADER + "\n" + PARAMETRIC_POINTS["nand3_1"].replace(",15\n", ",x\n"))
    with pytest.raises(report.ReportError, match="line 2: droop_pct 'x' is not a number"):
        report.parametric_section(root, CELLS, read_signoffs(root))


def test_parametric_histograms_kept_apart(tmp_path):
    root = parametric_tree(tmp_path)
    parametric = "\n".join(report.parametric_section(root, CELLS, read_signoffs(root)))
    nominal = "\n".join(report.histogram_section(root, "abc1234"))

    folder = tmp_path / "build" / "reports" / "histograms"
    names = ["hd_parametric.png", "hd_inv_8_parametric.png", "hd_nand3_1_parametric.png"]
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        names + ["hd_share.png", "hd_inv_8_share.png", "hd_nand3_1_share.png"])
    for name in names:
        assert (folder / name).read_bytes()[:8] == PNG_SIGNATURE

    shown = "build/reports/histograms"
    assert f"| hd | all cells | `{shown}/hd_parametric.png` | 5 | 1 | 0 | 1.8 | 1.25 |" in parametric
    assert f"| hd | inv_8 | `{shown}/hd_inv_8_parametric.png` | 3 | 1 | 0 | 1.8 | 0.9 |" in parametric
    assert f"| hd | nand3_1 | `{shown}/hd_nand3_1_parametric.png` | 2 | 0 | 0 | 0.7 | 1.25 |" in parametric
    assert "| hdll | nand3_1 | 1.1 | 0.8 | 7 | 4 | 1 | 130.2 |" in parametric
    assert "The hdll library has no parametric points file" in parametric
    assert "_share.png" not in parametric

    assert "| hd | `signoff/hd.toml`, `signoff/hd.limits.toml` | 2 |" in nominal
    assert f"| hd | all cells | `{shown}/hd_share.png` | 8 | 1 | 1 | 1.4 | 2.5 |" in nominal
    assert "_parametric" not in nominal
