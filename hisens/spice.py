"""Running ngspice in batch mode, one thread and one run folder a deck."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import kit

# The same start-up lines as the sign-off command's own runs, so that both
# parse the kit netlists alike (ngbehavior=hsa reads the CDL-derived units).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A safety net against a hung process, never a measure of success.
HANG_SECONDS = 3600

ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.I | re.M),
    re.compile(r"\bfatal\b", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"doAnalyses: .*", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"can't find (model|init file)", re.I),
    re.compile(r"measurement .* failed", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"is not a valid .* line, ignored", re.I),
    re.compile(r"is not available or has zero length", re.I),
)


class SpiceError(Exception):
    pass


def ngspice_version():
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    match = re.search(r"ngspice-(\S+)", out.stdout)
    if not match:
        raise SpiceError("ngspice is not on PATH or printed no version")
    return match.group(1)


def prepare(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    return run_dir


def run(deck, run_dir, name="deck", allow=()):
    """Run one deck and return its log text; SpiceError on any failure.

    `allow` lists log patterns that a deck expects and that would otherwise
    count as an error (a measure that may find no crossing, say).
    """
    run_dir = prepare(run_dir)
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                              cwd=run_dir, capture_output=True, text=True,
                              timeout=HANG_SECONDS, env=env, check=False)
    except FileNotFoundError as err:
        raise SpiceError("ngspice is not on PATH") from err
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"{deck_path}: ngspice hung for {HANG_SECONDS} s") from err
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    text = log + proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exited {proc.returncode}\n{tail(text)}")
    for pattern in ERROR_PATTERNS:
        for match in pattern.finditer(text):
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            if not any(re.search(expected, line, re.I) for expected in allow):
                raise SpiceError(f"{deck_path}: {line.strip()}\n{tail(text)}")
    return text


def tail(text, lines=25):
    return "\n".join(text.strip().splitlines()[-lines:])


def temperatures(log):
    """Every TEMP that ngspice reports an analysis ran at."""
    return [float(value) for value in re.findall(r"TEMP\s*=\s*([-+0-9.eE]+)", log)]


def check_temperature(log, corner):
    found = temperatures(log)
    if not found:
        raise SpiceError("the log reports no analysis temperature")
    wrong = [value for value in found if abs(value - corner.temp) > 1e-6]
    if wrong:
        raise SpiceError(f"analysis ran at {wrong[0]} C, corner {corner.name} is {corner.temp} C")
    return found


def read_wrdata(path, columns, complex_values=False):
    """Columns of an ngspice wrdata file.

    wrdata writes each real vector as (scale, value) pairs and each complex one
    as (scale, real, imaginary) triples.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SpiceError(f"{path}: {err}") from err
    width = 3 if complex_values else 2
    if data.shape[0] == 0 or data.shape[1] != width * columns:
        raise SpiceError(f"{path}: expected {width * columns} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: holds a value that is not finite")
    if complex_values:
        return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]
    return data[:, 0], data[:, 1::2]


def header(corner, whole=False):
    """Models, temperature and supply of a corner; `whole` loads the kit's entire library section."""
    return kit.model_header(corner, whole) + ".option num_threads=1\n"
