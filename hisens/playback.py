"""CSM playback and transistor reference transients in ngspice.

Each deck holds one copy of the circuit per (transition, load) point of one
input edge, so a whole table row costs one ngspice process. CSM copies start
from `.ic` at the truth table's DC levels with `uic`; transistor copies start
from ngspice's operating point. Delay and slew are measured in Python from the
written waveforms with the kit's thresholds and derate.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import decks, measure, spice, xspice

CHARGE_SCALE = 1e-15
START_NS = 0.02
STEP_SHARE = 0.01
SETTLE = 4
STOP_DOUBLINGS = 3
RAMP_PIECES = 20


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    transition: float
    load: float


@dataclass
class Result:
    point: Point
    edge: str
    delay: float | None
    transition: float | None
    extremes: dict = field(default_factory=dict)
    excursions: list = field(default_factory=list)
    edge_time: float | None = None
    step: float | None = None

    @property
    def missing(self):
        return int(self.delay is None) + int(self.transition is None)


def table_range(csm):
    """Absolute voltages that every table of the arc-state covers on every axis."""
    low, high = -math.inf, math.inf
    for element in csm.elements:
        for table in csm.tables[element["name"]].currents.values():
            for axis in table.axes:
                if element["network"] == "up":
                    ends = (csm.vdd - float(axis[-1]), csm.vdd - float(axis[0]))
                else:
                    ends = (float(axis[0]), float(axis[-1]))
                low, high = max(low, ends[0]), min(high, ends[1])
    if not low < high:
        raise PlaybackError(f"{csm.cell} {csm.key}: its tables share no voltage range")
    return low, high


def output_edge(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise PlaybackError(f"arc sense {sense} has no single output edge")


def start_vector(csm, edge):
    return "rise" if edge == "rise" else "fall"


def drive_resistance(csm, edge):
    """A settle-time scale: supply over the weakest peak current of the driving network.

    The elements of a network are taken as one series stack, so the figure is
    multiplied by their count. A single element's peak at the table's edge
    overstates what the stack carries at the supply.
    """
    network = "dn" if output_edge(csm.sense, edge) == "fall" else "up"
    peaks = []
    for element in csm.elements:
        if element["network"] != network:
            continue
        peaks.append(min(float(np.max(np.abs(table.values)))
                         for table in csm.tables[element["name"]].currents.values()))
    if not peaks:
        raise PlaybackError(f"{csm.cell} {csm.key}: no {network} element")
    return csm.vdd / min(peaks) * len(peaks)


def stop_time(csm, edge, points, ramp_ns):
    """End of a transient: the ramp, then a settle of many output time constants."""
    resistance = drive_resistance(csm, edge)
    load = max(point.load for point in points)
    return START_NS + 1.2 * ramp_ns + 0.05 + SETTLE * resistance * (load + 0.005) * 1e-3


def groups(points, csm, edge, thresholds, driver, spread=3.0):
    """Points that can share one deck: one transition, settle times within `spread`."""
    found = []
    by_transition = {}
    for point in points:
        by_transition.setdefault(point.transition, []).append(point)
    for transition, group in sorted(by_transition.items()):
        group.sort(key=lambda point: point.load)
        ramp = ramp_points(group[0], csm, thresholds, driver, edge)
        ramp_ns = ramp[-1][0] - ramp[0][0]
        current = []
        for point in group:
            if current and (stop_time(csm, edge, [point], ramp_ns)
                            > spread * stop_time(csm, edge, current[:1], ramp_ns)):
                found.append(current)
                current = []
            current.append(point)
        found.append(current)
    return found


def ramp_points(point, csm, thresholds, driver, edge):
    return measure.ramp(point.transition, csm.vdd, thresholds, edge, START_NS, driver)


def pwl(points_ns, pieces=RAMP_PIECES):
    """A PWL source of the edge, each segment cut into collinear pieces.

    ngspice steps onto every corner, so the pieces bound the step while the
    input moves: a stack node kicked by a fast input would otherwise be
    sampled at the step of a slow output edge and its peak missed.
    """
    corners = [points_ns[0]]
    for (t0, v0), (t1, v1) in zip(points_ns, points_ns[1:]):
        for k in range(1, pieces + 1):
            corners.append((t0 + (t1 - t0) * k / pieces, v0 + (v1 - v0) * k / pieces))
    return "pwl(" + " ".join(f"{t * 1e-9:.9e} {v:.9g}" for t, v in corners) + ")"


def table_inputs(element, nodes, vdd_node="vpwr"):
    if element["network"] == "up":
        ports = [f"%vd({vdd_node} {nodes[net]})" for net in element["axes"]]
    else:
        ports = [f"%v({nodes[net]})" for net in element["axes"]]
    if len(ports) == 1:
        # a one-axis element reads a dummy second axis tied to ground
        ports.append("%v(0)")
    return ports


def padded(table):
    """A rank-1 table as rank 2 with a dummy axis, for table2D."""
    if len(table.axes) >= 2:
        return table.axes, table.values
    axis = np.array([-1.0, 1.0])
    return [table.axes[0], axis], np.stack([table.values, table.values], axis=1)


_written = {}


def write_models(csm, folder):
    """Table files and .model cards of one arc-state; names keyed by element and net.

    The files are written once per arc-state and folder and shared by every
    deck that plays it.
    """
    key = (id(csm), str(folder))
    if key in _written and _written[key][0] is csm:
        return _written[key][1]
    folder.mkdir(parents=True, exist_ok=True)
    cards = []
    names = {}
    for element in csm.elements:
        tables = csm.tables[element["name"]]
        for kind, group in (("i", tables.currents), ("q", tables.charges)):
            for net, table in group.items():
                index = element["axes"].index(net)
                name = f"m{kind}_{element['name']}_{index}"
                path = folder / f"{name}.tbl"
                axes, values = padded(table)
                if len(axes) == 2:
                    xspice.write_table2d(path, axes[0], axes[1], values)
                else:
                    xspice.write_table3d(path, axes[0], axes[1], axes[2], values)
                cards.append(xspice.model_card(name, path, len(axes)))
                names[(element["name"], kind, net)] = name
    _written[key] = (csm, (cards, names))
    return cards, names


def charge_at(table, network, voltages, vdd):
    """A charge table's value (fC) at absolute node voltages, linear as the playback reads it."""
    if len(voltages) != len(table.axes):
        raise PlaybackError(f"a charge table of rank {len(table.axes)} read at {len(voltages)} voltages")
    axes, values = padded(table)
    coordinates = [vdd - v if network == "up" else v for v in voltages]
    if len(axes) > len(coordinates):
        coordinates.append(0.0)
    interpolate = RegularGridInterpolator(axes, values, method="linear", bounds_error=False,
                                          fill_value=None)
    clipped = [min(max(c, axis[0]), axis[-1]) for c, axis in zip(coordinates, axes)]
    return float(interpolate(clipped)[0])


