"""Reading the kit's Liberty header, index vectors and LEF sizes.

Only the header text before the first cell group, or the one cell group
asked for, is handed to liberty-parser, because the whole hd file takes far
longer to parse. Table values are read only by kit_table, for comparison
reports.
"""

import copy
import dataclasses
import gzip
import re
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import kit

UNIT_NAMES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
              "pulling_resistance_unit")

THRESHOLD_NAMES = tuple(
    f"{kind}_{edge}"
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall"))

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitLibError(kit.KitError):
    pass


@dataclass
class DriverWaveform:
    name: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class Header:
    """What our Liberty takes over from the kit's header of one corner."""
    kit_library: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions_name: str
    operating_conditions: dict
    voltage_map: dict
    defaults: dict
    driver_waveform: DriverWaveform | None = None

    def with_supply(self, vdd, name=None):
        """A copy at supply vdd, for a corner that no kit ships.

        Every voltage_map entry at the old nominal supply moves to vdd, the
        grounds stay at their value.
        """
        if not np.isfinite(vdd) or vdd <= 0:
            raise KitLibError(f"supply must be a positive voltage, got {vdd}")
        old = self.nom_voltage
        voltage_map = {net: (float(vdd) if abs(value - old) < 1e-9 else value)
                       for net, value in self.voltage_map.items()}
        conditions = dict(self.operating_conditions, voltage=float(vdd))
        defaults = dict(self.defaults)
        name = name or self.operating_conditions_name
        if "default_operating_conditions" in defaults:
            defaults["default_operating_conditions"] = name
        return dataclasses.replace(
            copy.deepcopy(self), nom_voltage=float(vdd), operating_conditions=conditions,
            operating_conditions_name=name, voltage_map=voltage_map, defaults=defaults)


@dataclass
class CellIndices:
    index_1: np.ndarray
    index_2: np.ndarray
    pins: dict = field(default_factory=dict)


# text access

@lru_cache(maxsize=2)
def library_text(path):
    path = str(path)
    try:
        if path.endswith(".gz"):
            with gzip.open(path, "rt") as handle:
                return handle.read()
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise KitLibError(f"cannot read kit Liberty {path}: {err}") from err


def header_text(text):
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise KitLibError("the Liberty text holds no cell group")
    return text[:match.start()] + "\n}\n"


def group_end(text, start):
    """Index just past the brace that closes the group opening at text[start]."""
    depth = 0
    for match in re.finditer(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', text[start:], re.S):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return start + match.end()
    raise KitLibError("unbalanced braces in the Liberty text")


def cell_text(text, name):
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        raise KitLibError(f"no cell {name} in the kit Liberty")
    return text[match.start():group_end(text, match.end() - 1)]


def parse(text, what):
    try:
        return parse_liberty(text)
    except Exception as err:
        raise KitLibError(f"cannot parse {what}: {err}") from err


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, (int, float)):
        return float(value)
    return str(value)


def attribute(group, name, what):
    value = group.get(name)
    if value is None:
        raise KitLibError(f"{what} has no {name}")
    return plain(value)


def number(group, name, what):
    value = attribute(group, name, what)
    if not isinstance(value, float) or not np.isfinite(value):
        raise KitLibError(f"{what}: {name} is not a number ({value!r})")
    return value


def vector(group, name, what):
    try:
        array = np.asarray(group.get_array(name), dtype=float)
    except Exception as err:
        raise KitLibError(f"{what}: cannot read {name}: {err}") from err
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise KitLibError(f"{what}: {name} is empty or not finite")
    return array


# header

@lru_cache(maxsize=8)
def read_header(path):
    text = library_text(path)
    library = parse(header_text(text), f"the header of {path}")
    what = f"header of {path}"

    units = {name: attribute(library, name, what) for name in UNIT_NAMES}
    for name, value in units.items():
        if not isinstance(value, str) or not re.fullmatch(r"1[a-zA-Z]+", value):
            raise KitLibError(f"{what}: {name} is not a unit such as 1ns ({value!r})")
    load_unit = library.get("capacitive_load_unit")
    if load_unit is None or len(load_unit) != 2:
        raise KitLibError(f"{what}: no capacitive_load_unit(value, unit)")
    capacitive_load_unit = (float(load_unit[0]), plain(load_unit[1]))

    thresholds = {name: number(library, name, what) for name in THRESHOLD_NAMES}
    for name, value in thresholds.items():
        if not 0 <= value <= 100:
            raise KitLibError(f"{what}: {name} is {value}, not a percentage")

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitLibError(f"{what}: expected one operating_conditions group, found {len(conditions)}")
    condition = conditions[0]
    operating_conditions = {attr.name: plain(attr.value) for attr in condition.attributes}
    for name in ("voltage", "process", "temperature"):
        if not isinstance(operating_conditions.get(name), float):
            raise KitLibError(f"{what}: operating_conditions has no {name}")

    voltage_map = {}
    defaults = {}
    for attr in library.attributes:
        if attr.name == "voltage_map":
            net, value = attr.value
            voltage_map[plain(net)] = float(value)
        elif attr.name.startswith("default_"):
            defaults[attr.name] = plain(attr.value)
    if not voltage_map:
        raise KitLibError(f"{what}: no voltage_map")
    if "default_max_transition" not in defaults:
        raise KitLibError(f"{what}: no default_max_transition")

    waveform = None
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) > 1:
        raise KitLibError(f"{what}: more than one normalized_driver_waveform")
    if waveforms:
        group = waveforms[0]
        index_1 = vector(group, "index_1", what).ravel()
        index_2 = vector(group, "index_2", what).ravel()
        values = vector(group, "values", what)
        if values.shape != (index_1.size, index_2.size):
            raise KitLibError(f"{what}: driver waveform values are {values.shape}, "
                              f"indices {index_1.size} x {index_2.size}")
        waveform = DriverWaveform(attribute(group, "driver_waveform_name", what),
                                  index_1, index_2, values)

    return Header(
        kit_library=plain(library.args[0]),
        units=units,
        capacitive_load_unit=capacitive_load_unit,
        thresholds=thresholds,
        slew_derate=number(library, "slew_derate_from_library", what),
        nom_process=number(library, "nom_process", what),
        nom_temperature=number(library, "nom_temperature", what),
        nom_voltage=number(library, "nom_voltage", what),
        operating_conditions_name=plain(condition.args[0]),
        operating_conditions=operating_conditions,
        voltage_map=voltage_map,
        defaults=defaults,
        driver_waveform=waveform)


