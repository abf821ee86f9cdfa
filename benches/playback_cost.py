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

from hisens import build, kit, model, netlist, playback, spice
from hisens.playback import Point

CELLS = ("inv_8", "nand3_1")
TRANSITIONS = (0.02, 0.1, 0.5)
LOADS = (0.002, 0.01, 0.05)
FINER = 0.1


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

    single = points[:1]
    csm_all, csm_all_seconds = csm_run(points, "csm_all")
    _, csm_one_seconds = csm_run(single, "csm_one")
    csm_finer, _ = csm_run(points, "csm_finer", FINER)
    reference_all, reference_all_seconds = reference_run(points, "ref_all")
    _, reference_one_seconds = reference_run(single, "ref_one")
    reference_finer, _ = reference_run(points, "ref_finer", FINER)

    extra = len(points) - 1
    return {
        "points": len(points),
        "csm_point_s": (csm_all_seconds - csm_one_seconds) / extra,
        "csm_start_s": csm_one_seconds - (csm_all_seconds - csm_one_seconds) / extra,
        "reference_point_s": (reference_all_seconds - reference_one_seconds) / extra,
        "reference_start_s": (reference_one_seconds
                              - (reference_all_seconds - reference_one_seconds) / extra),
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
          "marginal: a session of every point less a session of one, over the points added.\n")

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
    print("| lib | cell | arc-state | edge | CSM ms a point | transistor ms a point | ratio | "
          "CSM steps | transistor steps | CSM session start ms | transistor session start ms | "
          "CSM step share | transistor step share |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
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
                    print(f"| {lib} | {short} | {csm.key} | {edge} | "
                          f"{1e3 * costs['csm_point_s']:.1f} | {1e3 * costs['reference_point_s']:.1f} | "
                          f"{ratio:.1f} | {costs['csm_steps']:.0f} | {costs['reference_steps']:.0f} | "
                          f"{1e3 * costs['csm_start_s']:.0f} | {1e3 * costs['reference_start_s']:.0f} | "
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