def copy_lines(csm, names, copy, point, wave, start_state):
    """Netlist lines of one CSM copy and its .ic values."""
    nodes = {csm.pin: f"in{copy}"}
    for index, node in enumerate(csm.nodes):
        nodes[node] = f"n{copy}_{index}"
    lines = [f"vin{copy} in{copy} 0 {pwl(wave)}",
             f"cl{copy} {nodes[csm.output]} 0 {point.load * 1e-12:.6e}"]
    initial = {}
    for node in csm.nodes:
        initial[nodes[node]] = float(start_state[node])
    for element in csm.elements:
        inputs = table_inputs(element, nodes)
        tag = f"{element['name']}_{copy}"
        for net in element["currents"]:
            lines.append(xspice.current_element(f"i{tag}_{element['axes'].index(net)}", inputs,
                                                nodes[net], names[(element["name"], "i", net)]).rstrip())
        voltages = [float(start_state[net]) for net in element["axes"]]
        # the driven input's charge only loads its ideal source
        for net in (net for net in element["axes"] if net in csm.nodes):
            name = f"q{tag}_{element['axes'].index(net)}"
            lines.append(xspice.charge_element(name, inputs, nodes[net],
                                               names[(element["name"], "q", net)],
                                               CHARGE_SCALE).rstrip())
            table = csm.tables[element["name"]].charges[net]
            initial[xspice.charge_node(name)] = charge_at(table, element["network"], voltages, csm.vdd)
    return lines, nodes, initial


