"""Cost of CSM playback against the transistor netlist, per cell and library at tt.

Runs on the built models and the Liberty reports of the last build. For every
arc-state and input edge it plays a fixed set of points through the CSM and
the transistor netlist, each at its own step rule and at a ten times finer
step, and prints the marginal cost of a point with the session start and
model load taken out, the time steps per point, and their ratios.
"""

import argparse
import json
import math
import resource
import statistics
import sys
from pathlib import Path

# Load hisens from this checkout, not through an editable install that may
# point at another clone of the project.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hisens import build, kit, model, netlist, playback, spice  # noqa: E402
from hisens.playback import Point  # noqa: E402

CELLS = ("inv_8", "nand3_1")
TRANSITIONS = (0.02, 0.1, 0.5)
LOADS = (0.002, 0.01, 0.05)
FINER = 0.1
REPEATS = 3


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(call):
    before = core_seconds()
    result = call()
    return result, core_seconds() - before


def worst_step_share(ruled, finer):
    shares = [playback.step_share(getattr(a, name), getattr(b, name))
              for a, b in zip(ruled, finer) for name in ("delay", "transition")]
    return max(shares)


def start_up(deck_of, uic, folder, count=21):
    """Core-seconds a run spends before its first step: many ten-step runs less one, per run.

    The median of REPEATS such differences.
    """
    def session(runs, tag):
        deck = deck_of(["tran 1e-12 1e-11" + (" uic" if uic else ""), "destroy all"] * runs)
        return timed(lambda: spice.run(deck, folder / tag, "startup"))[1]

    return statistics.median((session(count, f"many{k}") - session(1, f"one{k}")) / (count - 1)
                             for k in range(REPEATS))


def arc_costs(csm, edge, subckt, header, corner, thresholds, driver, folder):
    """Marginal costs and steps of one arc-state and edge, CSM and transistors."""
    points = [Point(t, c) for t in TRANSITIONS for c in LOADS]
    first = playback.play(csm, points, edge, thresholds, driver, folder / "locate")
    windows = [result.window for result in first]

    # one point against all of them, so the session start and table or model load drop out
    def csm_run(chosen, tag, scale=1.0):
        return timed(lambda: playback.play(csm, chosen, edge, thresholds, driver, folder / tag,
                                           windows=[windows[points.index(p)] for p in chosen],
                                           step_scale=scale))

    def reference_run(chosen, tag, scale=1.0):
        return timed(lambda: playback.reference(csm, subckt, header, chosen, edge, thresholds,
                                                driver, folder / tag, corner=corner,
                                                windows=[windows[points.index(p)] for p in chosen],
                                                step_scale=scale))

    def marginal(run, tag):
        """Median over REPEATS of (every point less one point) over the points added."""
        found, costs = None, []
        for repeat in range(REPEATS):
            found, every = run(points, f"{tag}_all{repeat}")
            _, one = run(points[:1], f"{tag}_one{repeat}")
            costs.append((every - one) / (len(points) - 1))
        return found, statistics.median(costs)

    csm_all, csm_point = marginal(csm_run, "csm")
    csm_finer, _ = csm_run(points, "csm_finer", FINER)
    reference_all, reference_point = marginal(reference_run, "ref")
    reference_finer, _ = reference_run(points, "ref_finer", FINER)

    wave = playback.ramp_points(points[0], csm, thresholds, driver, edge)
    inputs = list(csm.meta["inputs"])
    csm_start_up = start_up(
        lambda runs: playback.csm_deck(csm, edge, wave, folder / "tables", runs)[0], True,
        folder / "csm_start")
    reference_start_up = start_up(
        lambda runs: playback.reference_deck(csm.cell, inputs, csm.output, subckt, header,
                                             csm.vdd, runs), False, folder / "ref_start")

    return {
        "csm_start_up_s": csm_start_up,
        "reference_start_up_s": reference_start_up,
        "points": len(points),
        "csm_point_s": csm_point,
        "reference_point_s": reference_point,
        "csm_steps": statistics.mean(result.steps for result in csm_all),
        "reference_steps": statistics.mean(result.steps for result in reference_all),
        "csm_step_share": worst_step_share(csm_all, csm_finer),
        "reference_step_share": worst_step_share(reference_all, reference_finer),
    }


def table_costs(lib, short):
    path = kit.ROOT / "build" / "reports" / lib / "tt" / f"{short}.liberty.json"
    if not path.exists():
        raise SystemExit(f"playback_cost: no Liberty report {path}; run the build first")
    report = json.loads(path.read_text())
    rows = []
    for arc in report["arcs"]:
        if "core_seconds" not in arc:
            raise SystemExit(f"playback_cost: {path} has no core-seconds per table")
        rows.append((arc["key"], arc["input_edge"], arc["core_seconds"], arc["played"],
                     arc["steps"] / max(arc["played"], 1)))
    return report.get("grid", "refined"), rows


