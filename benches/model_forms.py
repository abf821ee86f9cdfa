"""Model-forms study: every cell played through each model form against its transistors at tt.

Each form of a cell is built into its own root under build/forms and played on
a tuning set of transients that the sign-off bench never plays. The transistor
netlist runs the same points once per cell, in one session, with the windows
of the full form's playback. Large gates also get the low-pass time constant
derived from the netlist and a playback at a time constant given by hand.
"""

import argparse
import concurrent.futures
import json
import math
import subprocess
import sys
import time
import traceback
from dataclasses import replace
from pathlib import Path

# Load hisens from this checkout: another clone's editable install on the same
# machine would otherwise take its place, and the study would build into that clone.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# hisens sets one BLAS thread a process, which numpy takes up only if hisens loads first
import hisens  # noqa: E402, F401
import numpy as np  # noqa: E402

from hisens import (bench, build, characterise, elements, kit, kitlib, logic, lowpass, model,  # noqa: E402
                    netlist, playback, spice)

CORNER = "tt"
EDGES = ("rise", "fall")
TUNING_SEED = 20261222
TUNING_POINTS = 6
# a sensitivity probe, not a derived value: about 300 ohm in front of inv_8's gate charge
PROBE_TAU = 5e-12
WORKERS = 4
# A form whose CSM session outruns this fails. A whole-cell element stalled
# ngspice at the charge step of its tables for as long as the hour that
# spice.HANG_SECONDS allows, while every other session ends in seconds.
PLAYBACK_SECONDS = 120

CLASSES = {"single-stage": ("nand3_1", "a21oi_2"), "multi-stage": ("xor2_1", "mux2_1"),
           "large gate": ("inv_8", "buf_8")}
FAILURES = (spice.SpiceError, playback.PlaybackError, model.ModelError, characterise.CharacteriseError,
            elements.ElementError, logic.LogicError, lowpass.LowpassError, kit.KitError)

FORMS_ROOT = kit.ROOT / "build" / "forms"


# Tuning set

def tuning_points(index_1, index_2, number):
    """The smallest grid point, then log-uniform draws inside the kit's index range.

    Each arc-state draws from TUNING_SEED with its number as the spawn key,
    a stream apart from the bench's, which seeds every arc-state, edge and
    stream with a list that starts with bench.SEED.
    """
    rng = np.random.default_rng(np.random.SeedSequence(TUNING_SEED, spawn_key=(number,)))
    points = [playback.Point(float(index_1[0]), float(index_2[0]))]
    for _ in range(TUNING_POINTS):
        x = math.exp(rng.uniform(math.log(index_1[0]), math.log(index_1[-1])))
        y = math.exp(rng.uniform(math.log(index_2[0]), math.log(index_2[-1])))
        points.append(playback.Point(round(x, 6), round(y, 7)))
    return points


def bench_points(indices, count, cell):
    return {point for number in range(count) for point in bench.unseen_points(indices, number, cell)}


# Forms of one cell

def structures(cell, corner, run_root):
    """Per form, the element records of every arc-state, as one comparable string."""
    table = logic.evaluate(cell, corner, run_root / "logic")
    found = {}
    for form in elements.FORMS:
        states = build.arc_states(cell, table, form)
        found[form] = json.dumps([[arc_model.key, [build.element_record(element)
                                                   for element in arc_model.elements]]
                                  for _, arc_model in states], sort_keys=True)
    return found


def distinct_forms(signatures):
    """Each form mapped to the first form of the same structure (itself if none)."""
    same = {}
    for index, form in enumerate(elements.FORMS):
        same[form] = next(other for other in elements.FORMS[:index + 1]
                          if signatures[other] == signatures[form])
    return same


class FormFailed(Exception):
    pass


def reason(err):
    """The first line of an error, without the deck path that ngspice errors begin with."""
    line = str(err).splitlines()[0] if str(err) else type(err).__name__
    return line.split(".sp: ", 1)[-1]


