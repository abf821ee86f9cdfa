"""From a kit cell to its stored CSMs: netlist, logic, elements and DC tables."""

import json
import resource
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import (characterise, elements, grid, kit, kitlib, liberty, logic, measure, model,
               netlist, parametric, playback, spice)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def element_record(element):
    record = {"name": element.name, "network": element.network, "axes": list(element.axes),
              "currents": list(element.currents), "held": dict(element.held),
              "devices": [device.name for device in element.devices]}
    if element.whole:
        record["whole"] = True
    return record


def arc_states(cell, table, form="full"):
    found = []
    for output in cell.outputs:
        for arc in logic.arcs(table, output):
            # internal nets that the edge does not move are held at their level before it
            voltages = table.row(arc.before()).voltages
            levels = {net: int(voltages[net] > table.corner.vdd / 2) for net in cell.internal_nets}
            found.append((arc, elements.arc_model(cell, arc, levels, form)))
    return found


def build_models(lib, short, corner, root=kit.ROOT, form="full", sensitivities=True, shift=None):
    """Characterise one cell at one corner and store its CSMs; returns the store path.

    `form` is one of elements.FORMS and is recorded in the model metadata.
    Without `sensitivities` the model holds the nominal tables alone. A
    `shift` (parametric.Vector, no droop) characterises every device at that
    threshold shift, with no sensitivities, as a second simulation of the
    model formed at a vector.
    """
    if form not in elements.FORMS:
        raise elements.ElementError(f"unknown model form {form!r}: expected one of "
                                    f"{', '.join(elements.FORMS)}")
    cell = netlist.read_cell(lib, short)
    netlist.check_combinational(cell)
    run_root = Path(root) / "build" / "run" / lib / corner.name / short
    table = logic.evaluate(cell, corner, run_root / "logic")
    states = arc_states(cell, table, form)
    if not states:
        raise elements.ElementError(f"{cell.name}: no input toggles an output")

    started = time.time()
    spent = child_seconds()
    tables, _ = characterise.characterise_cell([arc_model for _, arc_model in states], corner,
                                               run_root / "dc", sensitivities=sensitivities, shift=shift)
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
            "current_step_v": characterise.CURRENT_STEP,
            "current_step_3d_v": characterise.CURRENT_STEP_3D, "charge_step_v": characterise.CHARGE_STEP,
            "margin_v": characterise.MARGIN, "charge_unit": "fC", "current_unit": "A",
            "form": form, "wall_seconds": round(time.time() - started, 1),
            "core_seconds": round(child_seconds() - spent, 1)}
    if shift is not None:
        meta["characterised_at"] = asdict(shift)
    elif sensitivities:
        meta |= {"parameters": parametric.parameter_record(), "sensitivity_step_v": characterise.CHARGE_STEP,
                 "sensitivity_point_limit": characterise.SENSITIVITY_POINT_LIMIT,
                 "delvto_sign": dict(parametric.DELVTO_SIGN)}
    path = model.model_path(root, lib, corner.name, short)
    model.save(csms, path, meta)
    return path


# Liberty from playback

def timing_conventions(lib, corner):
    """Thresholds, derate and driver waveform of the kit's Liberty for a corner."""
    return measure.conventions(kitlib.header(lib, corner))


