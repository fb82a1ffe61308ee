# ============================================================================
# test_capm10.py  MiM plate rule on generated and drawn layouts
# ============================================================================

import re
import shutil
import subprocess
import sys

import pytest

from blocks.vga.coupling import Coupling
from kabcellkit import magic, spice
from kabcellkit.magic import Tcl
from layout_reading import require_magic

# A failed import here would stop the collection of the whole suite, so each
# test of this file fails on its own instead.
try:
    import klayout.db as db
    from kabcellkit.checks import capm10
except ImportError as error:
    db = capm10 = None
    IMPORT_ERROR = error


@pytest.fixture(autouse=True)
def klayout_present():
    if db is None:
        pytest.fail(f"klayout cannot be imported ({IMPORT_ERROR}), so no plate can be checked")

# ----------------------------------------------------------------------------
# Generated layouts, nm
# ----------------------------------------------------------------------------
PLATE     = 10000
STRIP     = 1000
GRID      = 5
OUTSIDE   = 2000
DRAWN     = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
             "poly":  (66, 20), "li1":  (67, 20), "met1": (68, 20)}


class Drawing:
    def __init__(self, top="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, number, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*number)).insert(db.Box(left, bottom, right, top))

    def plate(self, cell=None):
        self.box(capm10.CAPM, 0, 0, PLATE, PLATE, cell)

    def strip(self, number, right):
        """A strip from outside the plate's left side that ends at x = right."""
        self.box(number, -OUTSIDE, 4000, right, 4000 + STRIP)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(capsys, *arguments):
    status = capm10.main([str(argument) for argument in arguments])
    return status, capsys.readouterr().out.splitlines()


def judged(tmp_path, capsys, drawing):
    return run(capsys, drawing.write(tmp_path / "cell.gds"))


# ----------------------------------------------------------------------------
# One plate
# ----------------------------------------------------------------------------

def test_plate_over_a_poly_edge_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.plate()
    drawing.strip(DRAWN["poly"], 5000)
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 1
    assert "FAIL  cell  capm.10  poly edge (5.000, 5.000) to (5.000, 4.000) um under a MiM plate" in lines
    assert all(line.startswith("FAIL  cell  capm.10  poly edge") for line in lines)


def test_plate_wholly_inside_one_nwell_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.plate()
    drawing.box(DRAWN["nwell"], -OUTSIDE, -OUTSIDE, PLATE + OUTSIDE, PLATE + OUTSIDE)
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 0
    assert lines == ["PASS  cell  capm.10  1 MiM plate, no edge of nwell, diff, tap, poly, li1, met1 under them"]


def test_plate_alone_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.plate()
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 0
    assert "1 MiM plate," in lines[0]


@pytest.mark.parametrize("layer", ["poly", "met1"])
@pytest.mark.parametrize("end, status", [(0, 0), (GRID, 1)])
def test_edge_on_the_boundary_passes_and_one_step_inside_fails(tmp_path, capsys, layer, end, status):
    drawing = Drawing()
    drawing.plate()
    drawing.strip(DRAWN[layer], end)
    found, lines = judged(tmp_path, capsys, drawing)
    assert found == status, lines
    if status:
        assert f"FAIL  cell  capm.10  {layer} edge (0.005, 5.000) to (0.005, 4.000) um under a MiM plate" in lines


@pytest.mark.parametrize("end, status", [(PLATE, 0), (PLATE - GRID, 1)])
def test_well_edge_along_the_far_side(tmp_path, capsys, end, status):
    drawing = Drawing()
    drawing.plate()
    drawing.box(DRAWN["nwell"], -OUTSIDE, -OUTSIDE, end, PLATE + OUTSIDE)
    found, lines = judged(tmp_path, capsys, drawing)
    assert found == status, lines


@pytest.mark.parametrize("layer", list(DRAWN))
def test_each_layer_is_caught(tmp_path, capsys, layer):
    drawing = Drawing()
    drawing.plate()
    drawing.strip(DRAWN[layer], 5000)
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 1
    assert {line.split("  ")[3].split()[0] for line in lines} == {layer}


def test_island_wholly_under_the_plate_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.plate()
    drawing.box(DRAWN["li1"], 3000, 3000, 4000, 4000)
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 1
    assert len(lines) == 4


@pytest.mark.parametrize("datatype, status", [(16, 1), (20, 1), (5, 0), (44, 0)])
@pytest.mark.parametrize("layer", [67, 68])
def test_li1_and_met1_take_the_decks_datatypes(tmp_path, capsys, layer, datatype, status):
    drawing = Drawing()
    drawing.plate()
    drawing.strip((layer, datatype), 5000)
    found, lines = judged(tmp_path, capsys, drawing)
    assert found == status, lines


@pytest.mark.parametrize("number", [(66, 13), (69, 20), (70, 20), (71, 20), (89, 20)])
def test_other_layers_are_not_judged(tmp_path, capsys, number):
    drawing = Drawing()
    drawing.plate()
    drawing.strip(number, 5000)
    assert judged(tmp_path, capsys, drawing)[0] == 0


def test_shape_beside_the_plate_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.plate()
    drawing.box(DRAWN["met1"], PLATE, 0, PLATE + STRIP, PLATE)
    assert judged(tmp_path, capsys, drawing)[0] == 0


def test_no_plate_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.strip(DRAWN["poly"], 5000)
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 0
    assert "0 MiM plates," in lines[0]


def test_plate_in_a_placed_subcell(tmp_path, capsys):
    drawing = Drawing("block")
    unit = drawing.layout.create_cell("sky130_fd_pr__cap_mim_m3_1_UNIT")
    drawing.plate(unit)
    drawing.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(20000, 7000))))
    drawing.box(DRAWN["met1"], 15000, 9000, 20000 + GRID, 10000)
    status, lines = judged(tmp_path, capsys, drawing)
    assert status == 1
    assert "FAIL  block  capm.10  met1 edge (20.005, 10.000) to (20.005, 9.000) um under a MiM plate" in lines


