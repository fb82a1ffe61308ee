# ============================================================================
# guard_rings.py  Closed p-tap ring around every matched pair
# ============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..magic import GRID_NM
from ..primitives.diffpair import MARGIN, PITCH, TRACK
from .reading import InputError, load

# ----------------------------------------------------------------------------
# sky130A GDS layers
# ----------------------------------------------------------------------------
TAP   = (65, 44)
PSDM  = (94, 20)
NWELL = (64, 20)

# Magic writes each generator cell's use name as GDS property 61, and a
# DiffPair names its units PAIR_A1, PAIR_B2 and PAIR_D3 (dummies).
INSTANCE_NAME = 61
UNIT = r"_([ABD])[0-9]+"
SIDE_UNIT = re.compile(r"(.+)_([AB])[0-9]+$")

# ----------------------------------------------------------------------------
# Band judged around the device region, um
# ----------------------------------------------------------------------------
# A DiffPair keeps a margin, two met2 tracks and a margin again between its
# outer units and its ring on every side, and GuardRing draws no band
# narrower than 0.34 um. Only tap out to their sum is judged, so a ring
# further out or a neighbour's ring cannot close the pair's own. A wider ring
# is judged on its inner 0.34 um, which closes exactly where the ring does.
CLEARANCE_UM  = (2 * MARGIN + TRACK + PITCH) * GRID_NM / 1000      # 1.82
RING_WIDTH_UM = 0.34
REACH_UM      = CLEARANCE_UM + RING_WIDTH_UM                       # 2.16


@dataclass
class Verdict:
    cell: str
    pair: str
    state: str          # closed, open or missing
    region: db.DBox
    ring: db.DBox = None
    others: int = 0     # tap polygons in the band besides the loop

    @property
    def passed(self):
        return self.state == "closed"

    def line(self):
        region = um(self.region)
        if self.state == "closed":
            detail = f"region {region} inside the hole of ring {um(self.ring)}"
        elif self.others:
            detail = (f"ring {um(self.ring)} closes around region {region} but the band holds "
                      f"{self.others} more tap polygon{'s' if self.others > 1 else ''}")
        elif self.state == "open":
            detail = f"tap {um(self.ring)} in the band spans region {region} but does not close around it"
        else:
            detail = f"no tap in the band out to {REACH_UM:.3f} um spans region {region}"
        return f"{'PASS' if self.passed else 'FAIL'}  {self.cell}  pair {self.pair}  ring {self.state}: {detail}"


def um(box):
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path, cell_name=None):
    layout = load(path)
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path}: {len(tops)} top cells ({names}), so --cell must name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{path}: no cell named {cell_name}")
    return layout, cell


def read_manifest(path):
    """Cells and their pairs from the manifest that the layout build writes."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file, so the built cells are unknown")
    try:
        content = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not readable as JSON ({error})")
    return manifest_cells(content, path)


def manifest_cells(content, source):
    cells = content.get("cells") if isinstance(content, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise InputError(f"{source}: no table of cells")
    for cell, pairs in cells.items():
        if not cell.isidentifier():
            raise InputError(f"{source}: cell name {cell!r} is not a plain name")
        if (not isinstance(pairs, list) or len(set(map(str, pairs))) != len(pairs)
                or not all(isinstance(pair, str) and pair.isidentifier() for pair in pairs)):
            raise InputError(f"{source}: pairs of {cell} are not a list of distinct plain names: {pairs!r}")
    if not any(cells.values()):
        raise InputError(f"{source}: no cell holds a pair, so nothing would be checked")
    return cells


def shapes(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def p_taps(layout, cell):
    """Merged p-tap of the cell and everything below it, as the kit's LVS deck forms it."""
    tap = shapes(layout, cell, TAP) & shapes(layout, cell, PSDM)
    return (tap - shapes(layout, cell, NWELL)).merged()


def named_instances(cell):
    """Use names of every instance below the cell, with their boxes in the cell's coordinates."""
    iterator = cell.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        name = instance.property(INSTANCE_NAME)
        if isinstance(name, str):
            yield name, iterator.trans() * instance.bbox()
        iterator.next()


def pairs_in(cell):
    """Prefixes that name units of both sides, as a DiffPair's do."""
    sides = {}
    for name, _ in named_instances(cell):
        match = SIDE_UNIT.match(name)
        if match:
            sides.setdefault(match.group(1), set()).add(match.group(2))
    return sorted(prefix for prefix, found in sides.items() if found == {"A", "B"})


