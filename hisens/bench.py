"""Sign-off bench: CSM playback against the cell's transistors on points off the Liberty grid.

Run by the sign-off command once per corner, from the project's root, with
SIGNOFF_HEADER and SIGNOFF_NETLIST naming the very models and netlist it
simulates. Every figure is printed as `name = value`; the command exits
non-zero only when a simulation fails.
"""

import argparse
import csv
import math
import os
import resource
import shutil
import sys
import zlib
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import kit, kitlib, model, parametric, playback, spice, waves
from .build import timing_conventions

SEED = 20261219
LOADS = ("cap", "rc_pi", "next_cell")
# the smallest grid point, the drawn cases, the drawn cases at the slowest transition, and the
# fixed shapes there into the smallest load
STRATA = ("grid", "drawn", "slow", "stress")
RESISTANCE_RANGE = (100.0, 5000.0)
# share of an RC pi's capacitance on its near end
NEAR_SHARE = (0.1, 0.9)

POINT_COLUMNS = ("lib", "corner", "cell", "arc", "edge", "wave", "load", "transition_ns", "load_pf",
                 "delay_ns", "delay_reference_ns", "delay_share", "slew_ns", "slew_reference_ns",
                 "slew_share", "stratum")
VECTOR_COLUMNS = ("n_shift_mv", "p_shift_mv", "droop_pct")


def allowance(reference):
    return max(0.05 * abs(reference), 0.002)


def log_uniform(rng, low, high):
    return math.exp(rng.uniform(math.log(low), math.log(high)))


def draw_load(kind, rng, index_2, receivers, choose):
    """A load of `kind` whose capacitance (all of an RC pi's) lies inside the kit's load range.

    A next cell is one of `receivers` (arc-states of one pin), picked by the
    generator `choose`, with a load of its own inside the same range; with
    no receivers it is None.
    """
    low, high = float(index_2[0]), float(index_2[-1])
    if kind == "cap":
        return playback.Load("cap", near=round(log_uniform(rng, low, high), 7))
    if kind == "rc_pi":
        total = log_uniform(rng, low, high)
        near = total * rng.uniform(*NEAR_SHARE)
        return playback.Load("rc_pi", near=round(near, 8), far=round(total - near, 8),
                             resistance=round(log_uniform(rng, *RESISTANCE_RANGE), 1))
    if kind == "next_cell":
        receiver_load = round(log_uniform(rng, low, high), 7)
        # without receivers the draw still takes its value, so the other draws stay put
        if receivers is None:
            return None
        return playback.Load("next_cell", receiver=receivers[int(choose.integers(len(receivers)))],
                             receiver_load=receiver_load)
    raise ValueError(f"load kind {kind!r} is none of {', '.join(LOADS)}")


def cell_key(cell):
    """A number of the cell's short name that seeds its draws, the same in both libraries."""
    return zlib.crc32(cell.encode())


# the key word of the next-cell pin, past any arc-state number
PIN_STREAM = 1 << 20


def receiving_pin(csms, cell):
    """The input pin of the cell's own copy that its output drives in next-cell loads.

    One pin for the whole cell, since the transistor deck holds one next cell;
    each case then draws one of that pin's arc-states.
    """
    pins = sorted({csm.pin for csm in csms})
    rng = np.random.default_rng([SEED, cell_key(cell), PIN_STREAM])
    pin = pins[int(rng.integers(len(pins)))]
    return [csm for csm in csms if csm.pin == pin]


def streams(cell, number, edge):
    """Generators of the drawn edges, their load values, the next-cell picks and the slow cases.

    Each is seeded by the cell, the arc-state's number and the edge, so a case
    does not move when another cell or edge is added, and the edges and load
    values do not depend on how many next cells there are to pick from. The
    key has five words; numpy pads a shorter key with zeros, so [SEED, 0]
    would be the stream of SEED alone.
    """
    key = [SEED, cell_key(cell), number, ("rise", "fall").index(edge)]
    return tuple(np.random.default_rng(key + [stream]) for stream in range(4))


