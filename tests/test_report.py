"""Per-cell kit medians of the report against values worked out by hand."""

import pytest

from hisens import kit, report

CASE = kit.ROOT / "tests" / "cases" / "report_build"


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
