# ============================================================================
# build.py  Renders every netlist and layout into build/
# ============================================================================

import argparse
import shutil
import sys
from pathlib import Path

from . import magic
from .spice import ROOT

BUILD = ROOT / "build"

# The ring's p+ implant reaches 0.125 um past its diffusion in the GDS.
IMPLANT_UM = 0.125


def block_cells():
    sys.path.insert(0, str(ROOT))
    from blocks.vga.cells import cells
    return cells()


def block_budget():
    sys.path.insert(0, str(ROOT))
    from blocks.vga.cells import BUDGET_UM2
    return BUDGET_UM2


def area_row(name, width, height, budget):
    """One line of the area table; a cell over its share of the item budget is marked."""
    area = width * height
    if budget is None:
        verdict = f"{'-':>9}  no share of its own in the item budget"
    else:
        verdict = f"{budget:9.0f}  {'within' if area <= budget else f'over by {area - budget:.0f} um2'}"
    return f"{name:<12} {width:9.2f} {height:10.2f} {area:9.1f} {verdict}"


def netlists(cells):
    folder = BUILD / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}.spice: written by kabcellkit.build from blocks/vga/sizes.toml\n"
                        + cell.spice())
        print(f"netlist  {path.relative_to(ROOT)}")


def layouts(cells):
    for folder in ("tcl", "gds"):
        (BUILD / folder).mkdir(parents=True, exist_ok=True)
    budget = block_budget()
    print(f"{'cell':<12} {'width um':>9} {'height um':>10} {'area um2':>9} {'budget':>9}")
    for name, cell in cells.items():
        tcl = magic.Tcl(name)
        drawn = cell.draw(tcl)
        tcl.pins(drawn, cell.ports)
        outer = drawn.outer
        script = magic.script([tcl], ".", f"{name}.gds")
        (BUILD / "tcl" / f"{name}.tcl").write_text(script)
        run_folder = BUILD / "mag" / name
        magic.run(script, run_folder, name)
        gds = run_folder / f"{name}.gds"
        if not gds.is_file():
            raise magic.LayoutError(f"magic wrote no {gds}")
        shutil.copyfile(gds, BUILD / "gds" / f"{name}.gds")
        width = outer.width * magic.GRID_NM / 1000 + 2 * IMPLANT_UM
        height = outer.height * magic.GRID_NM / 1000 + 2 * IMPLANT_UM
        print(area_row(name, width, height, budget.get(name)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.build")
    parser.add_argument("target", choices=["netlists", "layout"])
    arguments = parser.parse_args(argv)
    cells = block_cells()
    if arguments.target == "netlists":
        netlists(cells)
    else:
        layouts(cells)


if __name__ == "__main__":
    main()
