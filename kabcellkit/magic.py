# ============================================================================
# magic.py  Magic Tcl writer and batch runner
# ============================================================================

import os
import subprocess
from pathlib import Path

from . import spice

GRID_NM = 5


class LayoutError(RuntimeError):
    pass


def units(um):
    """Magic internal units (5 nm) for a length in um, which must lie on the grid."""
    value = round(um * 1000 / GRID_NM)
    if abs(value * GRID_NM - um * 1000) > 1e-6:
        raise LayoutError(f"{um} um is off the {GRID_NM} nm grid")
    return value


class Rect:
    def __init__(self, x0, y0, x1, y1):
        if x1 < x0 or y1 < y0:
            raise LayoutError(f"rectangle {x0} {y0} {x1} {y1} is inverted")
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @classmethod
    def centred(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def values(self):
        return f"{self.x0} {self.y0} {self.x1} {self.y1}"

    def __repr__(self):
        return f"Rect({self.values()})"


class Tcl:
    """Collects the Magic commands that draw one cell, in internal units."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = [f"load {cell} -silent", "box values 0 0 0 0"]
        self.instances = []

    def paint(self, layer, rect):
        self.lines.append(f"box values {rect.values()}")
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, rect):
        self.lines.append(f"box values {rect.values()}")
        self.lines.append(f"label {text} c {layer}")
        self.lines.append(f"port make")

    def device(self, generator, name, x, y, parameters):
        """Places a kit device generator's cell with its lower left corner at (x, y)."""
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.lines.append(f"box values {x} {y} {x} {y}")
        self.lines.append(f"magic::gencell sky130::{generator} {name} {words}")
        self.instances.append(name)

    def text(self):
        return "\n".join(self.lines) + "\n"


def script(cells, mag_folder, gds_path):
    """A whole batch script: the cells' drawing, then .mag files and one GDS."""
    body = ["drc off", "units internal", "crashbackups stop"]
    for tcl in cells:
        body.append(tcl.text())
    top = cells[-1].cell
    # The empty start-up cell would otherwise fail to write under no name.
    body += [f"load {top}", "select top cell", "expand", "cellname delete (UNNAMED)",
             f"cd {mag_folder}", "writeall force",
             f"gds write {gds_path}", "quit -noprompt"]
    return "\n".join(body) + "\n"


def rcfile():
    return spice.pdk_root() / spice.KIT / "libs.tech" / "magic" / f"{spice.KIT}.magicrc"


def run(text, folder, name):
    """Runs a script in Magic's batch mode and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Magic's load reads a .mag left by an earlier run and paints over it.
    for stale in list(folder.glob("*.mag")) + list(folder.glob("*.gds")):
        stale.unlink()
    path = folder / f"{name}.tcl"
    path.write_text(text)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), path.name],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise LayoutError(f"magic exited with {result.returncode} on {path}")
    for line in log.splitlines():
        if line.startswith(("Error", "Couldn't", "Unknown", "Unrecognized", "Bad ", "Can't")) \
                or "invalid command" in line:
            raise LayoutError(f"magic on {path}: {line}")
    return log
