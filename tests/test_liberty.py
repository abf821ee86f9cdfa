import copy
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from hisens import kit, kitlib, liberty

CASES = Path(__file__).parent / "cases"

# Made-up grids and numbers: nothing here is a characterised value.
TRANSITIONS = np.array([0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 1.5])
LOADS = np.array([0.0005, 0.001, 0.003, 0.01, 0.03, 0.1, 0.3])
REFINED = np.array([0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 1.5])


def fake_table(index_1, index_2, offset):
    values = offset + 0.2 * index_1[:, None] + 3.0 * index_2[None, :]
    return index_1, index_2, values


def fake_tables(offset, index_1=TRANSITIONS):
    return {name: fake_table(index_1, LOADS, offset + 0.001 * k)
            for k, name in enumerate(kitlib.TABLE_NAMES)}


def fake_cells():
    inverter = liberty.Cell(
        "fake_inv", 2.5, [liberty.InputPin("A", 0.004, 0.002)],
        liberty.OutputPin("Y", "(!A)"),
        [liberty.Timing("A", "negative_unate", fake_tables(0.01, REFINED))])
    three = liberty.Cell(
        "fake_mux", 7.5, [liberty.InputPin(name, 0.003, 0.0025) for name in ("A", "B", "S")],
        liberty.OutputPin("X", "(A&!S) | (B&S)"),
        [liberty.Timing("A", "positive_unate", fake_tables(0.02)),
         liberty.Timing("B", "positive_unate", fake_tables(0.03)),
         liberty.Timing("S", "positive_unate", fake_tables(0.04), "(!A&B)", "A==1'b0 && B==1'b1"),
         liberty.Timing("S", "negative_unate", fake_tables(0.05), "(A&!B)", "A==1'b1 && B==1'b0")])
    return [inverter, three]


def tt_header(lib):
    return kitlib.header(lib, kit.corner(lib, "tt"))


@pytest.fixture(scope="module", params=["hd", "hdll"])
def written(request, tmp_path_factory):
    path = tmp_path_factory.mktemp(request.param) / "fake.lib"
    liberty.write(path, f"hisens_fake_{request.param}", tt_header(request.param), fake_cells())
    return request.param, path


def sta_problems(path, tmp_path):
    """Warning and error lines OpenSTA prints on reading path, and the cells it lists."""
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120, check=False)
    text = proc.stdout + proc.stderr
    problems = [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]
    if proc.returncode != 0:
        problems.append(f"sta exited {proc.returncode}")
    return problems, re.findall(r"^cell (\S+)$", text, re.M)


def yosys_problems(path):
    proc = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                          capture_output=True, text=True, timeout=120, check=False)
    text = proc.stdout + proc.stderr
    problems = [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]
    if proc.returncode != 0:
        problems.append(f"yosys exited {proc.returncode}")
    return problems, re.search(r"Imported (\d+) cell types", text)


# round trip

def test_tables_read_back(written):
    tables = liberty.read_tables(written[1])
    assert sorted(tables) == ["fake_inv", "fake_mux"]
    assert sorted(tables["fake_mux"]) == ["A", "B", "S when (!A&B)", "S when (A&!B)"]
    index_1, index_2, values = tables["fake_inv"]["A"]["cell_fall"]
    expected = fake_tables(0.01, REFINED)["cell_fall"]
    assert np.allclose(index_1, expected[0]) and np.allclose(index_2, expected[1])
    assert values.shape == (9, 7) and np.allclose(values, expected[2], atol=1e-10)


def test_header_pins_and_templates(written):
    text = written[1].read_text()
    assert text.splitlines()[0].startswith("/*") and "hisens build" in text.splitlines()[0]
    library = parse_liberty(text)
    templates = sorted(str(g.args[0]).strip('"') for g in library.get_groups("lu_table_template"))
    assert "delay_9x7" in templates and "delay_7x7" in templates
    inverter = library.get_groups("cell")[0]
    pin = inverter.get_groups("pin")[0]
    assert pin["capacitance"] == pytest.approx(0.003)
    assert sorted(str(g.args[0]).strip('"') for g in inverter.get_groups("pg_pin")) == [
        "VGND", "VNB", "VPB", "VPWR"]
    assert str(pin["related_power_pin"]).strip('"') == "VPWR"


def test_header_values_follow_the_kit_header(written):
    lib, path = written
    header = tt_header(lib)
    library = parse_liberty(path.read_text())
    assert library["slew_derate_from_library"] == header.slew_derate
    assert library["slew_lower_threshold_pct_fall"] == header.thresholds["slew_lower_threshold_pct_fall"]
    assert library["nom_voltage"] == header.nom_voltage
    assert len(library.get_groups("normalized_driver_waveform")) == (1 if lib == "hd" else 0)


