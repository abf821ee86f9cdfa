"""The hisens command: characterise cells, play them back and write Liberty.

Every error is reported as one line on stderr that names the library, corner
and cell, the step that failed and its cause (hisens build: hd tt o21ai_1:
models: ...). The traceback is printed as well only under --debug. A build
worker hands its failure back as a Failure, which carries the worker's own
traceback across the process pool.
"""

import argparse
import concurrent.futures
import contextlib
import os
import sys
import tempfile
import time
import traceback
from pathlib import Path

from . import build, grid, kit, model, netlist, pending, playback, spice, user

# the six cells, costliest build first
CELLS = ("xor2_1", "mux2_1", "a21oi_2", "nand3_1", "buf_8", "inv_8")

# the part of a build that each module carries, named in a failed step's cause
PARTS = {"netlist": "kit netlist", "logic": "truth table", "elements": "elements",
         "characterise": "DC tables", "model": "model store", "kitlib": "kit Liberty",
         "grid": "grid", "playback": "playback", "liberty": "Liberty writer"}

# where `hisens playback` finds the models and puts its runs
ROOT = kit.ROOT
PLAYBACK_RUNS = ROOT / "build" / "run" / "playback"


class Failure(Exception):
    """A failed step: where (library, corner, cell), the step, its cause in one line and the traceback."""

    def __init__(self, where, step, cause, trace=""):
        super().__init__(where, step, cause, trace)
        self.where, self.step, self.cause, self.trace = where, step, cause, trace

    def line(self, command):
        return f"hisens {command}: {self.where}: {self.step}: {self.cause}"


# One-line errors

def relative(text):
    return str(text).replace(f"{ROOT}/", "").replace(f"{kit.ROOT}/", "")


def part_of(err):
    """The build part of the innermost hisens module in an exception's traceback, or None."""
    found = None
    for frame in traceback.extract_tb(err.__traceback__):
        path = Path(frame.filename)
        if path.parent == Path(__file__).parent and path.stem in PARTS:
            found = PARTS[path.stem]
    return found


def cause(err, parts=False):
    """An exception as one line, with the part of the build it came from when `parts` is set."""
    lines = [line.strip() for line in str(err).splitlines() if line.strip()]
    text = relative(lines[0]) if lines else ""
    # A failed ngspice run carries the tail of its log, whose first error line says why.
    logged = next((line for line in lines[1:] if line.lower().startswith("error")), None)
    if logged:
        text += f": {logged}"
    if not type(err).__module__.startswith(__package__) and not isinstance(err, (OSError, ValueError)):
        text = f"{type(err).__name__}: {text}" if text else type(err).__name__
    part = part_of(err) if parts else None
    return f"{part}: {text}" if part else text


@contextlib.contextmanager
def step(where, name, parts=False):
    try:
        yield
    except Failure:
        raise
    except Exception as err:
        raise Failure(where, name, cause(err, parts), traceback.format_exc()) from err


def report(failure, command, debug):
    if debug:
        trace = failure.trace or "".join(traceback.format_exception(failure))
        print(trace.rstrip(), file=sys.stderr)
    print(failure.line(command), file=sys.stderr, flush=True)


def checked_corner(lib, name, where):
    """The corner, or a Failure that names the limits file and the corners it lists."""
    with step(where, "corner"):
        names = [corner.name for corner in kit.corners(lib)]
    if name not in names:
        raise Failure(where, "corner", f"no corner {name} in {relative(kit.limits_path(lib))}, "
                                       f"which lists {', '.join(names)}")
    return kit.corner(lib, name)


# Build

def build_one(lib, short, corner_name, liberty_too, refine=True, full_check=False,
              liberty_only=False):
    # A pool worker can build several cells and its CPU figure only grows, so
    # we print the difference over this cell rather than the running total.
    started = time.time()
    spent_before = build.child_seconds()
    tag = f"{lib} {corner_name} {short}"
    corner = checked_corner(lib, corner_name, tag)
    if liberty_only:
        path = model.model_path(kit.ROOT, lib, corner.name, short)
        if not (path.with_suffix(".json").exists() and path.with_suffix(".npz").exists()):
            raise Failure(tag, "stored models", f"no models at {relative(path)}, so build them "
                                                f"without --liberty-only first")
        lines = [f"{tag}: stored models {path.relative_to(kit.ROOT)}"]
    else:
        with step(tag, "models", parts=True):
            path = build.build_models(lib, short, corner)
        lines = [f"{tag}: models {path.relative_to(kit.ROOT)}, "
                 f"{build.child_seconds() - spent_before:.0f} core-seconds"]
    if liberty_too and short in pending.left_out(lib, corner.name):
        # a stale file of an earlier build would still reach the sign-off globs
        stale = build.liberty_path(kit.ROOT, lib, corner.name, kit.cell_name(lib, short))
        stale.unlink(missing_ok=True)
        lines.append(f"{tag}: Liberty left out, as signoff/pending lists "
                     f"{lib}:liberty:{kit.cell_name(lib, short)}/{corner.name}/present")
        liberty_too = False
    if liberty_too:
        spent_models = build.child_seconds()
        screen = None if full_check else grid.Screen()
        with step(tag, "Liberty", parts=True):
            lib_path = build.build_liberty(lib, short, corner, refine=refine, screen=screen)
            summary = build.liberty_report(kit.ROOT, lib, corner.name, short)
        grid_kind = "refined" if refine else "replayed"
        lines.append(f"{tag}: Liberty {lib_path.relative_to(kit.ROOT)} ({grid_kind} grid), "
                     f"{build.child_seconds() - spent_models:.0f} core-seconds")
        lines.append(f"{tag}: {build.grid_summary(summary)}")
    lines.append(f"{tag}: {time.time() - started:.0f} s wall, "
                 f"{build.child_seconds() - spent_before:.0f} core-seconds")
    return "\n".join(lines)


