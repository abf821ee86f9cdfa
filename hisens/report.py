"""Short Markdown report of a build and its sign-off runs, for reports/.

Besides the Markdown, it draws histograms of the playback bench's delay and
slew shares under build/reports/histograms/, one per library and one per cell,
from the points files that the bench leaves in each sign-off folder. The
parametric bench's points files sit in folders of their own and get histograms
of their own.
"""

import argparse
import csv
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import bench, build, kit, waves
from .parametric import RANGES as PARAMETER_RANGES

BENCH_FIGURES = ("delay_share", "slew_share", "small_load_share", "excursions", "missing_crossings",
                 "delay_error_pct", "delay_error_ps", "slew_error_pct", "slew_error_ps",
                 "bench_core_seconds")
# the nominal unseen bench's line of the CI budget, both libraries
BENCH_BUDGET = 900
STEPS = ("unit-tests", "build", "built-tests", "signoff-hd", "signoff-hdll")

# Parametric and sensitivity benches, named CELL_param and CELL_sens
PARAMETRIC_BENCH = "_param"
PARAMETRIC_FIGURES = ("param_delay_share", "param_slew_share", "param_delay_error_pct",
                      "param_slew_error_pct", "param_failed_runs", "bench_core_seconds")
SENSITIVITY_FIGURES = ("sensitivity_error_pct_n_shift", "sensitivity_error_pct_p_shift",
                       "sensitivity_error_pct_droop", "delay_n_shift_ps_per_mv",
                       "delay_n_shift_reference_ps_per_mv", "delay_p_shift_ps_per_mv",
                       "delay_p_shift_reference_ps_per_mv", "delay_droop_ps_per_pct",
                       "delay_droop_reference_ps_per_pct", "bench_core_seconds")
SHIFTS = ("n_shift", "p_shift")
# both benches together, both libraries
PARAMETRIC_BUDGET = 1300
PARAMETRIC_SHARE_LIMIT = 2

# Bench points files
POINT_COLUMNS = bench.POINT_COLUMNS
POINT_NUMBERS = POINT_COLUMNS[7:-1]
CROSSING_COLUMNS = ("delay_ns", "delay_reference_ns", "delay_share", "slew_ns", "slew_reference_ns",
                    "slew_share")
WAVES = waves.KINDS
LOADS = bench.LOADS
STRATA = bench.STRATA
SHARES = (("delay", "delay_share"), ("slew", "slew_share"))
VECTOR_COLUMNS = bench.VECTOR_COLUMNS
# the vector columns are in mV and percent, the model's ranges in V and a fraction of vdd
VECTOR_RANGES = {column: tuple(scale * end for end in PARAMETER_RANGES[name])
                 for column, name, scale in (("n_shift_mv", "n_shift", 1000),
                                             ("p_shift_mv", "p_shift", 1000),
                                             ("droop_pct", "droop", 100))}

# Histograms
HISTOGRAMS = Path("build") / "reports" / "histograms"
SHARE_FLOOR = 0.01
SHARE_LIMIT = 1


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


def core_seconds_of(signoffs, benches):
    """Summed bench_core_seconds of (cell, bench name) pairs in every library, and the pairs without one."""
    spent, absent = 0.0, []
    for lib, signoff in signoffs.items():
        figures = signoff.get("figures", {})
        for cell, bench_name in benches:
            value = figures.get(f"spec.{bench_name}_bench_core_seconds")
            if value is None:
                absent.append(f"{lib} {bench_name}")
            else:
                spent += value
    return spent, absent


def bench_cost(cells, signoffs):
    """The benches' own core-seconds against their budget line, or why they are not summed."""
    spent, absent = core_seconds_of(signoffs, [(cell, cell) for cell in cells])
    if absent:
        return (f"The benches' core-seconds are not summed, because {', '.join(absent)} "
                f"printed none.")
    return (f"The benches took {spent:.0f} core-seconds in all, both libraries, against the "
            f"budget line of {BENCH_BUDGET} for the nominal unseen bench.")


def figure_text(value, figure=""):
    if value is None:
        return "missing"
    if figure == "bench_core_seconds":
        return f"{value:.1f}"
    return f"{value:.3g}"