def corners_around(played, point, reach=4):
    """The nearest four played points that frame point, as [[x0y0, x0y1], [x1y0, x1y1]], or None.

    Up to `reach` played coordinates are tried on each side of each axis, the
    nearest first, so a played mid-point whose row was not played is passed by.
    """
    xs = sorted({p[0] for p in played})
    ys = sorted({p[1] for p in played})
    below_x = [x for x in reversed(xs) if x <= point[0]][:reach]
    above_x = [x for x in xs if x >= point[0]][:reach]
    below_y = [y for y in reversed(ys) if y <= point[1]][:reach]
    above_y = [y for y in ys if y >= point[1]][:reach]
    framings = sorted(((x0, x1, y0, y1) for x0 in below_x for x1 in above_x
                       for y0 in below_y for y1 in above_y),
                      key=lambda f: ((f[1] - f[0]) / max(abs(f[1]), 1e-12)
                                     + (f[3] - f[2]) / max(abs(f[3]), 1e-12)))
    for x0, x1, y0, y1 in framings:
        corners = [[played.get((x0, y0)), played.get((x0, y1))],
                   [played.get((x1, y0)), played.get((x1, y1))]]
        if all(corner is not None for row in corners for corner in row):
            return (x0, x1, y0, y1), corners
    return None


def neighbour_window(played, point):
    """A fine window for point from the played corners around it, or None if none frame it.

    The output crossings and edge time are interpolated bilinearly from the
    corners. A point whose crossings then fall outside the window runs again
    from a coarse run of its own.
    """
    framed = corners_around(played, point)
    if framed is None:
        return None
    (x0, x1, y0, y1), corners = framed
    if any(not corner.crossings or not corner.edge_time for row in corners for corner in row):
        return None
    tx = 0.0 if x0 == x1 else (point[0] - x0) / (x1 - x0)
    ty = 0.0 if y0 == y1 else (point[1] - y0) / (y1 - y0)

    def between(value):
        return ((1 - tx) * (1 - ty) * value(corners[0][0]) + tx * (1 - ty) * value(corners[1][0])
                + (1 - tx) * ty * value(corners[0][1]) + tx * ty * value(corners[1][1]))

    count = len(corners[0][0].crossings)
    crossings = [between(lambda corner: corner.crossings[k]) for k in range(count)]
    return playback.window_around(crossings, between(lambda corner: corner.edge_time))


def every_other(values):
    """Every other value of a sorted list, both ends included."""
    return sorted(set(values[::2]) | {values[-1]})


def edge_playback(csm, edge, thresholds, driver, run_dir, log):
    """A grid.refine playback of one input edge, one session for the points it can frame.

    Points that no played corners frame would each need a coarse run first.
    Where there are many, every other row and column of them plays first, so
    the rest find their windows between those.
    """
    out = playback.output_edge(csm.sense, edge)
    delay_name, slew_name = f"cell_{out}", f"{out}_transition"
    played = {}

    def session(points):
        wanted = [playback.Point(x, y) for x, y in points]
        windows = [neighbour_window(played, point) for point in points]
        results = playback.play(csm, wanted, edge, thresholds, driver, run_dir / edge,
                                windows=windows)
        for result in results:
            point = (result.point.transition, result.point.load)
            log.append(result)
            if result.missing or result.excursions:
                raise playback.PlaybackError(
                    f"{csm.cell} {csm.key} input {edge} at {point}: "
                    f"{result.missing} missing crossings, excursions {result.excursions}")
            played[point] = result

    def run(points):
        points = list(points)
        unframed = [point for point in points if neighbour_window(played, point) is None]
        if len(unframed) > 8:
            rows = every_other(sorted({point[0] for point in unframed}))
            columns = every_other(sorted({point[1] for point in unframed}))
            seeds = [point for point in unframed if point[0] in rows and point[1] in columns]
            session(seeds)
            points = [point for point in points if point not in set(seeds)]
        if points:
            session(points)
        return {point: {delay_name: played[point].delay, slew_name: played[point].transition}
                for point in played}

    return run


def replay(index_1, index_2, play):
    """Values of every grid point of a committed grid, in one playback call."""
    found = play([(x, y) for x in index_1 for y in index_2])
    tables = sorted(next(iter(found.values())))
    return {table: np.array([[found[(x, y)][table] for y in index_2] for x in index_1])
            for table in tables}


