"""The hisens command: core-seconds of a build, and one line on stderr for every error."""

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from hisens import build, cli, kit, model, netlist, playback, spice

CASES = kit.ROOT / "tests" / "cases"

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


def run_build(monkeypatch, capsys, cells, *options):
    monkeypatch.setattr(cli, "build_one", burning_build_one)
    code = cli.main([*options, "build", "--lib", "hd", "--cells", *cells, "--jobs", "1"])
    out, err = capsys.readouterr()
    return code, dict(FIGURE.findall(out)), out, err


def one_line(err, *words):
    """stderr of a failed command: exactly one line, holding every word, and no traceback."""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert "Traceback" not in err
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


@pytest.mark.parametrize("cells", [("inv_8", "nand3_1"), ("nand3_1", "inv_8")])
def test_each_cell_prints_its_own_core_seconds(monkeypatch, capsys, cells):
    code, figures, _, _ = run_build(monkeypatch, capsys, cells)

    assert code == 0
    assert figures == {cell: str(round(COST[cell])) for cell in cells}


def test_failed_cell_leaves_the_next_figure_alone(monkeypatch, capsys):
    code, figures, out, err = run_build(monkeypatch, capsys, (FAILING, "inv_8"))

    assert code == 1
    assert figures == {"inv_8": "0"}
    assert one_line(err) == (f"hisens build: hd tt {FAILING}: models: "
                             f"RuntimeError: {FAILING}: stand-in failure")


@pytest.mark.parametrize("options", [("--debug",), ()])
def test_debug_prints_the_worker_traceback(monkeypatch, capsys, options):
    monkeypatch.setattr(cli, "build_one", burning_build_one)
    code = cli.main([*options, "build", "--lib", "hd", "--cells", FAILING, "--jobs", "1",
                     *(() if options else ("--debug",))])
    _, err = capsys.readouterr()

    assert code == 1
    assert "Traceback" in err and "burning_models" in err
    assert err.splitlines()[-1].startswith(f"hisens build: hd tt {FAILING}: models: ")


def test_corner_the_limits_do_not_list(capsys):
    code = cli.main(["build", "--lib", "hd", "--corner", "ss", "--cells", "inv_8"])
    _, err = capsys.readouterr()

    assert code != 0
    assert one_line(err) == ("hisens build: hd ss: corner: no corner ss in "
                             "signoff/hd.limits.toml, which lists tt")


def test_corner_is_checked_in_every_library(capsys):
    code = cli.main(["build", "--corner", "ff", "--cells", "inv_8"])
    _, err = capsys.readouterr()

    assert code != 0
    assert [line.split(": corner: ")[1] for line in err.splitlines()] == [
        f"no corner ff in signoff/{lib}.limits.toml, which lists tt" for lib in kit.LIBRARIES]


def test_replayed_cell_without_committed_liberty(capsys):
    code = cli.main(["build", "--lib", "hd", "--cells", "o21ai_1", "--replay", "o21ai_1"])
    _, err = capsys.readouterr()

    assert code != 0
    one_line(err, "hd tt o21ai_1: Liberty: no committed Liberty "
                  "liberty/hd/tt/sky130_fd_sc_hd__o21ai_1.lib", "--replay")


def test_unknown_library_is_refused_by_argparse(capsys):
    with pytest.raises(SystemExit) as exit_:
        cli.main(["build", "--lib", "hx"])
    assert exit_.value.code == 2
    assert "invalid choice: 'hx'" in capsys.readouterr().err


def test_stored_models_must_exist_for_liberty_only(monkeypatch, capsys):
    monkeypatch.setattr(model, "model_path", lambda root, lib, corner, short:
                        kit.ROOT / "build" / "models" / lib / corner / "no_such_cell")
    with pytest.raises(cli.Failure) as found:
        cli.build_one("hd", "no_such_cell", "tt", True, liberty_only=True)
    assert found.value.step == "stored models"
    assert "without --liberty-only" in found.value.cause


def test_failed_ngspice_run_is_one_line():
    error = spice.SpiceError(f"{kit.ROOT}/build/run/hd/tt/dfxtp_1/logic/truth.sp: ngspice exited 1\n"
                             "Note: Compatibility modes selected: hs a\n\n"
                             "Error: unknown subckt: xdut.x12 xdut.sky130_fd_pr__special_nfet_01v8\n"
                             "Error: there were errors")

    assert cli.cause(error) == ("build/run/hd/tt/dfxtp_1/logic/truth.sp: ngspice exited 1: "
                                "Error: unknown subckt: xdut.x12 xdut.sky130_fd_pr__special_nfet_01v8")


