"""The pending list check, on hand-written lists and on the project's own."""

import re
from pathlib import Path

import pytest

from hisens import kit, pending
from hisens.pending import check_pending

CASES = Path(__file__).parent / "cases"
CONFIGURATIONS = {"hd": CASES / "pending_hd.toml", "hdll": CASES / "pending_hdll.toml"}


def lines_reported(problems, name):
    """Line numbers of a case file that the problems name."""
    found = []
    for problem in problems:
        match = re.match(rf"{re.escape(str(CASES / name))}:(\d+): ", problem)
        assert match, problem
        found.append(int(match.group(1)))
    return found


def test_good_list():
    assert check_pending(CASES / "pending_good", CONFIGURATIONS) == []


def test_short_reasons():
    problems = check_pending(CASES / "pending_short_reason", CONFIGURATIONS)
    assert lines_reported(problems, "pending_short_reason") == [2, 3, 4]
    assert "found 2" in problems[0]
    assert "found 0" in problems[1]
    assert "found 1" in problems[2]


def test_bad_keys():
    problems = check_pending(CASES / "pending_bad_key", CONFIGURATIONS)
    assert lines_reported(problems, "pending_bad_key") == [1, 2, 3, 4, 5, 6, 7]
    assert all("is not NAME:CHECK or NAME:CHECK:ITEM" in problem for problem in problems)


def test_accuracy_rows():
    problems = check_pending(CASES / "pending_accuracy", CONFIGURATIONS)
    assert lines_reported(problems, "pending_accuracy") == [2, 3, 4, 5, 8, 9, 10, 11, 12, 13, 14, 15, 16]
    assert "reference check" in problems[0]
    assert "arcs check" in problems[2]
    assert "bench accuracy row" in problems[4]
    assert "bounded with max" in problems[8]


def test_bounded_row_belongs_to_its_configuration():
    # hd bounds inv_8_settle_ns and hdll bounds nand3_1_settle_ns; hisens rows see both
    only_hd = {"hd": CONFIGURATIONS["hd"]}
    problems = check_pending(CASES / "pending_accuracy", only_hd)
    reported = lines_reported(problems, "pending_accuracy")
    assert 12 in reported and 14 in reported
    assert 13 not in reported and 16 not in reported


def test_garbled_lines():
    problems = check_pending(CASES / "pending_garbled", CONFIGURATIONS)
    assert lines_reported(problems, "pending_garbled") == [3, 4]
    assert "'between'" in problems[0]


def test_missing_pending_file(tmp_path):
    problems = check_pending(tmp_path / "pending", CONFIGURATIONS)
    assert problems == [f"{tmp_path / 'pending'}: no pending file"]


@pytest.mark.parametrize("configuration, message", [
    ("pending_garbled.toml", "cannot read"),
    ("pending_none.toml", "no such configuration"),
])
def test_broken_configuration(configuration, message):
    problems = check_pending(CASES / "pending_good", {"hd": CASES / configuration})
    assert len(problems) == 1
    assert message in problems[0]


def test_configuration_named_by_its_stem():
    problems = check_pending(CASES / "pending_accuracy", [CASES / "pending_hdll.toml"])
    # only the hisens rows are checked, since no row is named pending_hdll
    assert lines_reported(problems, "pending_accuracy") == [4, 10, 16]


def test_project_list():
    signoff = kit.ROOT / "signoff"
    assert check_pending(signoff / "pending", [signoff / "hd.toml", signoff / "hdll.toml"]) == []


def test_main(capsys):
    assert pending.main([]) == 0
    assert capsys.readouterr().out == ""

    arguments = ["--pending", str(CASES / "pending_bad_key"), str(CONFIGURATIONS["hd"])]
    assert pending.main(arguments) == 1
    printed = capsys.readouterr()
    assert len(printed.out.splitlines()) == 7
    assert "7 problems" in printed.err


# Cells left out of the written library

def test_left_out_reads_the_present_rows_of_its_library_and_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        "# liberty\n"
        "hd:liberty:sky130_fd_sc_hd__xor2_1/tt/present     misses a delay share of 1.75 there\n"
        "hdll:liberty:sky130_fd_sc_hdll__a21oi_2/tt/present misses a delay share of 1.09 there\n"
        "hd:liberty:sky130_fd_sc_hd__mux2_1/ss/present     corner ss is not built yet\n"
        "hd:liberty:sky130_fd_sc_hdll__inv_8/tt/present    a cell of the other library\n"
        "hd:study:xor2_1                                   not a liberty row at all\n")
    assert pending.left_out("hd", "tt", path) == ["xor2_1"]
    assert pending.left_out("hdll", "tt", path) == ["a21oi_2"]
    assert pending.left_out("hd", "ss", path) == ["mux2_1"]
    assert pending.left_out("hdll", "ss", path) == []


def test_left_out_without_a_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending.left_out("hd", "tt", tmp_path / "absent")
