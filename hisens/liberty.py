"""Writing NLDM Liberty from CSM playback, and reading its tables back.

The header (units, thresholds, derate, conditions, voltage map, driver
waveform) comes from kitlib.header of the corner. Every value of a cell is
checked before a single line is written, so a bad table never reaches a file.
"""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .kitlib import TABLE_NAMES, Header

SENSES = ("positive_unate", "negative_unate", "non_unate")
SUPPLY_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
               ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))
INDENT = "    "


class LibertyError(Exception):
    pass


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class OutputPin:
    name: str
    function: str


@dataclass
class Timing:
    """One timing group; tables maps a table name to (index_1 ns, index_2 pF, values ns)."""
    related_pin: str
    timing_sense: str
    tables: dict = field(default_factory=dict)
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    inputs: list
    output: OutputPin
    timing: list


def arc_key(related_pin, when=None):
    """Key of a timing group in read_tables: the related pin, and its when if any."""
    return related_pin if when is None else f"{related_pin} when {when}"


# checks

def check_name(name, what):
    if not isinstance(name, str) or not name or any(c in name for c in '"\\\n'):
        raise LibertyError(f"{what}: bad name {name!r}")


def check_positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise LibertyError(f"{what} is not a number: {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise LibertyError(f"{what} must be positive and finite, got {value}")


def check_index(index, what):
    try:
        array = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as err:
        raise LibertyError(f"{what} is not a vector of numbers") from err
    if array.ndim != 1 or array.size == 0:
        raise LibertyError(f"{what} must be a non-empty vector, got shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise LibertyError(f"{what} holds a value that is negative or not finite")
    if np.any(np.diff(array) <= 0):
        raise LibertyError(f"{what} is not strictly increasing")
    return array


def check_table(table, what):
    if not isinstance(table, (tuple, list)) or len(table) != 3:
        raise LibertyError(f"{what} must be (index_1, index_2, values)")
    index_1 = check_index(table[0], f"{what} index_1")
    index_2 = check_index(table[1], f"{what} index_2")
    try:
        values = np.asarray(table[2], dtype=float)
    except (TypeError, ValueError) as err:
        raise LibertyError(f"{what} values are not numbers") from err
    if values.shape != (index_1.size, index_2.size):
        raise LibertyError(f"{what} values have shape {values.shape}, "
                           f"indices {index_1.size} x {index_2.size}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{what} holds a value that is not finite")
    return index_1, index_2, values


def check_header(header):
    if not isinstance(header, Header):
        raise LibertyError("header must come from kitlib.header")
    missing = [net for net, _, _ in SUPPLY_PINS if net not in header.voltage_map]
    if missing:
        raise LibertyError(f"header voltage_map lacks {', '.join(missing)}")
    check_positive(header.nom_voltage, "nom_voltage")


def check_cell(cell):
    if not isinstance(cell, Cell):
        raise LibertyError(f"not a Cell: {cell!r}")
    check_name(cell.name, "cell")
    check_positive(cell.area, f"{cell.name} area")
    if not cell.inputs:
        raise LibertyError(f"{cell.name} has no input pin")
    names = set()
    for pin in cell.inputs:
        check_name(pin.name, f"{cell.name} input")
        check_positive(pin.rise_capacitance, f"{cell.name} {pin.name} rise_capacitance")
        check_positive(pin.fall_capacitance, f"{cell.name} {pin.name} fall_capacitance")
        names.add(pin.name)
    check_name(cell.output.name, f"{cell.name} output")
    if len(names | {cell.output.name}) != len(cell.inputs) + 1:
        raise LibertyError(f"{cell.name} repeats a pin name")
    check_name(cell.output.function, f"{cell.name} function")
    if not cell.timing:
        raise LibertyError(f"{cell.name} has no timing group")

    groups = set()
    checked = []
    for timing in cell.timing:
        what = f"{cell.name} {arc_key(timing.related_pin, timing.when)}"
        if timing.related_pin not in names:
            raise LibertyError(f"{what}: related_pin is not an input of the cell")
        if timing.timing_sense not in SENSES:
            raise LibertyError(f"{what}: unknown timing_sense {timing.timing_sense!r}")
        for text, label in ((timing.when, "when"), (timing.sdf_cond, "sdf_cond")):
            if text is not None:
                check_name(text, f"{what} {label}")
        key = (timing.related_pin, timing.when)
        if key in groups:
            raise LibertyError(f"{what}: two timing groups for the same pin and when")
        groups.add(key)
        if not timing.tables:
            raise LibertyError(f"{what}: no table")
        unknown = set(timing.tables) - set(TABLE_NAMES)
        if unknown:
            raise LibertyError(f"{what}: unknown table {sorted(unknown)[0]!r}")
        tables = {name: check_table(timing.tables[name], f"{what} {name}")
                  for name in TABLE_NAMES if name in timing.tables}
        checked.append((timing, tables))
    return checked


# text

def number(value):
    return f"{float(value):.10f}"


def quoted_list(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def placeholders(count):
    return '"' + ", ".join(str(k) for k in range(1, count + 1)) + '"'


def template_name(rows, columns):
    return f"delay_{rows}x{columns}"


def header_lines(library_name, header, sizes):
    lines = [
        "/* Generated by hisens from CSM playback (hisens build). */",
        f'library ("{library_name}") {{',
        'technology ("cmos");',
        'delay_model : "table_lookup";',
    ]
    for name, value in header.units.items():
        lines.append(f'{name} : "{value}";')
    value, unit = header.capacitive_load_unit
    lines.append(f'capacitive_load_unit ({value:g}, "{unit}");')

    # Wire-load defaults name groups we do not write, and the kit's own
    # defines are not carried over, so only numbers and the conditions remain.
    for name, value in header.defaults.items():
        if isinstance(value, float):
            lines.append(f"{name} : {number(value)};")
    lines.append(f'default_operating_conditions : "{header.operating_conditions_name}";')

    lines.append(f'operating_conditions ("{header.operating_conditions_name}") {{')
    for name, value in header.operating_conditions.items():
        text = number(value) if isinstance(value, float) else f'"{value}"'
        lines.append(f"{INDENT}{name} : {text};")
    lines.append("}")

    for net, volts in header.voltage_map.items():
        lines.append(f'voltage_map ("{net}", {number(volts)});')
    for name, value in header.thresholds.items():
        lines.append(f"{name} : {number(value)};")
    lines.append(f"slew_derate_from_library : {number(header.slew_derate)};")
    lines.append(f"nom_process : {number(header.nom_process)};")
    lines.append(f"nom_temperature : {number(header.nom_temperature)};")
    lines.append(f"nom_voltage : {number(header.nom_voltage)};")

    for rows, columns in sorted(sizes):
        lines += [
            f'lu_table_template ("{template_name(rows, columns)}") {{',
            f'{INDENT}variable_1 : "input_net_transition";',
            f'{INDENT}variable_2 : "total_output_net_capacitance";',
            f'{INDENT}index_1 ({placeholders(rows)});',
            f'{INDENT}index_2 ({placeholders(columns)});',
            "}",
        ]

    waveform = header.driver_waveform
    if waveform is not None:
        lines += [
            'lu_table_template ("driver_waveform_template") {',
            f'{INDENT}variable_1 : "input_net_transition";',
            f'{INDENT}variable_2 : "normalized_voltage";',
            f'{INDENT}index_1 ({placeholders(waveform.index_1.size)});',
            f'{INDENT}index_2 ({placeholders(waveform.index_2.size)});',
            "}",
            'normalized_driver_waveform ("driver_waveform_template") {',
            f'{INDENT}driver_waveform_name : "{waveform.name}";',
            f"{INDENT}index_1 ({quoted_list(waveform.index_1)});",
            f"{INDENT}index_2 ({quoted_list(waveform.index_2)});",
            *table_values(waveform.values, INDENT),
            "}",
        ]
    return lines


def table_values(values, indent):
    rows = [quoted_list(row) for row in values]
    if len(rows) == 1:
        return [f"{indent}values ({rows[0]});"]
    lines = [f"{indent}values ({rows[0]}, \\"]
    lines += [f"{indent}{INDENT}{row}, \\" for row in rows[1:-1]]
    lines.append(f"{indent}{INDENT}{rows[-1]});")
    return lines


def cell_lines(cell, checked, header):
    lines = [f'cell ("{cell.name}") {{', f"{INDENT}area : {number(cell.area)};"]
    if header.driver_waveform is not None:
        lines.append(f'{INDENT}driver_waveform_rise : "{header.driver_waveform.name}";')
        lines.append(f'{INDENT}driver_waveform_fall : "{header.driver_waveform.name}";')

    for net, kind, bias in SUPPLY_PINS:
        lines.append(f'{INDENT}pg_pin ("{net}") {{')
        lines.append(f'{INDENT * 2}pg_type : "{kind}";')
        lines.append(f'{INDENT * 2}voltage_name : "{net}";')
        if bias:
            lines.append(f'{INDENT * 2}related_bias_pin : "{bias}";')
        else:
            lines.append(f'{INDENT * 2}physical_connection : "device_layer";')
        lines.append(f"{INDENT}}}")

    related = [f'{INDENT * 2}related_power_pin : "VPWR";',
               f'{INDENT * 2}related_ground_pin : "VGND";']
    for pin in cell.inputs:
        lines += [
            f'{INDENT}pin ("{pin.name}") {{',
            f'{INDENT * 2}direction : "input";',
            f"{INDENT * 2}capacitance : {number(pin.capacitance)};",
            f"{INDENT * 2}rise_capacitance : {number(pin.rise_capacitance)};",
            f"{INDENT * 2}fall_capacitance : {number(pin.fall_capacitance)};",
            *related,
            f"{INDENT}}}",
        ]

    lines += [
        f'{INDENT}pin ("{cell.output.name}") {{',
        f'{INDENT * 2}direction : "output";',
        f'{INDENT * 2}function : "{cell.output.function}";',
        *related,
    ]
    for timing, tables in checked:
        inner = INDENT * 3
        lines += [f"{INDENT * 2}timing () {{",
                  f'{inner}related_pin : "{timing.related_pin}";',
                  f'{inner}timing_sense : "{timing.timing_sense}";',
                  f'{inner}timing_type : "combinational";']
        if timing.when is not None:
            lines.append(f'{inner}when : "{timing.when}";')
        if timing.sdf_cond is not None:
            lines.append(f'{inner}sdf_cond : "{timing.sdf_cond}";')
        for name, (index_1, index_2, values) in tables.items():
            lines += [f'{inner}{name} ("{template_name(index_1.size, index_2.size)}") {{',
                      f"{inner}{INDENT}index_1 ({quoted_list(index_1)});",
                      f"{inner}{INDENT}index_2 ({quoted_list(index_2)});",
                      *table_values(values, inner + INDENT),
                      f"{inner}}}"]
        lines.append(f"{INDENT * 2}}}")
    lines += [f"{INDENT}}}", "}"]
    return lines


def indent(lines, depth):
    return [INDENT * depth + line for line in lines]


def write(path, library_name, header, cells, supply=None, conditions_name=None):
    """Write one NLDM library of `cells` (a list of Cell) to path.

    `supply` moves operating_conditions, nom_voltage and the voltage_map of
    the kit header to that voltage (a corner no kit ships), and
    `conditions_name` renames its operating conditions.
    """
    check_name(library_name, "library")
    check_header(header)
    if supply is not None or conditions_name is not None:
        header = header.with_supply(header.nom_voltage if supply is None else supply,
                                    conditions_name)
    if not cells:
        raise LibertyError("no cell to write")
    checked = [check_cell(cell) for cell in cells]
    if len({cell.name for cell in cells}) != len(cells):
        raise LibertyError("a cell name appears twice")

    sizes = {(table[0].size, table[1].size)
             for groups in checked for _, tables in groups for table in tables.values()}
    lines = header_lines(library_name, header, sizes)
    body = []
    for cell, groups in zip(cells, checked):
        body += cell_lines(cell, groups, header)
    lines = lines[:2] + indent(lines[2:], 1) + indent(body, 1) + ["}"]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


# reading back

def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def read_tables(path):
    """cell -> arc_key -> table name -> (index_1, index_2, values) of a written file."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as err:
        raise LibertyError(f"cannot read {path}: {err}") from err
    except Exception as err:
        raise LibertyError(f"cannot parse {path}: {err}") from err
    found = {}
    for cell in library.get_groups("cell"):
        arcs = found.setdefault(plain(cell.args[0]), {})
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = timing.get("related_pin")
                if related is None:
                    raise LibertyError(f"{path}: a timing group has no related_pin")
                when = timing.get("when")
                key = arc_key(plain(related), None if when is None else plain(when))
                if key in arcs:
                    raise LibertyError(f"{path}: two timing groups for {key}")
                arcs[key] = {}
                for name in TABLE_NAMES:
                    for group in timing.get_groups(name):
                        what = f"{path} {key} {name}"
                        try:
                            table = (np.asarray(group.get_array("index_1"), dtype=float).ravel(),
                                     np.asarray(group.get_array("index_2"), dtype=float).ravel(),
                                     np.asarray(group.get_array("values"), dtype=float))
                        except Exception as err:
                            raise LibertyError(f"{what}: {err}") from err
                        arcs[key][name] = check_table(table, what)
                if not arcs[key]:
                    raise LibertyError(f"{path}: timing group {key} holds no delay or slew table")
    if not found:
        raise LibertyError(f"{path} holds no cell")
    return found
