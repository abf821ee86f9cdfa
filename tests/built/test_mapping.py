"""Yosys maps a small design onto the written Liberty files, and OpenSTA times the result.

ABC cannot map onto the written cells directly, because its Liberty reader rejects a
library with fewer than three functions and its genlib mappers need a 2-input gate.
ABC therefore maps onto reference gates, and cellmatch replaces each of them with the
library cell whose Liberty function has the same truth table.
"""

import json
import math
import re
import shutil
import subprocess
from collections import Counter

import pytest

from hisens import kit, pending

RUNS = kit.ROOT / "build" / "run" / "tests" / "mapping"
CASES = kit.ROOT / "tests" / "cases"
CORNER = "tt"
LIBRARIES = ("hd", "hdll")
EXPECTED = ("inv_8", "nand3_1", "buf_8", "a21oi_2", "xor2_1", "mux2_1")

DESIGN = CASES / "mapping_small.v"
TOP = "mapping_small"
FLOP_DESIGN = CASES / "mapping_flop.v"
FLOP_TOP = "mapping_flop"
REFERENCE_GATES = CASES / "mapping_gates.v"
TECHMAP = CASES / "mapping_techmap.v"

# ABC targets for the reference gates. The 2-input NAND is only there because
# the mapper needs it, and mapping_techmap.v rebuilds it from the 3-input one.
GENLIB = """\
GATE mapping_inv 1 Y=!A;
PIN * INV 1 999 1 0 1 0
GATE mapping_buf 2 Y=A;
PIN * NONINV 1 999 2 0 2 0
GATE mapping_nand2 2 Y=!(A*B);
PIN * INV 1 999 1 0 1 0
GATE mapping_nand3 2 Y=!(A*B*C);
PIN * INV 1 999 1 0 1 0
GATE mapping_a21oi 2 Y=!(A1*A2+B1);
PIN * INV 1 999 1 0 1 0
GATE mapping_xor2 2 Y=A*!B+!A*B;
PIN * UNKNOWN 1 999 1 0 1 0
GATE mapping_mux2 2 Y=A0*!S+A1*S;
PIN * UNKNOWN 1 999 1 0 1 0
"""
REFERENCE = "mapping_inv mapping_buf mapping_nand3 mapping_a21oi mapping_xor2 mapping_mux2"

# The default ABC script ends in &nf, which crashes on this genlib, so the
# classic mapper is used instead.
ABC_SCRIPT = "+strash;dc2;strash;dch,-f;map;topo"

# Timing context
PERIOD_NS = 1.0
INPUT_DELAY_NS = 0.0
INPUT_TRANSITION_NS = 0.05
LOAD_PF = 0.01

TIMEOUT_S = 120
PROBLEM = re.compile(r"warning|error", re.I)


def written_files(lib):
    return sorted((kit.ROOT / "build" / "lib" / lib / CORNER).glob("*.lib"))


def liberty_cells(path):
    return re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', path.read_text(), re.M)


def missing_cells(lib, files):
    """Cells of EXPECTED that no written file holds, less those the pending list leaves out."""
    present = {cell for path in files for cell in liberty_cells(path)}
    left_out = pending.left_out(lib, CORNER)
    return [short for short in EXPECTED
            if short not in left_out and kit.cell_name(lib, short) not in present]


def run_tool(command, run_dir, name):
    """Run a tool in run_dir, keep its log there, and list its warning and error lines."""
    proc = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                          timeout=TIMEOUT_S, check=False)
    text = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(text)
    problems = [line for line in text.splitlines() if PROBLEM.search(line)]
    if proc.returncode != 0:
        problems.append(f"{command[0]} exited {proc.returncode}")
    return text, problems


# Mapping