def parametric_key(cell, bench_kind, figure):
    """The report.json key of a figure of the cell's parametric ("param") or sensitivity ("sens") bench.

    The spec rows put the cell's name before the printed figure, except the
    core-seconds rows, which take the bench's name because both benches
    print bench_core_seconds.
    """
    if figure == "bench_core_seconds":
        return f"spec.{cell}_{bench_kind}_{figure}"
    return f"spec.{cell}_{figure}"


def parametric_rows(lib, cells, signoff, bench_kind="param"):
    names = PARAMETRIC_FIGURES if bench_kind == "param" else SENSITIVITY_FIGURES
    figures = signoff.get("figures", {})
    return [[lib, cell] + [figure_text(figures.get(parametric_key(cell, bench_kind, name)), name)
                           for name in names]
            for cell in cells]


def library_comparison(cells, signoffs):
    """hd against hdll delay change per mV of threshold shift, for the model and the transistors.

    One row per cell and shift, each source giving the hd and hdll figures
    and their ratio.
    """

    def ratio(hd, hdll):
        if hd is None or hdll is None:
            return "missing"
        return "none" if hdll == 0 else f"{hd / hdll:.3g}"

    rows = []
    for cell in cells:
        for shift in SHIFTS:
            row = [cell, shift]
            for source in ("", "_reference"):
                key = parametric_key(cell, "sens", f"delay_{shift}{source}_ps_per_mv")
                hd, hdll = (signoffs.get(lib, {}).get("figures", {}).get(key) for lib in ("hd", "hdll"))
                row += [figure_text(hd), figure_text(hdll), ratio(hd, hdll)]
            rows.append(row)
    return rows


def parametric_cost(cells, signoffs):
    """Core-seconds of the parametric and sensitivity benches against their line, or what is missing."""
    spent, absent = core_seconds_of(signoffs, [(cell, f"{cell}_{bench_kind}") for cell in cells
                                               for bench_kind in ("param", "sens")])
    if absent:
        return (f"The total core-seconds of the parametric and sensitivity benches is missing "
                f"against their budget line of {PARAMETRIC_BUDGET:,}, because {', '.join(absent)} "
                f"printed none.")
    side = "under" if spent <= PARAMETRIC_BUDGET else "over"
    return (f"The parametric and sensitivity benches took {spent:,.0f} core-seconds in all, both "
            f"libraries, against their budget line of {PARAMETRIC_BUDGET:,}, "
            f"{abs(PARAMETRIC_BUDGET - spent):,.0f} {side} it.")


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


def read_points(path, lib, parametric=False):
    """Rows of one bench points file, numbers as floats and an empty crossing column as None.

    A parametric file adds the vector of each row, and a nominal file must
    not carry the vector columns.
    """
    path = Path(path)
    columns = POINT_COLUMNS + (VECTOR_COLUMNS if parametric else ())
    points = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise ReportError(f"{path}: empty, with no header")
        absent = [name for name in columns if name not in reader.fieldnames]
        if absent:
            raise ReportError(f"{path}, line 1: the header has no column {', '.join(absent)}")
        stray = [] if parametric else [name for name in VECTOR_COLUMNS if name in reader.fieldnames]
        if stray:
            raise ReportError(f"{path}, line 1: the parametric bench's column {', '.join(stray)} "
                              f"in a nominal bench's points file")
        for row in reader:
            points.append(point_of_row(row, lib, f"{path}, line {reader.line_num}", parametric))
    return points


