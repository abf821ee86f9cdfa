"""The hisens command: characterise cells, play them back and write Liberty."""

import argparse
import concurrent.futures
import os
import sys
import time
import traceback

from . import build, kit


def build_one(lib, short, corner_name, liberty_too):
    corner = kit.corner(lib, corner_name)
    started = time.time()
    path = build.build_models(lib, short, corner)
    lines = [f"{lib} {corner_name} {short}: models {path.relative_to(kit.ROOT)}"]
    if liberty_too:
        lib_path = build.build_liberty(lib, short, corner)
        lines.append(f"{lib} {corner_name} {short}: Liberty {lib_path.relative_to(kit.ROOT)}")
    lines.append(f"{lib} {corner_name} {short}: {time.time() - started:.0f} s wall, "
                 f"{build.child_seconds():.0f} core-seconds")
    return "\n".join(lines)


def command_build(args):
    jobs = [(lib, cell) for lib in args.lib for cell in args.cells]
    workers = args.jobs or min(len(jobs), os.cpu_count() or 1)
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build_one, lib, cell, args.corner, not args.models_only): (lib, cell)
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
    make.add_argument("--cells", nargs="+", default=["inv_8", "nand3_1"])
    make.add_argument("--models-only", action="store_true", help="stop after the DC tables")
    make.add_argument("--jobs", type=int, default=0, help="worker processes (default: cores)")
    args = parser.parse_args(argv)
    if args.command == "build":
        return command_build(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
