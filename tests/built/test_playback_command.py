"""`hisens playback` on the built hd nand3_1 with a user's edge and RC load, against its transistors."""

import re

from hisens import cli, kit

CASES = kit.ROOT / "tests" / "cases"
LINE = re.compile(r"^hd tt nand3_1 A rise at B=1 C=1, Y fall: "
                  r"delay (\S+) ps \(transistors (\S+) ps, share (\S+)\), "
                  r"slew (\S+) ps \(transistors (\S+) ps, share (\S+)\)$", re.MULTILINE)


def test_playback_of_the_built_nand3_1(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(cli, "PLAYBACK_RUNS", tmp_path)
    code = cli.main(["playback", "--lib", "hd", "--cell", "nand3_1", "--pin", "A", "--edge", "rise",
                     "--wave", str(CASES / "user_edge.pwl"),
                     "--load", str(CASES / "user_rc_load.sp"), "--reference"])
    out, err = capsys.readouterr()
    print(out)

    assert code == 0 and err == ""
    found = LINE.search(out)
    assert found, out
    delay, delay_reference, delay_share, slew, slew_reference, slew_share = map(float, found.groups())
    assert 0 < delay and 0 < slew
    assert delay_share <= 1 and slew_share <= 1
    assert len(list(tmp_path.iterdir())) == 1