def test_cause_names_the_part_that_raised():
    with pytest.raises(netlist.NetlistError) as found:
        netlist.parse_device("XR0 VGND LO sky130_fd_pr__res_generic_po w=1 l=1", "conb_1")

    assert cli.cause(found.value, parts=True).startswith(
        "kit netlist: conb_1: XR0 is a sky130_fd_pr__res_generic_po device")


# Playback, on a stored stand-in model and stand-in runs

VDD = 1.8
# (pin, side, sense) of the stand-in cells, as their builds would store them
STORES = {
    "nand3_1": (("A", "B", "C"), [("A", {"B": 1, "C": 1}, "negative_unate"),
                                  ("B", {"A": 1, "C": 1}, "negative_unate"),
                                  ("C", {"A": 1, "B": 1}, "negative_unate")]),
    "a21oi_2": (("A1", "A2", "B1"), [("A1", {"A2": 1, "B1": 0}, "negative_unate"),
                                     ("B1", {"A1": 0, "A2": 0}, "negative_unate"),
                                     ("B1", {"A1": 0, "A2": 1}, "negative_unate"),
                                     ("B1", {"A1": 1, "A2": 0}, "negative_unate")]),
    "xor2_1": (("A", "B"), [("A", {"B": 0}, "positive_unate"), ("A", {"B": 1}, "negative_unate")]),
}
# stand-in delay and slew (ns) of an arc-state, by its key
FIGURES = {"A_B1_C1": (0.0300, 0.0400), "B1_A10_A20": (0.0500, 0.0700),
           "B1_A10_A21": (0.0600, 0.0650), "B1_A11_A20": (0.0550, 0.0600),
           "A_B0": (0.0800, 0.0900), "A_B1": (0.0450, None)}
# the transistor netlist runs this much slower in the stand-in
REFERENCE_NS = 0.001


def store(root, short):
    inputs, arcs = STORES[short]
    full = kit.cell_name("hd", short)
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0}
    csms = [model.ArcCsm(full, "hd", corner, pin, "Y", side, sense, [], [], {}, {})
            for pin, side, sense in arcs]
    model.save(csms, model.model_path(root, "hd", "tt", short), {"inputs": list(inputs)})


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """A model root with three stored cells, and runs that record their calls."""
    for short in STORES:
        store(tmp_path, short)
    calls = []

    def play_wave(csm, wave, load, edge, thresholds, run_dir, name="user"):
        calls.append(("model", csm.key, edge, Path(run_dir), load, wave))
        delay, slew = FIGURES[csm.key]
        return SimpleNamespace(delay=delay, transition=slew)

    def reference_wave(csm, subckt, header, wave, load, edge, thresholds, run_dir, corner):
        calls.append(("reference", csm.key, edge, Path(run_dir), subckt, header))
        delay, slew = FIGURES[csm.key]
        return SimpleNamespace(delay=delay + REFERENCE_NS, transition=slew and slew + REFERENCE_NS)

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli, "PLAYBACK_RUNS", tmp_path / "runs")
    monkeypatch.setattr(playback, "play_wave", play_wave)
    monkeypatch.setattr(playback, "reference_wave", reference_wave)
    monkeypatch.setattr(build, "timing_conventions", lambda lib, corner: ("thresholds", "driver"))
    monkeypatch.setattr(netlist, "read_cell",
                        lambda lib, short: SimpleNamespace(subckt=lambda: f".subckt {short}\n"))
    monkeypatch.setattr(spice, "header", lambda corner, whole=False: f"* {corner.name}\n")
    return SimpleNamespace(root=tmp_path, calls=calls)


def playback_args(cell="nand3_1", pin="A", edge="rise", wave=CASES / "user_edge.pwl",
                  load=CASES / "user_rc_load.sp", *options):
    return ["playback", "--lib", "hd", "--cell", cell, "--pin", pin, "--edge", edge,
            "--wave", str(wave), "--load", str(load), *options]


def test_playback_prints_delay_and_slew(stand_in, capsys):
    code = cli.main(playback_args())
    out, err = capsys.readouterr()

    assert code == 0 and err == ""
    assert out.splitlines()[0] == "hd tt nand3_1 A rise at B=1 C=1, Y fall: delay 30.00 ps, slew 40.00 ps"
    assert out.splitlines()[1].startswith("runs in ")
    (kind, key, edge, run_dir, load, wave), = stand_in.calls
    assert (kind, key, edge) == ("model", "A_B1_C1", "rise")
    assert load == playback.Load(kind="netlist", lines=("c1 out 0 2f", "r1 out far 500", "c2 far 0 3f"))
    assert wave[0] == (0.0, 0.0) and wave[-1] == pytest.approx((0.16, VDD))
    assert run_dir.parent.parent == stand_in.root / "runs"
    assert run_dir.parent.name.startswith("hd_tt_nand3_1_A_rise_")


