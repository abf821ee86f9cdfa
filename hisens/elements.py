"""Model elements of one arc-state of a single-output stage.

Each network of the output stage (pull-up pfets, pull-down nfets) is cut at the
rails, the output and every kept stack node, and each piece becomes one table
element whose axes are the switching input (where it gates the piece) and the
model nodes on its channel. A stack node is kept when it lies between the
output and a switching transistor, because a quasi-static table of the whole
stack cannot follow the charge it holds.
"""

from dataclasses import dataclass, field

from .netlist import RAILS, channel_distances, nets_in_order, stages

NETWORKS = {"n": "dn", "p": "up"}
RAIL_OF = {"dn": "VGND", "up": "VPWR"}


class ElementError(Exception):
    pass


@dataclass
class Element:
    name: str
    network: str
    devices: list
    axes: list
    currents: list
    held: dict

    @property
    def rank(self):
        return len(self.axes)

    @property
    def nets(self):
        return nets_in_order(self.devices)


@dataclass
class ArcModel:
    cell: str
    pin: str
    output: str
    side: dict
    sense: str
    nodes: list
    elements: list
    stack: list = field(default_factory=list)

    @property
    def key(self):
        return arc_key(self.pin, self.side)


def arc_key(pin, side):
    """Name of an arc-state: the pin, then each side input with its value (B_A1_C1)."""
    return pin + "".join(f"_{name}{value}" for name, value in sorted(side.items()))


def output_stage(cell, output):
    for stage in stages(cell):
        if output in stage.outputs:
            return stage
    raise ElementError(f"{cell.name}: no stage drives {output}")


def reach(devices, start, blocked):
    """Channel nodes reached from `start` through `devices`, never entering `blocked`."""
    return set(channel_distances(devices, [start], set(blocked)))


def hops(devices, start, goal):
    """Channel steps from start to goal through devices, rails excluded."""
    return channel_distances(devices, [start]).get(goal, len(devices) + 1)


def kept_nodes(devices, output, pin):
    """Stack nodes between the output and a switching transistor of one network."""
    switching = [device for device in devices if device.gate == pin]
    fixed = [device for device in devices if device.gate != pin]
    from_output = reach(fixed, output, set(RAILS)) - {output}
    switch_ends = {node for device in switching for node in device.channel if node not in RAILS}
    kept = []
    for node in sorted(from_output, key=lambda node: (hops(fixed, output, node), node)):
        towards_switch = reach(fixed, node, set(RAILS) | {output})
        if towards_switch & switch_ends:
            kept.append(node)
    return kept


def split(devices, cuts):
    """Pieces of a network joined through channel nodes that are not cut, in netlist order."""
    pieces = []
    for device in devices:
        ends = {node for node in device.channel if node not in cuts}
        joined = [piece for piece in pieces
                  if ends & {node for other in piece for node in other.channel}]
        merged = []
        for piece in joined:
            merged += piece
            pieces.remove(piece)
        pieces.append(merged + [device])

    # pieces in parallel between the same model nodes act as one element
    by_ends = {}
    for piece in pieces:
        ends = frozenset(node for device in piece for node in device.channel
                         if node in cuts and node not in RAILS)
        by_ends.setdefault(ends, []).extend(piece)
    pieces = list(by_ends.values())

    order = {id(device): index for index, device in enumerate(devices)}
    for piece in pieces:
        piece.sort(key=lambda device: order[id(device)])
    pieces.sort(key=lambda piece: order[id(piece[0])])
    return pieces


def arc_model(cell, arc):
    """The elements of one arc-state: output stage only, side inputs held at the rails."""
    stage = output_stage(cell, arc.output)
    if arc.pin not in stage.controls:
        raise ElementError(f"{cell.name}: {arc.pin} does not reach the stage of {arc.output}")
    foreign = [net for net in stage.controls if net not in cell.inputs]
    if foreign:
        raise ElementError(f"{cell.name}: the stage of {arc.output} is driven by internal net "
                           f"{foreign[0]}, which needs an internal model node")

    nodes = [arc.output]
    networks = {}
    for polarity, network in NETWORKS.items():
        devices = [device for device in stage.devices if device.polarity == polarity]
        if not devices:
            raise ElementError(f"{cell.name}: the stage of {arc.output} has no {network} network")
        networks[network] = devices
        for node in kept_nodes(devices, arc.output, arc.pin):
            if node not in nodes:
                nodes.append(node)

    cuts = set(RAILS) | set(nodes)
    elements = []
    for network, devices in networks.items():
        for index, piece in enumerate(split(devices, cuts)):
            gates = []
            for device in piece:
                if device.gate not in gates:
                    gates.append(device.gate)
            axes = [arc.pin] if arc.pin in gates else []
            channel = [node for node in nodes
                       if any(node in device.channel for device in piece)]
            axes += channel
            held = {}
            for gate in gates:
                if gate == arc.pin:
                    continue
                if gate in RAILS:
                    continue
                if gate not in arc.side:
                    raise ElementError(f"{cell.name}: gate {gate} is neither the pin nor a side input")
                held[gate] = arc.side[gate]
            if not channel:
                raise ElementError(f"{cell.name}: a piece of the {network} network touches no model node")
            elements.append(Element(f"{network}{index}", network, piece, axes, channel, held))

    stack = [node for node in nodes if node != arc.output]
    return ArcModel(cell.name, arc.pin, arc.output, dict(arc.side), arc.sense, nodes, elements, stack)
