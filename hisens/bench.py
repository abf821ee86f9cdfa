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
import sys
import zlib
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import kit, kitlib, model, playback, spice, waves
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


def figures(rows, excursions, missing):
    """Worst shares over the unseen cases, at the smallest point, and per wave, load and stratum."""
    unseen = [row for row in rows if row["stratum"] != "grid"]
    small = [row for row in rows if row["stratum"] == "grid"]
    printed = {}
    for name, short in (("delay", "delay"), ("transition", "slew")):
        entry = worst(unseen, name)
        if entry is not None:
            share, error, reference = entry
            printed[f"{short}_share"] = share
            if reference != 0:
                printed[f"{short}_error_pct"] = 100 * abs(error) / abs(reference)
            printed[f"{short}_error_ps"] = 1000 * abs(error)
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


def write_points(path, lib, corner, cell, rows):
    """One CSV row a case; a share is empty where a crossing is missing."""

    def number(value, scale=1.0):
        return "" if value is None else f"{value * scale:.6g}"

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(POINT_COLUMNS)
        for row in rows:
            delay, slew = row["delay"], row["transition"]
            writer.writerow([lib, corner, cell, row["arc"], row["edge"], row["wave"], row["load"],
                             number(row["point"].transition), number(row["point"].load),
                             number(row["delay_model"]), number(row["delay_reference"]),
                             number(None if delay is None else delay[0]),
                             number(row["transition_model"]), number(row["transition_reference"]),
                             number(None if slew is None else slew[0]), row["stratum"]])


def core_seconds():
    """User and system CPU of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", required=True, choices=kit.LIBRARIES)
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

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
    try:
        rows, excursions, missing = run(args.lib, args.cell, corner, os.environ["SIGNOFF_HEADER"],
                                        os.environ["SIGNOFF_NETLIST"], out_dir)
    except (spice.SpiceError, model.ModelError, playback.PlaybackError, kit.KitError,
            ValueError, RuntimeError) as err:
        print(f"bench: {err}", file=sys.stderr)
        return 1
    write_points(out_dir / "points.csv", args.lib, corner.name, args.cell, rows)
    for name, value in figures(rows, excursions, missing).items():
        print(f"{name} = {value:.6g}")
    print(f"bench_core_seconds = {core_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
