"""Sensitivity tables and formed models of the built CSMs against second simulations."""

import dataclasses

import numpy as np
import pytest

from hisens import build, kit, model, netlist, parametric, playback, spice, waves
from hisens.parametric import Vector
from hisens.playback import Load

ROOT = kit.ROOT
LIB = "hd"
CORNER = "tt"

RAIL_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
POLARITY = {"dn": "n", "up": "p"}


# Sensitivity entries against .op differences

# cell, arc-state, network, parameter and an off-grid point (A, Y) in the table frame
PROBES = [
    ("inv_8", "A", "dn", "n_shift", (0.93, 0.47)),
    ("inv_8", "A", "up", "p_shift", (0.93, 0.47)),
    ("nand3_1", "A_B1_C1", "dn", "droop", (0.93, 0.47)),
]

# Corner entries come from a DC sweep and the hand values from a fresh .op.
# Both print the same ten digits on hd tt, and this share of the largest corner
# sensitivity leaves room for a solver that stops at another iterate.
SOLVER_SHARE = 0.002


def element_of(csm, network):
    found = [element for element in csm.elements
             if element["network"] == network and element["axes"] == ["A", "Y"]]
    assert len(found) == 1, f"{csm.cell} {csm.key}: {len(found)} {network} elements on A and Y"
    return found[0]


def devices_of(csm, element):
    """The kit cell's devices of the element's polarity, which must be exactly the element's own."""
    cell = netlist.read_cell(LIB, kit.short_name(LIB, csm.cell))
    devices = [device for device in cell.devices if device.polarity == POLARITY[element["network"]]]
    assert sorted(device.name for device in devices) == sorted(element["devices"])
    return devices


def frame_cell(axis, value):
    """Lower index of the grid interval that holds value, strictly inside it."""
    index = int(np.searchsorted(axis, value, side="right")) - 1
    assert 0 <= index < len(axis) - 1, f"{value} V lies outside the table"
    assert min(value - axis[index], axis[index + 1] - value) > 1e-3, f"{value} V lies on the grid"
    return index


def bilinear(table, point):
    """Table value at a point, with the four grid corners and their weights."""
    (a_axis, y_axis), (a, y) = table.axes, point
    i, j = frame_cell(a_axis, a), frame_cell(y_axis, y)
    ta = (a - a_axis[i]) / (a_axis[i + 1] - a_axis[i])
    ty = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    corners = [(float(a_axis[i + di]), float(y_axis[j + dj])) for di in (0, 1) for dj in (0, 1)]
    weights = [(ta if di else 1 - ta) * (ty if dj else 1 - ty) for di in (0, 1) for dj in (0, 1)]
    values = [float(table.values[i + di, j + dj]) for di in (0, 1) for dj in (0, 1)]
    return float(np.dot(weights, values)), corners, weights, values


def absolute(network, coordinate, supply):
    return supply - coordinate if network == "up" else coordinate


def operating_points(devices, element, corner, runs, run_dir):
    """Current into Y, as -i of its source, at every (frame point, vector) run, one .op each.

    A run's supply is the corner's less its droop, and the frame point is read
    from that supply, as the pull-up tables are.
    """
    nodes = RAIL_NODES | {"A": "a", "Y": "y"}
    nodes |= {net: "vpwr" if level else "0" for net, level in element["held"].items()}
    lines = [f"* hisens sensitivity check of {element['network']} element {element['name']}",
             spice.header(corner).rstrip(), f"vpwr vpwr 0 {corner.vdd:g}", "va a 0 0", "vy y 0 0"]
    for device in devices:
        for net in device.terminals:
            nodes.setdefault(net, f"n{len(nodes)}")
        lines.append(device.line(name=f"{device.name}_h", nodes=nodes))

    paths = [parametric.device_path(f"{device.name}_h", device.model) for device in devices]
    polarities = [device.polarity for device in devices]
    control = parametric.own_lines(paths)
    for number, (point, vector) in enumerate(runs):
        supply = corner.vdd * (1 - vector.droop)
        a, y = (absolute(element["network"], value, supply) for value in point)
        control += parametric.shift_lines(paths, polarities, vector)
        control += [f"alter vpwr dc = {supply:.9g}", f"alter va dc = {a:.9g}", f"alter vy dc = {y:.9g}",
                    "op", "let current = -i(vy)", f"wrdata op{number}.dat current", "destroy all"]
    deck = "\n".join(lines + [".control", *control, "quit", ".endc", ".end"]) + "\n"
    log = spice.run(deck, run_dir, "ops")
    spice.check_temperature(log, corner)
    return [float(spice.read_wrdata(run_dir / f"op{number}.dat", 1)[1][0, 0]) for number in range(len(runs))]


def hand_sensitivities(devices, element, corner, parameter, points, run_dir):
    """Central difference at plus and minus the step for a shift, full droop less nominal for droop."""
    step = parametric.STEPS[parameter]
    if parameter == "droop":
        pair = (Vector(droop=step), parametric.NOMINAL)
        span = step
    else:
        pair = (Vector(**{parameter: step}), Vector(**{parameter: -step}))
        span = 2 * step
    runs = [(point, vector) for point in points for vector in pair]
    currents = operating_points(devices, element, corner, runs, run_dir)
    return [(high - low) / span for high, low in zip(currents[0::2], currents[1::2])]


@pytest.mark.parametrize("short, key, network, parameter, point", PROBES,
                         ids=[f"{probe[0]}-{probe[2]}-{probe[3]}" for probe in PROBES])