def test_playback_with_reference_prints_the_share(stand_in, capsys):
    code = cli.main(playback_args("nand3_1", "A", "rise", CASES / "user_edge.pwl",
                                  CASES / "user_rc_load.sp", "--reference"))
    out, _ = capsys.readouterr()

    assert code == 0
    # 1 ps against a 2 ps floor for the delay, 1 ps against 2.05 ps (5% of 41 ps) for the slew
    assert out.splitlines()[0] == ("hd tt nand3_1 A rise at B=1 C=1, Y fall: "
                                   "delay 30.00 ps (transistors 31.00 ps, share 0.50), "
                                   "slew 40.00 ps (transistors 41.00 ps, share 0.49)")
    assert [call[0] for call in stand_in.calls] == ["model", "reference"]
    assert stand_in.calls[1][4:] == (".subckt nand3_1\n", "* tt\n")


def test_playback_of_a_group_prints_its_slowest_states(stand_in, capsys):
    code = cli.main(playback_args("a21oi_2", "B1"))
    out, _ = capsys.readouterr()

    assert code == 0
    assert out.splitlines()[0] == ("hd tt a21oi_2 B1 rise, Y fall: delay 60.00 ps at A1=0 A2=1, "
                                   "slew 70.00 ps at A1=0 A2=0 (slowest of 3 side states)")
    assert sorted(call[1] for call in stand_in.calls) == ["B1_A10_A20", "B1_A10_A21", "B1_A11_A20"]


def test_playback_of_a_pin_with_two_senses_prints_each_group(stand_in, capsys):
    code = cli.main(playback_args("xor2_1", "A"))
    out, _ = capsys.readouterr()

    assert code == 0
    assert out.splitlines()[:2] == [
        "hd tt xor2_1 A rise at B=0, Y rise when !B: delay 80.00 ps, slew 90.00 ps",
        "hd tt xor2_1 A rise at B=1, Y fall when B: delay 45.00 ps, slew missing crossing"]


def test_side_picks_one_state(stand_in, capsys):
    code = cli.main(playback_args("xor2_1", "A", "rise", CASES / "user_edge.pwl",
                                  CASES / "user_rc_load.sp", "--side", "B=1"))
    out, _ = capsys.readouterr()

    assert code == 0
    assert out.splitlines()[0].startswith("hd tt xor2_1 A rise at B=1, Y fall when B: ")
    assert [call[1] for call in stand_in.calls] == ["A_B1"]


def test_every_invocation_has_its_own_run_folder(stand_in, capsys):
    for _ in range(2):
        assert cli.main(playback_args()) == 0
    capsys.readouterr()

    assert len(list((stand_in.root / "runs").iterdir())) == 2


# bad inputs: (file name, text) of the wave or load, the other arguments, and words of the line
BAD_INPUTS = {
    "times not increasing": ("wave", "0 0\n2e-10 1.8\n1e-10 1.8\n", {},
                             ["wave:", "line 3", "does not follow"]),
    "no swing": ("wave", "0 0\n1e-10 1.5\n", {},
                 ["wave:", "must end within 0.18 V", "high rail", "ends at 1.5 V"]),
    "garbled line": ("wave", "0 0\n1e-10 1,8V\n", {}, ["wave:", "line 2", "expected a time"]),
    "no out": ("load", "c1 far 0 5f\n", {}, ["load:", "no element connects to node out"]),
    "include": ("load", "c1 out 0 5f\n.include wire.sp\n", {},
                ["load:", "line 2", ".include is not allowed"]),
    "unknown pin": (None, None, {"pin": "D"}, ["pin:", "no input pin D", "A, B, C"]),
    "missing model": (None, None, {"cell": "o21ai_1"},
                      ["hd tt o21ai_1: model:", "build/models/hd/tt/o21ai_1",
                       "a21oi_2, nand3_1, xor2_1", "--models-only"]),
    "side not a side input": (None, None, {"options": ("--side", "D=1")},
                              ["side:", "--side names D", "B=1 C=1"]),
    "side state without arc-state": (None, None, {"options": ("--side", "B=0")},
                                     ["side:", "no arc-state with side B=0", "B=1 C=1"]),
    "garbled side": (None, None, {"options": ("--side", "B")}, ["side:", "'B'"]),
    "corner": (None, None, {"options": ("--corner", "ss")},
               ["hd ss nand3_1: corner:", "signoff/hd.limits.toml", "which lists tt"]),
}


