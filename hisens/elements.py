"""Model elements of one arc-state: its switching stages cut into table elements.

Every stage on the way from the pin to the output is modelled, and the output
of each is a model node. Each network of a stage (pull-up pfets, pull-down
nfets) is cut at the rails, the stage output and every kept stack node, and
each piece becomes one table element whose axes are the moving nets that gate
it and the model nodes on its channel. A stack node is kept when it lies
between a stage output and a switching transistor, because a quasi-static
table of the whole stack cannot follow the charge it holds.

Two lighter forms serve the model-forms study. "no_stack" keeps the stage
outputs and no stack node, and "no_internal" also drops the internal nodes of
a multi-stage arc-state, whose stages then become one element that solves its
inner nets by DC.
"""

from dataclasses import dataclass, field
from itertools import combinations

from .netlist import RAILS, channel_distances, nets_in_order, stages

NETWORKS = {"n": "dn", "p": "up"}
RAIL_OF = {"dn": "VGND", "up": "VPWR"}
FORMS = ("full", "no_stack", "no_internal")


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
    whole: bool = False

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
    internal: list = field(default_factory=list)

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


def kept_nodes(devices, output, moving, conducting=()):
    """Stack nodes of one network whose charge a quasi-static table cannot follow.

    A transistor switches when its gate is one of the `moving` nets (the pin,
    or the output of an earlier stage that the pin's edge reaches), and the
    others are `conducting` (held on) or held off. A node is kept when it lies
    on a channel path from the output to the far end of a switching
    transistor, through transistors that are held on or switch on another
    gate net. The path may pass other switching transistors: in xor2_1 the
    node between the NOR-gated pfet and the pin's pfet is kept. A held-off
    transistor ends a path, so a node it cuts off from the output is left
    inside its element and solved by DC. A node joined to the output through
    held-on transistors alone is kept too, since its charge follows the
    output through a channel and lags a fast edge (a21oi_2 B1 with A1 high
    and A2 low). So is a dead end (`dead_ends`).
    """
    kept = reach([device for device in devices if device in conducting], output, set(RAILS)) - {output}
    for device in devices:
        if device.gate not in moving:
            continue
        others = [other for other in devices if other.gate != device.gate
                  and (other.gate in moving or other in conducting)]
        from_output = reach(others, output, set(RAILS))
        for end in device.channel:
            if end in RAILS or end == output or end not in from_output:
                continue
            towards_end = reach(others, end, set(RAILS) | {output})
            kept |= (from_output & towards_end) - {output}
    kept |= dead_ends(devices, output, moving, conducting)
    return sorted(kept, key=lambda node: (hops(devices, output, node), node))


def dead_ends(devices, output, moving, conducting):
    """Far ends of switching transistors that only held-off transistors join to a rail.

    A DC solve puts such a node where the leakage of the held-off transistor
    balances that of the switching one, a level that no edge reaches: when the
    switching transistor turns on, the node charges through it from the output
    and lags far behind (xor2_1 B with A low, the node between the B and A
    nfets of the output stage).
    """
    active = [device for device in devices if device.gate in moving or device in conducting]
    found = set()
    for device in devices:
        if device.gate not in moving:
            continue
        others = [other for other in active if other is not device]
        from_output = reach(others, output, set(RAILS)) | {output}
        for end in device.channel:
            near = device.source if device.drain == end else device.drain
            if end in RAILS or end == output or near not in from_output:
                continue
            if not set(RAILS) & reach(others, end, {output}):
                found.add(end)
    return found


def split(devices, cuts, moving=()):
    """Pieces of a network joined through channel nodes that are not cut, in netlist order.

    Pieces in parallel between the same model nodes act as one element, as
    long as the moving nets that gate one of them include those of the other.
    Two pieces gated by different moving nets stay apart, so that neither
    takes a table of higher rank.
    """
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

    # parallel pieces between the same model nodes
    def gated(piece):
        return {device.gate for device in piece} & set(moving)

    def ends(piece):
        return frozenset(node for device in piece for node in device.channel
                         if node in cuts and node not in RAILS)

    # merge until nothing changes, so that a piece nested in a group that
    # grows later still joins it, whatever the netlist order
    pieces = [list(piece) for piece in pieces]
    changed = True
    while changed:
        changed = False
        for first, second in combinations(range(len(pieces)), 2):
            one, other = pieces[first], pieces[second]
            if ends(one) == ends(other) and (gated(one) <= gated(other) or gated(other) <= gated(one)):
                pieces[first] = one + other
                del pieces[second]
                changed = True
                break

    order = {id(device): index for index, device in enumerate(devices)}
    for piece in pieces:
        piece.sort(key=lambda device: order[id(device)])
    pieces.sort(key=lambda piece: order[id(piece[0])])
    return pieces


def switching_stages(cell, arc):
    """Stages that the pin's edge reaches on its way to the output, output stage first.

    Returns the stages and the moving nets (the pin and every switching stage
    output). A stage the edge reaches that feeds nothing on the way to the
    output is left out.
    """
    found = stages(cell)
    output_stage_ = output_stage(cell, arc.output)
    moving = [arc.pin]
    reached = []
    for stage in found:
        if set(stage.controls) & set(moving):
            reached.append(stage)
            moving += [net for net in stage.outputs if net not in moving]
    if output_stage_ not in reached:
        raise ElementError(f"{cell.name}: {arc.pin} does not reach the stage of {arc.output}")

    needed = [output_stage_]
    for stage in reversed(reached):
        if stage in needed:
            continue
        if any(set(stage.outputs) & set(later.controls) for later in needed):
            needed.append(stage)
    for stage in needed:
        if len(stage.outputs) != 1:
            raise ElementError(f"{cell.name}: a stage drives {', '.join(stage.outputs)}; "
                               f"one output a stage is modelled")
    kept = {net for stage in needed for net in stage.outputs} | {arc.pin}
    return needed, [net for net in moving if net in kept]


