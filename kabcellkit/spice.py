# ============================================================================
# spice.py  ngspice batch runs, corners and printed figures
# ============================================================================

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vga.limits.toml"
KIT = "sky130A"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit and corners
# ----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"{KIT} is not installed under {root}")
    return Path(root)


def model_library():
    # The combined library loads several times faster than libs.tech/ngspice's.
    return pdk_root() / KIT / "libs.tech" / "combined" / "sky130.lib.spice"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name):
    corner = corners()[name]
    return (f'.lib "{model_library()}" {corner["process"]}\n'
            f'.temp {corner["temp"]}\n')


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

def run(deck, folder, name="deck"):
    """Runs one deck in its own folder on one thread and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"^.*(?:[Ee]rror|Pclm is not positive|simulation\(s\) aborted).*$", log, re.M)
    if result.returncode != 0 or fatal:
        line = fatal[0].strip() if fatal else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {line}")
    return log


def figures(log, names=None):
    """Reads 'name = number' lines; every name asked for must be there."""
    found = {}
    for match in re.finditer(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", log, re.M):
        found[match[1].lower()] = float(match[2])
    for name in names or []:
        if name not in found:
            raise SimulationError(f"{name} was not printed")
    return found


def read_table(path, columns):
    """Reads a wrdata file whose every line holds exactly columns finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SimulationError(f"line {number} of {path} is not numeric: {line.strip()!r}") from None
        if len(row) != columns:
            raise SimulationError(f"line {number} of {path} is garbled: it has {len(row)} columns, not {columns}")
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"line {number} of {path} holds a non-finite value")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path} is empty")
    return np.array(rows)