def measure_copies(times, columns, copies, thresholds, vdd, edge, out_edge, low, high):
    results = []
    for point, first, count, node_names in copies:
        vin = columns[:, first]
        vout = columns[:, first + 1]
        delay = measure.delay(times, vin, vout, vdd, thresholds, edge, out_edge)
        slew = measure.transition(times, vout, vdd, thresholds, out_edge)
        edge_time = None if slew is None else slew * thresholds.derate
        extremes, excursions = {}, []
        for k, node in enumerate(node_names):
            trace = columns[:, first + 1 + k]
            extremes[node] = (float(trace.min()), float(trace.max()))
            if trace.min() < low - 1e-9 or trace.max() > high + 1e-9:
                excursions.append(node)
        results.append(Result(point, edge, delay, slew, extremes, excursions, edge_time))
    return results


def tran_line(step_ns, stop_ns, uic):
    """Print step and step limit alike."""
    step = max(step_ns, 1e-5)
    return f"tran {step * 1e-9:.4e} {stop_ns * 1e-9:.4e} 0 {step * 1e-9:.4e}" + (" uic" if uic else "")


def output_edge_estimate(csm, edge, points, thresholds, driver):
    """20-80% output time of the lightest load, on the fast side.

    It is the drive resistance times the load, or a fiftieth of the input ramp
    where the output follows a slow input.
    """
    load = min(point.load for point in points)
    wave = ramp_points(min(points, key=lambda point: point.transition), csm, thresholds, driver, edge)
    ramp_ns = wave[-1][0] - wave[0][0]
    return max(1.4 * drive_resistance(csm, edge) * (load + 0.002) * 1e-3, 0.02 * ramp_ns)


def resolved(results, step_ns):
    """The step a deck should have had, 1% of its fastest output edge, or None if it had it.

    The input ramp does not set the step: its corners are breakpoints that
    ngspice steps onto, and it is linear between them, so its crossings are
    exact at any step.
    """
    edges = [result.edge_time for result in results if result.edge_time]
    if not edges:
        return None
    wanted = STEP_SHARE * min(edges)
    return None if step_ns <= wanted * 1.0001 else wanted


def play(csm, points, edge, thresholds, driver, run_dir, name="csm", step_ns=None):
    """CSM playback of one input edge at every point, all copies in one deck.

    The first run steps at 1% of an estimated output edge (or `step_ns`) and
    stops a few drive time constants after the ramp. A deck with a missing
    crossing runs again with its stop time doubled, at most STOP_DOUBLINGS
    times, and where a measured output edge turns out faster than the
    estimate, the deck runs again at 1% of that edge.
    """
    step = step_ns or STEP_SHARE * output_edge_estimate(csm, edge, points, thresholds, driver)
    scale = 1.0
    results = play_once(csm, points, edge, thresholds, driver, run_dir, name, step, scale)
    for _ in range(STOP_DOUBLINGS):
        if not any(result.missing for result in results):
            break
        scale *= 2
        results = play_once(csm, points, edge, thresholds, driver, run_dir, name, step, scale)
    finer = resolved(results, step)
    if finer is not None:
        step = finer
        results = play_once(csm, points, edge, thresholds, driver, run_dir, name, step, scale)
    for result in results:
        result.step = step
    return results


def input_edges(csm, points, edge, thresholds, driver):
    """The input edge of every point, and the longest of them in ns."""
    waves = [ramp_points(point, csm, thresholds, driver, edge) for point in points]
    return waves, max(wave[-1][0] - wave[0][0] for wave in waves)


def deck_start(csm, points, edge, run_dir):
    """The output edge of a deck and its run folder, emptied of old waveforms."""
    if not points:
        raise PlaybackError("no point to run")
    run_dir = spice.prepare(run_dir)
    for stale in run_dir.glob("*.dat"):
        stale.unlink()
    return output_edge(csm.sense, edge), run_dir


