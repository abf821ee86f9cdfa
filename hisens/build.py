"""From a kit cell to its stored CSMs: netlist, logic, elements and DC tables."""

import json
import math
import resource
import time
from dataclasses import asdict
from pathlib import Path

from . import (characterise, elements, grid, kit, kitlib, liberty, logic, measure, model,
               netlist, playback, spice)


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


# Liberty from playback

def timing_conventions(lib, corner):
    """Thresholds, derate and driver waveform of the kit's Liberty for a corner."""
    return measure.conventions(kitlib.header(lib, corner))


def edge_playback(csm, edge, thresholds, driver, run_dir, log):
    """A grid.refine playback: one ngspice process per input transition of a pass."""
    out = playback.output_edge(csm.sense, edge)
    delay_name, slew_name = f"cell_{out}", f"{out}_transition"
    calls = [0]
    edges = {}

    def step_guess(group):
        """1% of the output edge of the nearest point played so far, a little faster."""
        if not edges:
            return None
        target = (math.log(group[0].transition), math.log(group[0].load))
        nearest = min(edges, key=lambda point: (math.log(point[0]) - target[0]) ** 2
                      + (math.log(point[1]) - target[1]) ** 2)
        return playback.STEP_SHARE * 0.8 * edges[nearest]

    def run(points):
        found = {}
        wanted = [playback.Point(x, y) for x, y in points]
        for group in playback.groups(wanted, csm, edge, thresholds, driver):
            calls[0] += 1
            results = playback.play(csm, group, edge, thresholds, driver,
                                    run_dir / f"{edge}_{calls[0]}", step_ns=step_guess(group))
            for result in results:
                point = (result.point.transition, result.point.load)
                if result.edge_time:
                    edges[point] = result.edge_time
                log.append(result)
                if result.missing or result.excursions:
                    raise playback.PlaybackError(
                        f"{csm.cell} {csm.key} input {edge} at {point}: "
                        f"{result.missing} missing crossings, excursions {result.excursions}")
                found[point] = {delay_name: result.delay, slew_name: result.transition}
        return found

    return run


def pin_capacitance(csms, pin):
    """Input charge over the swing (pF), from the charge tables between the two end states."""
    for csm in csms:
        if csm.pin != pin:
            continue
        vdd = csm.vdd
        total = 0.0
        for element in csm.elements:
            if pin not in element["axes"]:
                continue
            table = csm.tables[element["name"]].charges[pin]
            before = [csm.states["rise"][net] for net in element["axes"]]
            after = [csm.states["fall"][net] for net in element["axes"]]
            total += (playback.charge_at(table, element["network"], after, vdd)
                      - playback.charge_at(table, element["network"], before, vdd))
        return total * 1e-15 / vdd * 1e12
    raise model.ModelError(f"no arc-state switches pin {pin}")


def build_liberty(lib, short, corner, root=kit.ROOT):
    """Play back every arc of a stored cell on a refined grid and write its Liberty."""
    full = kit.cell_name(lib, short)
    csms = model.load(model.model_path(root, lib, corner.name, short))
    header = kitlib.header(lib, corner)
    thresholds, driver = timing_conventions(lib, corner)
    indices = kitlib.cell_indices(lib, corner, full)
    run_root = Path(root) / "build" / "run" / lib / corner.name / short / "liberty"

    report = {"cell": full, "lib": lib, "corner": corner.name, "arcs": []}
    by_pin = {}
    for csm in csms:
        by_pin.setdefault(csm.pin, []).append(csm)
    timing = []
    for pin, group in by_pin.items():
        if len(group) != 1:
            raise model.ModelError(f"{full}: pin {pin} has {len(group)} side states; "
                                   f"one timing group per pin is written for single-state pins only")
        csm = group[0]
        tables = {}
        for edge in ("rise", "fall"):
            log = []
            play = edge_playback(csm, edge, thresholds, driver, run_root / csm.key, log)
            refinement = grid.refine(indices.index_1, indices.index_2, play)
            for name, values in refinement.values.items():
                tables[name] = (refinement.index_1, refinement.index_2, values)
            report["arcs"].append({
                "pin": pin, "key": csm.key, "input_edge": edge,
                "index_1": [float(x) for x in refinement.index_1],
                "index_2": [float(y) for y in refinement.index_2],
                "added_index_1": [float(x) for x in refinement.added[0]],
                "added_index_2": [float(y) for y in refinement.added[1]],
                "over_rule": [{"point": list(entry.point), "table": entry.table,
                               "error_ns": entry.error, "allowed_ns": entry.allowed}
                              for entry in refinement.leftover],
                "played": refinement.played, "passes": refinement.passes})
        timing.append(liberty.Timing(pin, csm.sense, tables))

    inputs = []
    for pin in csms[0].meta["inputs"]:
        capacitance = pin_capacitance(csms, pin)
        inputs.append(liberty.InputPin(pin, capacitance, capacitance))
    output = csms[0].output
    cell = liberty.Cell(full, kitlib.area(lib, full), inputs,
                        liberty.OutputPin(output, csms[0].meta["function"][output]), timing)
    path = Path(root) / "build" / "lib" / lib / corner.name / f"{full}.lib"
    liberty.write(path, f"hisens_{full}_{corner.name}", header, [cell])
    report_path = Path(root) / "build" / "reports" / lib / corner.name / f"{short}.liberty.json"
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1))
    return path