def play_all(csms, points, thresholds, driver, folder, lowpass_of=None):
    """Results per (arc-state, edge); FormFailed at the first session that fails."""
    results = {}
    saved = spice.HANG_SECONDS
    spice.HANG_SECONDS = PLAYBACK_SECONDS
    try:
        for csm in csms:
            for edge in EDGES:
                try:
                    results[(csm.key, edge)] = playback.play(
                        csm, points[csm.key], edge, thresholds, driver, folder / f"{csm.key}_{edge}",
                        lowpass=lowpass_of(csm) if lowpass_of else None)
                except FAILURES as err:
                    raise FormFailed(f"{csm.key} input {edge}: {reason(err)}") from err
    finally:
        spice.HANG_SECONDS = saved
    return results


def least_capacitance(csms):
    """The least slope (fF/V) of any element's charge table along one of its own channel nodes."""
    least = math.inf
    for csm in csms:
        for element in csm.elements:
            tables = csm.tables[element["name"]]
            for net in element["currents"]:
                table = tables.charges[net]
                along = element["axes"].index(net)
                steps = np.diff(table.axes[along]).reshape(
                    [-1 if k == along else 1 for k in range(table.values.ndim)])
                least = min(least, float(np.min(np.diff(table.values, axis=along) / steps)))
    return least


def reference_all(csms, points, played, thresholds, driver, subckt, header, corner, folder):
    """Transistor results per (arc-state, edge), in one session with the given playback's windows."""
    runs, order = [], []
    for csm in csms:
        for edge in EDGES:
            cases = playback.input_cases(csm, points[csm.key], edge, thresholds, driver)
            found = played.get((csm.key, edge)) if played else None
            for index, case in enumerate(cases):
                window = playback.clipped(found[index].window, case.stop) if found else None
                runs.append(playback.Run(csm, replace(case, window=window)))
            order.append(((csm.key, edge), len(cases)))
    measured = playback.reference_runs(runs, subckt, header, thresholds, folder, corner=corner)
    results, start = {}, 0
    for key, count in order:
        results[key] = measured[start:start + count]
        start += count
    return results


def point_text(key, edge, point):
    return f"{key} {edge}, {point.transition:.4g} ns, {point.load:.4g} pF"


def summary(played, references):
    """Worst delay and slew shares with their points, and the counts of misses."""
    rows = []
    figures = {"missing": 0, "excursions": 0,
               "reference_missing": sum(result.missing for found in references.values()
                                        for result in found)}
    for (key, edge), results in played.items():
        figures["missing"] += sum(result.missing for result in results)
        figures["excursions"] += sum(len(result.excursions) for result in results)
        rows += [dict(row, key=key) for row in bench.compare(results, references[(key, edge)])]
    for name, short in (("delay", "delay"), ("transition", "slew")):
        found = [row for row in rows if row[name] is not None]
        if not found:
            figures[short] = None
            continue
        row = max(found, key=lambda entry: entry[name][0])
        share, error, reference = row[name]
        figures[short] = {"share": share, "error_ps": 1000 * error, "reference_ps": 1000 * reference,
                          "at": point_text(row["key"], row["edge"], row["point"])}
    return figures


def shifts(probed, plain):
    """Largest and mean change of delay and slew (ps) between two playbacks of the same points."""
    found = {}
    for name, short in (("delay", "delay"), ("transition", "slew")):
        changes = [1000 * (getattr(a, name) - getattr(b, name))
                   for key in plain for a, b in zip(probed[key], plain[key])
                   if getattr(a, name) is not None and getattr(b, name) is not None]
        found[f"{short}_shift"] = {"largest_ps": max(changes, key=abs),
                                   "mean_ps": sum(changes) / len(changes)}
    return found