# fixed shapes at the slowest transition into the smallest load, where a constant
# error of a few picoseconds meets the 2 ps floor of the allowance
STRESS_SHAPES = (("two_slope", {"knee": 0.5, "ratio": 5.0}),
                 ("two_slope", {"knee": 0.5, "ratio": 0.2}),
                 ("bump", {"amplitude": 0.15, "centre": 0.4, "width": 0.1}),
                 ("bump", {"amplitude": -0.15, "centre": 0.4, "width": 0.1}))


def slow_edge(kind, rng, index_1):
    """An edge of `kind` at the slowest transition of the kit's index_1, its shape drawn."""
    slowest = float(index_1[-1])
    return waves.draw(kind, rng, [slowest, slowest])


def draws(cell, number, edge, indices, receivers):
    """(wave kind, load kind, stratum, edge, load) of every case of one arc-state and edge.

    The smallest grid point comes first (stratum `grid`), then every edge
    kind into every load kind (`drawn`), then every edge kind at the slowest
    transition of the kit's range into a drawn capacitor (`slow`), where a
    small error in a switching point costs the most time, then the fixed
    STRESS_SHAPES at that transition into the smallest load (`stress`).
    """
    waves_rng, loads_rng, choose, slow_rng = streams(cell, number, edge)
    smallest = ("ramp", "cap", "grid", waves.Edge("ramp", float(indices.index_1[0])),
                playback.Load("cap", near=float(indices.index_2[0])))
    found = [smallest]
    for wave in waves.KINDS:
        for load in LOADS:
            found.append((wave, load, "drawn", waves.draw(wave, waves_rng, indices.index_1),
                          draw_load(load, loads_rng, indices.index_2, receivers, choose)))
    for wave in waves.KINDS:
        found.append((wave, "cap", "slow", slow_edge(wave, slow_rng, indices.index_1),
                      draw_load("cap", slow_rng, indices.index_2, receivers, choose)))
    smallest_load = playback.Load("cap", near=float(indices.index_2[0]))
    for wave, shape in STRESS_SHAPES:
        found.append((wave, "cap", "stress", waves.Edge(wave, float(indices.index_1[-1]), **shape),
                      smallest_load))
    return found


def unseen_points(indices, number, cell):
    """Transition and driven capacitance of the drawn capacitor and RC pi cases of an arc-state."""
    return [playback.Point(shape.transition, load.near + load.far)
            for edge in ("rise", "fall")
            for _, kind, stratum, shape, load in draws(cell, number, edge, indices, None)
            if kind in ("cap", "rc_pi") and stratum in ("drawn", "slow")]


def bench_cases(csm, cell, number, edge, indices, thresholds, driver, receivers):
    """The cases of one arc-state and edge, each with its wave kind, load kind and stratum."""
    built = []
    for wave, load_kind, stratum, shape, load in draws(cell, number, edge, indices, receivers):
        corners = waves.corners(shape, csm.vdd, thresholds, driver, edge, playback.START_NS)
        built.append(((wave, load_kind, stratum),
                      playback.wave_case(csm, edge, corners, load, shape.transition)))
    return built


def compare(csm_results, reference_results):
    """Per point: (share of delay, share of slew, delay error ns, slew error ns, references)."""
    if len(csm_results) != len(reference_results):
        raise RuntimeError(f"{len(csm_results)} playback results against "
                           f"{len(reference_results)} reference results")
    rows = []
    for played, measured in zip(csm_results, reference_results):
        if played.point != measured.point:
            raise RuntimeError("playback and reference points are out of step")
        row = {"point": played.point, "edge": played.edge}
        for name in ("delay", "transition"):
            model_value = getattr(played, name)
            reference = getattr(measured, name)
            row[f"{name}_model"], row[f"{name}_reference"] = model_value, reference
            if model_value is None or reference is None:
                row[name] = None
                continue
            error = model_value - reference
            row[name] = (abs(error) / allowance(reference), error, reference)
        rows.append(row)
    return rows


def worst(rows, name):
    found = [row[name] for row in rows if row[name] is not None]
    if not found:
        return None
    return max(found, key=lambda entry: entry[0])


