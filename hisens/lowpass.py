"""Time constant of the low-pass stage of a large gate, from its netlist and the kit's models.

The low-pass sits between the net that drives a large stage and the voltage
its current tables see. Its resistance is what the netlist puts on the gate
path plus the gate resistance of the device models, and its capacitance is
the gate charge of the stage over the swing, read from the CSM's own charge
tables. A kit netlist without resistors on devices whose models set
rgatemod = 0 gives a time constant of exactly zero.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlist, playback

LARGE_GATES = ("inv_8", "buf_8")

RGATEMOD = re.compile(r"\brgatemod\s*=\s*([-+0-9.eE]+)", re.I)


class LowpassError(Exception):
    pass


@dataclass
class TimeConstant:
    cell: str
    port: str
    resistors: int
    rgatemod: dict
    resistance: float
    capacitance: float

    @property
    def tau(self):
        return self.resistance * self.capacitance


def models_fet_path():
    return kit.models_lib().parent / "continuous" / "models_fet.spice"


def rgatemod_values(model, path=None):
    """Every rgatemod of the model cards inside the kit's wrapper subcircuit of `model`."""
    path = Path(path) if path else models_fet_path()
    if not path.is_file():
        raise LowpassError(f"no device model file {path}")
    values, inside = set(), False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1] == model
        elif keyword == ".ends":
            inside = False
        elif inside:
            values.update(float(value) for value in RGATEMOD.findall(line))
    if not values:
        raise LowpassError(f"{path}: no rgatemod in the subcircuit {model}")
    return values


def resistor_lines(cell):
    """Resistor lines in the cell's own .subckt of the kit netlist."""
    found = netlist.subckt_lines(netlist.logical_lines(cell.source.read_text(errors="replace")),
                                 cell.name)
    if found is None:
        raise LowpassError(f"{cell.source} has no .subckt {cell.name}")
    return [line for line in found[1] if line[0].upper() == "R"]


def driven_port(csm):
    """The one net that gates the elements driving the output."""
    ports = {net for element in csm.elements if csm.output in element["currents"]
             for net in element["axes"] if net not in element["currents"]}
    if len(ports) != 1:
        raise LowpassError(f"{csm.cell} {csm.key}: the output stage is gated by "
                           f"{', '.join(sorted(ports)) or 'nothing'}, not one net")
    return ports.pop()


def gate_capacitance(csm, port):
    """Gate charge of the elements that `port` gates, over the swing (F), from the charge tables."""
    return abs(playback.state_charge(csm, port, gates_only=True)) * playback.CHARGE_SCALE / csm.vdd


def time_constant(cell, csm, models_path=None):
    """The low-pass of the output stage of one arc-state of a large gate.

    Gate resistance is only modelled by BSIM4 for rgatemod above 0, which
    needs its own geometry terms, so such a model is refused rather than
    read as zero. A resistor in the netlist is refused too, because this
    reader has no path through it.
    """
    resistors = resistor_lines(cell)
    if resistors:
        raise LowpassError(f"{cell.name}: {len(resistors)} resistors in the netlist, "
                           f"whose gate path is not traced")
    port = driven_port(csm)
    gates = [device for device in cell.devices if device.gate == port]
    modes = {device.model: rgatemod_values(device.model, models_path) for device in gates}
    nonzero = {model: values for model, values in modes.items() if values != {0.0}}
    if nonzero:
        raise LowpassError(f"{cell.name}: rgatemod {nonzero} gives a gate resistance, "
                           f"which is not computed here")
    return TimeConstant(cell.name, port, len(resistors),
                        {model: sorted(values) for model, values in modes.items()}, 0.0,
                        gate_capacitance(csm, port))