def header(lib, corner):
    """Units, thresholds, derate, conditions and driver waveform of a kit corner."""
    return copy.deepcopy(read_header(str(kit.liberty_path(lib, corner))))


# cells

@lru_cache(maxsize=64)
def read_cell(path, name):
    library = parse("library (cell) {\n" + cell_text(library_text(path), name) + "\n}\n",
                    f"cell {name} in {path}")
    return library.get_groups("cell")[0]


def kit_cell(lib, corner, cell):
    name = kit.cell_name(lib, cell)
    return name, read_cell(str(kit.liberty_path(lib, corner)), name)


def cell_indices(lib, corner, cell):
    """Transition (ns) and load (pF) indices of the cell's cell_rise tables, and its pins."""
    return indices_of(*kit_cell(lib, corner, cell))


def indices_of(name, group):
    pins = {}
    found = set()
    for pin in group.get_groups("pin"):
        pins[plain(pin.args[0])] = attribute(pin, "direction", f"{name} pin {pin.args[0]}")
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                what = f"{name} cell_rise"
                found.add((tuple(vector(table, "index_1", what).ravel()),
                           tuple(vector(table, "index_2", what).ravel())))
    if not found:
        raise KitLibError(f"{name} has no cell_rise table in the kit Liberty")
    if len(found) > 1:
        raise KitLibError(f"{name}: its cell_rise tables use {len(found)} different grids")
    index_1, index_2 = found.pop()
    return CellIndices(np.array(index_1), np.array(index_2), pins)


def kit_table(lib, corner, cell, related_pin, table, when=None, sense=None):
    """The kit's (index_1, index_2, values) of one table, for comparison reports only.

    `when` and `sense` pick one timing group where a pin has several.
    """
    if table not in TABLE_NAMES:
        raise KitLibError(f"unknown table {table!r}")
    name, group = kit_cell(lib, corner, cell)
    matches = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if plain(timing.get("related_pin", "")) != related_pin:
                continue
            if when is not None and plain(timing.get("when", "")) != when:
                continue
            if sense is not None and plain(timing.get("timing_sense", "")) != sense:
                continue
            for found in timing.get_groups(table):
                matches.append((plain(timing.get("when", "")), plain(timing.get("timing_sense", "")),
                                found))
    what = f"{name} {related_pin} {table}"
    if len(matches) != 1:
        groups = "; ".join(f"when {w!r} sense {s!r}" for w, s, _ in matches)
        raise KitLibError(f"{what}: {len(matches)} tables match, expected exactly one ({groups})")
    found = matches[0][2]
    index_1 = vector(found, "index_1", what).ravel()
    index_2 = vector(found, "index_2", what).ravel()
    values = vector(found, "values", what)
    if values.shape != (index_1.size, index_2.size):
        raise KitLibError(f"{what}: values are {values.shape}, indices {index_1.size} x {index_2.size}")
    return index_1, index_2, values


# LEF

@lru_cache(maxsize=2)
def lef_sizes(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise KitLibError(f"cannot read LEF {path}: {err}") from err
    sizes = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE\s+([-+0-9.eE]+)\s+BY\s+([-+0-9.eE]+)\s*;", match.group(2), re.M)
        if size:
            sizes[match.group(1)] = (float(size.group(1)), float(size.group(2)))
    return sizes


def area(lib, cell):
    """Cell area in um^2 from SIZE x BY y of its LEF macro."""
    name = kit.cell_name(lib, cell)
    sizes = lef_sizes(str(kit.lef_path(lib)))
    if name not in sizes:
        raise KitLibError(f"no MACRO {name} with a SIZE in {kit.lef_path(lib)}")
    width, height = sizes[name]
    if not (width > 0 and height > 0):
        raise KitLibError(f"{name}: LEF size {width} x {height} is not positive")
    return round(width * height, 6)
