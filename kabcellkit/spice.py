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

# The specification's corners come first, then those that the sign-off
# configuration adds and the crossings that only run outside CI.
SIGNOFF_CORNER_FILES = (LIMITS, ROOT / "signoff" / "vga.toml")
CORNER_FILES         = SIGNOFF_CORNER_FILES + (ROOT / "signoff" / "crossings.toml",)

# Passive sections that a corner's res and cap name in the combined library
PASSIVE_FILES = {
    "typ":  ("res_nom", "cap_nom", "res_typical__cap_typical"),
    "low":  ("res_low", "cap_low", "res_low__cap_low"),
    "high": ("res_high", "cap_high", "res_high__cap_high"),
}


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


def kit_init():
    """The kit's ngspice initialisation, on one thread.

    It sets ngbehavior=hsa, under which the models read W and nf as the kit
    means them. Without it the extracted vga at ff_cold reads 0.77 dB less
    gain at VCTRL 1.38 V than under signoff, which runs the same init.
    """
    path = pdk_root() / KIT / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path.read_text() + "set num_threads=1\n"


def model_library():
    # The combined library loads several times faster than libs.tech/ngspice's.
    return pdk_root() / KIT / "libs.tech" / "combined" / "sky130.lib.spice"


def corners(files=CORNER_FILES):
    """Every corner of the given files by name; a name given twice is an error."""
    found = {}
    for path in files:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for corner in table.get("corner", []):
            if corner["name"] in found:
                raise SimulationError(f"corner {corner['name']} is defined twice, again in {path.name}")
            found[corner["name"]] = corner
    return found


def passives(corner):
    """res and cap of a corner; the two are given together or not at all."""
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != cap or res not in PASSIVE_FILES:
        raise SimulationError(f"corner {corner['name']}: res {res!r} and cap {cap!r} are no pair of the kit's")
    return res


def corner_header(name):
    """Model section of a corner with its own resistors and capacitors.

    The kit's sections pair every transistor corner with typical passives, so
    the process section is copied with its passive files swapped, as signoff
    does for its own runs.
    """
    table = corners()
    if name not in table:
        raise SimulationError(f"corner {name} is not defined")
    corner = table[name]
    library = model_library()
    process = corner["process"]
    found = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}\b", library.read_text(), re.M | re.S)
    if not found:
        raise SimulationError(f"{library} has no section {process}")
    body = found[1]
    for old, new in zip(PASSIVE_FILES["typ"], PASSIVE_FILES[passives(corner)]):
        if old not in body:
            raise SimulationError(f"section {process} of {library} does not name {old}")
        body = body.replace(old, new)
    body = re.sub(r"^\.include\s+(\S+)", lambda match: f'.include "{library.parent / match[1]}"',
                  body, flags=re.M)
    return f"* {name}: {process}, res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}\n{body}.temp {corner['temp']}\n"


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

def run(deck, folder, name="deck", ordered=False):
    """Runs one deck in its own folder on one thread and returns its log.

    With ordered, both streams are line-buffered into one, so each note
    stands after the line the deck echoed before it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(kit_init())
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    command = ["ngspice", "-b", path.name]
    if ordered:
        result = subprocess.run(["stdbuf", "-oL", "-eL", *command], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = result.stdout
    else:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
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
