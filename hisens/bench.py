"""Sign-off bench: CSM playback against the cell's transistors on points off the Liberty grid.

Run by the sign-off command once per corner, from the project's root, with
SIGNOFF_HEADER and SIGNOFF_NETLIST naming the very models and netlist it
simulates. Every figure is printed as `name = value`; the command exits
non-zero only when a simulation fails.
"""

import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import kit, kitlib, model, playback, spice
from .build import timing_conventions

UNSEEN_POINTS = 3
SEED = 20261219


def allowance(reference):
    return max(0.05 * abs(reference), 0.002)


def unseen_points(index_1, index_2, count, seed):
    """Log-uniform (transition, load) points inside the kit's index range."""
    rng = np.random.default_rng(seed)
    points = []
    for _ in range(count):
        x = math.exp(rng.uniform(math.log(index_1[0]), math.log(index_1[-1])))
        y = math.exp(rng.uniform(math.log(index_2[0]), math.log(index_2[-1])))
        points.append(playback.Point(round(x, 6), round(y, 7)))
    return points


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
    """Play every arc-state and edge of a cell, then run the transistor netlist on the same points.

    The transistor runs of the whole cell share one ngspice session, each
    with the fine window its CSM playback found, so the sky130 models load
    once per cell and corner.
    """
    csms = model.load(model.model_path(root, lib, corner.name, short))
    thresholds, driver = timing_conventions(lib, corner)
    full = kit.cell_name(lib, short)
    indices = kitlib.cell_indices(lib, corner, full)
    header = Path(header_path).read_text()
    subckt = Path(netlist_path).read_text()

    smallest = playback.Point(float(indices.index_1[0]), float(indices.index_2[0]))
    played, runs = [], []
    for number, csm in enumerate(csms):
        points = [smallest] + unseen_points(indices.index_1, indices.index_2, UNSEEN_POINTS,
                                            SEED + number)
        for edge in ("rise", "fall"):
            results = playback.play(csm, points, edge, thresholds, driver,
                                    Path(out_dir) / f"{csm.key}_{edge}")
            cases = playback.input_cases(csm, points, edge, thresholds, driver)
            for result, case in zip(results, cases):
                window = playback.clipped(result.window, case.stop)
                runs.append(playback.Run(csm, replace(case, window=window)))
            played.append(results)
    measured = playback.reference_runs(runs, subckt, header, thresholds, Path(out_dir) / "reference",
                                       corner=corner)

    unseen_rows, small_rows = [], []
    excursions = missing = 0
    start = 0
    for results in played:
        references = measured[start:start + len(results)]
        start += len(results)
        excursions += sum(len(result.excursions) for result in results)
        missing += sum(result.missing for result in results + references)
        rows = compare(results, references)
        small_rows += rows[:1]
        unseen_rows += rows[1:]
    return unseen_rows, small_rows, excursions, missing


def figures(unseen_rows, small_rows, excursions, missing):
    printed = {}
    for name, short in (("delay", "delay"), ("transition", "slew")):
        entry = worst(unseen_rows, name)
        if entry is not None:
            share, error, reference = entry
            printed[f"{short}_share"] = share
            if reference != 0:
                printed[f"{short}_error_pct"] = 100 * abs(error) / abs(reference)
            printed[f"{short}_error_ps"] = 1000 * abs(error)
    small = [entry for entry in (worst(small_rows, "delay"), worst(small_rows, "transition"))
             if entry is not None]
    if small:
        printed["small_load_share"] = max(entry[0] for entry in small)
    printed["excursions"] = excursions
    printed["missing_crossings"] = missing
    return printed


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

    try:
        result = run(args.lib, args.cell, corner, os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]) / "bench")
    except (spice.SpiceError, model.ModelError, playback.PlaybackError, kit.KitError,
            ValueError, RuntimeError) as err:
        print(f"bench: {err}", file=sys.stderr)
        return 1
    for name, value in figures(*result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
