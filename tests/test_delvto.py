"""Threshold shift through delvto on every device of the six cells, read back from ngspice."""

import re
from dataclasses import replace

import pytest

from hisens import kit, netlist, parametric, spice

STEP = 0.010

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Own delvto in mV at (tt, ss) by library, model, w and l in um, measured on
# this kit with ngspice 45. It follows w and l alone, and m and the stress keys
# of the hdll CDL (sa, sb, sd) leave it as it is.
OWN_MV = {
    ("hd", NFET, 0.65, 0.15): (0.0, 44.929),
    ("hd", NFET, 0.42, 0.15): (0.0, 62.203),
    ("hd", PFET, 1.0, 0.15): (-14.0, -74.745),
    ("hd", PFET, 0.42, 0.15): (-10.317, -100.578),
    ("hdll", NFET, 0.65, 0.15): (0.0, 44.929),
    ("hdll", NFET, 0.42, 0.15): (0.0, 62.203),
    ("hdll", PFET, 1.0, 0.18): (-11.667, -65.211),
    ("hdll", PFET, 0.42, 0.18): (-8.598, -86.001),
}
OWN_TOLERANCE = 1e-4

# own_lines keeps the own value in the constants plot at full precision, and
# ngspice prints ten digits
READBACK_TOLERANCE = 1e-9

SS = kit.Corner("ss", "ss", 1.44, -40.0)


def corner_of(lib, name):
    return SS if name == "ss" else kit.corner(lib, name)


def microns(text):
    """w or l of a device line in um (hd writes 650000u under the kit's 1u scale, hdll writes 0.65)."""
    value = float(text[:-1]) * 1e-6 if text.lower().endswith("u") else float(text)
    return round(value, 6)


def geometry(lib, device):
    return (lib, device.model, microns(device.params["w"]), microns(device.params["l"]))


def sample_devices(lib):
    """One device of every model and parameter set in the six cells, with the cell it came from."""
    found = {}
    for short in kit.CELLS:
        cell = netlist.read_cell(lib, short)
        for device in cell.devices:
            found.setdefault((device.model, tuple(device.params.items())), (short, device))
    return list(found.values())


# Deck

def deck(lib, corner, devices):
    """Each device with its own drain and gate sources at half the supply, source and body on its rail."""
    lines = [f"* hisens delvto check of {lib} devices at corner {corner.name}",
             spice.header(corner).rstrip(), "vpwr vpwr 0 {vdd}"]
    for index, device in enumerate(devices):
        rail = "0" if device.polarity == "n" else "vpwr"
        placed = replace(device, drain=f"d{index}", gate=f"g{index}", source=rail, body=rail)
        lines += [placed.line(name=f"xdut{index}"),
                  f"vd{index} d{index} 0 {{vdd/2}}",
                  f"vg{index} g{index} 0 {{vdd/2}}"]

    paths = [parametric.device_path(f"xdut{index}", device.model) for index, device in enumerate(devices)]
    polarities = [device.polarity for device in devices]
    readback = [f"print @{path}[delvto]" for path in paths]
    currents = [f"print i(vd{index})" for index in range(len(devices))]

    commands = parametric.own_lines(paths) + readback + ["op"] + currents
    for sign in (1, -1):
        shift = parametric.Vector(n_shift=sign * STEP, p_shift=sign * STEP)
        commands += parametric.shift_lines(paths, polarities, shift) + readback + ["op"] + currents
    lines += [".control", *commands, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", paths


def printed(log, name, count):
    """The values that ngspice printed as `name = value`, which must appear exactly `count` times."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.M)
    assert len(values) == count, f"{name} printed {len(values)} times in the log, expected {count}"
    return [float(value) for value in values]


@pytest.fixture(scope="module", params=[(lib, name) for lib in kit.LIBRARIES for name in ("tt", "ss")],
                ids=lambda param: "-".join(param))
def measured(request, tmp_path_factory):
    """Own, raised and lowered delvto of every sampled device, and its drain current at each."""
    lib, name = request.param
    corner = corner_of(lib, name)
    samples = sample_devices(lib)
    devices = [device for _, device in samples]
    text, paths = deck(lib, corner, devices)
    log = spice.run(text, tmp_path_factory.mktemp(f"delvto_{lib}_{name}"), "delvto")
    spice.check_temperature(log, corner)

    records = []
    for index, ((cell, device), path) in enumerate(zip(samples, paths)):
        own, raised, lowered = printed(log, f"@{path}[delvto]", 3)
        nominal, raised_current, lowered_current = printed(log, f"i(vd{index})", 3)
        records.append({"cell": cell, "device": device, "own": own, "raised": raised, "lowered": lowered,
                        "current": {0: nominal, 1: raised_current, -1: lowered_current}})
    return lib, name, records


# Kinds

def test_cells_hold_both_polarities():
    for lib in kit.LIBRARIES:
        kinds = {device.model: device.polarity for _, device in sample_devices(lib)}
        assert sorted(set(kinds.values())) == ["n", "p"], f"{lib}: device kinds {kinds}"


def test_every_kind_is_sampled(measured):
    lib, _, records = measured
    kinds = {device.model for short in kit.CELLS for device in netlist.read_cell(lib, short).devices}
    assert {record["device"].model for record in records} == kinds


# Sign convention

def test_shift_adds_to_own_value(measured):
    lib, name, records = measured
    for record in records:
        device = record["device"]
        sign = parametric.DELVTO_SIGN[device.polarity]
        label = f"{lib} {name} {record['cell']} {device.name} {device.model}"
        assert record["raised"] == pytest.approx(record["own"] + sign * STEP, abs=READBACK_TOLERANCE), label
        assert record["lowered"] == pytest.approx(record["own"] - sign * STEP, abs=READBACK_TOLERANCE), label


def test_positive_shift_lowers_current(measured):
    lib, name, records = measured
    for record in records:
        device = record["device"]
        magnitude = {sign: abs(current) for sign, current in record["current"].items()}
        label = f"{lib} {name} {record['cell']} {device.name} {device.model}: {magnitude}"
        assert magnitude[0] > 0.0, label
        assert magnitude[1] < magnitude[0] < magnitude[-1], label


# Own values of the kit

def test_own_values_match_kit(measured):
    lib, name, records = measured
    column = 0 if name == "tt" else 1
    seen = {geometry(lib, record["device"]) for record in records}
    assert seen == {key for key in OWN_MV if key[0] == lib}

    for record in records:
        key = geometry(lib, record["device"])
        label = f"{lib} {name} {record['cell']} {record['device'].name} {key}"
        assert record["own"] == pytest.approx(1e-3 * OWN_MV[key][column], abs=OWN_TOLERANCE), label
