# ============================================================================
# test_guard_rings.py  Ring check on generated and drawn layouts
# ============================================================================

import subprocess
import sys

import pytest

from kabcellkit import magic
from kabcellkit.magic import Tcl
from kabcellkit.primitives import DiffPair
from layout_reading import require_magic

# A failed import here would stop the collection of the whole suite, so each
# test of this file fails on its own instead.
try:
    import klayout.db as db
    from kabcellkit.checks import guard_rings
except ImportError as error:
    db = guard_rings = None
    IMPORT_ERROR = error


@pytest.fixture(autouse=True)
def klayout_present():
    if db is None:
        pytest.fail(f"klayout cannot be imported ({IMPORT_ERROR}), so no ring can be checked")

# ----------------------------------------------------------------------------
# Generated layouts, nm
# ----------------------------------------------------------------------------
DIFF      = (65, 20)
NSDM      = (93, 44)
UNIT_W    = 1000
UNIT_H    = 2000
PITCH     = 1500
BAND      = 340
MARGIN    = 500
IMPLANT   = 125
SIDES     = ("bottom", "top", "left", "right")


class Drawing:
    def __init__(self, top="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.unit = self.layout.create_cell("sky130_fd_pr__nfet_01v8_UNIT")
        self.unit.shapes(self.index(DIFF)).insert(db.Box(0, 0, UNIT_W, UNIT_H))
        self.top = self.layout.create_cell(top)

    def index(self, number):
        return self.layout.layer(*number)

    def pair(self, prefix, x, y, names=("A1", "B2", "B3", "A4"), cell=None, named=True):
        """Units side by side from (x, y); returns their union box."""
        cell = cell or self.top
        for position, name in enumerate(names):
            instance = cell.insert(db.CellInstArray(self.unit.cell_index(),
                                                    db.Trans(x + position * PITCH, y)))
            if named:
                instance.set_property(guard_rings.INSTANCE_NAME, f"{prefix}_{name}")
        return db.Box(x, y, x + (len(names) - 1) * PITCH + UNIT_W, y + UNIT_H)

    def ring(self, inner, skip=(), kind="p", cell=None, implant=True):
        """Four bands around inner, as GuardRing draws them, less the sides in skip."""
        cell = cell or self.top
        outer = inner.enlarged(BAND, BAND)
        bands = {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top":    db.Box(outer.left, inner.top, outer.right, outer.top),
            "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
        }
        implant_layer = guard_rings.PSDM if kind == "p" else NSDM
        for side, band in bands.items():
            if side in skip:
                continue
            cell.shapes(self.index(guard_rings.TAP)).insert(band)
            if implant:
                cell.shapes(self.index(implant_layer)).insert(band.enlarged(IMPLANT, IMPLANT))
        if kind == "n":
            cell.shapes(self.index(guard_rings.NWELL)).insert(outer.enlarged(360, 360))

    def write(self, path):
        self.layout.write(str(path))
        return path


def around(box):
    return box.enlarged(MARGIN, MARGIN)


def run(capsys, *arguments):
    status = guard_rings.main([str(argument) for argument in arguments])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def single(tmp_path, capsys, drawing, *options):
    status, lines = run(capsys, drawing.write(tmp_path / "cell.gds"), "--pair", "pair", *options)
    assert len(lines) == 1, lines
    return status, lines[0]


# ----------------------------------------------------------------------------
# One pair
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("pair", 0, 0)))
    status, line = single(tmp_path, capsys, drawing)
    assert status == 0
    assert line.startswith("PASS  cell  pair pair  ring closed")


@pytest.mark.parametrize("side", SIDES)
def test_gapped_ring_is_open(tmp_path, capsys, side):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("pair", 0, 0)), skip=[side])
    status, line = single(tmp_path, capsys, drawing)
    assert status == 1
    assert line.startswith("FAIL  cell  pair pair  ring open")


