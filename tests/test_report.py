"""Kit medians, bench points and share histograms of the report, against values found by hand."""

import shutil

import pytest

from hisens import kit, report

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
