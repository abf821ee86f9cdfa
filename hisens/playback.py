"""CSM playback and transistor reference transients in ngspice.

One ngspice session plays many points: the deck holds one copy of the circuit,
and its control block alters the input edge, the load and a breakpoint source
before each transient. Every point runs twice. A coarse run under ngspice's
own step control finds the output edge, and a fine run places breakpoints
across that edge, so the step is bounded only while the output moves. CSM
copies start from `.ic` at the truth table's DC levels with `uic`; transistor
copies start from ngspice's operating point. Delay and slew are measured in
Python from the written waveforms with the kit's thresholds and derate.
"""

import hashlib
import math
import os
import re
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import decks, measure, netlist, parametric, spice, xspice

CHARGE_SCALE = 1e-15
START_NS = 0.02
SETTLE = 4
STOP_DOUBLINGS = 3
RAMP_PIECES = 20

# coarse run: ngspice's own step control, at most this many steps of the stop time
COARSE_STEPS = 100

# fine run: breakpoints every WINDOW_SPACING output edges from WINDOW_LEAD
# output edges before the output's first threshold crossing to WINDOW_TRAIL
# edges after its last
WINDOW_LEAD = 2.0
WINDOW_TRAIL = 1.0
WINDOW_SPACING = 0.15
# a window from elsewhere keeps at least this share of its lead and trail
FRAME_SHARE = 0.75
BREAKPOINT_LIMIT = 4000


# a run agrees with one at a ten times finer step within this share of the larger
STEP_CHECK_PCT = 0.5
STEP_CHECK_NS = 0.0001


class PlaybackError(Exception):
    pass


def step_share(value, finer):
    """|value - finer| as a share of max(STEP_CHECK_PCT of finer, STEP_CHECK_NS); 1 is the limit."""
    if value is None or finer is None:
        raise PlaybackError("a step check needs both values; one run has no crossing")
    if not (math.isfinite(value) and math.isfinite(finer)):
        raise PlaybackError(f"a step check got {value} and {finer}")
    return abs(value - finer) / max(STEP_CHECK_PCT / 100 * abs(finer), STEP_CHECK_NS)


@dataclass(frozen=True)
class Point:
    transition: float
    load: float


@dataclass(frozen=True)
class Window:
    """Times (ns) over which the fine run steps at most every `spacing` ns."""
    start: float
    end: float
    spacing: float

    def __post_init__(self):
        values = (self.start, self.end, self.spacing)
        if not all(math.isfinite(value) for value in values):
            raise PlaybackError(f"window {values} holds a value that is not finite")
        if not (0 <= self.start < self.end and self.spacing > 0):
            raise PlaybackError(f"window from {self.start} to {self.end} ns every {self.spacing} ns "
                                f"is empty or backwards")

    def pulse(self):
        """PULSE values (s) whose corners fall every `spacing` across the window.

        A period holds four corners (start, end of rise, end of top, end of
        fall), so the pulse repeats every four spacings.
        """
        periods = math.ceil((self.end - self.start) / (4 * self.spacing))
        if 4 * periods > BREAKPOINT_LIMIT:
            raise PlaybackError(f"window from {self.start:.4g} to {self.end:.4g} ns needs "
                                f"{4 * periods} breakpoints, more than {BREAKPOINT_LIMIT}")
        step = self.spacing * 1e-9
        return [0.0, 0.0, self.start * 1e-9, step, step, step, 4 * step, periods]

    def holds(self, times):
        """True when there are crossing times and every one lies inside the window."""
        return bool(times) and all(self.start <= time <= self.end for time in times)

    def frames(self, times, edge_time, stop):
        """True when the window holds the crossings with most of its lead and trail.

        A given window is a guess, so it must keep at least FRAME_SHARE of the
        lead and trail that `window_around` gives; the lead may be cut by the
        start of the run and the trail by its stop.
        """
        if not self.holds(times) or not edge_time or not math.isfinite(edge_time):
            return False
        # slack for rounding only, far below any step (ns)
        slack = 1e-12
        lead = (self.start == 0.0
                or min(times) - self.start >= FRAME_SHARE * WINDOW_LEAD * edge_time - slack)
        trail = (self.end >= stop
                 or self.end - max(times) >= FRAME_SHARE * WINDOW_TRAIL * edge_time - slack)
        return lead and trail


@dataclass
class Result:
    point: Point
    edge: str
    delay: float | None
    transition: float | None
    extremes: dict = field(default_factory=dict)
    excursions: list = field(default_factory=list)
    edge_time: float | None = None
    window: Window | None = None
    steps: int = 0
    crossings: tuple = ()

    @property
    def missing(self):
        return int(self.delay is None) + int(self.transition is None)


LOAD_KINDS = ("cap", "rc_pi", "next_cell", "netlist")

# a next cell that is not connected hangs on 1 Tohm, so a transistor deck can hold it for every run
OPEN_OHMS = 1e12
CLOSED_OHMS = 1e-3


