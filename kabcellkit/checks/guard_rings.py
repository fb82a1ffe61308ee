# ============================================================================
# guard_rings.py  Closed p-tap ring around every matched pair
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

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


class InputError(RuntimeError):
    pass


@dataclass
class Verdict:
    cell: str
    pair: str
    state: str          # closed, open or missing
    region: db.DBox
    ring: db.DBox = None

    @property
    def passed(self):
        return self.state == "closed"

    def line(self):
        region = um(self.region)
        if self.state == "closed":
            detail = f"region {region} inside the hole of ring {um(self.ring)}"
        elif self.state == "open":
            detail = f"tap polygon {um(self.ring)} spans region {region} but does not close around it"
        else:
            detail = f"no tap polygon spans region {region}"
        return f"{'PASS' if self.passed else 'FAIL'}  {self.cell}  pair {self.pair}  ring {self.state}: {detail}"


def um(box):
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})")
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


def shapes(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def p_taps(layout, cell):
    """Merged p-tap of the cell and everything below it, as the kit's LVS deck forms it."""
    tap = shapes(layout, cell, TAP) & shapes(layout, cell, PSDM)
    return (tap - shapes(layout, cell, NWELL)).merged()


def device_region(layout, cell, pair):
    """Union box of the pair's generator cells in the cell's coordinates."""
    pattern = re.compile(re.escape(pair) + UNIT + "$")
    region = db.Box()
    sides = set()
    iterator = cell.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        name = instance.property(INSTANCE_NAME)
        match = isinstance(name, str) and pattern.match(name)
        if match:
            region += iterator.trans() * instance.bbox()
            sides.add(match.group(1))
        iterator.next()

    # dummies alone, as a Mirror's are named, do not make a pair
    if not {"A", "B"} <= sides:
        raise InputError(f"{cell.name}: no pair {pair}, which needs units named {pair}_A1 and {pair}_B1 "
                         "and so on")
    return region


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def judge(layout, cell, pair):
    """Closed where one p-tap polygon has a hole holding the whole region, open where a polygon
    spans the region without such a hole, missing otherwise."""
    box = device_region(layout, cell, pair)
    region = db.Region(box)
    spanning = None
    for polygon in p_taps(layout, cell).each():
        if not box.inside(polygon.bbox()):
            continue
        spanning = spanning or polygon
        for hole in db.Region(polygon).holes().each():
            if (region - db.Region(hole)).is_empty():
                return Verdict(cell.name, pair, "closed", box.to_dtype(layout.dbu),
                               polygon.bbox().to_dtype(layout.dbu))
    if spanning is None:
        return Verdict(cell.name, pair, "missing", box.to_dtype(layout.dbu))
    return Verdict(cell.name, pair, "open", box.to_dtype(layout.dbu), spanning.bbox().to_dtype(layout.dbu))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.checks.guard_rings",
                                     description="Checks that one closed p-tap ring surrounds each pair.")
    parser.add_argument("gds", nargs="+", type=Path, help="layouts to check")
    parser.add_argument("--pair", action="append", required=True, metavar="PREFIX",
                        help="name of a DiffPair, whose units are PREFIX_A1 and so on; may repeat")
    parser.add_argument("--cell", help="cell to check in every file, by default its one top cell")
    arguments = parser.parse_args(argv)

    failed = errors = 0
    for path in arguments.gds:
        try:
            layout, cell = read(path, arguments.cell)
        except InputError as error:
            print(f"ERROR  {error}")
            errors += 1
            continue
        for pair in arguments.pair:
            try:
                verdict = judge(layout, cell, pair)
            except InputError as error:
                print(f"ERROR  {path}: {error}")
                errors += 1
                continue
            print(verdict.line())
            failed += not verdict.passed
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
