import dataclasses
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hisens import kit, logic, spice
from hisens.logic import Arc, LogicError, Row, TruthTable
from hisens.netlist import read_cell, stages

CASES = Path(__file__).parent / "cases"
RUNS = kit.ROOT / "build/run/tests/logic"
TT = kit.Corner("tt", "tt", 1.8, 25.0)


def table_of(inputs, rule, cell="case"):
    """A truth table with one output X, from a rule over the input vector."""
    table = TruthTable(cell, TT, list(inputs), ["X"])
    for vector in logic.vectors(inputs):
        table.rows.append(Row(vector, {}, {"X": int(rule(vector))}))
    return table


def liberty_value(expression, vector):
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(python, {}, dict(vector)))


def inverter():
    return read_cell("hd", "case_inv", CASES / "netlist_inv.spice")


# Levels and vectors

def test_level_limits():
    vdd = 1.8
    assert logic.logic_level(0.9 * vdd + 1e-6, vdd, "Y") == 1
    assert logic.logic_level(0.1 * vdd - 1e-6, vdd, "Y") == 0
    with pytest.raises(LogicError):
        logic.logic_level(0.9 * vdd - 1e-6, vdd, "Y")
    with pytest.raises(LogicError):
        logic.logic_level(0.1 * vdd + 1e-6, vdd, "Y")


