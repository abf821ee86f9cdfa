"""Kit paths, library names, corners and the model header of our decks."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LIBRARIES = ("hd", "hdll")
CELLS = ("inv_8", "nand3_1", "a21oi_2", "xor2_1", "mux2_1", "buf_8")
KIT_NAMES = {"hd": "sky130hd", "hdll": "sky130hdll"}

# Includes of a model library section that our decks keep, each of which must be there
CONTINUOUS_MODELS = (r"continuous/parameters_fet_\w+\.spice", r"continuous/parameters_res_\w+\.spice",
                     r"continuous/parameters_cap_\w+\.spice", r"continuous/models_global\.spice",
                     r"continuous/models_fet\.spice")


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_library(lib):
    if lib not in LIBRARIES:
        raise KitError(f"unknown library {lib!r}: expected one of {', '.join(LIBRARIES)}")


def prefix(lib):
    check_library(lib)
    return f"sky130_fd_sc_{lib}__"


def cell_name(lib, short):
    """sky130_fd_sc_hd__inv_8 from ('hd', 'inv_8'); a full name passes through."""
    if short.startswith(prefix(lib)):
        return short
    if short.startswith("sky130_"):
        raise KitError(f"cell {short} is not in library {lib}")
    return prefix(lib) + short


def short_name(lib, full):
    if not full.startswith(prefix(lib)):
        raise KitError(f"cell {full} is not in library {lib}")
    return full[len(prefix(lib)):]


def netlist_path(lib):
    """hd ships SPICE; hdll ships only CDL."""
    check_library(lib)
    if lib == "hd":
        return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return pdk_root() / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"


def lef_path(lib):
    check_library(lib)
    if lib == "hd":
        return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    return pdk_root() / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"


def models_lib():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    unlike_kit: str = ""

    @property
    def kit_tag(self):
        """tt_025C_1v80: the suffix of the kit's Liberty file for this corner."""
        temp = f"{int(round(self.temp)):03d}" if self.temp >= 0 else f"n{int(round(-self.temp))}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


def liberty_path(lib, corner):
    """The kit's Liberty for a corner it ships; KitError otherwise."""
    check_library(lib)
    tag = corner.kit_tag if isinstance(corner, Corner) else corner
    if lib == "hd":
        path = pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{tag}.lib"
    else:
        path = pdk_root() / f"sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{tag}.lib.gz"
    if not path.exists():
        raise KitError(f"the kit ships no {lib} Liberty for {tag}: {path}")
    return path


def limits_path(lib, root=ROOT):
    check_library(lib)
    return Path(root) / "signoff" / f"{lib}.limits.toml"


def corners(lib, root=ROOT):
    """Corners of a library, in order, from the locked sign-off limits."""
    path = limits_path(lib, root)
    if not path.exists():
        raise KitError(f"no limits file {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if data.get("kit") != KIT_NAMES[lib]:
        raise KitError(f"{path} names kit {data.get('kit')!r}, expected {KIT_NAMES[lib]}")
    found = []
    for entry in data.get("corner", []):
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("unlike_kit", "")))
    if not found:
        raise KitError(f"{path} lists no corner")
    return found


def corner(lib, name, root=ROOT):
    for entry in corners(lib, root):
        if entry.name == name:
            return entry
    raise KitError(f"library {lib} has no corner {name!r}")


def locked_cells(lib, root=ROOT):
    with open(limits_path(lib, root), "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def model_section(process, path=None):
    """The .param and .include lines of one section of the kit's model library.

    Only the section's parameters and the continuous models that the cells use
    are kept, with absolute paths. The legacy discrete models (corners/,
    rescap/) define devices that no standard cell holds, and they take almost
    all of the 6.4 s that ngspice spends loading the whole section.
    """
    path = Path(path) if path else models_lib()
    if not path.is_file():
        raise KitError(f"no model library {path}")
    section, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not inside:
            inside = words == [".lib", process.lower()]
        elif words[:1] == [".endl"]:
            break
        elif words:
            section.append(line.split())
    else:
        raise KitError(f"{path}: section {process!r} has no .endl" if inside
                       else f"{path} has no section {process!r}")

    kept, included = [], []
    for words in section:
        keyword = words[0].lower()
        if keyword == ".param":
            kept.append(" ".join(words))
        elif keyword in (".include", ".inc") and len(words) == 2:
            name = words[1].strip("\"'")
            if any(re.fullmatch(pattern, name) for pattern in CONTINUOUS_MODELS):
                kept.append(f".include {path.parent / name}")
                included.append(name)
    for pattern in CONTINUOUS_MODELS:
        if not any(re.fullmatch(pattern, name) for name in included):
            raise KitError(f"{path}: section {process!r} includes no file matching {pattern}")
    return kept


def model_header(corner_, whole=False):
    """Device models and temperature of a corner, as every deck we write starts.

    `whole` gives the kit's own .lib line instead of the lean section, for
    checking one against the other.
    """
    if whole:
        models = f".lib {models_lib()} {corner_.process}\n"
    else:
        models = "".join(line + "\n" for line in model_section(corner_.process))
    return models + f".temp {corner_.temp:g}\n.param vdd={corner_.vdd:g}\n"