def test_sensitivity_entry_against_operating_points(short, key, network, parameter, point, tmp_path):
    corner = kit.corner(LIB, CORNER)
    csm = model.arc_state(ROOT, LIB, CORNER, short, key)
    element = element_of(csm, network)
    sensitivities = csm.tables[element["name"]].sensitivities
    assert ("I", "Y") in sensitivities, f"{short}: the model stores no sensitivities"
    table = sensitivities[("I", "Y")][parameter]
    devices = devices_of(csm, element)

    modelled, corners, weights, corner_values = bilinear(table, point)
    swapped = bilinear(table, point[::-1])[0]
    hand, *hand_corners = hand_sensitivities(devices, element, corner, parameter, [point, *corners], tmp_path)

    # The table is linear between its corners, so it can miss the hand value at
    # the point by no more than the corners' own interpolation error there.
    interpolation_error = float(np.dot(weights, hand_corners)) - hand
    solver = SOLVER_SHARE * max(abs(value) for value in hand_corners)
    bound = abs(interpolation_error) + solver

    print(f"\n{LIB} {short} {key} {element['name']} d I(Y) / d {parameter} at {point} V (table frame), A/V:")
    for (a, y), value, hand_value in zip(corners, corner_values, hand_corners):
        print(f"  corner ({a:.2f}, {y:.2f}): table {value:.5e}, .op {hand_value:.5e}, "
              f"off {value - hand_value:+.2e}")
    print(f"  point: table {modelled:.5e}, .op {hand:.5e}, off {modelled - hand:+.2e}, "
          f"interpolation error {interpolation_error:+.2e}, bound {bound:.2e}, swapped axes {swapped:.5e}")

    for (a, y), value, hand_value in zip(corners, corner_values, hand_corners):
        assert abs(value - hand_value) <= solver, f"grid corner ({a}, {y}): table {value}, .op {hand_value}"
    assert abs(modelled - hand) <= bound
    for name, wrong in (("doubled", 2 * modelled), ("negated", -modelled), ("swapped axes", swapped)):
        assert abs(wrong - hand) > bound, f"the {name} table still meets the bound"


# Formed models against models rebuilt at the step

CELL = "inv_8"
KEY = "A"
# input transition (ns) and capacitive load (pF), between the kit's index points
POINTS = [(0.05, 0.006), (0.3, 0.08)]
EDGES = ("rise", "fall")
# delay and slew against the rebuilt model
PLAYBACK_SHARE = 0.005


@pytest.fixture(scope="module")
def nominal():
    return model.arc_state(ROOT, LIB, CORNER, CELL, KEY)


def rebuilt(vector, root):
    """The nominal model characterised at the vector: its shift on every device, or its supply."""
    corner = kit.corner(LIB, CORNER)
    if vector.droop:
        drooped = dataclasses.replace(corner, vdd=corner.vdd * (1 - vector.droop))
        path = build.build_models(LIB, CELL, drooped, root=root, sensitivities=False)
    else:
        path = build.build_models(LIB, CELL, corner, root=root, sensitivities=False, shift=vector)
    found = [csm for csm in model.load(path) if csm.key == KEY]
    assert len(found) == 1
    return found[0]


def ramp_cases(csm, edge, thresholds, driver):
    cases = []
    for transition, load in POINTS:
        wave = waves.corners(waves.Edge("ramp", transition), csm.vdd, thresholds, driver, edge,
                             playback.START_NS)
        cases.append(playback.wave_case(csm, edge, wave, Load("cap", near=load), transition))
    return cases


@pytest.mark.parametrize("parameter", parametric.PARAMETERS)
def test_formed_model_against_model_rebuilt_at_the_step(parameter, nominal, tmp_path):
    vector = Vector(**{parameter: parametric.STEPS[parameter]})
    # thresholds are fractions of the supply, so the nominal corner's serve the drooped one
    thresholds, driver = build.timing_conventions(LIB, kit.corner(LIB, CORNER))
    formed = parametric.at(nominal, vector)
    reference = rebuilt(vector, tmp_path / "root")
    assert reference.vdd == pytest.approx(formed.vdd, abs=1e-9)

    # The nominal model is played too, so that the printout shows how far the step moves each figure.
    print(f"\n{LIB} {CELL} {KEY} at {vector.label()}, formed against rebuilt (nominal model):")
    misses = []
    for edge in EDGES:
        cases = ramp_cases(formed, edge, thresholds, driver)
        played = playback.play_cases(formed, cases, thresholds, tmp_path / f"formed_{edge}")
        replayed = playback.play_cases(reference, cases, thresholds, tmp_path / f"rebuilt_{edge}")
        unshifted = playback.play_cases(nominal, ramp_cases(nominal, edge, thresholds, driver), thresholds,
                                        tmp_path / f"nominal_{edge}")
        for case, ours, theirs, before in zip(cases, played, replayed, unshifted):
            for name in ("delay", "transition"):
                value, truth, start = (1000 * getattr(result, name) for result in (ours, theirs, before))
                share = abs(value - truth) / abs(truth)
                print(f"  input {edge} at {case.point.transition} ns, {case.point.load} pF: {name} "
                      f"{value:.3f} ps against {truth:.3f} ps ({start:.3f} ps), share {100 * share:.3f}%")
                if share > PLAYBACK_SHARE:
                    misses.append(f"{edge} {case.point} {name}: {value} ps against {truth} ps")
    assert not misses, "formed model off the rebuilt one:\n" + "\n".join(misses)