def point_of_row(row, lib, where, parametric=False):
    if None in row or None in row.values():
        raise ReportError(f"{where}: the row and the header differ in their number of fields")
    columns = POINT_COLUMNS + (VECTOR_COLUMNS if parametric else ())
    point = {name: row[name].strip() for name in columns}
    strata = ("vector",) if parametric else STRATA

    if point["lib"] != lib:
        raise ReportError(f"{where}: library {point['lib']!r} in the {lib} sign-off folder")
    if point["wave"] not in WAVES:
        raise ReportError(f"{where}: wave {point['wave']!r} is not one of {', '.join(WAVES)}")
    if point["load"] not in LOADS:
        raise ReportError(f"{where}: load {point['load']!r} is not one of {', '.join(LOADS)}")
    if point["stratum"] not in strata:
        raise ReportError(f"{where}: stratum {point['stratum']!r} is not one of {', '.join(strata)}")
    cell = point["cell"]
    if cell.startswith(kit.prefix(lib)):
        cell = kit.short_name(lib, cell)
    if not re.fullmatch(r"\w+", cell):
        raise ReportError(f"{where}: cell {point['cell']!r} is not a cell of {lib}")
    point["cell"] = cell

    def number(name):
        text = point[name]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{where}: {name} {text!r} is not a number")
        return value

    for name in POINT_NUMBERS:
        if point[name] == "" and name in CROSSING_COLUMNS:
            point[name] = None
            continue
        value = number(name)
        if name.endswith("_share") and value < 0:
            raise ReportError(f"{where}: {name} {point[name]} is negative")
        point[name] = value

    for name in VECTOR_COLUMNS if parametric else ():
        text = point[name]
        value = number(name)
        low, high = VECTOR_RANGES[name]
        if not low <= value <= high:
            raise ReportError(f"{where}: {name} {text} is outside the model's range {low:g} to {high:g}")
        point[name] = value
    return point


def parametric_folder(relative):
    """Whether a points file, relative to its library's sign-off folder, is the parametric bench's."""
    return any(part.endswith(PARAMETRIC_BENCH) for part in Path(relative).parts[:-1])


def library_points(lib, root, parametric=False):
    """Every points file under the library's sign-off folder, at any depth, and their rows.

    The runs of planted faults sit in the folder too, under faults/, and are
    left out: their shares belong to a broken copy of the project. The
    parametric bench's files lie under its bench folder (CELL_param) and are
    read only with `parametric`, the others only without it.
    """
    folder = Path(root) / "build" / "signoff" / lib
    files = sorted(path for path in folder.rglob("points.csv")
                   if path.relative_to(folder).parts[0] != "faults"
                   and parametric_folder(path.relative_to(folder)) == parametric)
    return files, [point for path in files for point in read_points(path, lib, parametric)]


def share_summary(points):
    """Point count, and per share its missing count and worst value (None when all are missing)."""
    summary = {"points": len(points)}
    for name, column in SHARES:
        values = [point[column] for point in points if point[column] is not None]
        summary[f"{name}_missing"] = len(points) - len(values)
        summary[f"{name}_worst"] = max(values) if values else None
    return summary


def kind_summaries(points):
    """Share summary of each stratum, and of each wave and load kind over the unseen cases.

    Keyed by (column, kind); the smallest grid point enters its stratum only,
    as in the bench's own rows.
    """
    unseen = [point for point in points if point["stratum"] != "grid"]
    found = {("stratum", kind): share_summary([point for point in points if point["stratum"] == kind])
             for kind in STRATA}
    found |= {(column, kind): share_summary([point for point in unseen if point[column] == kind])
              for column, kinds in (("wave", WAVES), ("load", LOADS)) for kind in kinds}
    return found


def summary_cells(summary):
    def shown(value):
        return "none" if value is None else f"{value:.3g}"

    return [str(summary["points"]), str(summary["delay_missing"]), str(summary["slew_missing"]),
            shown(summary["delay_worst"]), shown(summary["slew_worst"])]