# ----------------------------------------------------------------------------
# Several files
# ----------------------------------------------------------------------------

def clean_and_faulty(tmp_path):
    paths = []
    for name, end in (("clean", 0), ("faulty", GRID)):
        drawing = Drawing(name)
        drawing.plate()
        drawing.strip(DRAWN["diff"], end)
        paths.append(drawing.write(tmp_path / f"{name}.gds"))
    return paths


@pytest.mark.parametrize("faulty_first", [True, False])
def test_two_files_one_faulty(tmp_path, capsys, faulty_first):
    paths = clean_and_faulty(tmp_path)
    if faulty_first:
        paths.reverse()
    status, lines = run(capsys, *paths)
    assert status == 1
    verdicts = {}
    for line in lines:
        verdict, cell = line.split("  ")[:2]
        verdicts.setdefault(cell, set()).add(verdict)
    assert verdicts == {"clean": {"PASS"}, "faulty": {"FAIL"}}


def test_folder_stands_for_every_gds_in_it(tmp_path, capsys):
    clean_and_faulty(tmp_path)
    (tmp_path / "notes.txt").write_text("not a layout\n")
    status, lines = run(capsys, tmp_path)
    assert status == 1
    assert lines[0].startswith("PASS  clean  ")
    assert all(line.startswith("FAIL  faulty  ") for line in lines[1:])


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def clean(tmp_path):
    drawing = Drawing()
    drawing.plate()
    return drawing.write(tmp_path / "cell.gds")


def test_missing_file_fails(tmp_path, capsys):
    status, lines = run(capsys, clean(tmp_path), tmp_path / "absent.gds")
    assert status == 2
    assert lines[-1] == f"ERROR  {tmp_path / 'absent.gds'}: no such file"


