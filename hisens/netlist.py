"""Cell netlists from the kit, and their channel-connected stages.

hd cells are read from the kit's SPICE as they are written. hdll cells come
only as CDL, and their devices are put into the form of the kit's ngspice
models the same way the sign-off command does it, so that we characterise
the netlist that sign-off simulates.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

RAILS = ("VPWR", "VGND", "VPB", "VNB")

# CDL device keys: the ones the ngspice models take, and the layout ones they reject
CDL_KEPT = ("w", "l", "m", "mult", "sa", "sb", "sd")
CDL_DROPPED = ("topography", "area", "perim")

MOSFET = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_\w+")
PIN_DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def polarity(self):
        match = MOSFET.fullmatch(self.model)
        if not match:
            raise NetlistError(f"{self.name}: {self.model} is not a sky130 MOSFET")
        return match.group(1)

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)

    @property
    def channel(self):
        return (self.drain, self.source)

    def line(self, name=None, nodes=None):
        nodes = nodes or {}
        words = [name or self.name, *(nodes.get(node, node) for node in self.terminals), self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


def nets_in_order(devices, first=()):
    """`first`, then every device terminal in order of first use."""
    found = list(first)
    for device in devices:
        for node in device.terminals:
            if node not in found:
                found.append(node)
    return found


@dataclass
class Cell:
    name: str
    lib: str
    ports: list
    devices: list
    source: Path
    directions: dict = field(default_factory=dict)

    @property
    def rails(self):
        return [port for port in self.ports if port in RAILS]

    @property
    def inputs(self):
        gates = {device.gate for device in self.devices}
        touched = {node for device in self.devices for node in (*device.channel, device.body)}
        return [port for port in self.ports
                if port not in RAILS and port in gates and port not in touched]

    @property
    def outputs(self):
        channel = {node for device in self.devices for node in device.channel}
        return [port for port in self.ports if port not in RAILS and port in channel]

    @property
    def nets(self):
        """Ports in port order, then the cell's own nets in order of first use."""
        return nets_in_order(self.devices, self.ports)

    @property
    def internal_nets(self):
        return [net for net in self.nets if net not in self.ports]

    def subckt(self):
        lines = [" ".join([".subckt", self.name, *self.ports])]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


@dataclass
class Stage:
    devices: list
    nodes: list
    outputs: list
    controls: list
    internal: list


# Reading

def logical_lines(text):
    """Lines with `+` continuations joined onto the last line that is not a comment."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            target = next((i for i in range(len(lines) - 1, -1, -1) if not lines[i].startswith("*")), None)
            if target is None:
                raise NetlistError(f"continuation line with nothing to continue: {raw!r}")
            lines[target] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(lines, name):
    """The port list and body lines of one .subckt, or None when the file has none of that name."""
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
            raise NetlistError(f".subckt {name} has no .ends")
    return None


def parse_device(line, cell="the cell"):
    """One MOSFET line, with a CDL device (`M...`) put into the form of the kit's models."""
    words = line.split()
    other = next((word for word in words if word.startswith("sky130_fd_pr__")
                  and not MOSFET.fullmatch(word)), None)
    if words[0][0].upper() not in "MX" or other:
        kind = f"a {other} device" if other else f"no MOSFET ({line!r})"
        raise NetlistError(f"{cell}: {words[0]} is {kind}, and only cells built of MOSFETs "
                           f"are modelled")
    plain = [word for word in words if "=" not in word]
    keyed = [word for word in words if "=" in word]
    if len(plain) != 6 or words[:6] != plain:
        raise NetlistError(f"cannot parse device line: {line!r}")
    name, drain, gate, source, body, model = plain
    params = {}
    for word in keyed:
        key, value = word.split("=", 1)
        if not key or not value:
            raise NetlistError(f"cannot parse parameter {word!r} in: {line!r}")
        params[key] = value

    if name[0].upper() == "M":
        name = "X" + name
        if not model.startswith("sky130_fd_pr__"):
            model = "sky130_fd_pr__" + model
        converted = {}
        for key, value in params.items():
            key = key.lower()
            if key in CDL_KEPT:
                converted[key] = value
            elif key not in CDL_DROPPED:
                raise NetlistError(f"unknown CDL parameter {key!r} in: {line!r}")
        params = converted

    if not MOSFET.fullmatch(model):
        raise NetlistError(f"{model} is not a sky130 MOSFET: {line!r}")
    return Device(name, drain, gate, source, body, model, params)


def parse_pininfo(line):
    directions = {}
    for word in line.split()[1:]:
        pin, _, code = word.rpartition(":")
        if not pin or code.upper() not in PIN_DIRECTIONS:
            raise NetlistError(f"cannot parse pin direction {word!r} in: {line!r}")
        directions[pin] = PIN_DIRECTIONS[code.upper()]
    return directions


