# ============================================================================
# capm10.py  No lower-layer edge under a MiM plate
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .reading import InputError, load

# ----------------------------------------------------------------------------
# sky130A GDS layers, as the kit's KLayout deck defines them
# ----------------------------------------------------------------------------
# li1 and met1 take every datatype of their layer but the label (5) and the
# contact or via above (44), as the deck's wildcards do, so pins count too.
CAPM = (89, 44)
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "li1":   (67, None),
    "met1":  (68, None),
}
WILDCARD_EXCLUDED = (5, 44)


def um(edge, dbu):
    edge = edge.to_dtype(dbu)
    first, second = edge.p1, edge.p2
    return f"({first.x:.3f}, {first.y:.3f}) to ({second.x:.3f}, {second.y:.3f}) um"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def layouts(paths):
    """Each GDS to check; a folder stands for every .gds in it."""
    found = []
    for path in map(Path, paths):
        if path.is_dir():
            files = sorted(path.glob("*.gds"))
            if not files:
                raise InputError(f"{path}: no GDS in this folder, so no layout was built")
            found += files
        else:
            found.append(path)
    return found


def read(path):
    layout = load(path)
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: holds no cell")
    return layout, tops


def shapes(layout, cell, number):
    layer, datatype = number
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != layer:
            continue
        if datatype is None and info.datatype in WILDCARD_EXCLUDED:
            continue
        if datatype is not None and info.datatype != datatype:
            continue
        region.insert(cell.begin_shapes_rec(index))
    return region


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def offences(layout, cell):
    """Plate count, and each layer's edges that run under a plate and not along its edge."""
    plates = shapes(layout, cell, CAPM).merged()
    found = []
    for name, number in LAYERS.items():
        inside = (plates & shapes(layout, cell, number)).edges() - plates.edges()
        found += [(name, edge) for edge in inside.each()]
    return plates.count(), found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.checks.capm10",
                                     description="Checks rule capm.10 of the sky130A periphery rules: no edge "
                                                 "of nwell, diff, tap, poly, li1 or met1 under a MiM plate.")
    parser.add_argument("gds", nargs="+", type=Path,
                        help="layouts to check, or folders whose every .gds is checked")
    arguments = parser.parse_args(argv)

    failed = errors = 0
    try:
        paths = layouts(arguments.gds)
    except InputError as error:
        print(f"ERROR  {error}")
        return 2

    for path in paths:
        try:
            layout, cells = read(path)
        except InputError as error:
            print(f"ERROR  {error}")
            errors += 1
            continue
        for cell in cells:
            try:
                plates, found = offences(layout, cell)
            except RuntimeError as error:
                print(f"ERROR  {path}: {cell.name} could not be judged ({str(error).splitlines()[0]})")
                errors += 1
                continue
            for name, edge in found:
                print(f"FAIL  {cell.name}  capm.10  {name} edge {um(edge, layout.dbu)} under a MiM plate")
            if not found:
                print(f"PASS  {cell.name}  capm.10  {plates} MiM plate{'' if plates == 1 else 's'}, "
                      f"no edge of {', '.join(LAYERS)} under them")
            failed += bool(found)
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