def device_region(cell, pair):
    """Union box of the pair's generator cells in the cell's coordinates."""
    pattern = re.compile(re.escape(pair) + UNIT + "$")
    region = db.Box()
    sides = set()
    for name, box in named_instances(cell):
        match = pattern.match(name)
        if match:
            region += box
            sides.add(match.group(1))

    # dummies alone, as a Mirror's are named, do not make a pair
    if not {"A", "B"} <= sides:
        raise InputError(f"{cell.name}: no pair {pair}, which needs units named {pair}_A1 and {pair}_B1 "
                         "and so on")
    return region


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def encloses(polygon, box):
    return any((db.Region(box) - db.Region(hole)).is_empty()
               for hole in db.Region(polygon).holes().each())


def judge(layout, cell, pair):
    """Closed where the p-tap in the band around the region is one polygon with the region in
    its hole, open where band tap spans the region otherwise, missing where none does."""
    box = device_region(cell, pair)
    reach = round(REACH_UM / layout.dbu)
    band = db.Region(box.enlarged(reach, reach)) - db.Region(box)

    # Pieces that meet only at a corner stay apart, because a ring closed
    # through a corner alone is no ring.
    pieces = list((p_taps(layout, cell) & band).merged(True, 0).each())

    found = db.Box()
    for piece in pieces:
        found += piece.bbox()
    loops = [piece for piece in pieces if encloses(piece, box)]
    verdict = Verdict(cell.name, pair, "missing", box.to_dtype(layout.dbu))
    if loops:
        verdict.ring = loops[0].bbox().to_dtype(layout.dbu)
        verdict.others = len(pieces) - 1
        verdict.state = "open" if verdict.others else "closed"
    elif not found.empty() and box.inside(found):
        verdict.ring = found.to_dtype(layout.dbu)
        verdict.state = "open"
    return verdict


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Tally:
    def __init__(self):
        self.failed = self.errors = 0

    def error(self, text):
        print(f"ERROR  {text}")
        self.errors += 1

    def judge(self, path, layout, cell, pair):
        try:
            verdict = judge(layout, cell, pair)
        except InputError as error:
            self.error(f"{path}: {error}")
            return
        print(verdict.line())
        self.failed += not verdict.passed

    def judge_file(self, path, cell_name, pairs):
        """Judges each pair in one layout; returns the layout and its cell, or None where it
        cannot be read. The cell lives only as long as its layout, so both go back."""
        try:
            layout, cell = read(path, cell_name)
        except InputError as error:
            self.error(error)
            return None
        for pair in pairs:
            self.judge(path, layout, cell, pair)
        return layout, cell

    @property
    def status(self):
        return 2 if self.errors else 1 if self.failed else 0


def check_files(paths, pairs, cell_name, tally):
    for path in paths:
        tally.judge_file(path, cell_name, pairs)


def check_manifest(manifest, tally):
    """Every listed pair of every built cell, and every pair in a built layout that the list
    leaves out."""
    try:
        cells = read_manifest(manifest)
    except InputError as error:
        tally.error(error)
        return
    folder = manifest.parent
    for name, pairs in cells.items():
        path = folder / f"{name}.gds"
        read_back = tally.judge_file(path, name, pairs)
        if read_back is None:
            continue
        _, cell = read_back
        for pair in pairs_in(cell):
            if pair not in pairs:
                tally.error(f"{path}: pair {pair} is in the layout but not listed for {name} in {manifest}")

    # a layout beside the manifest that it does not name is stale or unlisted
    for path in sorted(folder.glob("*.gds")):
        if path.stem in cells:
            continue
        try:
            layout, _ = read(path)
        except InputError as error:
            tally.error(error)
            continue
        for cell in layout.top_cells():
            for pair in pairs_in(cell):
                tally.error(f"{path}: pair {pair} is in the layout but {path.stem} is not a cell of {manifest}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.checks.guard_rings",
                                     description="Checks that one closed p-tap ring surrounds each pair.")
    parser.add_argument("gds", nargs="*", type=Path, help="layouts to check, each with every --pair")
    parser.add_argument("--pair", action="append", metavar="PREFIX",
                        help="name of a DiffPair, whose units are PREFIX_A1 and so on; may repeat")
    parser.add_argument("--cell", help="cell to check in every file, by default its one top cell")
    parser.add_argument("--manifest", type=Path,
                        help="cells and pairs written by the layout build, each cell's layout beside it")
    arguments = parser.parse_args(argv)
    if arguments.manifest:
        if arguments.gds or arguments.pair or arguments.cell:
            parser.error("--manifest takes no layouts, --pair or --cell")
    elif not arguments.gds or not arguments.pair:
        parser.error("give layouts with at least one --pair, or --manifest")

    tally = Tally()
    if arguments.manifest:
        check_manifest(arguments.manifest, tally)
    else:
        check_files(arguments.gds, arguments.pair, arguments.cell, tally)
    return tally.status


if __name__ == "__main__":
    sys.exit(main())