def test_folder_without_gds_fails(tmp_path, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    status, lines = run(capsys, folder)
    assert status == 2
    assert lines == [f"ERROR  {folder}: no GDS in this folder, so no layout was built"]


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        whole = clean(tmp_path).read_bytes()
        content = whole[:len(whole) // 2]
    path.write_bytes(content)
    status, lines = run(capsys, path)
    assert status == 2
    assert lines[0].startswith(f"ERROR  {path}: not readable")


def test_layout_without_a_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    status, lines = run(capsys, path)
    assert status == 2
    assert lines == [f"ERROR  {path}: holds no cell"]


def test_unreadable_file_beside_a_faulty_one_still_fails_as_unread(tmp_path, capsys):
    faulty = clean_and_faulty(tmp_path)[1]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    status, lines = run(capsys, faulty, garbled)
    assert status == 2
    assert lines[0].startswith("FAIL  faulty  ")
    assert lines[-1].startswith("ERROR")


def test_command_line_exit_codes(tmp_path):
    clean_path, faulty_path = clean_and_faulty(tmp_path)
    command = [sys.executable, "-m", "kabcellkit.checks.capm10"]
    results = {name: subprocess.run(command + arguments, capture_output=True, text=True)
               for name, arguments in (("clean", [str(clean_path)]), ("faulty", [str(faulty_path)]),
                                       ("absent", [str(tmp_path / "absent.gds")]), ("none", []))}
    assert results["clean"].returncode == 0, results["clean"].stdout + results["clean"].stderr
    assert results["faulty"].returncode == 1
    assert results["absent"].returncode == 2
    assert results["none"].returncode != 0


# ----------------------------------------------------------------------------
# Drawn coupling cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def coupling_gds(tmp_path_factory):
    require_magic()
    folder = tmp_path_factory.mktemp("coupling")
    cell = Coupling("coupling")
    tcl = Tcl("coupling")
    tcl.pins(cell.draw(tcl), cell.ports)
    magic.run(magic.script([tcl], ".", "coupling.gds"), folder, "coupling")
    return folder / "coupling.gds"


def test_drawn_coupling_cell_passes(coupling_gds, capsys):
    status, lines = run(capsys, coupling_gds)
    assert status == 0, lines
    assert lines == ["PASS  coupling  capm.10  4 MiM plates, no edge of nwell, diff, tap, poly, li1, met1 under them"]


def test_met1_under_a_drawn_plate_fails(coupling_gds, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(coupling_gds))
    top = layout.top_cells()[0]
    plates = capm10.shapes(layout, top, capm10.CAPM).merged()
    plate = sorted(plates.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))[0].bbox()
    top.shapes(layout.layer(68, 20)).insert(db.Box(plate.left - 1000, plate.bottom + 1000,
                                                   plate.left + GRID, plate.bottom + 1340))
    path = tmp_path / "coupling.gds"
    layout.write(str(path))
    status, lines = run(capsys, path)
    assert status == 1
    x = (plate.left + GRID) / 1000
    assert any(line.startswith(f"FAIL  coupling  capm.10  met1 edge ({x:.3f}, ") for line in lines), lines


# ----------------------------------------------------------------------------
# Cross-check with the kit's own deck
# ----------------------------------------------------------------------------
# The kit's KLayout deck holds capm.10 in its FEOL group, which is off by
# default, so its layer lines and capm.10 lines are run alone in KLayout.
DECK_LINE = re.compile(r"^((li|m1)_wildcard = |(diff|tap|nwell|poly|li|m1|capm) = |capm\.and\(.*capm\.10)")


def kit_deck_count(gds, folder):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the kit's deck cannot be run")
    deck = spice.pdk_root() / spice.KIT / "libs.tech" / "klayout" / "drc" / f"{spice.KIT}.lydrc"
    lines = [line for line in deck.read_text().splitlines() if DECK_LINE.match(line)]
    assert sum("capm.10" in line for line in lines) == 6, lines
    script = folder / "capm10.drc"
    script.write_text("\n".join(['source($input)', 'report("capm.10", $report)', "deep"] + lines) + "\n")
    report = folder / "capm10.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"input={gds}",
                             "-rd", f"report={report}"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return report.read_text().count("<item>")


@pytest.mark.parametrize("layer, end", [("poly", 5000), ("met1", GRID), ("tap", 0), ("nwell", PLATE + OUTSIDE)])
def test_edge_count_agrees_with_the_kits_deck(tmp_path, capsys, layer, end):
    drawing = Drawing()
    drawing.plate()
    drawing.box(DRAWN["li1"], 3000, 6000, 4000, 7000)
    drawing.strip(DRAWN[layer], end)
    path = drawing.write(tmp_path / "cell.gds")
    lines = run(capsys, path)[1]
    assert len([line for line in lines if line.startswith("FAIL")]) == kit_deck_count(path, tmp_path)


def test_drawn_coupling_cell_agrees_with_the_kits_deck(coupling_gds, tmp_path):
    assert kit_deck_count(coupling_gds, tmp_path) == 0