def model_load(header, folder):
    deck = "\n".join(["* model load only", header.rstrip(), "vpwr vpwr 0 1.8", "r1 vpwr 0 1k",
                      ".control", "op", "quit", ".endc", ".end"])
    _, seconds = timed(lambda: spice.run(deck, folder, "load"))
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", nargs="+", default=list(kit.LIBRARIES), choices=kit.LIBRARIES)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    args = parser.parse_args(argv)

    folder = kit.ROOT / "build" / "run" / "benches" / "playback_cost"
    print("# Playback cost at tt\n")
    print("Core-seconds are user plus system CPU of the ngspice processes. A point's cost is "
          "marginal: a session of every point less a session of one, over the points added, "
          f"the median of {REPEATS} repeats.\n")

    print("| lib | header | model load core-s |")
    print("|---|---|---|")
    for lib in args.lib:
        corner = kit.corner(lib, "tt")
        print(f"| {lib} | lean (spice.header) | {model_load(spice.header(corner), folder / lib / 'lean'):.2f} |")
        full = f".lib {kit.models_lib()} {corner.process}\n.temp {corner.temp:g}\n"
        print(f"| {lib} | whole .lib section | {model_load(full, folder / lib / 'full'):.2f} |")

    print("\n## Liberty tables of the last build\n")
    print("| lib | cell | grid | arc-state | input edge | core-s | playbacks | steps a playback |")
    print("|---|---|---|---|---|---|---|---|")
    for lib in args.lib:
        for short in args.cells:
            kind, rows = table_costs(lib, short)
            for key, edge, seconds, played, steps in rows:
                print(f"| {lib} | {short} | {kind} | {key} | {edge} | {seconds:.1f} | {played} | "
                      f"{steps:.0f} |")

    print("\n## CSM against transistors, each at its own step rule\n")
    print(f"Points: transitions {TRANSITIONS} ns by loads {LOADS} pF. The step share is the worst "
          f"|value - finer| over max({playback.STEP_CHECK_PCT}%, "
          f"{playback.STEP_CHECK_NS * 1e3:g} ps) against a run at a ten times finer step.\n")
    print("A run's start-up is what it costs before its first step (table files read by the "
          "XSPICE code models, or the transistors' operating point). The cost a step is what "
          "is left of a point's cost over its steps.\n")
    print("| lib | cell | arc-state | edge | CSM ms a point | transistor ms a point | ratio | "
          "CSM steps | transistor steps | CSM start-up ms a run | transistor start-up ms a run | "
          "CSM us a step | transistor us a step | CSM step share | transistor step share |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    ratios = {}
    for lib in args.lib:
        corner = kit.corner(lib, "tt")
        thresholds, driver = build.timing_conventions(lib, corner)
        header = spice.header(corner)
        for short in args.cells:
            subckt = netlist.read_cell(lib, short).subckt()
            for csm in model.load(model.model_path(kit.ROOT, lib, "tt", short)):
                for edge in ("rise", "fall"):
                    costs = arc_costs(csm, edge, subckt, header, corner, thresholds, driver,
                                      folder / lib / short / f"{csm.key}_{edge}")
                    ratio = costs["reference_point_s"] / costs["csm_point_s"]
                    ratios.setdefault((lib, short), []).append(ratio)
                    csm_step = ((costs["csm_point_s"] - costs["csm_start_up_s"])
                                / costs["csm_steps"])
                    reference_step = ((costs["reference_point_s"] - costs["reference_start_up_s"])
                                      / costs["reference_steps"])
                    print(f"| {lib} | {short} | {csm.key} | {edge} | "
                          f"{1e3 * costs['csm_point_s']:.1f} | {1e3 * costs['reference_point_s']:.1f} | "
                          f"{ratio:.1f} | {costs['csm_steps']:.0f} | {costs['reference_steps']:.0f} | "
                          f"{1e3 * costs['csm_start_up_s']:.1f} | "
                          f"{1e3 * costs['reference_start_up_s']:.1f} | "
                          f"{1e6 * csm_step:.0f} | {1e6 * reference_step:.0f} | "
                          f"{costs['csm_step_share']:.3f} | {costs['reference_step_share']:.3f} |")
                    sys.stdout.flush()

    print("\n| lib | cell | least ratio | geometric mean ratio |")
    print("|---|---|---|---|")
    for (lib, short), values in ratios.items():
        mean = math.exp(statistics.mean(math.log(value) for value in values))
        print(f"| {lib} | {short} | {min(values):.1f} | {mean:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