@dataclass(frozen=True)
class Load:
    """What the driver's output pin drives, in pF and ohms.

    `cap` is `near` alone; `rc_pi` adds `resistance` to `far`; `next_cell`
    is the input of the arc-state `receiver` (an ArcCsm) with `receiver_load`
    on its own output, beside `near`; `netlist` is a subcircuit body between
    nodes `out` and `0`.
    """
    kind: str = "cap"
    near: float = 0.0
    resistance: float = 0.0
    far: float = 0.0
    receiver: object = field(default=None, compare=False, repr=False)
    receiver_load: float = 0.0
    lines: tuple = ()

    def __post_init__(self):
        if self.kind not in LOAD_KINDS:
            raise PlaybackError(f"load kind {self.kind!r} is none of {', '.join(LOAD_KINDS)}")
        for name in ("near", "resistance", "far", "receiver_load"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise PlaybackError(f"a {self.kind} load has {name} = {value}")
        if self.kind == "rc_pi" and not self.resistance > 0:
            raise PlaybackError("an RC pi load needs a series resistance above zero")
        if (self.kind == "next_cell") != (self.receiver is not None):
            raise PlaybackError("a next_cell load, and only that, names a receiving arc-state")
        if (self.kind == "netlist") != bool(self.lines):
            raise PlaybackError("a netlist load, and only that, holds netlist lines")
        if self.lines and not names_out(self.lines):
            raise PlaybackError("a load netlist never names node out")

    @property
    def receiver_key(self):
        return None if self.receiver is None else (self.receiver.cell, self.receiver.key)

    def capacitance(self):
        """The capacitance (pF) that the driver sees at the end of its edge, for settle times."""
        total = self.near + self.far + netlist_capacitance(self.lines)
        if self.receiver is not None:
            pin = self.receiver.pin
            total += abs(state_charge(self.receiver, pin)) / self.receiver.vdd * 1e-3
        return total


@dataclass
class Case:
    """One transient of a session: its point, input edge, stop time and fine window.

    `step_scale` shrinks both step controls, the window spacing and the step
    bound outside it, for runs that check the step rule itself. Without a
    `load` the point's load is a plain capacitor.
    """
    point: Point
    edge: str
    wave: list
    stop: float
    window: Window | None = None
    step_scale: float = 1.0
    load: Load | None = None

    @property
    def driven(self):
        return self.load if self.load is not None else Load("cap", near=self.point.load)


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
        # a whole-cell element holds both networks
        if element["network"] != network and not element.get("whole"):
            continue
        peaks.append(min(float(np.max(np.abs(table.values)))
                         for table in csm.tables[element["name"]].currents.values()))
    if not peaks:
        raise PlaybackError(f"{csm.cell} {csm.key}: no {network} element")
    return csm.vdd / min(peaks) * len(peaks)


def stop_time(csm, edge, point, ramp_ns):
    """End of a transient: the ramp, then a settle of many output time constants."""
    resistance = drive_resistance(csm, edge)
    return START_NS + 1.2 * ramp_ns + 0.05 + SETTLE * resistance * (point.load + 0.005) * 1e-3


def ramp_points(point, csm, thresholds, driver, edge):
    return measure.ramp(point.transition, csm.vdd, thresholds, edge, START_NS, driver)


def pwl_corners(points_ns, pieces=RAMP_PIECES):
    """Corners of the edge with its segments cut into `pieces` collinear pieces in all.

    ngspice steps onto every corner, so the pieces bound the step while the
    input moves: a stack node kicked by a fast input would otherwise be
    sampled at the step of a slow output edge and its peak missed. Each
    segment takes a share of the pieces by its duration, one at least.
    """
    span = points_ns[-1][0] - points_ns[0][0]
    corners = [points_ns[0]]
    for (t0, v0), (t1, v1) in zip(points_ns, points_ns[1:]):
        count = max(1, round(pieces * (t1 - t0) / span))
        for k in range(1, count + 1):
            corners.append((t0 + (t1 - t0) * k / count, v0 + (v1 - v0) * k / count))
    return corners


def pwl_values(corners_ns):
    return " ".join(f"{t * 1e-9:.9e} {v:.9g}" for t, v in corners_ns)


def pwl(points_ns, pieces=RAMP_PIECES):
    return f"pwl({pwl_values(pwl_corners(points_ns, pieces))})"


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


def forget_models():
    """Drop the record of written table files, and the models it holds, once a batch is played."""
    _written.clear()


def table_name(csm, element, kind, index, axes, values):
    """A model and file name that no other table can take.

    It holds the library, cell, arc-state, element and port, and a digest of
    the table itself, so two arc-states, two cells or two models of one
    arc-state (model forms, parameter vectors) can share a folder and a deck.
    """
    digest = hashlib.sha1()
    # the shape goes in too, so a 3 by 2 and a 2 by 3 table of the same numbers differ
    digest.update(repr([len(axis) for axis in axes]).encode())
    for array in (*axes, values):
        digest.update(np.ascontiguousarray(array, dtype=float).tobytes())
    cell = csm.cell.removeprefix("sky130_fd_sc_")
    name = f"m{kind}_{cell}_{csm.key}_{element}_{index}_{digest.hexdigest()[:8]}"
    return re.sub(r"\W", "_", name)


def write_models(csm, folder):
    """Table files and .model cards of one arc-state, and their names by element and net.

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
                axes, values = padded(table)
                name = table_name(csm, element["name"], kind, index, axes, values)
                path = folder / f"{name}.tbl"
                if not path.exists():
                    # written aside and renamed, so a deck in another process never reads half a table
                    partial = path.with_suffix(f".{os.getpid()}.part")
                    if len(axes) == 2:
                        xspice.write_table2d(partial, axes[0], axes[1], values)
                    else:
                        xspice.write_table3d(partial, axes[0], axes[1], axes[2], values)
                    partial.replace(path)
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


def state_charge(csm, net, gates_only=False):
    """Charge (fC) that `net` takes from the 'rise' state to the 'fall' state, from the charge tables.

    It sums every element with `net` on an axis, or with `gates_only` only
    those that `net` gates (the elements whose channel it is not on).
    """
    total = 0.0
    for element in csm.elements:
        if net not in element["axes"] or (gates_only and net in element["currents"]):
            continue
        table = csm.tables[element["name"]].charges[net]
        before = [csm.states["rise"][axis] for axis in element["axes"]]
        after = [csm.states["fall"][axis] for axis in element["axes"]]
        total += (charge_at(table, element["network"], after, csm.vdd)
                  - charge_at(table, element["network"], before, csm.vdd))
    return total


LOWPASS_FARADS = 1e-15


def lowpass_lines(node, filtered, tau):
    """A first-order low-pass copy of `node` on `filtered`, with time constant tau (s).

    A unit VCVS copies the node and drives R into C to ground, so the filter
    draws no current from the node it reads.
    """
    if not (math.isfinite(tau) and tau > 0):
        raise PlaybackError(f"a low-pass needs a positive time constant, got {tau}")
    copy = f"{filtered}_copy"
    return [f"e{filtered} {copy} 0 {node} 0 1",
            f"r{filtered} {copy} {filtered} {tau / LOWPASS_FARADS:.10e}",
            f"c{filtered} {filtered} 0 {LOWPASS_FARADS:.10e}"]


def csm_lines(csm, names, start_state, lowpass=None, prefix="", input_node="in", input_charge=False):
    """Netlist lines of one CSM copy between its input and its model nodes, and its .ic values.

    `lowpass` maps a net to a time constant (s). Every element that the net
    gates then reads it through a first-order low-pass in its current tables,
    while its charge tables read the net itself. A time constant of zero
    leaves the net as it is. `prefix` names the copy's nodes and instances,
    so two copies share a deck. A driven copy leaves out its input's charge,
    which would only load the ideal source; a receiving copy
    (`input_charge`) keeps it, since that charge is the load it puts on the
    driver.
    """
    nodes = {csm.pin: input_node}
    for index, node in enumerate(csm.nodes):
        nodes[node] = f"{prefix}n{index}"
    lines = []
    initial = {nodes[node]: float(start_state[node]) for node in csm.nodes}
    if input_charge:
        initial[input_node] = float(start_state[csm.pin])

    filtered = {}
    for index, (net, tau) in enumerate(sorted((lowpass or {}).items())):
        if net not in nodes:
            raise PlaybackError(f"{csm.cell} {csm.key}: no model node {net} to filter")
        if tau == 0:
            continue
        filtered[net] = f"{prefix}lp{index}"
        lines += lowpass_lines(nodes[net], filtered[net], tau)
        initial[filtered[net]] = float(start_state[net])

    charged = set(csm.nodes) | ({csm.pin} if input_charge else set())
    for element in csm.elements:
        inputs = table_inputs(element, nodes)
        seen = {net: filtered.get(net, node) if net not in element["currents"] else node
                for net, node in nodes.items()}
        current_inputs = table_inputs(element, seen)
        tag = prefix + element["name"]
        for net in element["currents"]:
            lines.append(xspice.current_element(f"i{tag}_{element['axes'].index(net)}", current_inputs,
                                                nodes[net], names[(element["name"], "i", net)]).rstrip())
        voltages = [float(start_state[net]) for net in element["axes"]]
        for net in (net for net in element["axes"] if net in charged):
            name = f"q{tag}_{element['axes'].index(net)}"
            lines.append(xspice.charge_element(name, inputs, nodes[net],
                                               names[(element["name"], "q", net)],
                                               CHARGE_SCALE).rstrip())
            table = csm.tables[element["name"]].charges[net]
            initial[xspice.charge_node(name)] = charge_at(table, element["network"], voltages, csm.vdd)
    return lines, nodes, initial


def receiver_state(receiver, out_edge):
    """The receiving copy's truth-table levels before its input takes the driver's output edge."""
    return receiver.states[start_vector(receiver, out_edge)]


# Sessions

# ngspice drops an alter line of about 8 kB without a word, so lines are held well short.
LINE_LIMIT = 4000


def control_line(text):
    if len(text) > LINE_LIMIT:
        raise PlaybackError(f"a control line of {len(text)} characters is longer than {LINE_LIMIT}")
    return text


def run_lines(case, number, sources, alters, uic, probes):
    """Control lines of one transient: its edges, load values and breakpoints, then the run.

    `alters` holds (device, value) pairs in farads and ohms.
    """
    lines = [control_line(f"alter @{source}[pwl] = [ {pwl_values(corners)} ]")
             for source, corners in sources]
    lines += [f"alter {device} = {value:.6e}" for device, value in alters]
    if case.window is None:
        # a pulse that starts at twice the stop time sets no breakpoint inside
        # the run; one at the stop itself can land just inside the stop that
        # tran prints to five digits, as flat() explains
        stop = case.stop * 1e-9
        breaks = [0.0, 0.0, 2 * stop, stop, stop, stop, 4 * stop, 1]
    else:
        window = case.window
        breaks = Window(window.start, window.end, window.spacing * case.step_scale).pulse()
    lines.append(f"alter @vbrk[pulse] = [ {' '.join(f'{value:.9e}' for value in breaks)} ]")
    step = case.stop / COARSE_STEPS * case.step_scale
    lines.append(f"tran {step * 1e-9:.4e} {case.stop * 1e-9:.4e}" + (" uic" if uic else ""))
    lines.append(f"wrdata {data_name(number)} {probes}")
    lines.append("destroy all")
    return lines


# Loads

@dataclass(frozen=True)
class Structure:
    """The load devices a deck holds, so that every run of a session is one alter away.

    A CSM deck holds what its runs need; a transistor deck holds what every
    run of the cell needs, so the models load once, and opens the next cell
    where a run does not drive it.
    """
    pi: bool = False
    receiver: object = field(default=None, compare=False, repr=False)
    receiver_key: tuple | None = None
    lines: tuple = ()


def structure_of(loads):
    loads = list(loads)
    receivers = {load.receiver_key: load.receiver for load in loads if load.receiver is not None}
    netlists = {load.lines for load in loads if load.kind == "netlist"}
    if len(netlists) > 1:
        raise PlaybackError("one deck holds one load netlist")
    if receivers:
        pins = {(receiver.cell, receiver.pin) for receiver in receivers.values()}
        if len(pins) > 1:
            raise PlaybackError(f"one deck holds one next-cell input, got {sorted(pins)}")
    receiver = next(iter(receivers.values()), None)
    return Structure(any(load.kind == "rc_pi" for load in loads), receiver,
                     None if receiver is None else (receiver.cell, receiver.pin),
                     next(iter(netlists), ()))


def session_key(load):
    """Loads that one CSM deck can play: the same receiving arc-state and netlist."""
    return (load.receiver_key, load.lines)


LOAD_SUBCKT = "hisens_load"
LOAD_ELEMENTS = "rcl"


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix (5f, 2.2p, 1meg), or None when it is no plain number."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not found:
        return None
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


# dot lines a load body may hold
LOAD_DOT_LINES = (".param", ".model")


def load_statements(lines):
    """Element lines of a load body with their continuations joined, comments and dot lines left out.

    A dot line other than .param and .model would reach outside the body's
    subcircuit, and an element other than R, C or L is refused.
    """
    statements = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise PlaybackError(f"a load netlist starts with a continuation: {text!r}")
            if statements[-1] is not None:
                statements[-1] += " " + text[1:].strip()
            continue
        if text.startswith("."):
            if text.split()[0].lower() not in LOAD_DOT_LINES:
                raise PlaybackError(f"a load netlist may hold .param and .model lines only, "
                                    f"not {text!r}")
            # a dot line's continuations belong to it
            statements.append(None)
            continue
        if text[0].lower() not in LOAD_ELEMENTS:
            raise PlaybackError(f"a load netlist holds resistors, capacitors and inductors only, "
                                f"not {text!r}")
        statements.append(text)
    found = [statement for statement in statements if statement is not None]
    for statement in found:
        if len(statement.split()) < 4:
            raise PlaybackError(f"a load element needs two nodes and a value: {statement!r}")
    return found


def netlist_capacitance(lines):
    """Summed capacitors (pF) of a load netlist; a value that is no plain number counts as none."""
    total = 0.0
    for statement in load_statements(lines):
        words = statement.split()
        if words[0][0].lower() == "c":
            value = spice_number(words[3])
            total += 0.0 if value is None else value * 1e12
    return total


def load_nodes(lines):
    """Nodes of a load netlist other than `out` and ground, in lower case as ngspice reads them."""
    found = []
    for statement in load_statements(lines):
        for node in statement.lower().split()[1:3]:
            if node not in ("0", "out") and node not in found:
                found.append(node)
    return found


def names_out(lines):
    return any("out" in statement.lower().split()[1:3] for statement in load_statements(lines))


def load_lines(out, structure):
    """The load devices on driver output `out`, at zero until a run alters them."""
    lines = [f"cl {out} 0 1e-15"]
    if structure.pi:
        lines += [f"rpi {out} far 1", "cfar far 0 0"]
    if structure.lines:
        lines += [f".subckt {LOAD_SUBCKT} out", *structure.lines, ".ends", f"xload {out} {LOAD_SUBCKT}"]
    return lines


def load_alters(load, structure, transistor=False):
    """(device, value) pairs that set `load` on a deck of the given structure."""
    alters = [("cl", load.near * 1e-12)]
    if structure.pi:
        pi = load.kind == "rc_pi"
        alters += [("rpi", load.resistance if pi else 1.0), ("cfar", load.far * 1e-12 if pi else 0.0)]
    if structure.receiver is not None:
        if transistor:
            alters.append(("rrx", CLOSED_OHMS if load.kind == "next_cell" else OPEN_OHMS))
        alters.append(("crl", load.receiver_load * 1e-12))
    return alters


def data_name(number):
    return f"case{number}.dat"


def session_start(run_dir, name):
    """The run folder of a session, emptied of old waveforms."""
    run_dir = spice.prepare(run_dir)
    for stale in run_dir.glob("case*.dat"):
        stale.unlink()
    return run_dir


def waveforms(path, count):
    """Times in ns and node voltages of a wrdata file, which is then removed.

    Waveforms are never kept: a Liberty build writes thousands of them.
    """
    times, columns = spice.read_wrdata(path, count)
    path.unlink()
    return times * 1e9, columns


def csm_deck(csm, edge, first_wave, tables, runs, lowpass=None, structure=Structure()):
    """A playback deck of one arc-state and input edge around the given control lines.

    A next cell is a second CSM copy (prefix r) whose input hangs on the
    driver's output through a zero-volt source, `vrx`, that reads its current.
    It starts at the levels its input takes before the driver's output edge.
    """
    cards, names = write_models(csm, tables)
    body, nodes, initial = csm_lines(csm, names, csm.states[start_vector(csm, edge)], lowpass)
    out = nodes[csm.output]
    circuit = [f"vin in 0 {pwl(first_wave)}"] + load_lines(out, structure) + body
    # load nodes start at the output's level, as a DC solve would put them
    level = initial[out]
    if structure.pi:
        initial["far"] = level
    for node in load_nodes(structure.lines):
        initial[f"xload.{node}"] = level
    receiver = structure.receiver
    if receiver is not None:
        receiver_cards, receiver_names = write_models(receiver, tables)
        cards = cards + [card for card in receiver_cards if card not in cards]
        state = receiver_state(receiver, output_edge(csm.sense, edge))
        lines, receiver_nodes, receiver_initial = csm_lines(receiver, receiver_names, state,
                                                            prefix="r", input_node="rx",
                                                            input_charge=True)
        circuit += [f"vrx {out} rx 0", f"crl {receiver_nodes[receiver.output]} 0 0"] + lines
        initial |= receiver_initial
    return decks.render("csm_playback", cell=csm.cell, arc=csm.key, edge=edge,
                        temp=f"{float(csm.corner['temp']):g}", vdd=f"{csm.vdd:.9g}",
                        models=[card.rstrip() for card in cards], circuit=circuit,
                        initial=" ".join(f"v({node})={value:.9g}" for node, value in initial.items()),
                        runs=runs), nodes


def receiver_probes(structure):
    """Probes of a receiving copy's input and model nodes, with their names and table ranges."""
    receiver = structure.receiver
    if receiver is None:
        return []
    bounds = table_range(receiver)
    probes = [("v(rx)", f"next:{receiver.pin}", bounds)]
    probes += [(f"v(rn{index})", f"next:{node}", bounds) for index, node in enumerate(receiver.nodes)]
    return probes


def csm_session(csm, cases, run_dir, name, lowpass=None, extra=()):
    """Play every case of one arc-state and input edge in one ngspice process.

    Every case must share its next cell and load netlist (`session_key`).
    Returns per case the time and voltage columns of the input, every model
    node, each node of a next cell, and then the `extra` probes.
    """
    edges = {case.edge for case in cases}
    if len(edges) != 1:
        raise PlaybackError(f"a CSM session plays one input edge, got {sorted(edges)}")
    edge = edges.pop()
    loads = [case.driven for case in cases]
    if len({session_key(load) for load in loads}) != 1:
        raise PlaybackError("a CSM session plays one next cell and one load netlist")
    structure = structure_of(loads)
    run_dir = session_start(run_dir, name)
    nodes = {node: f"n{index}" for index, node in enumerate(csm.nodes)}
    probes = ["v(in)"] + [f"v({nodes[node]})" for node in csm.nodes]
    probes += [probe for probe, _, _ in receiver_probes(structure)] + list(extra)
    runs = []
    for number, (case, load) in enumerate(zip(cases, loads)):
        runs += run_lines(case, number, [("vin", pwl_corners(case.wave))],
                          load_alters(load, structure), True, " ".join(probes))
    deck, _ = csm_deck(csm, edge, cases[0].wave, run_dir.parent / "tables", runs, lowpass, structure)
    spice.run(deck, run_dir, name)
    return [waveforms(run_dir / data_name(number), len(probes)) for number in range(len(cases))]


def measured(case, times, vin, vout, vdd, thresholds, out_edge):
    delay = measure.delay(times, vin, vout, vdd, thresholds, case.edge, out_edge)
    slew = measure.transition(times, vout, vdd, thresholds, out_edge)
    return delay, slew


def crossing_times(times, vout, vdd, thresholds, out_edge):
    """Output crossings (ns) of the delay and slew thresholds, in the order they occur.

    They are the last crossings, where delay and slew are measured, so a
    window around them bounds the step where it matters.
    """
    lower, upper = thresholds.slew_levels(out_edge)
    middle = thresholds.output_rise if out_edge == "rise" else thresholds.output_fall
    levels = (lower, middle, upper) if out_edge == "rise" else (upper, middle, lower)
    found = []
    for level in levels:
        time = measure.last_crossing(times, vout, level * vdd, out_edge)
        if time is None:
            return ()
        found.append(time)
    return tuple(found)


def window_around(crossings, edge_time, stop=math.inf):
    """The breakpoint window around output crossings (ns), or None without an edge."""
    if not crossings or not edge_time or edge_time <= 0:
        return None
    if not all(math.isfinite(time) for time in (*crossings, edge_time)) or math.isnan(stop):
        raise PlaybackError(f"a window around crossings {crossings}, edge {edge_time}, stop {stop}")
    start = max(0.0, min(crossings) - WINDOW_LEAD * edge_time)
    end = min(stop, max(crossings) + WINDOW_TRAIL * edge_time)
    if not start < end:
        return None
    spacing = max(WINDOW_SPACING * edge_time, (end - start) / (BREAKPOINT_LIMIT - 4))
    return Window(start, end, spacing)


def clipped(window, stop):
    """A window cut at a case's stop time, or None if nothing of it is left."""
    if not math.isfinite(stop):
        raise PlaybackError(f"a window clipped at a stop time of {stop}")
    if window is None or window.start >= stop:
        return None
    return Window(window.start, min(window.end, stop), window.spacing)


def union(windows):
    """One window that covers every given window at the finest spacing, or None if one is missing."""
    if not windows or any(window is None for window in windows):
        return None
    return Window(min(w.start for w in windows), max(w.end for w in windows),
                  min(w.spacing for w in windows))


# volts by which the recorded input may differ from its PWL, by rounding alone
INPUT_TOLERANCE = 1e-6


def check_input(case, times, vin, vdd):
    """The recorded input must be the case's own edge, so a dropped alter cannot pass unseen.

    ngspice evaluates the PWL exactly at every time it records, so each
    recorded value is compared with the edge at that time. A crossing time
    would be ambiguous where an edge sits exactly on mid-supply for a while,
    as a bump can after its corners are merged.
    """
    wave_times = [t for t, _ in case.wave]
    wave_levels = [v for _, v in case.wave]
    times, vin = np.asarray(times, dtype=float), np.asarray(vin, dtype=float)
    if len(times) == 0 or len(times) != len(vin) or not np.all(np.isfinite(vin)):
        raise PlaybackError(f"{case.point} input {case.edge}: the run recorded no usable input")
    expected = np.interp(times, wave_times, wave_levels)
    miss = np.abs(vin - expected)
    worst = int(np.argmax(miss))
    if miss[worst] > INPUT_TOLERANCE:
        raise PlaybackError(f"{case.point} input {case.edge}: the run's input is {vin[worst]:.9g} V at "
                            f"{times[worst]:.9g} ns, where its edge is {expected[worst]:.9g} V")


def result_of(case, times, columns, node_names, thresholds, vdd, out_edge, bounds):
    """Delay, slew and node extremes of one run; `bounds` is one range, or one a node."""
    vin, vout = columns[:, 0], columns[:, 1]
    check_input(case, times, vin, vdd)
    delay, slew = measured(case, times, vin, vout, vdd, thresholds, out_edge)
    edge_time = None if slew is None else slew * thresholds.derate
    if isinstance(bounds, tuple):
        bounds = [bounds] * len(node_names)
    if len(bounds) != len(node_names):
        raise PlaybackError(f"{len(bounds)} table ranges for {len(node_names)} nodes")
    extremes, excursions = {}, []
    for k, (node, (low, high)) in enumerate(zip(node_names, bounds)):
        trace = columns[:, 1 + k]
        extremes[node] = (float(trace.min()), float(trace.max()))
        if trace.min() < low - 1e-9 or trace.max() > high + 1e-9:
            excursions.append(node)
    return Result(case.point, case.edge, delay, slew, extremes, excursions, edge_time,
                  case.window, len(times), crossing_times(times, vout, vdd, thresholds, out_edge))


def output_first(csm):
    """Model nodes with the output first, as the probes are written."""
    return [csm.output] + [node for node in csm.nodes if node != csm.output]


def windowed_cases(csm, points, edge, thresholds, driver, windows, step_scale):
    """input_cases with a given window each (None where unknown), cut at each stop."""
    cases = input_cases(csm, points, edge, thresholds, driver, step_scale)
    if windows is None:
        return cases
    if len(windows) != len(cases):
        raise PlaybackError(f"{len(windows)} windows for {len(cases)} points")
    return [replace(case, window=clipped(window, case.stop)) for case, window in zip(cases, windows)]


def input_cases(csm, points, edge, thresholds, driver, step_scale=1.0):
    cases = []
    for point in points:
        wave = ramp_points(point, csm, thresholds, driver, edge)
        cases.append(Case(point, edge, wave, stop_time(csm, edge, point, wave[-1][0] - wave[0][0]),
                          step_scale=step_scale))
    return cases


@dataclass
class Run:
    """A case and the arc-state it plays."""
    csm: object
    case: Case


def checked(found, count, tag):
    """A session's results, which must be one a run."""
    found = list(found)
    if len(found) != count:
        raise PlaybackError(f"the {tag} session gave {len(found)} results for {count} runs")
    return found


def two_runs(runs, session, locate):
    """Coarse runs (with stop doublings), then fine runs of the cases that found their edge.

    `session(runs, tag)` returns one Result per run, and `locate(run, result)`
    gives a run's fine window. A case whose coarse run misses a
    crossing after every doubling keeps its coarse result, so the miss is
    counted, never given a value.
    """
    runs = list(runs)
    if not runs:
        raise PlaybackError("no point to run")
    results = [None] * len(runs)
    windows = [None] * len(runs)
    waiting = list(range(len(runs)))
    for doubling in range(STOP_DOUBLINGS + 1):
        tag = f"coarse{doubling}"
        found = checked(session([runs[k] for k in waiting], tag), len(waiting), tag)
        still = []
        for k, result in zip(waiting, found):
            results[k] = result
            if result.missing and doubling < STOP_DOUBLINGS:
                runs[k] = replace(runs[k], case=replace(runs[k].case, stop=2 * runs[k].case.stop))
                still.append(k)
            else:
                windows[k] = locate(runs[k], result)
        waiting = still
        if not waiting:
            break

    fine = [k for k in range(len(runs)) if windows[k] is not None]
    if fine:
        batch = [replace(runs[k], case=replace(runs[k].case, window=windows[k])) for k in fine]
        for k, result in zip(fine, checked(session(batch, "fine"), len(batch), "fine")):
            results[k] = result
    return results


def windowed_runs(runs, session, locate):
    """Runs that bring a window go straight to a fine session; the rest run coarse first.

    A run whose fine crossings fall outside the window it brought or too
    close to its ends, or that misses one, runs again through coarse and fine
    sessions of its own.
    """
    results = [None] * len(runs)
    given = [k for k, run in enumerate(runs) if run.case.window is not None]
    again = [k for k, run in enumerate(runs) if run.case.window is None]
    if given:
        found = checked(session([runs[k] for k in given], "given"), len(given), "given")
        for k, result in zip(given, found):
            case = runs[k].case
            if result.missing or not case.window.frames(result.crossings, result.edge_time, case.stop):
                again.append(k)
            else:
                results[k] = result
    if again:
        again.sort()
        retry = [replace(runs[k], case=replace(runs[k].case, window=None)) for k in again]
        for k, result in zip(again, two_runs(retry, session, locate)):
            results[k] = result
    return results


def locate(run, result):
    return window_around(result.crossings, result.edge_time, run.case.stop)


def play(csm, points, edge, thresholds, driver, run_dir, name="csm", windows=None, step_scale=1.0,
         lowpass=None):
    """CSM playback of one input edge at every point.

    `windows` (one per point, None where unknown) skips the coarse run of a
    point, for example from the played neighbours of a grid point. `lowpass`
    is passed to `csm_lines`.
    """
    cases = windowed_cases(csm, points, edge, thresholds, driver, windows, step_scale)
    return play_cases(csm, cases, thresholds, run_dir, name, lowpass)


def play_cases(csm, cases, thresholds, run_dir, name="csm", lowpass=None):
    """CSM playback of given cases of one arc-state and input edge.

    Cases with another next cell or load netlist play in a deck of their
    own, each of whose folders takes a suffix.
    """
    edges = {case.edge for case in cases}
    if len(edges) != 1:
        raise PlaybackError(f"one playback takes one input edge, got {sorted(edges)}")
    out_edge = output_edge(csm.sense, edges.pop())
    bounds = table_range(csm)
    nodes = output_first(csm)

    def session(batch, tag):
        groups = {}
        for k, run in enumerate(batch):
            groups.setdefault(session_key(run.case.driven), []).append(k)
        found = [None] * len(batch)
        for number, members in enumerate(groups.values()):
            folder = f"{name}_{tag}" if len(groups) == 1 else f"{name}_{tag}_{number}"
            options = {"lowpass": lowpass} if lowpass else {}
            cases = [batch[k].case for k in members]
            traces = csm_session(csm, cases, run_dir / folder, name, **options)
            extra = receiver_probes(structure_of(case.driven for case in cases))
            for k, (times, columns) in zip(members, traces):
                count = len(csm.nodes)
                ordered = np.column_stack([columns[:, 0]]
                                          + [columns[:, 1 + csm.nodes.index(node)] for node in nodes]
                                          + [columns[:, 1 + count + j] for j in range(len(extra))])
                names = nodes + [label for _, label, _ in extra]
                ranges = [bounds] * len(nodes) + [limits for _, _, limits in extra]
                found[k] = result_of(batch[k].case, times, ordered, names, thresholds, csm.vdd,
                                     out_edge, ranges)
        return found

    return windowed_runs([Run(csm, case) for case in cases], session, locate)


# Transistor reference

def subckt_ports(text, cell):
    """Port list of a cell's .subckt line in a netlist text."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PlaybackError(f"the netlist holds no .subckt {cell}")


def flat(level, stop):
    """A level held past the stop time.

    A corner at the stop itself can land an attosecond before the stop that
    `tran` reads, which is printed to five digits, and ngspice then aborts
    with a timestep too small (hd nand3_1 A_B1_C1, input fall, at 0.022774 ns
    and 0.0022843 pF, stop 0.3309799991 ns).
    """
    return [(0.0, level), (2 * stop, level)]


def port_map(cell, subckt, output, inputs, out_node, input_node):
    """Nodes of a cell copy's ports: rails, `out_node` for the output, `input_node(pin)` per input."""
    connect = []
    for port in subckt_ports(subckt, cell):
        if port in ("VPWR", "VPB"):
            connect.append("vpwr")
        elif port in ("VGND", "VNB"):
            connect.append("0")
        elif port == output:
            connect.append(out_node)
        elif port in inputs:
            connect.append(input_node(port))
        else:
            raise PlaybackError(f"{cell}: port {port} has no connection")
    return connect


def receiver_inputs(receiver):
    return list(receiver.meta.get("inputs") or [receiver.pin, *receiver.side])


def reference_deck(cell, inputs, output, subckt, header, vdd, runs, structure=Structure()):
    """A transistor deck of one cell copy, a source on every input, around the given control lines.

    A next cell is a second copy, `xrecv`, whose input hangs on the output
    through `rrx` and whose other inputs have sources of their own.
    """
    connect = port_map(cell, subckt, output, inputs, "out", lambda pin: f"in_{pin}")
    circuit = [f"xdut {' '.join(connect)} {cell}"] + load_lines("out", structure)
    circuit += [f"vin_{pin} in_{pin} 0 pwl(0 0 1e-9 0)" for pin in inputs]
    receiver = structure.receiver
    if receiver is not None:
        pins = receiver_inputs(receiver)
        connect = port_map(receiver.cell, subckt, receiver.output, pins, "rout",
                           lambda pin: "rx" if pin == receiver.pin else f"rs_{pin}")
        circuit += [f"xrecv {' '.join(connect)} {receiver.cell}", f"rrx out rx {OPEN_OHMS:g}",
                    "crl rout 0 0"]
        circuit += [f"vrs_{pin} rs_{pin} 0 pwl(0 0 1e-9 0)" for pin in pins if pin != receiver.pin]
    return decks.render("transistor_reference", cell=cell, header=header.rstrip(),
                        subckt=subckt.rstrip(), vdd=f"{vdd:.9g}", circuit=circuit, runs=runs)


def run_vector(run):
    """The parameter vector a run's CSM was formed at, nominal for a nominal model."""
    found = run.csm.meta.get("vector")
    return parametric.Vector(**found) if found else parametric.NOMINAL


def shifted_devices(cell, subckt, copies):
    """Paths and polarities of every MOSFET in the given copies (xdut, xrecv) of the cell."""
    found = netlist.subckt_lines(netlist.logical_lines(subckt), cell)
    if found is None:
        raise PlaybackError(f"the netlist holds no .subckt {cell}")
    devices = [netlist.parse_device(line, cell) for line in found[1] if not line.startswith("*")]
    paths, polarities = [], []
    for copy in copies:
        for device in devices:
            paths.append(parametric.device_path(f"{copy}.{device.name}", device.model))
            polarities.append(device.polarity)
    return paths, polarities


def reference_session(cell, inputs, output, subckt, header, vdd, runs, run_dir, name, corner,
                      structure=Structure()):
    """Run every case on one copy of the cell netlist, in one ngspice process.

    Each input pin has its own source. The switching pin of a case takes its
    edge and every other input a flat level, so one deck serves every arc-state
    and edge of the cell, and the models load once. A next cell's side inputs
    take the levels of the run's receiving arc-state, or of the deck's one
    where the run drives no next cell. A run of a parametric CSM sets the
    supply and every device's delvto of its vector first (both copies), and
    its flat levels follow that supply.
    """
    run_dir = session_start(run_dir, name)
    vectors = [run_vector(run) for run in runs]
    control = []
    paths = polarities = ()
    if any(not vector.is_nominal() for vector in vectors):
        copies = ["xdut"] + (["xrecv"] if structure.receiver is not None else [])
        paths, polarities = shifted_devices(cell, subckt, copies)
        control += parametric.own_lines(paths)
    for number, (run, vector) in enumerate(zip(runs, vectors)):
        csm, case = run.csm, run.case
        supply = csm.vdd
        if paths:
            control += parametric.shift_lines(paths, polarities, vector)
            control.append(f"alter vpwr dc = {supply:.9g}")
        elif abs(supply - vdd) > 1e-12:
            raise PlaybackError(f"{cell}: a run at {supply} V in a nominal deck at {vdd} V")
        sources = []
        for pin in inputs:
            if pin == csm.pin:
                sources.append((f"vin_{pin}", pwl_corners(case.wave)))
            elif pin in csm.side:
                sources.append((f"vin_{pin}", flat(supply if csm.side[pin] else 0.0, case.stop)))
            else:
                raise PlaybackError(f"{cell} {csm.key}: input {pin} is neither switched nor held")
        load = case.driven
        if structure.receiver is not None:
            receiver = load.receiver if load.receiver is not None else structure.receiver
            for pin in receiver_inputs(receiver):
                if pin != receiver.pin:
                    sources.append((f"vrs_{pin}", flat(supply if receiver.side[pin] else 0.0, case.stop)))
        probes = f"v(in_{csm.pin}) v(out)"
        control += run_lines(case, number, sources, load_alters(load, structure, transistor=True),
                             False, probes)
    deck = reference_deck(cell, inputs, output, subckt, header, vdd, control, structure)
    log = spice.run(deck, run_dir, name)
    if corner is not None:
        spice.check_temperature(log, corner)
    return [waveforms(run_dir / data_name(number), 2) for number in range(len(runs))]


def reference_runs(runs, subckt, header, thresholds, run_dir, name="ref", corner=None):
    """Transistor transients of many runs of one cell, in one session where it can.

    A run that brings a window (from the CSM playback of the same point) runs
    once, so the models load once per cell and corner. The deck holds every
    load device that any run needs. Runs of parametric CSMs each take their
    own vector and supply.
    """
    if not runs:
        raise PlaybackError("no point to run")
    first = runs[0].csm
    cells = {run.csm.cell for run in runs}
    if len(cells) != 1:
        raise PlaybackError(f"a reference session runs one cell, got {sorted(cells)}")
    inputs = list(first.meta.get("inputs") or [first.pin, *first.side])
    structure = structure_of(run.case.driven for run in runs)

    def session(batch, tag):
        traces = reference_session(first.cell, inputs, first.output, subckt, header, batch[0].csm.vdd,
                                   batch, run_dir / f"{name}_{tag}", name, corner, structure)
        found = []
        for run, (times, columns) in zip(batch, traces):
            out_edge = output_edge(run.csm.sense, run.case.edge)
            found.append(result_of(run.case, times, columns, [run.csm.output], thresholds, run.csm.vdd,
                                   out_edge, (-math.inf, math.inf)))
        return found

    return windowed_runs(runs, session, locate)


def reference(csm, subckt, header, points, edge, thresholds, driver, run_dir, name="ref",
              corner=None, windows=None, step_scale=1.0):
    """Transistor transients of one arc-state and edge at the given points.

    `windows` (one per point, from the CSM playback of the same points) lets the
    costly transistor run happen once; without them each point runs coarse
    and fine as in `play`.
    """
    cases = windowed_cases(csm, points, edge, thresholds, driver, windows, step_scale)
    return reference_runs([Run(csm, case) for case in cases], subckt, header, thresholds, run_dir,
                          name, corner)


# Edges and loads beyond the Liberty grid

def wave_case(csm, edge, wave, load, transition):
    """A case of a given input edge (PWL corners in ns and volts) into a given load.

    The stop leaves the edge, then many output time constants of the load
    the driver sees, and of the far end of an RC pi.
    """
    if len(wave) < 2 or any(t1 <= t0 for (t0, _), (t1, _) in zip(wave, wave[1:])):
        raise PlaybackError("an input edge needs two or more corners at increasing times")
    if wave[0][0] < 0:
        raise PlaybackError(f"an input edge starts at {wave[0][0]} ns, before the run")
    span = wave[-1][0] - wave[0][0]
    point = Point(transition, load.capacitance())
    stop = stop_time(csm, edge, point, span) + max(0.0, wave[0][0] - START_NS)
    stop += SETTLE * load.resistance * load.far * 1e-3
    return Case(point, edge, [tuple(corner) for corner in wave], stop, load=load)


def play_wave(csm, wave, load, edge, thresholds, run_dir, name="user"):
    """CSM playback of one input edge (PWL corners in ns and volts) into one load."""
    case = wave_case(csm, edge, wave, load, wave[-1][0] - wave[0][0])
    return play_cases(csm, [case], thresholds, run_dir, name)[0]


def reference_wave(csm, subckt, header, wave, load, edge, thresholds, run_dir, corner):
    """The transistor netlist of the arc-state on the same edge and load as `play_wave`."""
    case = wave_case(csm, edge, wave, load, wave[-1][0] - wave[0][0])
    return reference_runs([Run(csm, case)], subckt, header, thresholds, run_dir, "ref", corner)[0]