def arc_model(cell, arc, levels=None, form="full"):
    """The elements of one arc-state, side inputs held at the rails.

    Every stage that the pin's edge reaches on its way to the output is
    modelled, and each such stage's output is a model node (an internal node
    for all but the output stage). A net that does not move in this arc-state
    but gates a modelled stage is held: a side input at its value, an
    internal net at its logic level from `levels`.

    `form` is one of FORMS. "full" keeps the stack nodes of `kept_nodes`,
    "no_stack" keeps none, and "no_internal" gives a multi-stage arc-state one
    whole-cell element (a single-stage one is modelled as in "no_stack").
    """
    if form not in FORMS:
        raise ElementError(f"unknown model form {form!r}: expected one of {', '.join(FORMS)}")
    levels = levels or {}
    needed, moving = switching_stages(cell, arc)
    if form == "no_internal" and len(needed) > 1:
        return whole_cell_model(cell, arc, needed, levels)

    nodes = []
    plans = []
    for stage in needed:
        output = stage.outputs[0]
        nodes.append(output)
        networks = {}
        for polarity, network in NETWORKS.items():
            devices = [device for device in stage.devices if device.polarity == polarity]
            if not devices:
                raise ElementError(f"{cell.name}: the stage of {output} has no {network} network")
            networks[network] = devices
            if form == "full":
                conducting = [device for device in devices if device.gate not in moving
                              and held_on(device, gate_level(cell, arc, device.gate, levels))]
                for node in kept_nodes(devices, output, set(moving), conducting):
                    if node not in nodes:
                        nodes.append(node)
        plans.append((output, networks))

    cuts = set(RAILS) | set(nodes)
    elements = []
    counts = {network: 0 for network in NETWORKS.values()}
    for output, networks in plans:
        for network, devices in networks.items():
            for piece in split(devices, cuts, moving):
                elements.append(piece_element(cell, arc, network, counts[network], piece, nodes,
                                              moving, levels))
                counts[network] += 1

    internal = [stage.outputs[0] for stage in needed[1:]]
    stack = [node for node in nodes if node != arc.output and node not in internal]
    return ArcModel(cell.name, arc.pin, arc.output, dict(arc.side), arc.sense, nodes, elements, stack,
                    internal)


def whole_cell_model(cell, arc, needed, levels):
    """One element holding every device of the modelled stages, on the pin and the output.

    The element touches both rails, so it takes the pull-down frame
    (absolute voltages). Its inner nets are private to its deck, where the DC
    sweep solves them, and the nets it does not drive are held at their levels.
    """
    order = {id(device): index for index, device in enumerate(cell.devices)}
    devices = sorted((device for stage in needed for device in stage.devices),
                     key=lambda device: order[id(device)])
    inside = {node for device in devices for node in device.channel if node not in RAILS}
    gates = []
    for device in devices:
        if device.gate not in gates:
            gates.append(device.gate)
    held = {gate: gate_level(cell, arc, gate, levels) for gate in gates
            if gate != arc.pin and gate not in inside and gate not in RAILS}
    element = Element("dn0", "dn", devices, [arc.pin, arc.output], [arc.output], held, whole=True)
    return ArcModel(cell.name, arc.pin, arc.output, dict(arc.side), arc.sense, [arc.output], [element])


def gate_level(cell, arc, gate, levels):
    """Logic level of a held gate: a side input's value, a rail, or an internal net's level."""
    if gate in arc.side:
        return arc.side[gate]
    if gate in ("VPWR", "VPB"):
        return 1
    if gate in ("VGND", "VNB"):
        return 0
    if gate in cell.inputs:
        raise ElementError(f"{cell.name}: gate {gate} is neither the pin nor a side input")
    if gate not in levels:
        raise ElementError(f"{cell.name}: internal net {gate} is held in arc {arc.pin}, "
                           f"but its logic level is not given")
    return levels[gate]


def held_on(device, level):
    return level == (1 if device.polarity == "n" else 0)


def piece_element(cell, arc, network, index, piece, nodes, moving, levels):
    """One element: the moving nets that gate the piece, then its model nodes on the channel."""
    gates = []
    for device in piece:
        if device.gate not in gates:
            gates.append(device.gate)
    axes = [net for net in moving if net in gates and net not in nodes]
    axes += [net for net in moving if net in gates and net in nodes]
    channel = [node for node in nodes if any(node in device.channel for device in piece)]
    if not channel:
        raise ElementError(f"{cell.name}: a piece of the {network} network touches no model node")
    axes += [node for node in channel if node not in axes]
    if len(axes) > 3:
        raise ElementError(f"{cell.name} {arc.pin}: an element on {', '.join(axes)} needs a table "
                           f"of rank {len(axes)}; three is the most played back")

    held = {gate: gate_level(cell, arc, gate, levels) for gate in gates
            if gate not in moving and gate not in RAILS}
    return Element(f"{network}{index}", network, piece, axes, channel, held)
