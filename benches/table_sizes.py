"""Table sizes and characterisation cost per element, for the 3D line of the budget.

Characterises every distinct element of the chosen arc-states of a cell, one
ngspice process each as the build does, and prints per element its rank, the
points of its start grid and of its final table, the planes its refinement
pass added, its core-seconds and the peak memory of its ngspice process. The
build makes one refinement pass per table. Run it under GNU time in its
verbose mode for the figure of the whole process.
"""

import argparse
import math
import resource
import sys
import time
from pathlib import Path

# Load hisens from this checkout, not through an editable install that may
# point at another clone of the project.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hisens import build, characterise, kit, logic, netlist, spice  # noqa: E402


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def child_peak_mib():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", default="hd", choices=kit.LIBRARIES)
    parser.add_argument("--cell", default="mux2_1")
    parser.add_argument("--pin", default="S", help="arc-states of this pin only")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default="build/run/table_sizes", help="run folder")
    args = parser.parse_args(argv)

    corner = kit.corner(args.lib, args.corner)
    cell = netlist.read_cell(args.lib, args.cell)
    # one folder a pin, so that two pins of a cell can run side by side
    run_root = Path(args.run) / args.lib / f"{args.cell}_{args.pin}"
    table = logic.evaluate(cell, corner, run_root / "logic")
    states = [arc_model for arc, arc_model in build.arc_states(cell, table) if arc.pin == args.pin]
    if not states:
        print(f"{args.cell} has no arc-state of pin {args.pin}", file=sys.stderr)
        return 2

    print(f"{args.lib} {args.corner} {args.cell} pin {args.pin}: {len(states)} arc-states")
    print("| arc-state | element | rank | start points | final points | planes added | "
          "core-seconds | wall s | peak MiB |")
    print("|---|---|---|---|---|---|---|---|---|")
    seen = set()
    totals = [0, 0, 0.0]
    run_dir = spice.prepare(run_root / "dc")
    for index, state in enumerate(states):
        for number, element in enumerate(state.elements):
            key = characterise.element_key(element)
            if key in seen:
                continue
            seen.add(key)
            step = characterise.CURRENT_STEP_3D if element.rank == 3 else characterise.CURRENT_STEP
            start = len(characterise.axis(corner.vdd, step)) ** element.rank
            spent, wall = child_seconds(), time.time()
            tables = characterise.element_tables(args.cell, f"e{index}_{number}", element, corner,
                                                 run_dir, "sizes")
            spent, wall = child_seconds() - spent, time.time() - wall
            final = max(math.prod(found.values.shape) for found in tables.currents.values())
            planes = tables.check.get("planes_added", [])
            totals[0] += start
            totals[1] += final
            totals[2] += spent
            print(f"| {state.key} | {element.name} | {element.rank} | {start} | {final} | "
                  f"{'/'.join(str(count) for count in planes) or '-'} | {spent:.1f} | {wall:.1f} | "
                  f"{child_peak_mib():.0f} |")
    print(f"total: {len(seen)} elements, {totals[0]} start points, {totals[1]} final points, "
          f"{totals[2]:.1f} core-seconds; peak MiB is the largest ngspice process so far")
    return 0


if __name__ == "__main__":
    sys.exit(main())