def draw_shares(points, title, path, limit=SHARE_LIMIT):
    """Delay share above slew share, on one log axis with the limit marked, saved as a PNG."""
    figure = Figure(figsize=(7, 5.5))
    FigureCanvasAgg(figure)
    delay_axes, slew_axes = figure.subplots(2, 1, sharex=True)

    values = {name: [point[column] for point in points if point[column] is not None]
              for name, column in SHARES}
    top = 1.5 * max([10 * limit] + values["delay"] + values["slew"])
    bins = np.geomspace(SHARE_FLOOR, top, 41)
    for axes, (name, _), colour in zip((delay_axes, slew_axes), SHARES, ("tab:blue", "tab:orange")):
        # A log axis has no zero, so shares under the floor are drawn in its first bin.
        shown = np.clip(values[name], SHARE_FLOOR, None)
        missing = len(points) - len(values[name])
        axes.hist(shown, bins=bins, color=colour, alpha=0.8,
                  label=f"{name} share, {len(values[name])} points, {missing} missing")
        axes.axvline(limit, color="tab:red", linestyle="--", label=f"limit {limit}")
        axes.set_ylabel(f"{name} points")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.legend(loc="best", fontsize="small")

    slew_axes.set_xscale("log")
    slew_axes.set_xlabel("share of max(5% of reference, 2 ps)")
    figure.suptitle(title)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def draw_histograms(lib, points, root, parametric=False):
    """The library figure and one figure per cell, as (cells, path, share summary) rows.

    The parametric bench's figures end in _parametric rather than _share and
    mark the parametric class's limit.
    """
    suffix, name, limit = (("parametric", "Parametric bench", PARAMETRIC_SHARE_LIMIT) if parametric
                           else ("share", "Bench", SHARE_LIMIT))
    cells = sorted({point["cell"] for point in points})
    groups = [("all cells", f"{lib}_{suffix}.png", f"{lib} ({len(cells)} cells)", points)]
    for cell in cells:
        groups.append((cell, f"{lib}_{cell}_{suffix}.png", f"{lib} {cell}",
                       [point for point in points if point["cell"] == cell]))

    drawn = []
    for cell, file_name, label, chosen in groups:
        path = Path(root) / HISTOGRAMS / file_name
        corners = sorted({point["corner"] for point in chosen})
        corner_label = f"corner{'s' if len(corners) > 1 else ''} {', '.join(corners)}"
        draw_shares(chosen, f"{name} shares of {label}, {corner_label}", path, limit)
        drawn.append((cell, path, share_summary(chosen)))
    return drawn


def configuration_files(lib, root):
    """The library's sign-off configuration and the files it includes, in reading order."""
    read, waiting = [], [f"signoff/{lib}.toml"]
    while waiting:
        name = waiting.pop(0)
        if name in read:
            continue
        path = Path(root) / name
        if not path.is_file():
            raise ReportError(f"no file {path}")
        try:
            document = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
            raise ReportError(f"{path}: {err}") from err
        read.append(name)

        # the sign-off command resolves includes from the project root
        included = document.get("include", [])
        waiting += [included] if isinstance(included, str) else list(included)
    return read


def histogram_section(root, revision):
    runs, figures, kinds, absent = [], [], [], []
    for lib in kit.LIBRARIES:
        files, points = library_points(lib, root)
        configurations = ", ".join(f"`{name}`" for name in configuration_files(lib, root))
        runs.append([lib, configurations, str(len(files))])
        if not files:
            absent.append(f"The {lib} library has no points file under `build/signoff/{lib}/`, "
                          f"so no histogram was drawn for it.")
            continue
        if not points:
            absent.append(f"The points files of the {lib} library hold no point, so no histogram "
                          f"was drawn for it.")
            continue

        for cells, path, summary in draw_histograms(lib, points, root):
            figures.append([lib, cells, f"`{path.relative_to(root)}`"] + summary_cells(summary))
        kinds += ["", f"### {lib} by stratum, wave and load", ""]
        kinds += table(["kind", "value", "points", "missing delays", "missing slews",
                        "worst delay share", "worst slew share"],
                       [[column, kind] + summary_cells(summary)
                        for (column, kind), summary in kind_summaries(points).items()])

    lines = ["## Bench share histograms", "",
             "The playback bench writes every point it plays to a `points.csv` in the sign-off "
             "folder of its cell and corner. From these files we draw the delay and slew shares "
             "as histograms, one for each library and one for each cell, with the limit of 1 "
             "marked. A point without a crossing has no share, so it is counted as missing and is "
             "left out of the histogram and of the worst share.", "",
             f"The figures were drawn at commit {revision} from the points files of the sign-off "
             f"runs of these configurations.", ""]
    lines += table(["lib", "configuration files read", "points files"], runs)
    if absent:
        lines += [""] + [" ".join(absent)]
    if figures:
        lines += [""]
        lines += table(["lib", "cells", "PNG file", "points", "missing delays", "missing slews",
                        "worst delay share", "worst slew share"], figures)
        lines += ["", "The tables below split the same points by the input wave and by the load, "
                  "so the hardest kind can be seen. A worst share reads none where the kind has "
                  "no share.", *kinds]
    return lines


