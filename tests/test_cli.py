"""Core-seconds that `hisens build` prints when one worker builds several cells."""

import re
import subprocess
import sys

import pytest

from hisens import build, cli, kit, model

# The line rounds to whole seconds. We picked 0.3 s and 1.3 s because they
# round to 0 and 1, while their running sum (1.6 s) rounds to 2 in either order.
COST = {"inv_8": 0.3, "nand3_1": 1.3, "xor2_1": 0.6}
FAILING = "xor2_1"

BUSY = "import time\nwhile time.process_time() < {seconds}:\n    pass\n"
FIGURE = re.compile(r"^hd tt (\S+): \d+ s wall, (\d+) core-seconds$", re.MULTILINE)

REAL_BUILD_ONE = cli.build_one


def burning_models(lib, short, corner):
    subprocess.run([sys.executable, "-c", BUSY.format(seconds=COST[short])], check=True)
    if short == FAILING:
        raise RuntimeError(f"{short}: stand-in failure")
    return model.model_path(kit.ROOT, lib, corner.name, short)


def burning_liberty(lib, short, corner, **options):
    return kit.ROOT / "build" / "lib" / lib / corner.name / f"{short}.lib"


def burning_build_one(lib, short, corner_name, liberty_too, *options):
    # The pool calls this in its worker, where the test's monkeypatching need
    # not reach (it does not under spawn), so we swap the build steps here.
    build.build_models = burning_models
    build.build_liberty = burning_liberty
    build.liberty_report = lambda root, lib, corner, short: {"grid": "refined", "arcs": []}
    return REAL_BUILD_ONE(lib, short, corner_name, liberty_too, *options)


def run_build(monkeypatch, capsys, cells):
    monkeypatch.setattr(cli, "build_one", burning_build_one)
    code = cli.main(["build", "--lib", "hd", "--cells", *cells, "--jobs", "1"])
    out, err = capsys.readouterr()
    return code, dict(FIGURE.findall(out)), out, err


@pytest.mark.parametrize("cells", [("inv_8", "nand3_1"), ("nand3_1", "inv_8")])
def test_each_cell_prints_its_own_core_seconds(monkeypatch, capsys, cells):
    code, figures, _, _ = run_build(monkeypatch, capsys, cells)

    assert code == 0
    assert figures == {cell: str(round(COST[cell])) for cell in cells}


def test_failed_cell_leaves_the_next_figure_alone(monkeypatch, capsys):
    code, figures, out, err = run_build(monkeypatch, capsys, (FAILING, "inv_8"))

    assert code == 1
    assert f"hd tt {FAILING}: FAILED" in out
    assert "stand-in failure" in err
    assert f"failed: hd {FAILING}" in err
    assert figures == {"inv_8": "0"}