def test_cut_of_one_nm_is_open(tmp_path, capsys):
    drawing = Drawing()
    inner = around(drawing.pair("pair", 0, 0))
    drawing.ring(inner)
    middle = inner.center().x
    tap, psdm = (drawing.index(number) for number in (guard_rings.TAP, guard_rings.PSDM))
    for index in (tap, psdm):
        region = db.Region(drawing.top.shapes(index))
        region -= db.Region(db.Box(middle, inner.top - 1000, middle + 1, inner.top + 1000))
        drawing.top.shapes(index).clear()
        drawing.top.shapes(index).insert(region)
    status, line = single(tmp_path, capsys, drawing)
    assert status == 1
    assert "ring open" in line


def test_no_ring_is_missing(tmp_path, capsys):
    drawing = Drawing()
    drawing.pair("pair", 0, 0)
    status, line = single(tmp_path, capsys, drawing)
    assert status == 1
    assert line.startswith("FAIL  cell  pair pair  ring missing")


def test_ring_beside_the_pair_is_missing(tmp_path, capsys):
    drawing = Drawing()
    region = drawing.pair("pair", 0, 0)
    drawing.ring(around(region).moved(db.Vector(region.width() + 2 * MARGIN + 3 * BAND, 0)))
    status, line = single(tmp_path, capsys, drawing)
    assert status == 1
    assert "ring missing" in line


def test_ring_around_part_of_the_pair_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.pair("pair", 0, 0)
    drawing.ring(around(db.Box(0, 0, PITCH + UNIT_W, UNIT_H)))
    status, line = single(tmp_path, capsys, drawing)
    assert status == 1
    assert "ring missing" in line


@pytest.mark.parametrize("overlap, status, state", [
    (0, 0, "closed"),
    (1, 1, "open"),
])
def test_hole_edge_on_the_region(tmp_path, capsys, overlap, status, state):
    drawing = Drawing()
    region = drawing.pair("pair", 0, 0)
    inner = db.Box(-MARGIN, -MARGIN, region.right - overlap, region.top + MARGIN)
    drawing.ring(inner)
    found, line = single(tmp_path, capsys, drawing)
    assert found == status
    assert f"ring {state}" in line


@pytest.mark.parametrize("kind, implant", [("n", True), ("p", False)])
def test_ring_that_is_no_p_tap_is_missing(tmp_path, capsys, kind, implant):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("pair", 0, 0)), kind=kind, implant=implant)
    status, line = single(tmp_path, capsys, drawing)
    assert status == 1
    assert "ring missing" in line


def test_pair_in_a_placed_subcell(tmp_path, capsys):
    drawing = Drawing("block")
    holder = drawing.layout.create_cell("holder")
    region = drawing.pair("pair", 0, 0, cell=holder)
    drawing.ring(around(region), cell=holder)
    drawing.top.insert(db.CellInstArray(holder.cell_index(), db.Trans(db.Vector(20000, 7000))))
    drawing.ring(around(region.moved(db.Vector(20000, 7000))).enlarged(2000, 2000), skip=["left"])
    status, line = single(tmp_path, capsys, drawing)
    assert status == 0
    assert line.startswith("PASS  block  pair pair  ring closed: region (20.000, 7.000;")


# ----------------------------------------------------------------------------
# Two pairs and two files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("open_pair", ["left", "right"])
@pytest.mark.parametrize("order", [("left", "right"), ("right", "left")])
def test_two_pairs_one_open(tmp_path, capsys, open_pair, order):
    drawing = Drawing()
    for number, name in enumerate(("left", "right")):
        region = drawing.pair(name, number * 20000, 0)
        drawing.ring(around(region), skip=["top"] if name == open_pair else [])
    path = drawing.write(tmp_path / "cell.gds")
    status, lines = run(capsys, path, "--pair", order[0], "--pair", order[1])
    assert status == 1
    assert len(lines) == 2
    for name, line in zip(order, lines):
        state = "open" if name == open_pair else "closed"
        assert f"pair {name}  ring {state}" in line


