"""Every planted fault patch still applies to the tree and says what it is."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hisens import kit

CONFIGURATIONS = sorted((kit.ROOT / "signoff").glob("*.toml"))


def fault_patches():
    found = set()
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            for fault in tomllib.load(handle).get("fault", []):
                if "patch" in fault:
                    found.add(fault["patch"])
    return sorted(found)


def test_the_configurations_plant_the_parametric_faults():
    patches = fault_patches()
    assert "tests/faults/p_sign_flipped.patch" in patches
    assert "tests/faults/step_scaled.patch" in patches


@pytest.mark.parametrize("patch", fault_patches())
def test_fault_patch_applies_cleanly(patch):
    path = kit.ROOT / patch
    assert path.is_file(), f"{patch} is named by a [[fault]] but missing"
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    assert shutil.which("patch"), "the patch command is not on PATH"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=kit.ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout.lower(), result.stdout


def test_a_patch_that_no_longer_fits_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a hunk whose context is gone.\n\n"
                     "--- a/hisens/parametric.py\n+++ b/hisens/parametric.py\n"
                     "@@ -1,2 +1,2 @@\n-no such line in the file\n+a replacement\n no such context either\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(stale)], cwd=kit.ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert Path(kit.ROOT / "hisens" / "parametric.py").is_file()