def map_design(design, top, files, run_dir):
    """Map design onto the cells of files; the mapped netlist, its cell counts and the Yosys problems."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    genlib = run_dir / "reference.genlib"
    genlib.write_text(GENLIB)
    netlist = run_dir / f"{top}.v"
    dump = run_dir / f"{top}.json"

    full = [f"read_liberty {path}" for path in files]
    blackbox = [f"read_liberty -lib {path}" for path in files]
    script = [
        "# library functions",
        *full,
        "cellmatch -derive_luts",
        "design -stash cells",
        "",
        "# generic mapping",
        f"read_verilog {design}",
        # synth skips its own ABC pass, whose scorr step warns on every combinational design.
        f"synth -top {top} -noabc",
        f"abc -genlib {genlib} -script {ABC_SCRIPT}",
        f"techmap -map {TECHMAP}",
        "insbuf -buf mapping_buf A Y",
        "",
        "# reference gates to library cells",
        f"read_verilog {REFERENCE_GATES}",
        f"cellmatch -lib cells {REFERENCE}",
        "techmap -map %$cellmatch",
        f"delete {REFERENCE}",
        *blackbox,
        "opt_clean",
        "stat",
        f"write_verilog -noattr -noexpr {netlist}",
        f"write_json {dump}",
    ]
    (run_dir / "mapping.ys").write_text("\n".join(script) + "\n")
    _, problems = run_tool(["yosys", "-s", "mapping.ys"], run_dir, "yosys")

    counts = Counter()
    if dump.exists():
        module = json.loads(dump.read_text())["modules"].get(top, {})
        counts.update(cell["type"] for cell in module.get("cells", {}).values())
    return {"netlist": netlist, "counts": counts, "problems": problems}


def mapping_problems(mapping, files):
    problems = list(mapping["problems"])
    library = {cell for path in files for cell in liberty_cells(path)}
    counts = mapping["counts"]
    if not counts:
        problems.append("the mapped netlist has no cells")
    problems += [f"{count} x {cell} is not a cell of the written libraries"
                 for cell, count in sorted(counts.items()) if cell not in library]
    problems += [f"{cell} is never used" for cell in sorted(library) if not counts[cell]]
    return problems


# Timing

def time_design(files, netlist, top, run_dir):
    """Time the mapped netlist with OpenSTA; the worst path delay (ns) and the OpenSTA problems."""
    run_dir.mkdir(parents=True, exist_ok=True)
    script = [f"read_liberty {path}" for path in files] + [
        f"read_verilog {netlist}",
        f"link_design {top}",
        "set_cmd_units -time ns -capacitance pF",
        f"create_clock -name virtual -period {PERIOD_NS}",
        f"set_input_delay {INPUT_DELAY_NS} -clock virtual [all_inputs]",
        "set_output_delay 0.0 -clock virtual [all_outputs]",
        f"set_input_transition {INPUT_TRANSITION_NS} [all_inputs]",
        f"set_load {LOAD_PF} [all_outputs]",
        "report_checks -path_delay max -digits 4",
    ]
    (run_dir / "timing.tcl").write_text("\n".join(script) + "\n")
    text, problems = run_tool(["sta", "-no_init", "-no_splash", "-exit", "timing.tcl"],
                              run_dir, "sta")

    arrival = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
    if not arrival:
        return None, problems + ["OpenSTA reported no path"]
    try:
        delay = float(arrival.group(1)) - INPUT_DELAY_NS
    except ValueError:
        return None, problems + [f"arrival time {arrival.group(1)} is not a number"]
    if not (math.isfinite(delay) and delay > 0.0):
        problems.append(f"path delay {delay} ns is not a positive finite number")
    return delay, problems


def garble_table(source, target):
    """Copy source with the last number of its first cell_rise row dropped."""
    text = source.read_text()
    start = text.index('values ("', text.index("cell_rise")) + len('values ("')
    end = text.index('"', start)
    target.write_text(text[:start] + text[start:end].rsplit(",", 1)[0] + text[end:])


# Written libraries

@pytest.fixture(scope="module", params=LIBRARIES)
def mapped(request):
    lib = request.param
    files = written_files(lib)
    run_dir = RUNS / lib
    mapping = map_design(DESIGN, TOP, files, run_dir)
    delay, timing = time_design(files, mapping["netlist"], TOP, run_dir)

    print(f"\n{lib}: {', '.join(f'{count} x {cell}' for cell, count in sorted(mapping['counts'].items()))}, "
          f"path delay {delay} ns")
    return {"lib": lib, "files": files, "run_dir": run_dir, "mapping": mapping,
            "delay": delay, "timing": timing}


def test_expected_cells_are_written(mapped):
    assert mapped["files"], f"no Liberty file under build/lib/{mapped['lib']}/{CORNER}"
    missing = missing_cells(mapped["lib"], mapped["files"])
    assert not missing, f"{mapped['lib']} {CORNER}: no Liberty file has {', '.join(missing)}"


def test_design_maps_onto_the_written_cells(mapped):
    problems = mapping_problems(mapped["mapping"], mapped["files"])
    assert not problems, "Yosys mapping:\n" + "\n".join(problems)


def test_opensta_times_the_mapped_design(mapped):
    assert not mapped["timing"], "OpenSTA:\n" + "\n".join(mapped["timing"])
    assert mapped["delay"] is not None and 0.0 < mapped["delay"] < PERIOD_NS


# Garbled input

def test_missing_cell_is_reported(mapped):
    files = [path for path in mapped["files"] if "nand3_1" not in path.name]
    assert "nand3_1" in missing_cells(mapped["lib"], files)


def test_broken_table_fails_the_timing_check(mapped):
    assert mapped["files"], "no Liberty file to garble"
    run_dir = mapped["run_dir"] / "garbled"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    files = [run_dir / path.name for path in mapped["files"]]
    garble_table(mapped["files"][0], files[0])
    for source, target in zip(mapped["files"][1:], files[1:]):
        shutil.copyfile(source, target)

    _, problems = time_design(files, mapped["mapping"]["netlist"], TOP, run_dir)
    assert any("cell_rise" in line and "columns" in line for line in problems), problems


def test_flip_flop_fails_the_mapping_check(mapped):
    mapping = map_design(FLOP_DESIGN, FLOP_TOP, mapped["files"], mapped["run_dir"] / "flop")
    problems = mapping_problems(mapping, mapped["files"])
    assert any("$_DFF" in line and "not a cell" in line for line in problems), problems