def read_cell(lib, cell, path=None):
    """A cell of library 'hd' or 'hdll', by short or full name, from the kit or from `path`."""
    name = kit.cell_name(lib, cell)
    path = Path(path) if path else kit.netlist_path(lib)
    if not path.is_file():
        raise NetlistError(f"no netlist file {path}")

    found = subckt_lines(logical_lines(path.read_text(errors="replace")), name)
    if found is None:
        raise NetlistError(f"{path} has no .subckt {name}")
    ports, body = found

    devices = []
    directions = {}
    for line in body:
        if line.upper().startswith("*.PININFO"):
            directions.update(parse_pininfo(line))
        elif line.startswith("*"):
            continue
        else:
            devices.append(parse_device(line, name))

    result = Cell(name, lib, ports, devices, path, directions)
    check_cell(result)
    return result


def check_cell(cell):
    names = [device.name for device in cell.devices]
    if not names:
        raise NetlistError(f"{cell.name} holds no device")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"{cell.name}: device {repeated[0]} appears twice")
    missing = [rail for rail in RAILS if rail not in cell.ports]
    if missing:
        raise NetlistError(f"{cell.name} has no supply port {missing[0]}")

    inputs, outputs = cell.inputs, cell.outputs
    for port in cell.ports:
        if port in RAILS:
            continue
        if port not in inputs and port not in outputs:
            raise NetlistError(f"{cell.name}: port {port} is neither an input nor an output")
        stated = cell.directions.get(port)
        found = "input" if port in inputs else "output"
        if stated and stated != "inout" and stated != found:
            raise NetlistError(f"{cell.name}: port {port} is marked {stated} but is an {found}")
    for device in cell.devices:
        if all(node in RAILS for node in device.channel):
            raise NetlistError(f"{cell.name}: {device.name} has both channel ends on rails")


# Stages

def stages(cell):
    """Channel-connected components of a cell, from its inputs towards its outputs."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in cell.devices:
        ends = [node for node in device.channel if node not in RAILS]
        for node in ends:
            root(node)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])

    groups = {}
    for device in cell.devices:
        node = next(node for node in device.channel if node not in RAILS)
        groups.setdefault(root(node), []).append(device)

    found = [make_stage(cell, devices) for devices in groups.values()]
    return ordered_stages(cell, found)


def channel_distances(devices, starts, blocked=RAILS):
    """Channel steps from the nearest start to every node reached through devices."""
    distance = {node: 0 for node in starts}
    frontier = list(starts)
    while frontier:
        reached = []
        for node in frontier:
            for device in devices:
                if node in device.channel:
                    other = device.source if device.drain == node else device.drain
                    if other not in blocked and other not in distance:
                        distance[other] = distance[node] + 1
                        reached.append(other)
        frontier = reached
    return distance


def make_stage(cell, devices):
    own = {device.name for device in devices}
    nodes = {node for device in devices for node in device.channel if node not in RAILS}
    gates_elsewhere = {device.gate for device in cell.devices if device.name not in own}
    outputs = [node for node in nodes if node in cell.outputs or node in gates_elsewhere]
    if not outputs:
        raise NetlistError(f"{cell.name}: the stage of {devices[0].name} drives nothing")

    port_rank = {port: index for index, port in enumerate(cell.ports)}
    outputs.sort(key=lambda node: (node not in port_rank, port_rank.get(node, 0), node))

    # internal nodes from the output down the stack
    distance = channel_distances(devices, outputs)
    internal = sorted((node for node in nodes if node not in outputs),
                      key=lambda node: (distance.get(node, len(nodes)), node))

    controls = {device.gate for device in devices if device.gate not in RAILS}
    controls = sorted(controls, key=lambda node: (node not in port_rank, port_rank.get(node, 0), node))
    return Stage(list(devices), outputs + internal, outputs, controls, internal)


def check_combinational(cell):
    """Refuse a cell whose stages feed back on each other (a latch or flip-flop)."""
    found = stages(cell)
    settled = set(cell.inputs)
    remaining = list(found)
    while remaining:
        ready = [stage for stage in remaining if all(node in settled for node in stage.controls)]
        if not ready:
            raise NetlistError(f"{cell.name}: its stages form a loop (a latch or flip-flop), and "
                               f"only combinational cells are modelled")
        for stage in ready:
            remaining.remove(stage)
            settled.update(stage.outputs)
    return found


def ordered_stages(cell, found):
    """Stages whose controls are all settled come first, ties in netlist order."""
    position = {device.name: index for index, device in enumerate(cell.devices)}
    found.sort(key=lambda stage: position[stage.devices[0].name])
    placed = []
    settled = set(cell.inputs)
    remaining = list(found)
    while remaining:
        ready = next((stage for stage in remaining
                      if all(node in settled for node in stage.controls)), None)
        # a loop of stages (a latch) has no ready stage, so it is taken in netlist order
        stage = ready or remaining[0]
        remaining.remove(stage)
        placed.append(stage)
        settled.update(stage.outputs)
    return placed