def run(lib, short, corner, header_path, netlist_path, out_dir, root=kit.ROOT):
    """Play every arc-state and edge of a cell, then run the transistor netlist on the same cases.

    The transistor runs of the whole cell share one ngspice session, each
    with the fine window its CSM playback found, so the sky130 models load
    once per cell and corner. Returns one row per case, each with its wave
    kind, load kind and stratum.
    """
    csms = model.load(model.model_path(root, lib, corner.name, short))
    thresholds, driver = timing_conventions(lib, corner)
    full = kit.cell_name(lib, short)
    indices = kitlib.cell_indices(lib, corner, full)
    header = Path(header_path).read_text()
    subckt = Path(netlist_path).read_text()
    receivers = receiving_pin(csms, short)

    played, runs, kinds = [], [], []
    for number, csm in enumerate(csms):
        for edge in ("rise", "fall"):
            built = bench_cases(csm, short, number, edge, indices, thresholds, driver, receivers)
            cases = [case for _, case in built]
            results = playback.play_cases(csm, cases, thresholds, Path(out_dir) / f"{csm.key}_{edge}")
            for result, case in zip(results, cases):
                window = playback.clipped(result.window, case.stop)
                runs.append(playback.Run(csm, replace(case, window=window)))
            played.append((csm, edge, results))
            kinds += [kind for kind, _ in built]
    measured = playback.reference_runs(runs, subckt, header, thresholds, Path(out_dir) / "reference",
                                       corner=corner)

    rows = []
    excursions = missing = 0
    start = 0
    for csm, edge, results in played:
        references = measured[start:start + len(results)]
        excursions += sum(len(result.excursions) for result in results)
        missing += sum(result.missing for result in results + references)
        for row, (wave, load, stratum) in zip(compare(results, references),
                                              kinds[start:start + len(results)]):
            rows.append(row | {"arc": csm.key, "wave": wave, "load": load, "stratum": stratum})
        start += len(results)
    return rows, excursions, missing


def worst_figures(rows, prefix=""):
    """The worst delay and slew share of the rows, with that case's error in percent and ps."""
    printed = {}
    for name, short in (("delay", "delay"), ("transition", "slew")):
        entry = worst(rows, name)
        if entry is not None:
            share, error, reference = entry
            printed[f"{prefix}{short}_share"] = share
            if reference != 0:
                printed[f"{prefix}{short}_error_pct"] = 100 * abs(error) / abs(reference)
            printed[f"{prefix}{short}_error_ps"] = 1000 * abs(error)
    return printed


def figures(rows, excursions, missing):
    """Worst shares over the unseen cases, at the smallest point, and per wave, load and stratum."""
    unseen = [row for row in rows if row["stratum"] != "grid"]
    small = [row for row in rows if row["stratum"] == "grid"]
    printed = worst_figures(unseen)
    found = [entry for entry in (worst(small, "delay"), worst(small, "transition")) if entry is not None]
    if found:
        printed["small_load_share"] = max(entry[0] for entry in found)
    for column, kinds in (("wave", waves.KINDS), ("load", LOADS), ("stratum", ("slow", "stress"))):
        for kind in kinds:
            chosen = [row for row in unseen if row[column] == kind]
            found = [entry for entry in (worst(chosen, "delay"), worst(chosen, "transition"))
                     if entry is not None]
            if found:
                printed[f"share_{kind}"] = max(entry[0] for entry in found)
    printed["excursions"] = excursions
    printed["missing_crossings"] = missing
    return printed


# Parametric bench: 50 vectors, one unseen case each, arc-states and edges in turn

VECTOR_COUNT = 50
# the key word of the parametric draws, past any arc-state number
PARAMETRIC_STREAM = 1 << 21
# a transistor pair for the sensitivity row: plus and minus this shift, nominal and full droop
PAIR_SHIFT = 0.020
PAIR_VECTORS = {
    "n_shift": (parametric.Vector(n_shift=PAIR_SHIFT), parametric.Vector(n_shift=-PAIR_SHIFT)),
    "p_shift": (parametric.Vector(p_shift=PAIR_SHIFT), parametric.Vector(p_shift=-PAIR_SHIFT)),
    "droop": (parametric.Vector(droop=parametric.RANGES["droop"][1]), parametric.NOMINAL),
}
# the pair runs take a finer step, since their difference is a few picoseconds
PAIR_STEP_SCALE = 0.25


def vectors(count=VECTOR_COUNT):
    return parametric.draw(count)


