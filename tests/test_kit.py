"""The kit's own threshold offsets, a deflection on top of them, and kit lookups."""

import re
from pathlib import Path

import pytest

from hisens import kit, spice

RUNS = kit.ROOT / "build" / "run" / "test_kit"
CASES = kit.ROOT / "tests" / "cases"

CELLS = ("inv_8", "nand3_1")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# delvto that the kit's wrappers set at tt for the cells' geometry (l 0.15, w 0.65 and 1)
KIT_DELVTO = {NFET: 0.0, PFET: -0.014}
DEFLECTION = 0.010


def transistors(cell):
    """(instance, model) of every transistor in a cell of the hd netlist."""
    name = kit.cell_name("hd", cell)
    found, inside = [], False
    for line in kit.netlist_path("hd").read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            inside = True
        elif inside and tokens[0].lower() == ".ends":
            return found
        elif inside:
            assert tokens[0][0] in "Xx" and tokens[5] in KIT_DELVTO, f"unexpected line in {name}: {line}"
            found.append((tokens[0].lower(), tokens[5]))
    raise AssertionError(f"no complete subcircuit {name} in the hd netlist")


def device(path, model):
    """The BSIM4 device inside a kit wrapper, as ngspice names it."""
    return f"@m.{path}.m{model}[delvto]"


def values(log, prefix):
    return {name: float(value) for name, value in re.findall(rf"^({prefix}\d+) = (\S+)", log, re.M)}


@pytest.fixture(scope="module")
def probe():
    """One tt run: read every delvto, add the deflection, read it back, and bias two probe devices."""
    corner = kit.corner("hd", "tt")
    devices = [(f"x{cell}.{name}", model) for cell in CELLS for name, model in transistors(cell)]
    devices += [("xpprobe", PFET), ("xnprobe", NFET)]

    lines = ["kit delvto probe", spice.header(corner).rstrip(), f".include {kit.netlist_path('hd')}",
             "vdd vpwr 0 {vdd}", "va a 0 {vdd/2}",
             f"xinv_8 a 0 0 vpwr vpwr y1 {kit.cell_name('hd', 'inv_8')}",
             f"xnand3_1 a a a 0 0 vpwr vpwr y2 {kit.cell_name('hd', 'nand3_1')}",
             # probe devices at full gate drive
             f"xpprobe pd 0 vpwr vpwr {PFET} w=1 l=0.15", "vpsense pd 0 0",
             f"xnprobe nd vpwr 0 0 {NFET} w=0.65 l=0.15", "vnsense vpwr nd 0",
             ".control", "op"]
    for k, (path, model) in enumerate(devices):
        lines.append(f"let own{k} = {device(path, model)}")
    lines.append("let pcurrent0 = i(vpsense)")
    lines.append("let ncurrent0 = i(vnsense)")
    lines.append(f"print {' '.join(f'own{k}' for k in range(len(devices)))} pcurrent0 ncurrent0")
    for k, (path, model) in enumerate(devices):
        lines.append(f"alter {device(path, model)} = own{k} + {DEFLECTION}")
    for k, (path, model) in enumerate(devices):
        lines.append(f"let moved{k} = {device(path, model)}")
    lines.append(f"print {' '.join(f'moved{k}' for k in range(len(devices)))}")
    lines += ["op", "let pcurrent1 = i(vpsense)", "let ncurrent1 = i(vnsense)",
              "print pcurrent1 ncurrent1", ".endc", ".end"]

    log = spice.run("\n".join(lines) + "\n", RUNS / "delvto", "delvto")
    return corner, devices, log


def test_every_transistor_was_found(probe):
    _, devices, _ = probe
    assert len(devices) == 16 + 6 + 2


def test_kit_delvto_at_tt(probe):
    _, devices, log = probe
    own = values(log, "own")
    assert len(own) == len(devices)
    for k, (path, model) in enumerate(devices):
        assert own[f"own{k}"] == KIT_DELVTO[model], path


def test_deflection_adds_to_own_value(probe):
    _, devices, log = probe
    own, moved = values(log, "own"), values(log, "moved")
    assert len(moved) == len(devices)
    for k, (path, model) in enumerate(devices):
        assert moved[f"moved{k}"] == pytest.approx(own[f"own{k}"] + DEFLECTION, abs=1e-12), path


