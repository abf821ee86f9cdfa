"""Current table entries of the built CSMs against a .op of the element's own devices."""

import numpy as np
import pytest

from hisens import kit, model, netlist, spice

RUNS = kit.ROOT / "build" / "run" / "tests" / "currents"
CORNER = "tt"
LIBRARIES = ("hd", "hdll")
# one arc-state a cell: its switching elements and every 3D element are checked
ARCS = {"inv_8": "A", "nand3_1": "C_A1_B1", "buf_8": "A", "a21oi_2": "A2_A11_B10",
        "xor2_1": "A_B1", "mux2_1": "S_A00_A11"}

# Table accuracy goal and the share of the value allowed on top
PEAK_SHARE = 0.01
VALUE_SHARE = 0.01

# Off-grid point, in the table frame, by rank and axis: the first axis (the
# pin, or the moving gate of a 3D element) drives the channel on and the others
# sit below mid-supply, each lower than the one before, so that a 3D element's
# channel carries current. Each lies 0.37 of the way into its interval.
TARGETS = {2: (0.6, 0.25), 3: (0.8, 0.4, 0.2)}
FRACTION = 0.37

RAIL_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def arc_state(csms, key):
    found = [csm for csm in csms if csm.key == key]
    assert len(found) == 1, f"expected one arc-state {key}, found {len(found)}"
    return found[0]


def chosen_elements(csm):
    """The first element of each network that has the switching pin on an axis, and every 3D one."""
    chosen = []
    for network in ("dn", "up"):
        found = [element for element in csm.elements
                 if element["network"] == network and csm.pin in element["axes"]]
        assert found, f"{csm.cell} {csm.key}: no {network} element on pin {csm.pin}"
        chosen.append(found[0])
    chosen += [element for element in csm.elements
               if len(element["axes"]) == 3 and element not in chosen]
    return chosen


def off_grid_point(table, vdd):
    point = []
    for share, values in zip(TARGETS[len(table.axes)], table.axes):
        target = share * vdd
        index = int(np.searchsorted(values, target, side="right")) - 1
        assert 0 <= index < len(values) - 1, f"{target} V is outside the table axis"
        point.append(values[index] + FRACTION * (values[index + 1] - values[index]))
    return point


def multilinear(table, point):
    """Linear in every axis between the grid points around `point`."""
    lower, weights = [], []
    for values, coordinate in zip(table.axes, point):
        index = int(np.searchsorted(values, coordinate, side="right")) - 1
        index = min(max(index, 0), len(values) - 2)
        lower.append(index)
        weights.append((coordinate - values[index]) / (values[index + 1] - values[index]))
    total = 0.0
    for corner in np.ndindex(*([2] * len(point))):
        weight = 1.0
        for offset, share in zip(corner, weights):
            weight *= share if offset else 1.0 - share
        total += weight * table.values[tuple(i + o for i, o in zip(lower, corner))]
    return float(total)


def absolute(element, coordinate, vdd):
    return vdd - coordinate if element["network"] == "up" else coordinate


def element_lines(cell, element, tag, point, vdd):
    """The element's devices with its axes on sources and its held gates at the rails."""
    devices = {device.name: device for device in cell.devices}
    missing = [name for name in element["devices"] if name not in devices]
    assert not missing, f"{cell.name}: no device {missing[0]}"
    nodes = dict(RAIL_NODES)
    for index, net in enumerate(element["axes"]):
        nodes[net] = f"{tag}_x{index}"
    for gate, value in element["held"].items():
        nodes[gate] = "vpwr" if value else "0"

    lines = [f"* {tag}: {element['network']} element {element['name']}"]
    for name in element["devices"]:
        device = devices[name]
        for net in device.terminals:
            nodes.setdefault(net, f"{tag}_free{len(nodes)}")
        lines.append(device.line(name=f"{name}_{tag}", nodes=nodes))
    for index, coordinate in enumerate(point):
        lines.append(f"v{tag}_x{index} {tag}_x{index} 0 {absolute(element, coordinate, vdd):.12g}")
    return lines


