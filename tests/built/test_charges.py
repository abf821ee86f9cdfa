"""Port charges of the built CSMs against slow forced transients of the transistor netlist."""

import numpy as np
import pytest

from hisens import kit, model, netlist, spice
from hisens.playback import state_charge

RUNS = kit.ROOT / "build" / "run" / "tests" / "charges"
CORNER = "tt"
CELLS = [(lib, cell) for lib in ("hd", "hdll")
         for cell in ("inv_8", "nand3_1", "buf_8", "a21oi_2", "xor2_1", "mux2_1")]

# Charge bound: the larger of a share of the transistor charge and a floor
SHARE = 0.03
FLOOR_FC = 0.3

# Ramp durations: T/2, T and 2T
RAMP_NS = 2.0
DURATIONS_NS = (0.5 * RAMP_NS, RAMP_NS, 2.0 * RAMP_NS)
HOLD_NS = 0.2
STEPS_PER_RAMP = 500

# The DC channel current of a forced output cancels only by difference, so it
# is solved tighter than the defaults, which leave 0.06 fC on hd inv_8 Y at 20 ns.
OPTIONS = ".option reltol=1e-6 abstol=1e-14 vntol=1e-9"

# Quasi-static check: T/2 against T
QUASI_STATIC_SHARE = 0.003
QUASI_STATIC_FLOOR_FC = 0.03

RAIL_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def store(lib, cell):
    return model.model_path(kit.ROOT, lib, CORNER, cell)


def forced_nets(csm):
    return [csm.pin] + list(csm.nodes)


def model_charge(csm, net):
    """Charge (fC) a net takes from the 'rise' state to the 'fall' state, summed over its elements."""
    assert any(net in element["axes"] for element in csm.elements), (
        f"{csm.cell} {csm.key}: no element has {net} on an axis")
    return state_charge(csm, net)


def ramp(start, end, duration_ns):
    times = (0.0, HOLD_NS, HOLD_NS + duration_ns)
    values = (start, start, end)
    return "pwl(" + " ".join(f"{t * 1e-9:.9e} {v:.12g}" for t, v in zip(times, values)) + ")"


def copy_lines(cell, csm, copy, duration_ns):
    """One forced copy of the cell netlist: model nodes and pin on sources, side inputs at the rails."""
    nodes = {net: f"c{copy}_{index}" for index, net in enumerate(forced_nets(csm))}
    for pin, value in csm.side.items():
        nodes[pin] = "vpwr" if value else "0"
    nodes.update(RAIL_NODES)
    for net in cell.internal_nets:
        nodes.setdefault(net, f"c{copy}_free{len(nodes)}")
    missing = [port for port in cell.ports if port not in nodes]
    assert not missing, f"{cell.name}: port {missing[0]} has no connection"

    lines = [f"* copy {copy}: {csm.key}, ramp {duration_ns:g} ns"]
    lines += [device.line(name=f"{device.name}_c{copy}", nodes=nodes) for device in cell.devices]
    sources = []
    for index, net in enumerate(forced_nets(csm)):
        source = f"vc{copy}_{index}"
        lines.append(f"{source} {nodes[net]} 0 "
                     f"{ramp(csm.states['rise'][net], csm.states['fall'][net], duration_ns)}")
        sources.append(source)
    return lines, sources