def pin_capacitance(csms, pin):
    """Input charge over the swing (pF), from the charge tables between the two end states."""
    for csm in csms:
        if csm.pin == pin:
            return playback.state_charge(csm, pin) * playback.CHARGE_SCALE / csm.vdd * 1e12
    raise model.ModelError(f"no arc-state switches pin {pin}")


@dataclass
class TimingGroup:
    """Arc-states written as one timing group: one pin, one sense, every entry the slowest state."""
    pin: str
    sense: str
    csms: list
    when: str | None = None
    sdf_cond: str | None = None

    @property
    def key(self):
        return "+".join(csm.key for csm in self.csms)


def side_condition(sides, pin_order):
    """Liberty `when` and `sdf_cond` of a set of side states, e.g. "!A0&A1" and "A0==1'b0&&A1==1'b1"."""
    products, conditions = [], []
    for side in sides:
        names = [name for name in pin_order if name in side]
        products.append("&".join(name if side[name] else f"!{name}" for name in names))
        conditions.append("&&".join(f"{name}==1'b{side[name]}" for name in names))
    if len(products) == 1:
        return products[0], conditions[0]
    return (" | ".join(f"({product})" for product in products),
            " || ".join(f"({condition})" for condition in conditions))


def timing_groups(csms):
    """One group per pin and sense. A pin with two senses gets `when` and `sdf_cond` on each group."""
    pin_order = list(csms[0].meta["inputs"])
    groups = []
    for pin in dict.fromkeys(csm.pin for csm in csms):
        states = [csm for csm in csms if csm.pin == pin]
        senses = list(dict.fromkeys(csm.sense for csm in states))
        for sense in senses:
            members = [csm for csm in states if csm.sense == sense]
            group = TimingGroup(pin, sense, members)
            if len(senses) > 1:
                group.when, group.sdf_cond = side_condition([csm.side for csm in members], pin_order)
            groups.append(group)
    return groups


def group_playback(csms, edge, thresholds, driver, run_root, log):
    """A grid.refine playback of a timing group: per point, each table's slowest side state."""
    plays = [edge_playback(csm, edge, thresholds, driver, run_root / csm.key, log) for csm in csms]
    if len(plays) == 1:
        return plays[0]

    def run(points):
        found = [play(points) for play in plays]
        common = set(found[0]).intersection(*found[1:])
        return {point: {name: max(values[point][name] for values in found)
                        for name in found[0][point]}
                for point in common}

    return run


def liberty_path(root, lib, corner_name, full):
    return Path(root) / "build" / "lib" / lib / corner_name / f"{full}.lib"


def committed_path(root, lib, corner_name, full):
    return Path(root) / "liberty" / lib / corner_name / f"{full}.lib"


def committed_grids(path, full):
    """(index_1, index_2) per (pin, output table name) of a committed Liberty file."""
    if not path.exists():
        raise model.ModelError(f"no committed Liberty {path} to replay")
    arcs = liberty.read_tables(path).get(full)
    if arcs is None:
        raise model.ModelError(f"{path} holds no cell {full}")
    return {(pin, name): (tuple(float(x) for x in index_1), tuple(float(y) for y in index_2))
            for pin, tables in arcs.items() for name, (index_1, index_2, _) in tables.items()}


