"""Short Markdown report of a build and its sign-off runs, for reports/."""

import argparse
import csv
import datetime
import json
import statistics
import subprocess
import sys
from pathlib import Path

from . import build, kit

BENCH_FIGURES = ("delay_share", "slew_share", "small_load_share", "excursions", "missing_crossings",
                 "delay_error_pct", "delay_error_ps", "slew_error_pct", "slew_error_ps")
STEPS = ("unit-tests", "build", "built-tests", "signoff-hd", "signoff-hdll")


class ReportError(Exception):
    pass


def read_json(path):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"no file {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as err:
        raise ReportError(f"{path}: {err}") from err


def commit(root):
    out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                         text=True, check=False)
    return out.stdout.strip() or "unknown"


def bench_rows(lib, cells, signoff):
    figures = signoff.get("figures", {})
    rows = []
    for cell in cells:
        row = [lib, cell]
        for name in BENCH_FIGURES:
            value = figures.get(f"spec.{cell}_{name}")
            row.append("not measured" if value is None else f"{value:.3g}")
        rows.append(row)
    return rows


def grid_rows(lib, corner, cells, root):
    rows = []
    for cell in cells:
        report = read_json(Path(root) / "build" / "reports" / lib / corner / f"{cell}.liberty.json")
        kind = report.get("grid", "refined")
        for arc in report["arcs"]:
            added_1 = ", ".join(f"{x:.4g}" for x in sorted(arc.get("added_index_1", []))) or "none"
            added_2 = ", ".join(f"{1000 * y:.3g}" for y in sorted(arc.get("added_index_2", []))) or "none"
            over = build.over_rule_points(arc)
            screened = (f"{arc['skipped']} / {arc['sampled']} / {len(arc['missed'])}"
                        if "skipped" in arc else "not screened")
            seconds = arc.get("core_seconds")
            rows.append([lib, cell, arc["key"], arc["input_edge"], kind,
                         f"{len(arc['index_1'])} x {len(arc['index_2'])}", added_1, added_2,
                         str(over), str(arc["played"]), screened,
                         "not measured" if seconds is None else f"{seconds:.1f}"])
    return rows


def cell_medians(lib, corner, root):
    """Median of |own - kit| / |kit| per cell over the entries the reference check compared."""
    path = Path(root) / "build" / "signoff" / lib / "models" / f"reference.{corner}.csv"
    if not path.exists():
        raise ReportError(f"no file {path}")
    errors = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                own, kit_value = float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, ValueError) as err:
                raise ReportError(f"{path}: unreadable row {row}") from err
            if kit_value != 0:
                errors.setdefault(row["cell"], []).append(abs(own - kit_value) / abs(kit_value))
    if not errors:
        raise ReportError(f"{path} holds no entry")
    return {cell: 100 * statistics.median(values) for cell, values in errors.items()}


def fault_rows(lib, signoff):
    """Each planted fault of a sign-off run: its status and what caught it, as printed."""
    faults = signoff.get("checks", {}).get("faults")
    if faults is None:
        raise ReportError(f"the {lib} sign-off report has no faults check")
    return [[lib, item["name"], item["status"], item["text"]] for item in faults.get("items", [])]


def steps(root):
    rows = []
    for step in STEPS:
        path = Path(root) / "build" / "steps" / f"{step}.time"
        if not path.exists():
            rows.append([step, "not run", ""])
            continue
        user, system, wall = (float(word) for word in path.read_text().split()[-3:])
        rows.append([step, f"{user + system:.0f}", f"{wall:.0f}"])
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def render(root, corner, cells, note):
    bench, grids, medians, faults = [], [], [], []
    for lib in kit.LIBRARIES:
        signoff = read_json(Path(root) / "build" / "signoff" / lib / "report.json")
        bench += bench_rows(lib, cells, signoff)
        faults += fault_rows(lib, signoff)
        grids += grid_rows(lib, corner, cells, root)
        median = signoff.get("figures", {}).get(f"kit_median_error_{corner}_plain_pct")
        per_cell = cell_medians(lib, corner, root)
        medians.append([lib, signoff.get("verdict", "none"),
                        "not measured" if median is None else f"{median:.2f}",
                        ", ".join(f"{kit.short_name(lib, cell)} {value:.2f}"
                                  for cell, value in sorted(per_cell.items()))])
    lines = [f"# Build and sign-off at {corner}", "",
             f"Generated by `python3 -m hisens.report` from the build and sign-off outputs of "
             f"commit {commit(root)} on {datetime.date.today().isoformat()}. {note}".rstrip(), "",
             "## Bench against transistor runs", "",
             "Shares are the worst error over max(5% of the transistor value, 2 ps); the error "
             "columns belong to the point with the worst share.", ""]
    lines += table(["lib", "cell"] + list(BENCH_FIGURES), bench)
    lines += ["", "## Sign-off verdicts and kit median", ""]
    lines += table(["lib", "verdict", f"kit median error at {corner} (%)",
                    "per cell, from the compared entries (%)"], medians)
    lines += ["", "## Liberty grids", "",
              "Added transitions are in ns, added loads in fF. Points over rule counts the "
              "played check points still above 0.3 of the allowance when an axis reached 16 "
              "points. Screened gives the candidates of the last pass left unplayed, those "
              "played as the seeded sample, and the sampled ones found over the rule in any "
              "pass. Core-seconds are the ngspice and Python time of the table's playbacks.", ""]
    lines += table(["lib", "cell", "arc-state", "input edge", "grid", "size", "added transitions",
                    "added loads", "points over rule", "played", "skipped / sampled / missed",
                    "core-seconds"], grids)
    lines += ["", "## Planted faults", "",
              "What the sign-off command printed for each fault of the run; a fault that "
              "passes was caught on the named row.", ""]
    lines += table(["lib", "fault", "status", "sign-off text"],
                   faults or [["all", "none", "", "no fault is listed"]])
    lines += ["", "## Steps", "", "Core-seconds are user plus system CPU of the step.", ""]
    lines += table(["step", "core-seconds", "wall s"], steps(root))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=["inv_8", "nand3_1"])
    parser.add_argument("--note", default="", help="a sentence on how the run was made")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = render(kit.ROOT, args.corner, args.cells, args.note)
    except ReportError as err:
        print(f"report: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
