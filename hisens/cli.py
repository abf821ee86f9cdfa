"""The hisens command: characterise cells, play them back and write Liberty."""

import argparse
import concurrent.futures
import os
import sys
import time
import traceback

from . import build, grid, kit, model

# the six cells, costliest build first
CELLS = ("xor2_1", "mux2_1", "a21oi_2", "nand3_1", "buf_8", "inv_8")


def build_one(lib, short, corner_name, liberty_too, refine=True, full_check=False,
              liberty_only=False):
    # A pool worker can build several cells and its CPU figure only grows, so
    # we print the difference over this cell rather than the running total.
    started = time.time()
    spent_before = build.child_seconds()
    corner = kit.corner(lib, corner_name)
    tag = f"{lib} {corner_name} {short}"
    if liberty_only:
        path = model.model_path(kit.ROOT, lib, corner.name, short)
        lines = [f"{tag}: stored models {path.relative_to(kit.ROOT)}"]
    else:
        path = build.build_models(lib, short, corner)
        lines = [f"{tag}: models {path.relative_to(kit.ROOT)}, "
                 f"{build.child_seconds() - spent_before:.0f} core-seconds"]
    if liberty_too:
        spent_models = build.child_seconds()
        screen = None if full_check else grid.Screen()
        lib_path = build.build_liberty(lib, short, corner, refine=refine, screen=screen)
        grid_kind = "refined" if refine else "replayed"
        lines.append(f"{tag}: Liberty {lib_path.relative_to(kit.ROOT)} ({grid_kind} grid), "
                     f"{build.child_seconds() - spent_models:.0f} core-seconds")
        report = build.liberty_report(kit.ROOT, lib, corner.name, short)
        lines.append(f"{tag}: {build.grid_summary(report)}")
    lines.append(f"{tag}: {time.time() - started:.0f} s wall, "
                 f"{build.child_seconds() - spent_before:.0f} core-seconds")
    return "\n".join(lines)


def command_build(args):
    # cells in the order given, each in every library, so the costly ones start first
    jobs = [(lib, cell) for cell in args.cells for lib in args.lib]
    replayed = set(args.replay)
    unknown = replayed - set(args.cells)
    if unknown:
        print(f"hisens build: --replay names {', '.join(sorted(unknown))}, "
              f"which --cells does not build", file=sys.stderr)
        return 2
    workers = args.jobs or min(len(jobs), os.cpu_count() or 1)
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build_one, lib, cell, args.corner, not args.models_only,
                               cell not in replayed, args.full_check, args.liberty_only): (lib, cell)
                   for lib, cell in jobs}
        for future in concurrent.futures.as_completed(futures):
            lib, cell = futures[future]
            try:
                print(future.result(), flush=True)
            except Exception:
                failed.append((lib, cell))
                print(f"{lib} {args.corner} {cell}: FAILED", flush=True)
                traceback.print_exc()
    if failed:
        print("failed: " + ", ".join(f"{lib} {cell}" for lib, cell in failed), file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hisens", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="characterise, play back and write Liberty")
    make.add_argument("--lib", nargs="+", default=list(kit.LIBRARIES), choices=kit.LIBRARIES)
    make.add_argument("--corner", default="tt")
    make.add_argument("--cells", nargs="+", default=list(CELLS))
    make.add_argument("--models-only", action="store_true", help="stop after the DC tables")
    make.add_argument("--liberty-only", action="store_true",
                      help="play back the stored models without characterising them again")
    make.add_argument("--replay", nargs="*", default=[], metavar="CELL",
                      help="cells whose Liberty replays the grid of their committed Liberty "
                           "instead of refining the kit's")
    make.add_argument("--full-check", action="store_true",
                      help="play every grid candidate instead of the screened ones")
    make.add_argument("--jobs", type=int, default=0, help="worker processes (default: cores)")
    args = parser.parse_args(argv)
    if args.command == "build":
        return command_build(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