def study_cell(lib, short):
    """Every form of one cell against its transistors; a dict of figures, failures included."""
    started = time.time()
    corner = kit.corner(lib, CORNER)
    cell = netlist.read_cell(lib, short)
    full = kit.cell_name(lib, short)
    thresholds, driver = build.timing_conventions(lib, corner)
    indices = kitlib.cell_indices(lib, corner, full)
    folder = FORMS_ROOT / "run" / lib / short
    entry = {"lib": lib, "cell": short, "forms": {}}

    signatures = structures(cell, corner, folder)
    same = distinct_forms(signatures)
    entry["same"] = same

    csms = {}
    for form in elements.FORMS:
        if same[form] != form:
            continue
        spent = build.child_seconds()
        try:
            # a whole-cell element holds both networks, whose parameters do not add
            path = build.build_models(lib, short, corner, root=FORMS_ROOT / form, form=form, sensitivities=False)
            csms[form] = model.load(path)
            entry["forms"][form] = {"core_seconds": build.child_seconds() - spent,
                                    "least_capacitance_ff": least_capacitance(csms[form]),
                                    "rank_3": sum(len(element["axes"]) == 3 for csm in csms[form]
                                                  for element in csm.elements)}
        except FAILURES as err:
            entry["forms"][form] = {"failed": f"build: {reason(err)}",
                                    "core_seconds": build.child_seconds() - spent}

    base = csms.get("full") or next(iter(csms.values()))
    unseen = bench_points(indices, len(base), short)
    points = {}
    for number, csm in enumerate(base):
        points[csm.key] = tuning_points(indices.index_1, indices.index_2, number)
        shared = unseen.intersection(points[csm.key][1:])
        if shared:
            raise RuntimeError(f"{lib} {short} {csm.key}: tuning points "
                               f"{sorted((p.transition, p.load) for p in shared)} are bench points")

    played = {}
    for form, found in csms.items():
        spent = build.child_seconds()
        try:
            played[form] = play_all(found, points, thresholds, driver, folder / form)
        except FormFailed as err:
            entry["forms"][form]["failed"] = f"playback of {err}"
        entry["forms"][form]["playback_core_seconds"] = build.child_seconds() - spent

    spent = build.child_seconds()
    references = reference_all(base, points, played.get("full"), thresholds, driver, cell.subckt(),
                               spice.header(corner), corner, folder / "reference")
    entry["reference_core_seconds"] = build.child_seconds() - spent
    for form, found in played.items():
        entry["forms"][form] |= summary(found, references)

    if short in lowpass.LARGE_GATES and "full" in csms:
        derived = [lowpass.time_constant(cell, csm) for csm in csms["full"]]
        entry["lowpass"] = [{"key": csm.key, "port": constant.port, "resistors": constant.resistors,
                             "rgatemod": constant.rgatemod, "resistance_ohm": constant.resistance,
                             "capacitance_ff": 1e15 * constant.capacitance, "tau_s": constant.tau}
                            for csm, constant in zip(csms["full"], derived)]
        if "full" in played:
            try:
                probed = play_all(csms["full"], points, thresholds, driver, folder / "probe",
                                  lambda csm: {lowpass.driven_port(csm): PROBE_TAU})
                entry["probe"] = summary(probed, references) | shifts(probed, played["full"])
            except FormFailed as err:
                entry["probe"] = {"failed": f"playback of {err}"}
            entry["probe"]["tau_s"] = PROBE_TAU

    entry["wall_seconds"] = time.time() - started
    return entry


def study_or_failure(lib, short):
    try:
        return study_cell(lib, short)
    except Exception:
        return {"lib": lib, "cell": short, "error": traceback.format_exc()}


# Choice and report

def figures_of(entry, form):
    """The figures of a form, taken from the form of the same structure."""
    return entry["forms"].get(entry["same"][form])


def worst_share(figures):
    """The larger of the worst delay and slew shares; infinite for a failure."""
    if figures is None or "failed" in figures:
        return math.inf
    shares = [figures[name]["share"] for name in ("delay", "slew") if figures.get(name)]
    return max(shares) if shares else math.inf


def choices(entries):
    """Per class: the class worst of every form and the form with the smallest.

    A form with a missing crossing or an excursion is never chosen. A tie
    keeps the earlier form of elements.FORMS, so "full" wins against a form
    of the same structure.
    """
    found = {}
    for name, cells in CLASSES.items():
        members = [entry for entry in entries if entry["cell"] in cells and "error" not in entry]
        if not members:
            continue
        worst = {form: max(worst_share(figures_of(entry, form)) for entry in members)
                 for form in elements.FORMS}
        flawed = {form: [sum((figures_of(entry, form) or {}).get(name, 0) for entry in members)
                         for name in ("missing", "excursions")]
                  for form in elements.FORMS}
        chosen = min(elements.FORMS, key=lambda form: (any(flawed[form]), worst[form],
                                                       elements.FORMS.index(form)))
        found[name] = {"cells": cells, "worst": worst, "flawed": flawed, "chosen": chosen}
    return found