@pytest.mark.parametrize("first_open", [True, False])
def test_two_files_one_open(tmp_path, capsys, first_open):
    paths = []
    for name, gapped in (("closed", False), ("open", True)):
        drawing = Drawing(name)
        drawing.ring(around(drawing.pair("pair", 0, 0)), skip=["left"] if gapped else [])
        paths.append(drawing.write(tmp_path / f"{name}.gds"))
    if first_open:
        paths.reverse()
    status, lines = run(capsys, *paths, "--pair", "pair")
    assert status == 1
    assert len(lines) == 2
    for path, line in zip(paths, lines):
        assert f"  {path.stem}  pair pair  ring {path.stem}:" in line


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def closed(tmp_path):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("pair", 0, 0)))
    return drawing.write(tmp_path / "cell.gds")


def test_missing_gds_fails(tmp_path, capsys):
    status, lines = run(capsys, closed(tmp_path), tmp_path / "absent.gds", "--pair", "pair")
    assert status == 2
    assert lines[-1] == f"ERROR  {tmp_path / 'absent.gds'}: no such file"


def test_unknown_cell_fails(tmp_path, capsys):
    status, lines = run(capsys, closed(tmp_path), "--pair", "pair", "--cell", "nocell")
    assert status == 2
    assert lines == [f"ERROR  {tmp_path / 'cell.gds'}: no cell named nocell"]


def test_unknown_pair_fails_and_the_known_one_is_still_judged(tmp_path, capsys):
    status, lines = run(capsys, closed(tmp_path), "--pair", "pair", "--pair", "nopair")
    assert status == 2
    assert "ring closed" in lines[0]
    assert lines[1].startswith("ERROR") and "no pair nopair" in lines[1]


def test_dummies_alone_are_no_pair(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("tail", 0, 0, names=("D1", "D2"))))
    status, lines = run(capsys, drawing.write(tmp_path / "cell.gds"), "--pair", "tail")
    assert status == 2
    assert "no pair tail" in lines[0]


def test_units_without_names_fail(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("pair", 0, 0, named=False)))
    status, lines = run(capsys, drawing.write(tmp_path / "cell.gds"), "--pair", "pair")
    assert status == 2
    assert "no pair pair" in lines[0]


def test_two_top_cells_need_a_cell_name(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring(around(drawing.pair("pair", 0, 0)))
    drawing.layout.create_cell("other")
    path = drawing.write(tmp_path / "cell.gds")
    status, lines = run(capsys, path, "--pair", "pair")
    assert status == 2
    assert "2 top cells" in lines[0]
    assert run(capsys, path, "--pair", "pair", "--cell", "cell")[0] == 0


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = closed(tmp_path).read_bytes()
        content = whole[:len(whole) // 2]
    path.write_bytes(content)
    status, lines = run(capsys, path, "--pair", "pair")
    assert status == 2
    assert lines[0].startswith(f"ERROR  {path}: not readable")


def test_command_line_exit_codes(tmp_path):
    path = closed(tmp_path)
    command = [sys.executable, "-m", "kabcellkit.checks.guard_rings"]
    good = subprocess.run(command + [str(path), "--pair", "pair"], capture_output=True, text=True)
    absent = subprocess.run(command + [str(tmp_path / "absent.gds"), "--pair", "pair"],
                            capture_output=True, text=True)
    no_pair = subprocess.run(command + [str(path)], capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    assert absent.returncode == 2
    assert no_pair.returncode != 0


# ----------------------------------------------------------------------------
# Drawn pair
# ----------------------------------------------------------------------------

def test_drawn_pair_has_a_closed_ring(tmp_path, capsys):
    require_magic()
    pair = DiffPair("pair", w=1, l=0.15, units=2)
    tcl = Tcl("pair")
    tcl.pins(pair.draw(tcl), pair.ports)
    magic.run(magic.script([tcl], ".", "pair.gds"), tmp_path, "pair")
    status, lines = run(capsys, tmp_path / "pair.gds", "--pair", "pair")
    assert status == 0, lines
    assert lines[0].startswith("PASS  pair  pair pair  ring closed")
