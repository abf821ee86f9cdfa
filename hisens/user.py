"""A user's own input edge and load, played through a built CSM.

The input edge is a two-column PWL file and the load is a subcircuit body
between nodes `out` and `0`. Both are checked here before any run, so that
a mistake is reported against its file and line. The arc-states played are
those of the Liberty timing groups, each group taking its slowest side state.
"""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import bench, build, playback

# an edge starts and ends within this share of VDD of its rails
SWING_SHARE = 0.10

# a longer edge is taken for times written in ns rather than seconds
LONGEST_EDGE_S = 1e-6

EDGE_RAILS = {"rise": ("low", "high"), "fall": ("high", "low")}


class UserError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as err:
        raise UserError(f"cannot read the {what} {path}: {err.strerror or err}") from err


def content_lines(text, comments):
    """(line number, stripped text) of every line that is neither blank nor a comment."""
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line and not line.startswith(comments):
            yield number, line


# Input edge

def read_pwl(path, vdd, edge):
    """PWL corners [(t_ns, volts), ...] of a file of time (s) and volts that swings in `edge`."""
    if edge not in EDGE_RAILS:
        raise UserError(f"edge must be rise or fall, got {edge!r}")
    corners = []
    for number, line in content_lines(read_text(path, "wave"), ("*", "#")):
        words = line.replace(",", " ").split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise UserError(f"{path} line {number}: expected a time in seconds and a voltage, "
                            f"found {line!r}")
        seconds, volts = values
        if seconds < 0:
            raise UserError(f"{path} line {number}: time {seconds:g} s is before the run starts at 0")
        if corners and seconds * 1e9 <= corners[-1][0]:
            raise UserError(f"{path} line {number}: time {seconds:g} s does not follow "
                            f"{corners[-1][0] * 1e-9:g} s of the line before")
        corners.append((seconds * 1e9, volts))

    if not corners:
        raise UserError(f"{path} holds no point")
    if len(corners) < 2:
        raise UserError(f"{path} holds one point; an edge needs two or more")
    span = (corners[-1][0] - corners[0][0]) * 1e-9
    if span > LONGEST_EDGE_S * (1 + 1e-9):
        raise UserError(f"{path} spans {span:g} s, longer than {LONGEST_EDGE_S:g} s; "
                        f"its times must be in seconds")
    check_swing(path, corners, vdd, edge)
    return corners


def check_swing(path, corners, vdd, edge):
    rails = {"low": 0.0, "high": vdd}
    limit = SWING_SHARE * vdd
    first, last = EDGE_RAILS[edge]
    for where, rail, volts in (("start", first, corners[0][1]), ("end", last, corners[-1][1])):
        if abs(volts - rails[rail]) > limit:
            raise UserError(f"{path}: an input {edge} must {where} within {limit:.3g} V "
                            f"({SWING_SHARE:.0%} of VDD {vdd:g} V) of the {rail} rail, "
                            f"but this wave {where}s at {volts:g} V")


# Load

def read_load(path):
    """Body lines of a load subcircuit between nodes `out` and `0`.

    The elements themselves are checked by the playback's own reading of a
    load body, so the two never disagree.
    """
    body = []
    for number, line in content_lines(read_text(path, "load"), ("*",)):
        keyword = line.split()[0].lower()
        if keyword.startswith(".") and keyword not in playback.LOAD_DOT_LINES:
            raise UserError(f"{path} line {number}: {keyword} is not allowed in a load, which is "
                            f"a subcircuit body of elements between out and 0")
        body.append(line)
    if not body:
        raise UserError(f"{path} holds no element")
    try:
        if not playback.names_out(body):
            raise UserError(f"{path}: no element connects to node out, the cell's output")
    except playback.PlaybackError as err:
        raise UserError(f"{path}: {err}") from err
    return body


# Arc-states