def test_supply_override(tmp_path):
    path = tmp_path / "droop.lib"
    liberty.write(path, "hisens_fake_droop", tt_header("hd"), fake_cells(),
                  supply=1.53, conditions_name="tt_025C_1v53")
    library = parse_liberty(path.read_text())
    assert library["nom_voltage"] == 1.53
    condition = library.get_group("operating_conditions")
    assert str(condition.args[0]).strip('"') == "tt_025C_1v53" and condition["voltage"] == 1.53
    supplies = {str(a.value[0]).strip('"'): a.value[1]
                for a in library.attributes if a.name == "voltage_map"}
    assert supplies["VPWR"] == supplies["VPB"] == 1.53 and supplies["VGND"] == 0.0


# tools

def test_opensta_reads_without_warning(written, tmp_path):
    problems, cells = sta_problems(written[1], tmp_path)
    assert problems == []
    assert sorted(cells) == ["fake_inv", "fake_mux"]


def test_yosys_reads_without_warning(written):
    problems, imported = yosys_problems(written[1])
    assert problems == []
    assert imported and imported.group(1) == "2"


def test_opensta_check_catches_a_warning(tmp_path):
    problems, _ = sta_problems(CASES / "liberty_unknown_sense.lib", tmp_path)
    assert any("timing_sense" in line for line in problems)


def test_yosys_check_catches_an_error(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text((CASES / "liberty_unknown_sense.lib").read_text().replace(
        'related_pin : "A";', 'related_pin "A";'))
    problems, imported = yosys_problems(broken)
    assert problems and not imported


# bad input

def spoil(change):
    cells = copy.deepcopy(fake_cells())
    change(cells[1])
    return cells


def set_value(cell, table, value):
    index_1, index_2, values = cell.timing[0].tables[table]
    values = values.copy()
    values[2, 3] = value
    cell.timing[0].tables[table] = (index_1, index_2, values)


def wrong_shape(cell):
    index_1, index_2, values = cell.timing[0].tables["cell_rise"]
    cell.timing[0].tables["cell_rise"] = (index_1, index_2, values[:, :-1])


def unsorted_index(cell):
    index_1, index_2, values = cell.timing[0].tables["cell_rise"]
    cell.timing[0].tables["cell_rise"] = (index_1[::-1], index_2, values)


SPOILERS = {
    "nan": lambda cell: set_value(cell, "cell_rise", float("nan")),
    "inf": lambda cell: set_value(cell, "fall_transition", float("inf")),
    "wrong shape": wrong_shape,
    "unsorted index": unsorted_index,
    "unknown related pin": lambda cell: setattr(cell.timing[0], "related_pin", "Q"),
    "unknown sense": lambda cell: setattr(cell.timing[0], "timing_sense", "negative"),
    "repeated group": lambda cell: cell.timing.append(cell.timing[0]),
    "unknown table": lambda cell: cell.timing[0].tables.update(rise_power=cell.timing[0].tables["cell_rise"]),
    "no table": lambda cell: cell.timing[0].tables.clear(),
    "negative capacitance": lambda cell: setattr(cell.inputs[0], "fall_capacitance", -0.001),
    "nan area": lambda cell: setattr(cell, "area", float("nan")),
    "quote in function": lambda cell: setattr(cell.output, "function", '(A"B)'),
}


@pytest.mark.parametrize("name", sorted(SPOILERS))
def test_bad_cell_raises_before_writing(tmp_path, name):
    path = tmp_path / "bad.lib"
    with pytest.raises(liberty.LibertyError):
        liberty.write(path, "hisens_fake", tt_header("hdll"), spoil(SPOILERS[name]))
    assert not path.exists()


def test_header_without_supply_pin_raises(tmp_path):
    header = tt_header("hdll")
    del header.voltage_map["VNB"]
    with pytest.raises(liberty.LibertyError):
        liberty.write(tmp_path / "bad.lib", "hisens_fake", header, fake_cells())
    with pytest.raises(liberty.LibertyError):
        liberty.write(tmp_path / "bad.lib", "hisens_fake", tt_header("hdll"), [])


def test_garbled_file_raises_on_reading(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.read_tables(CASES / "liberty_ragged.lib")
    with pytest.raises(liberty.LibertyError):
        liberty.read_tables(tmp_path / "absent.lib")
    text = (CASES / "liberty_unknown_sense.lib").read_text()
    start = text.index("            timing () {")
    end = text.index("        }\n    }\n}")
    broken = tmp_path / "broken.lib"
    for spoilt in (text.replace('related_pin : "A";', 'related_pin "A";'),
                   text.replace("cell_rise (", "cell_rose ("),
                   text[:end] + text[start:]):
        broken.write_text(spoilt)
        with pytest.raises(liberty.LibertyError):
            liberty.read_tables(broken)
