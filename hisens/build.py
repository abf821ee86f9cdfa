"""From a kit cell to its stored CSMs: netlist, logic, elements and DC tables."""

import resource
import time
from dataclasses import asdict
from pathlib import Path

from . import characterise, elements, kit, logic, model, netlist, spice


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def element_record(element):
    return {"name": element.name, "network": element.network, "axes": list(element.axes),
            "currents": list(element.currents), "held": dict(element.held),
            "devices": [device.name for device in element.devices]}


def arc_states(cell, table):
    found = []
    for output in cell.outputs:
        for arc in logic.arcs(table, output):
            found.append((arc, elements.arc_model(cell, arc)))
    return found


def build_models(lib, short, corner, root=kit.ROOT):
    """Characterise one cell at one corner and store its CSMs; returns the store path."""
    cell = netlist.read_cell(lib, short)
    run_root = Path(root) / "build" / "run" / lib / corner.name / short
    table = logic.evaluate(cell, corner, run_root / "logic")
    states = arc_states(cell, table)
    if not states:
        raise elements.ElementError(f"{cell.name}: no input toggles an output")

    started = time.time()
    tables, _ = characterise.characterise_cell([arc_model for _, arc_model in states], corner,
                                               run_root / "dc")
    csms = []
    for arc, arc_model in states:
        state_voltages = {
            "rise": table.row(arc.before()).voltages,
            "fall": table.row(arc.after()).voltages,
        }
        csms.append(model.ArcCsm(
            cell.name, lib, asdict(corner), arc.pin, arc.output, dict(arc.side), arc.sense,
            list(arc_model.nodes), [element_record(element) for element in arc_model.elements],
            {element.name: tables[(arc_model.key, element.name)] for element in arc_model.elements},
            {edge: {net: float(value) for net, value in voltages.items()}
             for edge, voltages in state_voltages.items()}))
    meta = {"netlist": str(cell.source), "ngspice": spice.ngspice_version(),
            "function": {output: logic.function(table, output) for output in cell.outputs},
            "inputs": list(cell.inputs), "outputs": list(cell.outputs),
            "current_step_v": characterise.CURRENT_STEP, "charge_step_v": characterise.CHARGE_STEP,
            "margin_v": characterise.MARGIN, "charge_unit": "fC", "current_unit": "A",
            "wall_seconds": round(time.time() - started, 1)}
    path = model.model_path(root, lib, corner.name, short)
    model.save(csms, path, meta)
    return path