def play_once(csm, points, edge, thresholds, driver, run_dir, name, step_ns, stop_scale=1.0):
    out_edge, run_dir = deck_start(csm, points, edge, run_dir)
    cards, names = write_models(csm, run_dir.parent / "tables")
    state = csm.states[start_vector(csm, edge)]

    waves, longest = input_edges(csm, points, edge, thresholds, driver)
    lines = []
    initial = {}
    copies = []
    probes = []
    for copy, (point, wave) in enumerate(zip(points, waves)):
        body, nodes, ic = copy_lines(csm, names, copy, point, wave, state)
        lines += body
        initial |= ic
        node_names = list(csm.nodes)
        copies.append((point, len(probes), len(node_names), node_names))
        probes += [f"v(in{copy})"] + [f"v({nodes[node]})" for node in node_names]
    stop = stop_time(csm, edge, points, longest) * stop_scale
    deck = decks.render("csm_playback", cell=csm.cell, arc=csm.key, edge=edge,
                        temp=f"{float(csm.corner['temp']):g}", vdd=f"{csm.vdd:g}",
                        models=[card.rstrip() for card in cards], copies=lines,
                        initial=" ".join(f"v({node})={value:.9g}" for node, value in initial.items()),
                        tran=tran_line(step_ns, stop, True), data=f"{name}.dat",
                        probes=" ".join(probes))
    spice.run(deck, run_dir, name)

    times, columns = waveforms(run_dir / f"{name}.dat", len(probes))
    low, high = table_range(csm)
    return measure_copies(times, columns, copies, thresholds, csm.vdd, edge, out_edge, low, high)


def waveforms(path, count):
    """Times in ns and node voltages of a wrdata file, which is then removed.

    Waveforms are never kept: a Liberty build writes thousands of them.
    """
    times, columns = spice.read_wrdata(path, count)
    path.unlink()
    return times * 1e9, columns


def subckt_ports(text, cell):
    """Port list of a cell's .subckt line in a netlist text."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PlaybackError(f"the netlist holds no .subckt {cell}")


def reference(csm, subckt, header, points, edge, thresholds, driver, run_dir, name="ref",
              corner=None, step_ns=None):
    """Transistor transients of the same points from the cell's own netlist.

    `step_ns` comes from the CSM playback of the same deck, so the costly
    transistor run happens once; without it the step is 1% of an estimated
    output edge. A missing crossing doubles the stop time, as in `play`.
    """
    scale = 1.0
    results = reference_once(csm, subckt, header, points, edge, thresholds, driver, run_dir,
                             name, corner, step_ns, scale)
    for _ in range(STOP_DOUBLINGS):
        if not any(result.missing for result in results):
            break
        scale *= 2
        results = reference_once(csm, subckt, header, points, edge, thresholds, driver, run_dir,
                                 name, corner, step_ns, scale)
    return results


def reference_once(csm, subckt, header, points, edge, thresholds, driver, run_dir, name, corner,
                   step_ns, stop_scale):
    out_edge, run_dir = deck_start(csm, points, edge, run_dir)
    ports = subckt_ports(subckt, csm.cell)
    waves, longest = input_edges(csm, points, edge, thresholds, driver)
    lines = []
    copies = []
    probes = []
    for copy, (point, wave) in enumerate(zip(points, waves)):
        connect = []
        for port in ports:
            if port == csm.pin:
                connect.append(f"in{copy}")
            elif port in ("VPWR", "VPB"):
                connect.append("vpwr")
            elif port in ("VGND", "VNB"):
                connect.append("0")
            elif port == csm.output:
                connect.append(f"y{copy}")
            elif port in csm.side:
                connect.append("vpwr" if csm.side[port] else "0")
            else:
                raise PlaybackError(f"{csm.cell}: port {port} has no connection")
        lines.append(f"xdut{copy} {' '.join(connect)} {csm.cell}")
        lines.append(f"vin{copy} in{copy} 0 {pwl(wave)}")
        lines.append(f"cl{copy} y{copy} 0 {point.load * 1e-12:.6e}")
        copies.append((point, len(probes), 1, [csm.output]))
        probes += [f"v(in{copy})", f"v(y{copy})"]
    stop = stop_time(csm, edge, points, longest) * stop_scale
    step = step_ns or STEP_SHARE * output_edge_estimate(csm, edge, points, thresholds, driver)
    deck = decks.render("transistor_reference", cell=csm.cell, arc=csm.key, edge=edge,
                        header=header.rstrip(), subckt=subckt.rstrip(), vdd=f"{csm.vdd:g}",
                        copies=lines, tran=tran_line(step, stop, False), data=f"{name}.dat",
                        probes=" ".join(probes))
    log = spice.run(deck, run_dir, name)
    if corner is not None:
        spice.check_temperature(log, corner)

    times, columns = waveforms(run_dir / f"{name}.dat", len(probes))
    return measure_copies(times, columns, copies, thresholds, csm.vdd, edge, out_edge,
                          -math.inf, math.inf)