def bad_playback(tmp_path, case, debug=()):
    kind, text, changes, _ = BAD_INPUTS[case]
    files = {"wave": CASES / "user_edge.pwl", "load": CASES / "user_rc_load.sp"}
    if kind is not None:
        files[kind] = tmp_path / f"bad_{kind}"
        files[kind].write_text(text)
    return [*debug, *playback_args(changes.get("cell", "nand3_1"), changes.get("pin", "A"), "rise",
                                   files["wave"], files["load"], *changes.get("options", ()))]


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_playback_input_is_one_line(stand_in, capsys, tmp_path, case):
    code = cli.main(bad_playback(tmp_path, case))
    out, err = capsys.readouterr()

    assert code != 0
    assert out == "" and stand_in.calls == []
    cell = BAD_INPUTS[case][2].get("cell", "nand3_1")
    one_line(err, f"hisens playback: hd ", f" {cell}: ", *BAD_INPUTS[case][3])


@pytest.mark.parametrize("case", ["times not increasing", "include", "missing model", "unknown pin"])
def test_debug_adds_the_traceback(stand_in, capsys, tmp_path, case):
    code = cli.main(bad_playback(tmp_path, case, ("--debug",)))
    _, err = capsys.readouterr()

    assert code != 0
    assert err.startswith("Traceback")
    assert err.splitlines()[-1].startswith("hisens playback: hd tt ")


def test_playback_failure_inside_a_run_is_one_line(stand_in, monkeypatch, capsys):
    def failing(*args, **options):
        raise playback.PlaybackError("an input edge starts at -1 ns, before the run")

    monkeypatch.setattr(playback, "play_wave", failing)
    code = cli.main(playback_args())
    _, err = capsys.readouterr()

    assert code != 0
    one_line(err, "hisens playback: hd tt nand3_1: playback: an input edge starts")


def test_the_command_prints_one_line_and_exits_non_zero(tmp_path):
    args = [sys.executable, "-m", "hisens", "playback", "--lib", "hd", "--cell", "nand3_1",
            "--pin", "A", "--edge", "rise", "--wave", str(CASES / "user_edge.pwl"),
            "--load", str(CASES / "user_rc_load.sp"), "--corner", "ss"]
    plain = subprocess.run(args, capture_output=True, text=True, cwd=kit.ROOT, check=False)
    debug = subprocess.run(args[:3] + ["--debug"] + args[3:], capture_output=True, text=True,
                           cwd=kit.ROOT, check=False)

    assert plain.returncode == 1 and plain.stdout == ""
    one_line(plain.stderr, "hisens playback: hd ss nand3_1: corner: no corner ss in "
                           "signoff/hd.limits.toml, which lists tt")
    assert debug.returncode == 1
    assert debug.stderr.startswith("Traceback")
    assert debug.stderr.splitlines()[-1] == plain.stderr.strip()


# A cell that the pending list leaves out of the written library

def test_left_out_cell_builds_models_and_no_liberty(monkeypatch, tmp_path):
    stale = tmp_path / "sky130_fd_sc_hd__inv_8.lib"
    stale.write_text("library (old) {}\n")
    written = []
    monkeypatch.setattr(cli.pending, "left_out", lambda lib, corner: ["inv_8"])
    monkeypatch.setattr(build, "build_models",
                        lambda lib, short, corner: model.model_path(kit.ROOT, lib, corner.name, short))
    monkeypatch.setattr(build, "build_liberty", lambda *args, **options: written.append(args))
    monkeypatch.setattr(build, "liberty_path", lambda root, lib, corner, full: tmp_path / f"{full}.lib")

    text = cli.build_one("hd", "inv_8", "tt", True)
    assert "Liberty left out, as signoff/pending lists hd:liberty:sky130_fd_sc_hd__inv_8/tt/present" in text
    assert not written and not stale.exists()


def test_cell_that_is_not_left_out_writes_its_liberty(monkeypatch, tmp_path):
    written = []
    monkeypatch.setattr(cli.pending, "left_out", lambda lib, corner: ["xor2_1"])
    monkeypatch.setattr(build, "build_models",
                        lambda lib, short, corner: model.model_path(kit.ROOT, lib, corner.name, short))
    monkeypatch.setattr(build, "build_liberty", lambda lib, short, corner, **options:
                        written.append(short) or kit.ROOT / "build" / "lib" / f"{short}.lib")
    monkeypatch.setattr(build, "liberty_report", lambda root, lib, corner, short: {"arcs": []})
    monkeypatch.setattr(build, "grid_summary", lambda summary: "grid")
    cli.build_one("hd", "inv_8", "tt", True)
    assert written == ["inv_8"]