def build_checks(args, jobs, replayed):
    """Failures found before any cell starts: corners, and replayed cells without committed Liberty."""
    failures = []
    for lib in args.lib:
        try:
            checked_corner(lib, args.corner, f"{lib} {args.corner}")
        except Failure as failure:
            failures.append(failure)
    if failures or args.models_only:
        return failures
    for lib, cell in jobs:
        if cell not in replayed or cell in pending.left_out(lib, args.corner):
            continue
        tag = f"{lib} {args.corner} {cell}"
        try:
            with step(tag, "Liberty"):
                path = build.committed_path(kit.ROOT, lib, args.corner, kit.cell_name(lib, cell))
            if not path.exists():
                raise Failure(tag, "Liberty", f"no committed Liberty {relative(path)} to replay, so "
                                              f"leave {cell} out of --replay (REPLAY= with make) "
                                              f"to refine its grid")
        except Failure as failure:
            failures.append(failure)
    return failures


def command_build(args):
    # cells in the order given, each in every library, so the costly ones start first
    jobs = [(lib, cell) for cell in args.cells for lib in args.lib]
    replayed = set(args.replay)
    unknown = replayed - set(args.cells)
    if unknown:
        print(f"hisens build: --replay names {', '.join(sorted(unknown))}, "
              f"which --cells does not build", file=sys.stderr)
        return 2
    failures = build_checks(args, jobs, replayed)
    for failure in failures:
        report(failure, "build", args.debug)
    if failures:
        return 2

    workers = args.jobs or min(len(jobs), os.cpu_count() or 1)
    failed = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build_one, lib, cell, args.corner, not args.models_only,
                               cell not in replayed, args.full_check, args.liberty_only): (lib, cell)
                   for lib, cell in jobs}
        for future in concurrent.futures.as_completed(futures):
            lib, cell = futures[future]
            try:
                print(future.result(), flush=True)
            except Failure as failure:
                failed += 1
                report(failure, "build", args.debug)
            except Exception as err:
                # a worker that died, or a result that could not come back
                failed += 1
                report(Failure(f"{lib} {args.corner} {cell}", "worker", cause(err),
                               traceback.format_exc()), "build", args.debug)
    return 1 if failed else 0


# Playback

def ps(value):
    return "missing crossing" if value is None else f"{value * 1e3:.2f} ps"


def group_line(where, played, edge):
    """One printed line per timing group: its slowest delay and slew, against transistors if run."""
    group = played.group
    first = group.csms[0]
    several = len(group.csms) > 1
    head = f"{where} {group.pin} {edge}"
    if first.side and not several:
        head += f" at {user.side_text(first.side)}"
    head += f", {first.output} {playback.output_edge(group.sense, edge)}"
    if group.when:
        head += f" when {group.when}"

    figures = []
    for name, label in (("delay", "delay"), ("transition", "slew")):
        found = user.slowest(played, played.model, name)
        text = f"{label} {ps(found.value)}"
        if several:
            text += f" at {found.state}"
        if played.reference:
            measured = user.slowest(played, played.reference, name)
            against = f"transistors {ps(measured.value)}"
            if several:
                against += f" at {measured.state}"
            share = user.share(found.value, measured.value)
            if share is not None:
                against += f", share {share:.2f}"
            text += f" ({against})"
        figures.append(text)
    line = f"{head}: {', '.join(figures)}"
    if several:
        line += f" (slowest of {len(group.csms)} side states)"
    return line