def miss_text(missing, excursions):
    parts = []
    if missing:
        parts.append(f"{missing} missing crossing{'s' if missing > 1 else ''}")
    if excursions:
        parts.append(f"{excursions} excursion{'s' if excursions > 1 else ''}")
    return " and ".join(parts)


def share_text(figures, name):
    entry = figures.get(name) if figures else None
    if not entry:
        return "none", ""
    return f"{entry['share']:.2f}", entry["at"]


def form_label(entry, form):
    twins = [other for other in elements.FORMS if other != form and entry["same"][other] == form]
    return form + (f" (= {', '.join(twins)})" if twins else "")


def table_lines(entries):
    lines = ["| lib | cell | form | delay share | worst delay at | slew share | worst slew at | "
             "least C (fF/V) | char core-s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        if "error" in entry:
            lines.append(f"| {entry['lib']} | {entry['cell']} | every form | study failed | "
                         f"{entry['error'].strip().splitlines()[-1]} | | | | |")
            continue
        for form, figures in entry["forms"].items():
            label = form_label(entry, form)
            least = figures.get("least_capacitance_ff")
            tail = f"{'' if least is None else f'{least:.0f}'} | {figures['core_seconds']:.0f} |"
            if "failed" in figures:
                lines.append(f"| {entry['lib']} | {entry['cell']} | {label} | failed | "
                             f"{figures['failed']} | | | {tail}")
                continue
            delay, delay_at = share_text(figures, "delay")
            slew, slew_at = share_text(figures, "slew")
            missed = miss_text(figures["missing"], figures["excursions"])
            note = f" ({missed})" if missed else ""
            lines.append(f"| {entry['lib']} | {entry['cell']} | {label}{note} | {delay} | {delay_at} | "
                         f"{slew} | {slew_at} | {tail}")
    return lines


def choice_lines(chosen):
    lines = ["| class | cells | " + " | ".join(elements.FORMS) + " | chosen |",
             "|---|---|" + "---|" * len(elements.FORMS) + "---|"]
    for name, entry in chosen.items():
        cells = []
        for form in elements.FORMS:
            value = entry["worst"][form]
            text = "failed" if math.isinf(value) else f"{value:.2f}"
            missed = miss_text(*entry["flawed"][form])
            if missed and not math.isinf(value):
                text += f" ({missed})"
            cells.append(text)
        worst = " | ".join(cells)
        lines.append(f"| {name} | {', '.join(entry['cells'])} | {worst} | {entry['chosen']} |")
    return lines


def time_constant_lines(entries):
    lines = ["| lib | cell | port | netlist resistors | rgatemod (nfet, pfet) | R (ohm) | "
             "gate C (fF) | tau (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        for constant in entry.get("lowpass", []):
            modes = ", ".join(f"{model.removeprefix('sky130_fd_pr__')} "
                              f"{'/'.join(f'{value:g}' for value in values)}"
                              for model, values in sorted(constant["rgatemod"].items()))
            lines.append(f"| {entry['lib']} | {entry['cell']} | {constant['port']} | "
                         f"{constant['resistors']} | {modes} | {constant['resistance_ohm']:g} | "
                         f"{constant['capacitance_ff']:.2f} | {constant['tau_s']:g} |")
    return lines


def probe_lines(entries):
    lines = ["| lib | cell | probe tau (ps) | delay share | slew share | largest delay shift (ps) | "
             "mean delay shift (ps) | largest slew shift (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        probe = entry.get("probe")
        if not probe:
            continue
        if "failed" in probe:
            lines.append(f"| {entry['lib']} | {entry['cell']} | {1e12 * probe['tau_s']:g} | failed | "
                         f"{probe['failed']} | | | |")
            continue
        lines.append(f"| {entry['lib']} | {entry['cell']} | {1e12 * probe['tau_s']:g} | "
                     f"{share_text(probe, 'delay')[0]} | {share_text(probe, 'slew')[0]} | "
                     f"{probe['delay_shift']['largest_ps']:+.2f} | "
                     f"{probe['delay_shift']['mean_ps']:+.2f} | "
                     f"{probe['slew_shift']['largest_ps']:+.2f} |")
    return lines


def git_state(report_path=None):
    """The commit, and the tracked files that differ from it other than the report itself."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=kit.ROOT, capture_output=True, text=True,
                              check=False).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    own = str(Path(report_path).resolve().relative_to(kit.ROOT)) if report_path else None
    changed = [path for path in git("diff", "--name-only", "HEAD").splitlines() if path != own]
    if not changed:
        return commit
    if len(changed) > 4:
        return f"{commit} with {len(changed)} files changed in the working tree"
    return f"{commit} with uncommitted changes to {', '.join(f'`{path}`' for path in changed)}"


def failure_lines(entries):
    """One sentence per form that failed somewhere, with the least capacitance of its tables."""
    lines = []
    for form in elements.FORMS:
        failed = [entry for entry in entries if "error" not in entry
                  and "failed" in entry["forms"].get(form, {})]
        if not failed:
            continue
        names = ", ".join(f"{entry['lib']} {entry['cell']}" for entry in failed)
        least = [entry["forms"][form].get("least_capacitance_ff") for entry in failed]
        least = [value for value in least if value is not None]
        others = [figures["least_capacitance_ff"] for entry in entries if "error" not in entry
                  for name, figures in entry["forms"].items()
                  if "failed" not in figures and "least_capacitance_ff" in figures]
        text = f"Form {form} failed on {names}."
        if least and others:
            text += (f" Its charge tables fall along their own output by as much as "
                     f"{-min(least):.0f} fF/V, where no table of a form that played falls by "
                     f"more than {-min(others):.0f} fF/V.")
        lines += [text, ""]
    return lines


def rank_lines(entries):
    found = [f"{entry['lib']} {entry['cell']} ({entry['forms']['no_stack']['rank_3']} elements)"
             for entry in entries if "error" not in entry
             and entry["forms"].get("no_stack", {}).get("rank_3")]
    if not found:
        return []
    return [f"Without stack nodes, elements of rank 3 occur in {' and '.join(found)}. Parallel "
            f"pieces gated by different moving nets stay apart in every form, so no other "
            f"element goes past rank 2.", ""]


def report(entries, chosen, command, wall, core, report_path=None):
    probe = next((entry["probe"]["tau_s"] for entry in entries if entry.get("probe")), PROBE_TAU)
    identity = all(constant["tau_s"] == 0 for entry in entries for constant in entry.get("lowpass", []))
    models = sum(len(entry["forms"]) for entry in entries if "error" not in entry)
    lines = ["<!-- Written by benches/model_forms.py; do not edit by hand. -->", "",
             "# Model forms at tt", "",
             f"Generated by `{command}` on commit {git_state(report_path)}. The whole study took "
             f"{wall:.0f} s wall and {core:.0f} core-seconds on at most {WORKERS} workers.", "",
             "We built every cell of both libraries in each model form, each into its own root "
             "under `build/forms/FORM`, and played a tuning set through every form and through "
             "the transistor netlist. The forms are:", "",
             "| Form | Model nodes | Elements |",
             "|---|---|---|",
             "| full | output, internal nodes and kept stack nodes | one per network piece between "
             "model nodes |",
             "| no_stack | output and internal nodes | one per network piece between model nodes |",
             "| no_internal | output | one whole-cell element on the pin and the output for a "
             "multi-stage arc-state, whose inner nets the DC sweep solves |", "",
             "For a single-stage cell no_internal is the same model as no_stack, inv_8 has the "
             "same model in every form, and buf_8 has no stack node, so a form that gives the same "
             "elements as an earlier one is built and played once, and its row names its twins. "
             f"In all, {models} models were built and played.", "",
             f"For every arc-state and both input edges the tuning set holds the smallest point of "
             f"the kit grid and {TUNING_POINTS} (transition, load) points drawn log-uniform inside "
             f"the kit's index range, from seed {TUNING_SEED} with the arc-state's number as the "
             f"spawn key. None of them is one of the sign-off bench's unseen points. A share is "
             f"|model - reference| / max(5% of reference, 2 ps), and the table gives the worst "
             f"over the cell's arc-states, edges and points. A CSM session that runs longer than "
             f"{PLAYBACK_SECONDS} s fails its form. The least C is the least slope of any element's "
             f"charge table along one of its own channel nodes. Other elements on the same node "
             f"add to it, so a small negative figure is harmless. The characterisation "
             f"core-seconds cover the truth table and the DC tables of the form.", "",
             "## Figures", ""]
    lines += table_lines(entries)
    lines += [""]
    lines += failure_lines(entries)
    lines += rank_lines(entries)
    lines += ["## Choice per cell class", "",
              "Each entry is the worst share (delay or slew) of the form over the cells of the class "
              "in both libraries, with its count of missing crossings and excursions. A form with "
              "any of them is not chosen, and a tie keeps the earlier form.", ""]
    lines += choice_lines(chosen)
    lines += ["", "## Low-pass stage of the large gates", "",
              "The time constant is the resistance on the gate path of the output stage times "
              "the gate charge behind it over the swing, taken from the CSM's charge tables. The "
              "resistance is what the netlist puts on that path plus the gate resistance of the "
              "device models, and BSIM4 models a gate resistance only for rgatemod above 0.", ""]
    lines += time_constant_lines(entries)
    if identity:
        lines += ["", "Every derived time constant is zero, so the low-pass is the identity. "
                  "`playback.csm_lines` writes no filter for a zero time constant, so the form "
                  "with the low-pass is the form without it, figures included.", ""]
    lines += [f"The next table is a sensitivity probe at {1e12 * probe:g} ps, a value given by "
              f"hand and not derived. It plays the full form with the current tables of the "
              f"output stage reading their gate through the low-pass, against the same transistor "
              f"runs, and gives the change of delay and slew from the full form without the "
              f"low-pass at the same points.", ""]
    lines += probe_lines(entries)
    lines += [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", nargs="+", default=list(kit.LIBRARIES), choices=kit.LIBRARIES)
    parser.add_argument("--cells", nargs="+", default=list(kit.CELLS))
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"workers, at most {WORKERS}")
    parser.add_argument("--report", type=Path, help="write the Markdown report here")
    parser.add_argument("--json", type=Path, default=FORMS_ROOT / "model_forms.json",
                        help="raw figures (default: %(default)s)")
    args = parser.parse_args(argv)

    started = time.time()
    spent = build.child_seconds()
    jobs = [(lib, cell) for lib in args.lib for cell in args.cells]
    # the slow multi-stage cells first, so the pool ends together
    jobs.sort(key=lambda job: job[1] not in CLASSES["multi-stage"])
    workers = max(1, min(args.jobs, WORKERS, len(jobs)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(study_or_failure, lib, cell) for lib, cell in jobs]
        for future in concurrent.futures.as_completed(futures):
            entry = future.result()
            state = "failed" if "error" in entry else f"{entry['wall_seconds']:.0f} s"
            print(f"model_forms: {entry['lib']} {entry['cell']} {state}", file=sys.stderr, flush=True)
    entries = [future.result() for future in futures]
    order = {(lib, cell): index for index, (lib, cell) in
             enumerate((lib, cell) for lib in args.lib for cell in args.cells)}
    entries.sort(key=lambda entry: order[(entry["lib"], entry["cell"])])
    wall, core = time.time() - started, build.child_seconds() - spent

    chosen = choices(entries)
    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps({"entries": entries, "choices": chosen}, indent=1, default=str))
    command = "python3 benches/model_forms.py" + "".join(
        f" {word}" for word in (argv if argv is not None else sys.argv[1:]))
    text = report(entries, chosen, command, wall, core, args.report)
    print(text)
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    for entry in entries:
        if "error" in entry:
            print(f"model_forms: {entry['lib']} {entry['cell']}:\n{entry['error']}", file=sys.stderr)
    return 1 if any("error" in entry for entry in entries) else 0


if __name__ == "__main__":
    sys.exit(main())