def parametric_draw(cell, number, edge, vector_index, indices, receivers):
    """The one case of a vector, arc-state and edge: its wave kind, load kind, edge and load.

    Wave and load kinds take turns over the vectors, so every kind meets
    every part of the range; the edge and load values are drawn from a
    stream of the cell, arc-state, edge and vector.
    """
    key = [SEED, cell_key(cell), number, ("rise", "fall").index(edge), PARAMETRIC_STREAM + vector_index]
    rng = np.random.default_rng(key)
    wave = waves.KINDS[vector_index % len(waves.KINDS)]
    load = LOADS[(vector_index // len(waves.KINDS)) % len(LOADS)]
    return wave, load, waves.draw(wave, rng, indices.index_1), draw_load(load, rng, indices.index_2,
                                                                          receivers, rng)


def at_vector(load, vector):
    """The load with its next cell, if any, formed at the vector too."""
    if load.receiver is None:
        return load
    return replace(load, receiver=parametric.at(load.receiver, vector))


def stripped(load, vector):
    """The load at the vector with its next cell's tables left out, since a transistor run reads none."""
    if load.receiver is None:
        return load
    return replace(load, receiver=parametric.at(load.receiver, vector, tables=False))


def vector_cases(count, arc_count, every=False):
    """(vector, arc-state number, edge) of every case the parametric bench plays.

    By default a vector plays one case, the arc-states and edges taking
    turns, so 50 vectors cost 50 cases a cell. With `every`, each vector
    plays every arc-state and edge.
    """
    found = []
    for index in range(count):
        if every:
            found += [(index, number, edge) for number in range(arc_count) for edge in ("rise", "fall")]
        else:
            turn = index % (2 * arc_count)
            found.append((index, turn // 2, ("rise", "fall")[turn % 2]))
    return found


def parametric_run(lib, short, corner, header_path, netlist_path, out_dir, root=kit.ROOT, count=VECTOR_COUNT,
                   every=False):
    """Unseen cases of the model formed at each vector, against the transistors at the same vector.

    Returns one row per case with its vector, as `run` does, and the number
    of CSM runs that ngspice could not finish, each of which also counts as
    a missing crossing.
    """
    csms = model.load(model.model_path(root, lib, corner.name, short))
    thresholds, driver = timing_conventions(lib, corner)
    indices = kitlib.cell_indices(lib, corner, kit.cell_name(lib, short))
    header = Path(header_path).read_text()
    subckt = Path(netlist_path).read_text()
    receivers = receiving_pin(csms, short)

    # The transistors run first, all in one session, and each CSM case then takes the window
    # its transistor run found, so a vector's model is played once, not coarse and fine.
    # Runs keep their arc-states without tables, which the transistor runs never read, and the
    # models are formed again per vector for playback, to hold one vector's tables at a time.
    entries, kinds = [], []
    drawn = vectors(count)
    for index, number, edge in vector_cases(count, len(csms), every):
        vector = drawn[index]
        csm = parametric.at(csms[number], vector)
        wave, load_kind, shape, load = parametric_draw(short, number, edge, index, indices, receivers)
        corners = waves.corners(shape, csm.vdd, thresholds, driver, edge, playback.START_NS)
        case = playback.wave_case(csm, edge, corners, at_vector(load, vector), shape.transition)
        entries.append((index, number, edge, replace(case, load=stripped(load, vector)), vector, load))
        kinds.append((wave, load_kind))
    runs = [playback.Run(parametric.at(csms[number], vector, tables=False), case)
            for _, number, _, case, vector, _ in entries]
    measured = playback.reference_runs(runs, subckt, header, thresholds, Path(out_dir) / "reference",
                                       corner=corner)

    played = []
    formed = {}
    failed = 0
    folders = set()
    for (index, number, edge, case, vector, load), reference in zip(entries, measured):
        if index not in formed:
            playback.forget_models()
            formed = {index: {}}
            # a vector's table files are tens of megabytes on xor2_1, so they go once it is played
            for folder in folders:
                shutil.rmtree(folder / "tables", ignore_errors=True)
            folders = set()
        models = formed[index]
        if number not in models:
            models[number] = parametric.at(csms[number], vector)
        csm = models[number]
        window = playback.clipped(reference.window, case.stop) if reference.window else None
        case = replace(case, window=window, load=at_vector(load, vector))
        # both edges share the arc-state's formed table files
        folder = Path(out_dir) / f"v{index}_{csm.key}"
        folders.add(folder)
        try:
            result = playback.play_cases(csm, [case], thresholds, folder, name=f"csm_{edge}")[0]
        except spice.SpiceError as err:
            # a formed model that ngspice cannot play is this case's miss, never the bench's crash
            print(f"bench: vector {index} {csm.key} {edge}: {str(err).splitlines()[0]}", file=sys.stderr)
            result = playback.Result(case.point, edge, None, None)
            failed += 1
        played.append((csm, edge, result, vector))
    playback.forget_models()
    for folder in folders:
        shutil.rmtree(folder / "tables", ignore_errors=True)

    rows = []
    excursions = missing = 0
    for (csm, edge, result, vector), reference, (wave, load_kind) in zip(played, measured, kinds):
        excursions += len(result.excursions)
        missing += result.missing + reference.missing
        row = compare([result], [reference])[0]
        rows.append(row | {"arc": csm.key, "wave": wave, "load": load_kind, "stratum": "vector",
                           "vector": vector})
    return rows, excursions, missing, failed


def parametric_figures(rows, excursions, missing, failed):
    printed = worst_figures(rows, "param_")
    printed["param_excursions"] = excursions
    printed["param_missing_crossings"] = missing
    printed["param_failed_runs"] = failed
    return printed


def sensitivity_cases(csm, indices, thresholds, driver):
    """The pair point of an arc-state: smallest load, the middle transition of the kit's range."""
    transition = float(indices.index_1[len(indices.index_1) // 2])
    load = playback.Load("cap", near=float(indices.index_2[0]))
    found = {}
    for edge in ("rise", "fall"):
        shape = waves.Edge("ramp", transition)
        found[edge] = (shape, load)
    return found


def sensitivity_run(lib, short, corner, header_path, netlist_path, out_dir, root=kit.ROOT):
    """Delay changes of the first arc-state, model against a transistor pair, per parameter and edge.

    Returns {parameter: {edge: (model change, transistor change)}} in ns.
    """
    csms = model.load(model.model_path(root, lib, corner.name, short))
    nominal = csms[0]
    thresholds, driver = timing_conventions(lib, corner)
    indices = kitlib.cell_indices(lib, corner, kit.cell_name(lib, short))
    subckt = Path(netlist_path).read_text()
    header = Path(header_path).read_text()
    points = sensitivity_cases(nominal, indices, thresholds, driver)

    entries, runs = [], []
    for parameter, pair in PAIR_VECTORS.items():
        for side, vector in enumerate(pair):
            csm = parametric.at(nominal, vector)
            for edge, (shape, load) in points.items():
                corners = waves.corners(shape, csm.vdd, thresholds, driver, edge, playback.START_NS)
                case = replace(playback.wave_case(csm, edge, corners, load, shape.transition),
                               step_scale=PAIR_STEP_SCALE)
                result = playback.play_cases(csm, [case], thresholds,
                                             Path(out_dir) / f"{parameter}_{side}_{edge}")[0]
                runs.append(playback.Run(csm, replace(case, window=playback.clipped(result.window, case.stop))))
                entries.append((parameter, side, edge, result))
    measured = playback.reference_runs(runs, subckt, header, thresholds, Path(out_dir) / "reference",
                                       corner=corner)
    delays = {}
    for (parameter, side, edge, result), reference in zip(entries, measured):
        delays.setdefault(parameter, {}).setdefault(edge, [None, None, None, None])
        delays[parameter][edge][side] = result.delay
        delays[parameter][edge][2 + side] = reference.delay
    changes = {}
    for parameter, by_edge in delays.items():
        for edge, (model_plus, model_minus, ref_plus, ref_minus) in by_edge.items():
            if None in (model_plus, model_minus, ref_plus, ref_minus):
                changes.setdefault(parameter, {})[edge] = None
                continue
            changes.setdefault(parameter, {})[edge] = (model_plus - model_minus, ref_plus - ref_minus)
    return changes


def sensitivity_figures(changes):
    """Per parameter, on the edge whose transistor delay moves most: the model's error in percent.

    The change of a pair is plus minus minus (full droop minus nominal), so a
    model of the wrong sign is more than 100% off. Also printed: both changes
    per unit of the parameter, in ps per mV of shift and ps per % of droop.
    """
    printed = {}
    missing = 0
    for parameter in parametric.PARAMETERS:
        by_edge = changes.get(parameter, {})
        found = {edge: pair for edge, pair in by_edge.items() if pair is not None}
        missing += len(by_edge) - len(found)
        if not found or len(found) != len(by_edge):
            continue
        edge = max(found, key=lambda key: abs(found[key][1]))
        model_change, reference_change = found[edge]
        if reference_change == 0:
            continue
        printed[f"sensitivity_error_pct_{parameter}"] = (100 * abs(model_change - reference_change)
                                                          / abs(reference_change))
        span = (2000 * PAIR_SHIFT if parameter != "droop" else 100 * parametric.RANGES["droop"][1])
        unit = "ps_per_pct" if parameter == "droop" else "ps_per_mv"
        printed[f"delay_{parameter}_{unit}"] = 1000 * model_change / span
        printed[f"delay_{parameter}_reference_{unit}"] = 1000 * reference_change / span
    printed["sensitivity_missing_crossings"] = missing
    return printed


def write_points(path, lib, corner, cell, rows):
    """One CSV row a case; a share is empty where a crossing is missing.

    Rows of the parametric bench add their vector in mV and percent.
    """

    def number(value, scale=1.0):
        return "" if value is None else f"{value * scale:.6g}"

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    parametric_rows = any("vector" in row for row in rows)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(POINT_COLUMNS + (VECTOR_COLUMNS if parametric_rows else ()))
        for row in rows:
            delay, slew = row["delay"], row["transition"]
            line = [lib, corner, cell, row["arc"], row["edge"], row["wave"], row["load"],
                    number(row["point"].transition), number(row["point"].load),
                    number(row["delay_model"]), number(row["delay_reference"]),
                    number(None if delay is None else delay[0]),
                    number(row["transition_model"]), number(row["transition_reference"]),
                    number(None if slew is None else slew[0]), row["stratum"]]
            if parametric_rows:
                vector = row["vector"]
                line += [number(vector.n_shift, 1000), number(vector.p_shift, 1000), number(vector.droop, 100)]
            writer.writerow(line)


def core_seconds():
    """User and system CPU of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", required=True, choices=kit.LIBRARIES)
    parser.add_argument("--cell", required=True)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--parametric", action="store_true",
                      help=f"play {VECTOR_COUNT} parameter vectors, one unseen case each, arc-states and edges "
                           f"in turn")
    mode.add_argument("--sensitivity", action="store_true",
                      help="compare the model's delay change with a transistor pair, per parameter")
    parser.add_argument("--every-arc", action="store_true",
                        help="with --parametric, play every arc-state and edge at each vector, not one case")
    args = parser.parse_args(argv)
    if args.every_arc and not args.parametric:
        parser.error("--every-arc goes with --parametric")

    missing_env = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing_env:
        print(f"bench: the sign-off command sets {', '.join(missing_env)}; none given",
              file=sys.stderr)
        return 2
    corner = kit.corner(args.lib, os.environ["SIGNOFF_CORNER"])
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is not None and temp != "" and abs(float(temp) - corner.temp) > 1e-9:
        print(f"bench: SIGNOFF_TEMP {temp} differs from corner {corner.name} ({corner.temp})",
              file=sys.stderr)
        return 2

    out_dir = Path(os.environ["SIGNOFF_DIR"]) / "bench"
    inputs = (args.lib, args.cell, corner, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], out_dir)
    try:
        if args.sensitivity:
            printed = sensitivity_figures(sensitivity_run(*inputs))
        elif args.parametric:
            rows, excursions, missing, failed = parametric_run(*inputs, every=args.every_arc)
            write_points(out_dir / "points.csv", args.lib, corner.name, args.cell, rows)
            printed = parametric_figures(rows, excursions, missing, failed)
        else:
            rows, excursions, missing = run(*inputs)
            write_points(out_dir / "points.csv", args.lib, corner.name, args.cell, rows)
            printed = figures(rows, excursions, missing)
    except (spice.SpiceError, model.ModelError, playback.PlaybackError, kit.KitError,
            parametric.ParameterError, ValueError, RuntimeError) as err:
        print(f"bench: {err}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"bench_core_seconds = {core_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