def transistor_charges(lib, short, csms, corner):
    """Integrated port current (fC) of every forced net, per arc-state and ramp duration."""
    cell = netlist.read_cell(lib, short)
    lines = [f"* hisens charge check, {cell.name}, corner {corner.name}",
             spice.header(corner).rstrip(), OPTIONS, f"vpwr vpwr 0 {corner.vdd:g}"]
    plan = []
    for csm in csms:
        for duration in DURATIONS_NS:
            body, sources = copy_lines(cell, csm, len(plan), duration)
            lines += body
            plan.append((csm.key, duration, sources))

    step = min(DURATIONS_NS) / STEPS_PER_RAMP
    stop = HOLD_NS + max(DURATIONS_NS) + HOLD_NS
    control = [".control", f"tran {step * 1e-9:.4e} {stop * 1e-9:.4e} 0 {step * 1e-9:.4e}"]
    probes = []
    for _, _, sources in plan:
        for source in sources:
            # wrdata reads "-i(a) -i(b)" as one difference, so each current gets its own vector
            control.append(f"let q{len(probes)} = -i({source})")
            probes.append(f"q{len(probes)}")
    control += [f"wrdata charges.dat {' '.join(probes)}", "quit", ".endc", ".end"]

    run_dir = RUNS / f"{lib}_{short}"
    spice.prepare(run_dir)
    for stale in run_dir.glob("*.dat"):
        stale.unlink()
    log = spice.run("\n".join(lines + control) + "\n", run_dir, "charges")
    spice.check_temperature(log, corner)
    times, currents = spice.read_wrdata(run_dir / "charges.dat", len(probes))

    # the transient steps by the trapezoidal rule, so trapezoidal sums of its currents return the charge
    integrals = np.trapezoid(currents, times, axis=0) * 1e15
    found = {}
    column = 0
    for key, duration, sources in plan:
        for net_index in range(len(sources)):
            found[(key, duration, net_index)] = float(integrals[column])
            column += 1
    return found


def difference_charge(integrals, key, index, ramp_ns):
    """2 I(T) - I(2T): the DC part grows with the ramp, the charge part does not."""
    return 2.0 * integrals[(key, ramp_ns, index)] - integrals[(key, 2.0 * ramp_ns, index)]


@pytest.mark.parametrize("lib,short", CELLS)
def test_port_charge_against_transistor_transient(lib, short):
    csms = model.load(store(lib, short))
    corner = kit.corner(lib, CORNER)
    integrals = transistor_charges(lib, short, csms, corner)

    rows, misses, unsteady = [], [], []
    for csm in csms:
        assert csm.nodes, f"{csm.cell} {csm.key}: no model node"
        for index, net in enumerate(forced_nets(csm)):
            transistor = difference_charge(integrals, csm.key, index, RAMP_NS)
            faster = difference_charge(integrals, csm.key, index, 0.5 * RAMP_NS)
            predicted = model_charge(csm, net)
            error = predicted - transistor
            bound = max(SHARE * abs(transistor), FLOOR_FC)
            rows.append((lib, short, csm.key, net, predicted, transistor, error, faster))
            if abs(error) > bound:
                misses.append(f"{csm.key} {net}: model {predicted:.3f} fC, transistor "
                              f"{transistor:.3f} fC, bound {bound:.3f} fC")
            if abs(faster - transistor) > max(QUASI_STATIC_SHARE * abs(transistor),
                                               QUASI_STATIC_FLOOR_FC):
                unsteady.append(f"{csm.key} {net}: {faster:.4f} fC at T/2, {transistor:.4f} fC at T")

    print()
    print(f"{'cell':<14}{'arc':<12}{'node':<12}{'model fC':>10}{'trans. fC':>11}"
          f"{'error fC':>10}{'error %':>9}{'T/2 fC':>10}")
    for lib_, short_, key, net, predicted, transistor, error, faster in rows:
        share = 100.0 * error / transistor if transistor else float("nan")
        print(f"{lib_ + ' ' + short_:<14}{key:<12}{net:<12}{predicted:>10.3f}{transistor:>11.3f}"
              f"{error:>10.3f}{share:>9.2f}{faster:>10.3f}")

    assert not unsteady, "transient is not quasi-static:\n" + "\n".join(unsteady)
    assert not misses, "charge off the transistor transient:\n" + "\n".join(misses)


# Garbled store

def test_store_without_charge_array_raises(tmp_path):
    source = store("hd", "inv_8")
    arrays = dict(np.load(source.with_suffix(".npz")))
    removed = [name for name in arrays if "/Q/" in name and name.endswith("/values")]
    assert removed, f"{source}: holds no charge table"
    del arrays[removed[0]]

    garbled = tmp_path / "inv_8"
    np.savez_compressed(garbled.with_suffix(".npz"), **arrays)
    garbled.with_suffix(".json").write_text(source.with_suffix(".json").read_text())
    with pytest.raises(model.ModelError):
        model.load(garbled)
