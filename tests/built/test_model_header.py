"""Operating points of kit cells under the lean model header against the kit's whole section."""

import numpy as np
import pytest

from hisens import kit, netlist, spice

RUNS = kit.ROOT / "build" / "run" / "tests" / "model_header"
CELL = "nand3_1"
RELATIVE = 1e-9

# ss and ff as the architecture states them, for sections the limits files do not list yet
CORNERS = {"tt": kit.Corner("tt", "tt", 1.8, 25.0), "ss": kit.Corner("ss", "ss", 1.44, -40.0),
           "ff": kit.Corner("ff", "ff", 1.95, 100.0)}
CASES = [("hd", "tt"), ("hdll", "tt"), ("hd", "ss"), ("hd", "ff")]

# Input levels as shares of the supply: rail states, and states with channels partly on
VECTORS = [(0, 1, 1), (1, 1, 1), (0.5, 1, 1), (1, 0.5, 1), (1, 1, 0.5), (0.5, 0.5, 0.5), (0, 0.5, 1)]

# A load from the output to mid-supply, so that whichever network is on carries current
LOAD_OHMS = 10e3

RAIL_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def readings(cell):
    """Every net's voltage, every device's drain current and every rail current, as ngspice names them."""
    names = [f"v({net})" if net in cell.ports else f"v(xdut.{net})" for net in cell.nets]
    names += [f"@m.xdut.{device.name.lower()}.m{device.model}[id]" for device in cell.devices]
    names += [f"i(vrail{index})" for index in range(len(cell.rails))]
    return names


def operating_points(lib, corner, header, name):
    """One row of readings per input vector."""
    cell = netlist.read_cell(lib, CELL)
    names = readings(cell)
    lines = [f"* hisens model header check, {lib} {CELL} at {corner.name}", header.rstrip(),
             cell.subckt().rstrip(), f"xdut {' '.join(cell.ports)} {cell.name}"]
    lines += [f"vrail{index} {rail} 0 {RAIL_LEVELS[rail] * corner.vdd:g}"
              for index, rail in enumerate(cell.rails)]
    lines += [f"vin{index} {pin} 0 0" for index, pin in enumerate(cell.inputs)]
    lines += [f"vmid mid 0 {corner.vdd / 2:g}", f"rload {cell.outputs[0]} mid {LOAD_OHMS:g}"]
    lines += [".control", "set appendwrite"]
    for vector in VECTORS:
        lines += [f"alter vin{index} dc = {share * corner.vdd:g}" for index, share in enumerate(vector)]
        lines.append("op")
        lines += [f"let r{k} = {reading}" for k, reading in enumerate(names)]
        lines.append("wrdata op.dat " + " ".join(f"r{k}" for k in range(len(names))))
        lines.append("destroy")
    lines += ["quit", ".endc", ".end"]

    folder = spice.prepare(RUNS / name)
    (folder / "op.dat").unlink(missing_ok=True)
    log = spice.run("\n".join(lines) + "\n", folder, "op")
    spice.check_temperature(log, corner)
    _, values = spice.read_wrdata(folder / "op.dat", len(names))
    assert values.shape == (len(VECTORS), len(names))
    return names, values


@pytest.mark.parametrize("lib, corner_name", CASES)
def test_lean_header_matches_whole_section(lib, corner_name):
    corner = CORNERS[corner_name]
    names, reference = operating_points(lib, corner, spice.header(corner, whole=True),
                                        f"{lib}_{corner_name}_whole")
    _, found = operating_points(lib, corner, spice.header(corner), f"{lib}_{corner_name}_lean")

    # the load draws currents that a check of leakage alone would miss
    assert np.max(np.abs(reference[:, [name.endswith("[id]") for name in names]])) > 1e-6
    scale = np.maximum(np.abs(reference), np.abs(found))
    off = np.abs(found - reference) > RELATIVE * scale
    assert not off.any(), [(VECTORS[row], names[column], reference[row, column], found[row, column])
                           for row, column in zip(*np.nonzero(off))][:10]


def test_header_without_fet_models_fails():
    corner = CORNERS["tt"]
    lean = spice.header(corner)
    header = "".join(line for line in lean.splitlines(keepends=True)
                     if not line.rstrip().endswith("models_fet.spice"))
    assert header != lean
    with pytest.raises(spice.SpiceError):
        operating_points("hd", corner, header, "hd_tt_no_fet_models")
