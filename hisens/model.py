"""CSM store: tables in .npz, structure and provenance in JSON beside them."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .characterise import ElementTables, Table
from .elements import arc_key


class ModelError(Exception):
    pass


@dataclass
class ArcCsm:
    """One arc-state's CSM: its elements' tables and its start and end states."""
    cell: str
    lib: str
    corner: dict
    pin: str
    output: str
    side: dict
    sense: str
    nodes: list
    elements: list
    tables: dict
    states: dict
    meta: dict = field(default_factory=dict)

    @property
    def key(self):
        return arc_key(self.pin, self.side)

    @property
    def vdd(self):
        return float(self.corner["vdd"])

    def element(self, name):
        for element in self.elements:
            if element["name"] == name:
                return element
        raise ModelError(f"{self.cell} {self.key}: no element {name}")


def table_keys(prefix, table):
    return {f"{prefix}/axis{k}": np.asarray(axis) for k, axis in enumerate(table.axes)} | {
        f"{prefix}/values": np.asarray(table.values)}


def save(csms, path, meta):
    """Write every arc-state of one cell and corner to path (.npz) and path.json."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {}
    arcs = []
    for csm in csms:
        elements = []
        for element in csm.elements:
            tables = csm.tables[element["name"]]
            currents, charges = [], []
            for net, table in tables.currents.items():
                arrays |= table_keys(f"{csm.key}/{element['name']}/I/{net}", table)
                currents.append(net)
            for net, table in tables.charges.items():
                arrays |= table_keys(f"{csm.key}/{element['name']}/Q/{net}", table)
                charges.append(net)
            sensitivities = []
            for (kind, net), by_parameter in tables.sensitivities.items():
                for parameter, table in by_parameter.items():
                    arrays |= table_keys(f"{csm.key}/{element['name']}/d{kind}/{net}/{parameter}", table)
                    sensitivities.append([kind, net, parameter])
            segments = []
            for (kind, net), by_parameter in tables.segments.items():
                for parameter, slopes in by_parameter.items():
                    for index, table in enumerate(slopes):
                        arrays |= table_keys(f"{csm.key}/{element['name']}/s{kind}/{net}/{parameter}/{index}",
                                             table)
                    segments.append([kind, net, parameter, len(slopes)])
            elements.append(dict(element, current_tables=currents, charge_tables=charges,
                                 sensitivity_tables=sensitivities, segment_tables=segments,
                                 check=tables.check))
        arcs.append({"key": csm.key, "pin": csm.pin, "output": csm.output, "side": csm.side,
                     "sense": csm.sense, "nodes": csm.nodes, "elements": elements,
                     "states": csm.states})
    np.savez_compressed(path.with_suffix(".npz"), **arrays)
    document = dict(meta, cell=csms[0].cell, lib=csms[0].lib, corner=csms[0].corner, arcs=arcs)
    path.with_suffix(".json").write_text(json.dumps(document, indent=1, sort_keys=True))


def load(path):
    """Every arc-state of one cell and corner; ModelError for a missing or broken store."""
    path = Path(path)
    meta_path, data_path = path.with_suffix(".json"), path.with_suffix(".npz")
    if not meta_path.exists() or not data_path.exists():
        raise ModelError(f"no model at {path} (.json and .npz)")
    try:
        document = json.loads(meta_path.read_text())
        data = np.load(data_path)
    except (ValueError, OSError) as err:
        raise ModelError(f"{path}: {err}") from err

    def table(prefix, rank):
        try:
            axes = [data[f"{prefix}/axis{k}"] for k in range(rank)]
            return Table(axes, data[f"{prefix}/values"])
        except KeyError as err:
            raise ModelError(f"{path}: missing array {err}") from err

    csms = []
    meta = {key: value for key, value in document.items() if key != "arcs"}
    for arc in document["arcs"]:
        tables = {}
        elements = []
        for element in arc["elements"]:
            rank = len(element["axes"])
            name = element["name"]
            currents = {net: table(f"{arc['key']}/{name}/I/{net}", rank)
                        for net in element["current_tables"]}
            charges = {net: table(f"{arc['key']}/{name}/Q/{net}", rank)
                       for net in element["charge_tables"]}
            sensitivities = {}
            for kind, net, parameter in element.get("sensitivity_tables", []):
                sensitivities.setdefault((kind, net), {})[parameter] = table(
                    f"{arc['key']}/{name}/d{kind}/{net}/{parameter}", rank)
            segments = {}
            for kind, net, parameter, count in element.get("segment_tables", []):
                segments.setdefault((kind, net), {})[parameter] = [
                    table(f"{arc['key']}/{name}/s{kind}/{net}/{parameter}/{index}", rank) for index in range(count)]
            tables[name] = ElementTables(name, element["network"], element["axes"],
                                         currents, charges, element.get("check", {}), sensitivities, segments)
            elements.append(element)
        csms.append(ArcCsm(document["cell"], document["lib"], document["corner"], arc["pin"],
                           arc["output"], arc["side"], arc["sense"], arc["nodes"], elements,
                           tables, arc["states"], meta))
    if not csms:
        raise ModelError(f"{path}: holds no arc")
    return csms


def model_path(root, lib, corner, cell):
    return Path(root) / "build" / "models" / lib / corner / cell


def arc_state(root, lib, corner, cell, key):
    """One stored arc-state of a cell by its key (A_B1_C1); ModelError when it is not there."""
    found = [csm for csm in load(model_path(root, lib, corner, cell)) if csm.key == key]
    if len(found) != 1:
        raise ModelError(f"{lib} {corner} {cell}: {len(found)} arc-states {key}, expected one")
    return found[0]
