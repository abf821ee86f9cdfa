"""Every ngspice log of the build reports its corner's temperature."""

import pytest

from hisens import kit, spice

ROOT = kit.ROOT / "build" / "run"


def build_logs():
    found = []
    for lib in kit.LIBRARIES:
        for corner in kit.corners(lib):
            for log in sorted((ROOT / lib / corner.name).rglob("*.log")):
                found.append((lib, corner, log))
    return found


def test_every_log_reports_its_corner():
    logs = build_logs()
    assert logs, f"no ngspice log under {ROOT}: the build has not run"
    wrong = []
    for lib, corner, log in logs:
        text = log.read_text(errors="replace")
        try:
            spice.check_temperature(text, corner)
        except spice.SpiceError as err:
            wrong.append(f"{log.relative_to(kit.ROOT)}: {err}")
    assert not wrong, "\n".join(wrong[:20])


def test_a_log_at_another_temperature_fails(tmp_path):
    corner = kit.corner("hd", "tt")
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(spice.SpiceError, match="27"):
        spice.check_temperature(text, corner)


def test_a_log_without_analysis_fails():
    with pytest.raises(spice.SpiceError, match="no analysis temperature"):
        spice.check_temperature("Circuit: nothing ran\n", kit.corner("hd", "tt"))