def build_liberty(lib, short, corner, root=kit.ROOT, refine=True, screen=None):
    """Play back every arc of a stored cell and write its Liberty.

    With `refine` the grid grows from the kit's index vectors by the grid rule
    (screened when `screen` is given). Without it every table takes the grid
    of the committed Liberty of the cell and is played point by point.
    """
    full = kit.cell_name(lib, short)
    csms = model.load(model.model_path(root, lib, corner.name, short))
    header = kitlib.header(lib, corner)
    thresholds, driver = timing_conventions(lib, corner)
    indices = kitlib.cell_indices(lib, corner, full)
    run_root = Path(root) / "build" / "run" / lib / corner.name / short / "liberty"
    committed = None if refine else committed_grids(
        committed_path(root, lib, corner.name, full), full)

    report = {"cell": full, "lib": lib, "corner": corner.name,
              "grid": "refined" if refine else "replayed", "arcs": []}
    timing = []
    for group in timing_groups(csms):
        tables = {}
        for edge in ("rise", "fall"):
            log = []
            spent = child_seconds()
            play = group_playback(group.csms, edge, thresholds, driver, run_root, log)
            out = playback.output_edge(group.sense, edge)
            names = (f"cell_{out}", f"{out}_transition")
            entry = {"pin": group.pin, "key": group.key, "input_edge": edge}
            if group.when is not None:
                entry["when"] = group.when
            if refine:
                refinement = grid.refine(indices.index_1, indices.index_2, play, screen=screen)
                index_1, index_2, values = refinement.index_1, refinement.index_2, refinement.values
                entry |= {
                    "added_index_1": [float(x) for x in refinement.added[0]],
                    "added_index_2": [float(y) for y in refinement.added[1]],
                    "over_rule": [{"point": list(over.point), "table": over.table,
                                   "error_ns": over.error, "allowed_ns": over.allowed}
                                  for over in refinement.leftover],
                    "passes": refinement.passes, "skipped": refinement.skipped,
                    "sampled": refinement.sampled, "full_passes": refinement.full_passes,
                    "missed": [list(point) for point in refinement.missed]}
            else:
                related = liberty.arc_key(group.pin, group.when)
                grids = {committed.get((related, name)) for name in names}
                if len(grids) != 1 or None in grids:
                    raise model.ModelError(f"{full} pin {related}: the committed Liberty has no one "
                                           f"grid for {' and '.join(names)}")
                index_1, index_2 = (np.array(index) for index in committed[(related, names[0])])
                values = replay(list(index_1), list(index_2), play)
            for name, array in values.items():
                tables[name] = (index_1, index_2, array)
            entry |= {"index_1": [float(x) for x in index_1],
                      "index_2": [float(y) for y in index_2],
                      "played": len(log), "steps": sum(result.steps for result in log),
                      "core_seconds": round(child_seconds() - spent, 2)}
            report["arcs"].append(entry)
        timing.append(liberty.Timing(group.pin, group.sense, tables, group.when, group.sdf_cond))

    inputs = []
    for pin in csms[0].meta["inputs"]:
        capacitance = pin_capacitance(csms, pin)
        inputs.append(liberty.InputPin(pin, capacitance, capacitance))
    output = csms[0].output
    cell = liberty.Cell(full, kitlib.area(lib, full), inputs,
                        liberty.OutputPin(output, csms[0].meta["function"][output]), timing)
    path = liberty_path(root, lib, corner.name, full)
    liberty.write(path, f"hisens_{full}_{corner.name}", header, [cell])
    report_path = liberty_report_path(root, lib, corner.name, short)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(json.dumps(report, indent=1))
    return path


def liberty_report_path(root, lib, corner_name, short):
    return Path(root) / "build" / "reports" / lib / corner_name / f"{short}.liberty.json"


def liberty_report(root, lib, corner_name, short):
    path = liberty_report_path(root, lib, corner_name, short)
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise model.ModelError(f"cannot read the Liberty report {path}: {err}") from err


def over_rule_points(arc):
    """Check points of one table of a Liberty report still over the rule (a point may hold two tables)."""
    return len({tuple(entry["point"]) for entry in arc.get("over_rule", [])})


def grid_summary(report):
    """One line on a Liberty report: points over the rule, and what the screen missed."""
    over = sum(over_rule_points(arc) for arc in report["arcs"])
    missed = sum(len(arc.get("missed", [])) for arc in report["arcs"])
    full = sum(arc.get("full_passes", 0) for arc in report["arcs"])
    if report.get("grid") == "replayed":
        return "committed grid replayed"
    return (f"{over} check points over the rule, {missed} sampled candidates missed by the "
            f"screen, {full} passes played in full after a miss")