def test_delvto_sign(probe):
    # A larger delvto raises the nfet threshold but lowers the pfet's
    # magnitude, so a positive pfet threshold shift is a negative delvto.
    _, _, log = probe
    current = values(log, "pcurrent") | values(log, "ncurrent")
    assert current["ncurrent1"] < current["ncurrent0"]
    assert current["pcurrent1"] > current["pcurrent0"]


def test_probe_ran_at_corner_temperature(probe):
    corner, _, log = probe
    assert spice.check_temperature(log, corner)
    assert len(spice.temperatures(log)) == 2


# kit lookups

def test_unknown_library_raises():
    with pytest.raises(kit.KitError):
        kit.cell_name("nokit", "inv_8")
    with pytest.raises(kit.KitError):
        kit.netlist_path("nokit")
    with pytest.raises(kit.KitError):
        kit.corners("nokit")
    with pytest.raises(kit.KitError):
        kit.liberty_path("nokit", kit.corner("hd", "tt"))


def test_limits_file_of_another_kit_raises():
    with pytest.raises(kit.KitError):
        kit.corners("hd", root=CASES / "kit_nokit")


def test_corner_the_kit_does_not_ship_raises():
    with pytest.raises(kit.KitError):
        kit.liberty_path("hd", kit.Corner("droop", "tt", 1.53, 25.0))


@pytest.mark.parametrize("lib", kit.LIBRARIES)
def test_kit_files_exist(lib):
    assert kit.netlist_path(lib).exists()
    assert kit.liberty_path(lib, kit.corner(lib, "tt")).exists()
    assert kit.models_lib().exists()


# lean model header

SECTION = """* a model library
.lib tt
.param mc_mm_switch=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_diodes.spice
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.endl tt
"""


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_model_section_keeps_parameters_and_fet_models(process):
    lines = kit.model_section(process)
    params = [line for line in lines if line.startswith(".param")]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert params and len(params) + len(includes) == len(lines)
    names = [include.split("/continuous/")[-1] for include in includes]
    assert names == [f"parameters_fet_{process}.spice", "parameters_res_nom.spice",
                     "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"]
    for include in includes:
        assert include.startswith("/") and Path(include).is_file()


def test_corners_of_the_limits_files_have_lean_sections():
    for lib in kit.LIBRARIES:
        for corner in kit.corners(lib):
            assert kit.model_section(corner.process)


def test_model_header_of_a_corner():
    corner = kit.corner("hd", "tt")
    lean = kit.model_header(corner).splitlines()
    whole = kit.model_header(corner, whole=True).splitlines()
    assert whole == [f".lib {kit.models_lib()} tt", ".temp 25", ".param vdd=1.8"]
    assert lean[-2:] == whole[-2:]
    assert not any(line.startswith(".lib") or "corners/" in line for line in lean)


def test_model_section_of_a_written_library(tmp_path):
    path = tmp_path / "sky130.lib.spice"
    path.write_text(SECTION)
    lines = kit.model_section("TT", path)
    assert lines[0] == ".param mc_mm_switch=0"
    assert lines[-1] == f".include {tmp_path}/continuous/models_fet.spice"
    assert len(lines) == 6


@pytest.mark.parametrize("text, message", [
    (SECTION.replace(".lib tt", ".lib ss").replace(".endl tt", ".endl ss"), "no section 'tt'"),
    (SECTION.replace(".endl tt\n", ""), "no .endl"),
    (SECTION.replace(".include continuous/models_fet.spice\n", ""), r"models_fet"),
    (SECTION.replace(".include continuous/parameters_fet_tt.spice\n", ""), r"parameters_fet"),
    (SECTION.replace(".include continuous/models_global.spice\n", ""), r"models_global"),
])
def test_model_section_missing_parts_raise(tmp_path, text, message):
    path = tmp_path / "sky130.lib.spice"
    path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.model_section("tt", path)


def test_model_section_without_library_raises(tmp_path):
    with pytest.raises(kit.KitError, match="no model library"):
        kit.model_section("tt", tmp_path / "absent.lib.spice")