def operating_points(lib, checks, corner):
    """One .op of every chosen element; the current drawn out of each of its nodes."""
    lines = [f"* hisens current check, {lib} tt", spice.header(corner).rstrip(),
             f"vpwr vpwr 0 {corner.vdd:g}"]
    control = [".control", "op"]
    probes = []
    for index, check in enumerate(checks):
        tag = f"e{index}"
        lines += element_lines(check["cell"], check["element"], tag, check["point"], corner.vdd)
        for net in check["element"]["currents"]:
            column = check["element"]["axes"].index(net)
            control.append(f"let cur{len(probes)} = -i(v{tag}_x{column})")
            probes.append((index, net))
    control += ["wrdata ops.dat " + " ".join(f"cur{k}" for k in range(len(probes))),
                "quit", ".endc", ".end"]

    run_dir = RUNS / lib
    spice.prepare(run_dir)
    for stale in run_dir.glob("*.dat"):
        stale.unlink()
    log = spice.run("\n".join(lines + control) + "\n", run_dir, "ops")
    spice.check_temperature(log, corner)
    _, columns = spice.read_wrdata(run_dir / "ops.dat", len(probes))
    assert columns.shape[0] == 1, f"expected one operating point, found {columns.shape[0]}"
    return {probe: float(columns[0, k]) for k, probe in enumerate(probes)}


def bound(table, measured):
    return PEAK_SHARE * float(np.max(np.abs(table.values))) + VALUE_SHARE * abs(measured)


@pytest.fixture(scope="module", params=LIBRARIES)
def comparisons(request):
    lib = request.param
    corner = kit.corner(lib, CORNER)
    checks = []
    for short, key in ARCS.items():
        cell = netlist.read_cell(lib, short)
        csm = arc_state(model.load(model.model_path(kit.ROOT, lib, CORNER, short)), key)
        for element in chosen_elements(csm):
            tables = csm.tables[element["name"]]
            first = tables.currents[element["currents"][0]]
            point = off_grid_point(first, csm.vdd)
            checks.append({"lib": lib, "short": short, "cell": cell, "csm": csm,
                           "element": element, "tables": tables, "point": point})

    measured = operating_points(lib, checks, corner)
    rows = []
    for index, check in enumerate(checks):
        for net in check["element"]["currents"]:
            table = check["tables"].currents[net]
            for axis, coordinate in zip(table.axes, check["point"]):
                assert np.min(np.abs(axis - coordinate)) > 1e-6, "the point lies on a grid line"
            rows.append({"lib": lib, "cell": check["short"], "arc": check["csm"].key,
                         "element": check["element"]["name"], "net": net, "point": check["point"],
                         "table": multilinear(table, check["point"]),
                         "swapped": multilinear(table, check["point"][::-1]),
                         "measured": measured[(index, net)], "bound": bound(table, measured[(index, net)])})

    print()
    print(f"{'cell':<14}{'arc':<8}{'elem':<6}{'node':<12}{'point V':<16}{'table uA':>10}"
          f"{'.op uA':>10}{'error uA':>10}{'bound uA':>10}{'swapped uA':>12}")
    for row in rows:
        point = ", ".join(f"{value:.3f}" for value in row["point"])
        print(f"{row['lib'] + ' ' + row['cell']:<14}{row['arc']:<8}{row['element']:<6}{row['net']:<12}"
              f"{point:<16}{row['table'] * 1e6:>10.2f}{row['measured'] * 1e6:>10.2f}"
              f"{(row['table'] - row['measured']) * 1e6:>10.3f}{row['bound'] * 1e6:>10.3f}"
              f"{row['swapped'] * 1e6:>12.2f}")
    return rows


def test_current_table_against_operating_point(comparisons):
    misses = [f"{row['lib']} {row['cell']} {row['element']} {row['net']}: table "
              f"{row['table']:.4e} A, .op {row['measured']:.4e} A, bound {row['bound']:.2e} A"
              for row in comparisons if abs(row["table"] - row["measured"]) > row["bound"]]
    assert not misses, "current table off the .op:\n" + "\n".join(misses)


def test_swapped_axes_miss_the_bound(comparisons):
    kept = [f"{row['lib']} {row['cell']} {row['element']} {row['net']}" for row in comparisons
            if abs(row["swapped"] - row["measured"]) <= row["bound"]]
    assert not kept, "a swapped table still meets the bound:\n" + "\n".join(kept)


# Garbled store

def test_missing_store_raises(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "inv_8")