def command_playback(args):
    where = f"{args.lib} {args.corner} {args.cell}"
    with step(where, "cell"):
        short = kit.short_name(args.lib, kit.cell_name(args.lib, args.cell))
    where = f"{args.lib} {args.corner} {short}"
    corner = checked_corner(args.lib, args.corner, where)

    path = model.model_path(ROOT, args.lib, corner.name, short)
    if not (path.with_suffix(".json").exists() and path.with_suffix(".npz").exists()):
        built = user.built_cells(ROOT, args.lib, corner.name)
        listing = (f"the cells built for {args.lib} {corner.name} are {', '.join(built)}" if built
                   else f"no cell is built for {args.lib} {corner.name} yet")
        raise Failure(where, "model", f"no model at {relative(path)} ({listing}), so build it with "
                                      f"hisens build --lib {args.lib} --corner {corner.name} "
                                      f"--cells {short} --models-only")
    with step(where, "model"):
        csms = model.load(path)
    with step(where, "pin"):
        user.check_pin(csms, args.pin)
    with step(where, "side"):
        side = user.parse_side(args.side) if args.side is not None else None
        groups = user.choose_groups(csms, args.pin, side)
    with step(where, "wave"):
        wave = user.read_pwl(args.wave, csms[0].vdd, args.edge)
    with step(where, "load"):
        load = playback.Load(kind="netlist", lines=tuple(user.read_load(args.load)))
    with step(where, "thresholds"):
        thresholds, _ = build.timing_conventions(args.lib, corner)

    PLAYBACK_RUNS.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(
        prefix=f"{args.lib}_{corner.name}_{short}_{args.pin}_{args.edge}_{os.getpid()}_",
        dir=PLAYBACK_RUNS))
    with step(where, "playback"):
        played = user.play_groups(groups, wave, load, args.edge, thresholds, run_dir)
    if args.reference:
        with step(where, "reference"):
            subckt = netlist.read_cell(args.lib, short).subckt()
            user.reference_groups(played, subckt, spice.header(corner), corner, wave, load,
                                  args.edge, thresholds, run_dir)

    for entry in played:
        print(group_line(where, entry, args.edge))
    print(f"runs in {relative(run_dir)}")
    return 0


# Command line

def jobs_count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is not a count of workers")
    return value


def parser():
    debug_help = "print the traceback of an error as well as its one-line summary"
    top = argparse.ArgumentParser(
        prog="hisens", description=__doc__.splitlines()[0],
        epilog="An error is printed as one line, hisens COMMAND: LIB CORNER CELL: STEP: CAUSE, "
               "and --debug adds its traceback.")
    top.add_argument("--debug", action="store_true", help=debug_help)
    # The subcommands take --debug too, and leave the top-level value alone when not given.
    debug = argparse.ArgumentParser(add_help=False)
    debug.add_argument("--debug", action="store_true", default=argparse.SUPPRESS, help=debug_help)
    commands = top.add_subparsers(dest="command", required=True)

    make = commands.add_parser("build", parents=[debug],
                               help="characterise, play back and write Liberty")
    make.add_argument("--lib", nargs="+", default=list(kit.LIBRARIES), choices=kit.LIBRARIES)
    make.add_argument("--corner", default="tt",
                      help="a corner of signoff/LIB.limits.toml (default: tt)")
    make.add_argument("--cells", nargs="+", default=list(CELLS))
    make.add_argument("--models-only", action="store_true", help="stop after the DC tables")
    make.add_argument("--liberty-only", action="store_true",
                      help="play back the stored models without characterising them again")
    make.add_argument("--replay", nargs="*", default=[], metavar="CELL",
                      help="cells whose Liberty replays the grid of their committed Liberty "
                           "instead of refining the kit's")
    make.add_argument("--full-check", action="store_true",
                      help="play every grid candidate instead of the screened ones")
    make.add_argument("--jobs", type=jobs_count, default=0,
                      help="worker processes (default: cores)")

    play = commands.add_parser("playback", parents=[debug],
                               help="play a built CSM on your own input edge and load")
    play.add_argument("--lib", required=True, choices=kit.LIBRARIES)
    play.add_argument("--cell", required=True)
    play.add_argument("--pin", required=True, help="the switching input")
    play.add_argument("--edge", required=True, choices=("rise", "fall"), help="the input's edge")
    play.add_argument("--wave", required=True, metavar="PWL",
                      help="the input edge, one line of time (s) and volts per corner")
    play.add_argument("--load", required=True, metavar="NETLIST",
                      help="elements between nodes out and 0, as a subcircuit body")
    play.add_argument("--corner", default="tt",
                      help="a corner of signoff/LIB.limits.toml (default: tt)")
    play.add_argument("--side", metavar="PIN=0/1,...",
                      help="play only the side states with these side inputs (default: every "
                           "side state of the Liberty's timing groups, printing the slowest)")
    play.add_argument("--reference", action="store_true",
                      help="also run the cell's transistor netlist and print the share of the "
                           "sign-off allowance, max(5%% of the reference, 2 ps)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    commands = {"build": command_build, "playback": command_playback}
    try:
        return commands[args.command](args)
    except Failure as failure:
        report(failure, args.command, args.debug)
        return 1
    except Exception as err:
        # a fault outside any named step
        if args.debug:
            traceback.print_exc()
        print(f"hisens {args.command}: {cause(err)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