def parametric_section(root, cells, signoffs):
    rows, figures, absent = [], [], []
    for lib in kit.LIBRARIES:
        rows += parametric_rows(lib, cells, signoffs.get(lib, {}))
        files, points = library_points(lib, root, parametric=True)
        if not files:
            absent.append(f"The {lib} library has no parametric points file, so no parametric "
                          f"histogram was drawn for it.")
            continue
        if not points:
            absent.append(f"The parametric points files of the {lib} library hold no point, so no "
                          f"parametric histogram was drawn for it.")
            continue
        for cell, path, summary in draw_histograms(lib, points, root, parametric=True):
            figures.append([lib, cell, f"`{path.relative_to(root)}`"] + summary_cells(summary))

    lines = ["## Parametric bench against transistor runs", "",
             f"The parametric bench (`CELL_param`) forms the model at each of {bench.VECTOR_COUNT} "
             f"vectors of n and p threshold shift and supply droop, and plays one unseen case per "
             f"vector against the transistors at the same vector. Shares are taken as in the "
             f"nominal bench, against the class bound of {PARAMETRIC_SHARE_LIMIT}. The error "
             f"columns belong to the case with the worst share. A figure that the run did not "
             f"print reads missing, here and in the sensitivity tables.", ""]
    lines += table(["lib", "cell"] + list(PARAMETRIC_FIGURES), rows)
    lines += ["", "The bench writes its `points.csv`, with the vector of every case, to a sign-off "
              "folder of its own. The histograms below are drawn from these files alone, with the "
              f"limit of {PARAMETRIC_SHARE_LIMIT} marked, so the nominal points are not mixed in."]
    if absent:
        lines += ["", " ".join(absent)]
    if figures:
        lines += [""]
        lines += table(["lib", "cells", "PNG file", "points", "missing delays", "missing slews",
                        "worst delay share", "worst slew share"], figures)
    return lines


def sensitivity_section(cells, signoffs):
    rows = []
    for lib in kit.LIBRARIES:
        rows += parametric_rows(lib, cells, signoffs.get(lib, {}), "sens")
    lines = ["## Delay sensitivity against transistor pairs", "",
             "The sensitivity bench (`CELL_sens`) plays the first arc-state at the smallest load "
             f"with plus and minus {1000 * bench.PAIR_SHIFT:g} mV of each threshold shift, and with "
             f"{100 * PARAMETER_RANGES['droop'][1]:g}% droop against nominal. An error is the "
             "model's delay change against the transistors' on the edge that moves most, in "
             "percent, so a change of the wrong sign reads over 100. The changes are in ps per mV "
             "of shift and ps per % of droop, the model's first and the transistors' (reference) "
             "second.", ""]
    lines += table(["lib", "cell"] + list(SENSITIVITY_FIGURES), rows)
    lines += ["", "### hd against hdll per mV of threshold shift", "",
              "Each ratio is the hd change over the hdll change of the same cell and shift. It "
              "reads none where the hdll change is zero.", ""]
    lines += table(["cell", "shift", "hd model (ps/mV)", "hdll model (ps/mV)", "model hd/hdll",
                    "hd transistors (ps/mV)", "hdll transistors (ps/mV)", "transistors hd/hdll"],
                   library_comparison(cells, signoffs))
    lines += ["", parametric_cost(cells, signoffs)]
    return lines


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
    revision = commit(root)
    bench, grids, medians, faults = [], [], [], []
    signoffs = {}
    for lib in kit.LIBRARIES:
        signoff = read_json(Path(root) / "build" / "signoff" / lib / "report.json")
        signoffs[lib] = signoff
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
             f"commit {revision} on {datetime.date.today().isoformat()}. {note}".rstrip(), "",
             "## Bench against transistor runs", "",
             "Shares are the worst error over max(5% of the transistor value, 2 ps); the error "
             "columns belong to the point with the worst share.", ""]
    lines += table(["lib", "cell"] + list(BENCH_FIGURES), bench)
    lines += ["", bench_cost(cells, signoffs)]
    lines += [""] + histogram_section(root, revision)
    lines += [""] + parametric_section(root, cells, signoffs)
    lines += [""] + sensitivity_section(cells, signoffs)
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
    parser.add_argument("--cells", nargs="+", default=list(kit.CELLS))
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