def parse_side(text):
    """{pin: 0 or 1} from "B=1,C=1"."""
    side = {}
    for item in text.replace(" ", ",").split(","):
        if not item:
            continue
        pin, equals, value = item.partition("=")
        if not pin or not equals or value not in ("0", "1"):
            raise UserError(f"--side {text}: expected PIN=0 or PIN=1 items, found {item!r}")
        if pin in side:
            raise UserError(f"--side {text}: pin {pin} is given twice")
        side[pin] = int(value)
    if not side:
        raise UserError(f"--side {text!r} names no pin")
    return side


def side_text(side):
    return " ".join(f"{pin}={value}" for pin, value in side.items())


def check_pin(csms, pin):
    inputs = list(csms[0].meta.get("inputs") or dict.fromkeys(csm.pin for csm in csms))
    if pin not in inputs:
        raise UserError(f"no input pin {pin}, the inputs of {csms[0].cell} are {', '.join(inputs)}")
    if not any(csm.pin == pin for csm in csms):
        raise UserError(f"no arc-state switches pin {pin}")


def choose_groups(csms, pin, side=None):
    """The timing groups of a pin, with only the arc-states whose side inputs match `side`."""
    check_pin(csms, pin)
    states = [csm for csm in csms if csm.pin == pin]
    groups = [group for group in build.timing_groups(csms) if group.pin == pin]
    if not side:
        return groups

    side_inputs = list(dict.fromkeys(name for csm in states for name in csm.side))
    if not side_inputs:
        raise UserError(f"pin {pin} has no side input, so --side {side_text(side)} does not apply")
    existing = ", ".join(side_text(csm.side) for csm in states)
    unknown = [name for name in side if name not in side_inputs]
    if unknown:
        raise UserError(f"--side names {', '.join(unknown)}, which is not a side input of pin "
                        f"{pin} (its side states are {existing})")
    chosen = []
    for group in groups:
        members = [csm for csm in group.csms
                   if all(csm.side.get(name) == value for name, value in side.items())]
        if members:
            chosen.append(replace(group, csms=members))
    if not chosen:
        raise UserError(f"pin {pin} has no arc-state with side {side_text(side)} (its side "
                        f"states are {existing})")
    return chosen


def built_cells(root, lib, corner_name):
    """Cells whose models are stored for a library and corner."""
    folder = Path(root) / "build" / "models" / lib / corner_name
    if not folder.is_dir():
        return []
    return sorted(path.stem for path in folder.glob("*.json") if path.with_suffix(".npz").exists())


# Playing

@dataclass
class Played:
    """A timing group's results: model and (when asked) transistor, keyed by arc-state."""
    group: build.TimingGroup
    model: dict
    reference: dict = field(default_factory=dict)


@dataclass
class Slowest:
    value: float | None
    state: str
    count: int


def play_groups(groups, wave, load, edge, thresholds, run_dir):
    """CSM playback of every arc-state of every group, each in a run folder of its own."""
    found = []
    for group in groups:
        played = Played(group, {})
        for csm in group.csms:
            played.model[csm.key] = playback.play_wave(csm, wave, load, edge, thresholds,
                                                       Path(run_dir) / csm.key)
        found.append(played)
    return found


def reference_groups(played, subckt, header, corner, wave, load, edge, thresholds, run_dir):
    """The transistor netlist on the same edge and load, for every arc-state played."""
    for entry in played:
        for csm in entry.group.csms:
            entry.reference[csm.key] = playback.reference_wave(
                csm, subckt, header, wave, load, edge, thresholds,
                Path(run_dir) / f"{csm.key}_reference", corner)


def slowest(played, results, name):
    """The largest value of `name` over a group's states, as the Liberty takes it.

    A missing crossing in any state leaves the group without a value, and that
    state is named.
    """
    states = played.group.csms
    for csm in states:
        if getattr(results[csm.key], name) is None:
            return Slowest(None, side_text(csm.side), len(states))
    worst = max(states, key=lambda csm: getattr(results[csm.key], name))
    return Slowest(getattr(results[worst.key], name), side_text(worst.side), len(states))


def share(model_value, reference):
    """|model - reference| over the sign-off allowance; 1 is the limit."""
    if model_value is None or reference is None:
        return None
    return abs(model_value - reference) / bench.allowance(reference)