def test_vectors_count_with_first_input_most_significant():
    assert logic.vectors(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                         {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_deck_alters_every_input_in_one_loop():
    cell = read_cell("hd", "case_nand2", CASES / "netlist_nand2.spice")
    text = logic.deck(cell, TT, "truth.dat")
    assert text.startswith("* hisens truth table of sky130_fd_sc_hd__case_nand2 at corner tt\n")
    assert text.count(" op\n") == 1
    assert "repeat 4" in text
    assert "compose level0 values 0 0 1.8 1.8" in text
    assert "compose level1 values 0 1.8 0 1.8" in text
    assert "v(xdut.mid)" in text and "v(Y)" in text
    assert ".temp 25" in text


# Reading operating points

def test_read_table():
    table = logic.read_table(inverter(), TT, CASES / "netlist_inv_truth.dat")
    assert [row.levels["Y"] for row in table.rows] == [1, 0]
    assert table.row({"A": 1}).voltages["VPWR"] == 1.8
    assert logic.function(table, "Y") == "(!A)"


@pytest.mark.parametrize("file,error,message", [
    ("netlist_inv_truth_short.dat", LogicError, "1 operating points for 2"),
    ("netlist_inv_truth_midrail.dat", LogicError, "settles at 0.9 V"),
    ("netlist_inv_truth_stuck.dat", LogicError, "input A is at 0 V"),
    ("netlist_inv_truth_garbled.dat", spice.SpiceError, "could not convert"),
    ("netlist_inv_truth_absent.dat", spice.SpiceError, "no data file"),
])
def test_read_table_refuses(file, error, message):
    with pytest.raises(error, match=message):
        logic.read_table(inverter(), TT, CASES / file)


def test_row_lookup_refuses():
    table = table_of(["A", "B"], lambda v: v["A"] and v["B"])
    with pytest.raises(LogicError):
        table.row({"A": 1})
    with pytest.raises(LogicError):
        table.level({"A": 1, "B": 1}, "Y")


# Function

RULES = {
    "inv": (["A"], lambda v: not v["A"]),
    "nand3": (["A", "B", "C"], lambda v: not (v["A"] and v["B"] and v["C"])),
    "xor2": (["A", "B"], lambda v: v["A"] != v["B"]),
    "mux2": (["A0", "A1", "S"], lambda v: v["A1"] if v["S"] else v["A0"]),
    "a21oi": (["A1", "A2", "B1"], lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    "tie_low": (["A"], lambda v: 0),
    "tie_high": (["A"], lambda v: 1),
}


@pytest.mark.parametrize("name", RULES)
def test_function_matches_table(name):
    inputs, rule = RULES[name]
    text = logic.function(table_of(inputs, rule), "X")
    for vector in logic.vectors(inputs):
        assert liberty_value(text, vector) == int(rule(vector))


def test_function_forms():
    assert logic.function(table_of(*RULES["inv"]), "X") == "(!A)"
    assert logic.function(table_of(*RULES["nand3"]), "X") == "(!A) | (!B) | (!C)"
    assert logic.function(table_of(*RULES["mux2"]), "X") == "(A0 & !S) | (A1 & S)"
    assert logic.function(table_of(*RULES["tie_low"]), "X") == "0"


def test_function_unknown_output():
    with pytest.raises(LogicError):
        logic.function(table_of(*RULES["inv"]), "Y")


def liberty_text(functions):
    cells = []
    for name, (inputs, text) in functions.items():
        pins = "".join(f"    pin ({pin}) {{ direction : input; capacitance : 0.001; }}\n" for pin in inputs)
        cells.append(f"  cell ({name}) {{\n{pins}"
                     f"    pin (X) {{ direction : output; function : \"{text}\"; }}\n  }}\n")
    return ("library (functions) {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n"
            "  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n  capacitive_load_unit (1, pf);\n"
            + "".join(cells) + "}\n")


def tool_messages(path):
    """Output of OpenSTA and Yosys reading a Liberty file, or a complaint when either fails."""
    for tool in ("sta", "yosys"):
        if not shutil.which(tool):
            return f"{tool} is not on PATH"
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\n")
    runs = [subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                           capture_output=True, text=True, check=False),
            subprocess.run(["yosys", "-q", "-p", f"read_liberty {path}"],
                           capture_output=True, text=True, check=False)]
    messages = [run.stdout + run.stderr for run in runs]
    messages += [f"exit {run.returncode}" for run in runs if run.returncode]
    return "".join(message for message in messages if re.search(r"\S", message))


def test_tools_read_functions(tmp_path):
    functions = {name: (inputs, logic.function(table_of(inputs, rule), "X"))
                 for name, (inputs, rule) in RULES.items()}
    path = tmp_path / "functions.lib"
    path.write_text(liberty_text(functions))
    assert tool_messages(path) == ""


def test_tools_refuse_a_bad_function(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text(liberty_text({"bad": (["A"], "(A & !Q)")}))
    assert tool_messages(path) != ""


# Arcs

def test_nand3_arcs():
    table = table_of(*RULES["nand3"])
    found = logic.arcs(table, "X")
    assert [(arc.pin, arc.side, arc.sense) for arc in found] == [
        ("A", {"B": 1, "C": 1}, "negative_unate"),
        ("B", {"A": 1, "C": 1}, "negative_unate"),
        ("C", {"A": 1, "B": 1}, "negative_unate"),
    ]
    assert found[1].before() == {"A": 1, "C": 1, "B": 0}
    assert found[1].after() == {"A": 1, "C": 1, "B": 1}


def test_xor_arcs_both_senses():
    table = table_of(*RULES["xor2"])
    assert [(arc.pin, arc.side, arc.sense) for arc in logic.arcs(table, "X")] == [
        ("A", {"B": 0}, "positive_unate"),
        ("A", {"B": 1}, "negative_unate"),
        ("B", {"A": 0}, "positive_unate"),
        ("B", {"A": 1}, "negative_unate"),
    ]


def test_a21oi_arc_states():
    table = table_of(*RULES["a21oi"])
    found = logic.arcs(table, "X")
    assert [arc.pin for arc in found] == ["A1", "A2", "B1", "B1", "B1"]


@pytest.mark.parametrize("name,pin,expected", [
    ("nand3", "B", "negative_unate"),
    ("mux2", "A0", "positive_unate"),
    ("xor2", "A", "non_unate"),
    ("mux2", "S", "non_unate"),
])
def test_unateness(name, pin, expected):
    assert logic.unateness(table_of(*RULES[name]), pin, "X") == expected


def test_unateness_both_orders():
    # S rises the output with A0 low and A1 high, and drops it in the other side state
    rising_first = table_of(["S", "A0", "A1"], lambda v: v["A1"] if v["S"] else v["A0"])
    falling_first = table_of(["S", "A1", "A0"], lambda v: v["A1"] if v["S"] else v["A0"])
    assert [arc.sense for arc in logic.arcs(rising_first, "X") if arc.pin == "S"] == \
        ["positive_unate", "negative_unate"]
    assert [arc.sense for arc in logic.arcs(falling_first, "X") if arc.pin == "S"] == \
        ["negative_unate", "positive_unate"]
    assert logic.unateness(rising_first, "S", "X") == logic.unateness(falling_first, "S", "X") == "non_unate"


def test_unateness_refuses():
    table = table_of(["A", "B"], lambda v: not v["A"])
    with pytest.raises(LogicError, match="never toggles"):
        logic.unateness(table, "B", "X")
    with pytest.raises(LogicError):
        logic.unateness(table, "C", "X")
    with pytest.raises(LogicError):
        logic.arcs(table, "Y")


# Transistor netlists in ngspice

RUN_CELLS = [(lib, name) for lib in kit.LIBRARIES for name in ("inv_8", "nand3_1")]


def evaluate_or_error(cell, corner, run_dir):
    try:
        return logic.evaluate(cell, corner, run_dir)
    except Exception as err:
        return err


@pytest.fixture(scope="module")
def evaluated():
    """One ngspice process per cell and library, plus the broken cell, run side by side."""
    jobs = {(lib, name): (read_cell(lib, name), kit.corner(lib, "tt"), RUNS / f"{lib}_{name}")
            for lib, name in RUN_CELLS}
    jobs["broken"] = (read_cell("hd", "case_broken", CASES / "netlist_broken.spice"),
                      kit.corner("hd", "tt"), RUNS / "broken")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {key: pool.submit(evaluate_or_error, *job) for key, job in jobs.items()}
    return {key: future.result() for key, future in futures.items()}


@pytest.mark.parametrize("lib", kit.LIBRARIES)
def test_inv_8(evaluated, lib):
    table = evaluated[(lib, "inv_8")]
    assert isinstance(table, TruthTable), table
    assert logic.function(table, "Y") == "(!A)"
    assert [(arc.pin, arc.side, arc.sense) for arc in logic.arcs(table, "Y")] == [("A", {}, "negative_unate")]
    assert table.corner.temp == 25


@pytest.mark.parametrize("lib", kit.LIBRARIES)
def test_nand3_1(evaluated, lib):
    table = evaluated[(lib, "nand3_1")]
    assert isinstance(table, TruthTable), table
    assert logic.function(table, "Y") == "(!A) | (!B) | (!C)"
    found = logic.arcs(table, "Y")
    assert [(arc.pin, arc.side) for arc in found] == [
        ("A", {"B": 1, "C": 1}), ("B", {"A": 1, "C": 1}), ("C", {"A": 1, "B": 1})]
    assert all(isinstance(arc, Arc) and arc.sense == "negative_unate" for arc in found)
    assert [logic.unateness(table, pin, "Y") for pin in "ABC"] == ["negative_unate"] * 3


@pytest.mark.parametrize("lib", kit.LIBRARIES)
def test_nand3_1_stack_nodes(evaluated, lib):
    table = evaluated[(lib, "nand3_1")]
    cell = read_cell(lib, "nand3_1")
    [stage] = stages(cell)
    for row in table.rows:
        assert set(row.voltages) == set(cell.nets)
        for node in stage.internal:
            assert -0.05 < row.voltages[node] < table.corner.vdd + 0.05
    conducting = table.row({"A": 1, "B": 1, "C": 1})
    assert all(conducting.voltages[node] < 0.1 for node in stage.internal)


def test_failed_run_raises(evaluated):
    assert isinstance(evaluated["broken"], spice.SpiceError)


def test_unknown_library_raises():
    cell = dataclasses.replace(inverter(), lib="nokit")
    with pytest.raises(kit.KitError):
        logic.evaluate(cell, TT, RUNS / "nokit")
