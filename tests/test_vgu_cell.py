# ============================================================================
# test_vgu_cell.py  VGU cell netlist, gate resistor and floorplan rows
# ============================================================================

import re

import pytest

from blocks.vga.cells import load_sizes
from blocks.vga.rows import SHORT_REACH, DeviceRow
from blocks.vga.vgu import PORTS, Vgu
from kabcellkit import spice
from kabcellkit.magic import LayoutError, Rect, Tcl
from kabcellkit.primitives import Mos

RUN = spice.ROOT / "build" / "tests" / "vgu_cell"


def unit():
    return Vgu("vgu", load_sizes())


def top_lines(netlist):
    body = netlist.split(".subckt vgu ")[1].split(".ends vgu")[0]
    return [line for line in body.splitlines()[1:] if line.strip()]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_in_order():
    netlist = unit().spice()
    assert re.search(r"^\.subckt vgu (.*)$", netlist, re.M)[1].split() == PORTS


def test_every_part_is_defined_once():
    netlist = unit().spice()
    for name in ("vgu_pair", "vgu_tail", "vgu_rgn", "vgu_rgp", "vgu"):
        assert len(re.findall(rf"^\.subckt {name} ", netlist, re.M)) == 1


def test_devices_and_sizes():
    sizes = load_sizes()["vgu"]
    lines = {line.split()[0]: line.split() for line in top_lines(unit().spice())}
    assert lines["XPAIR"] == ["XPAIR", "INP", "INN", "OUTP", "OUTN", "TAIL", "VSS", "vgu_pair"]
    assert lines["XTAIL"] == ["XTAIL", "TAIL", "VBN", "VSS", "vgu_tail"]
    follower = f"w={sizes['follower_w']:g} l={sizes['follower_l']:g} nf=1".split()
    assert lines["Xvgu_fn"] == ["Xvgu_fn", "VDD", "GN", "OUTN", "VSS", "sky130_fd_pr__nfet_01v8", *follower]
    assert lines["Xvgu_fp"] == ["Xvgu_fp", "VDD", "GP", "OUTP", "VSS", "sky130_fd_pr__nfet_01v8", *follower]
    # the pfet sits on the VBL side of the string, its gate on VSS, its well on VDD
    assert lines["Xvgu_pn"][1:6] == ["RN", "VSS", "VBL", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert lines["XRGN"] == ["XRGN", "RN", "GN", "VSS", "vgu_rgn"]
    assert lines["XRGP"] == ["XRGP", "RP", "GP", "VSS", "vgu_rgp"]


def test_no_multiplier_and_no_ideal_element():
    for line in unit().spice().splitlines():
        if line.startswith("*") or line.startswith("."):
            continue
        assert " m=" not in line
        assert line[0].upper() == "X", line


# ----------------------------------------------------------------------------
# Gate resistor
# ----------------------------------------------------------------------------

DECK = """\
VGU gate resistor: pfet and string at VBL
{header}
.include {netlist}
vdd vdd 0 1.8
vbl vbl 0 1.25
{pfet}
xr rn gn 0 {string}
* 1 uA drawn out of the follower's gate through the gate resistor
itest gn 0 1u
.control
op
let drop = v(vbl) - v(gn)
print drop
.endc
.end
"""


def test_gate_resistor_matches_the_study_at_tt():
    RUN.mkdir(parents=True, exist_ok=True)
    path = RUN / "vgu.spice"
    path.write_text(unit().spice())
    cell = unit()
    # the cell's own pfet line with the bench's nodes
    pfet = cell.switches.spice_lines()[0].split()
    assert pfet[1:5] == ["RN", "VSS", "VBL", "VDD"]
    pfet[1:5] = ["rn", "0", "vbl", "vdd"]
    deck = DECK.format(header=spice.corner_header("tt").strip(), netlist=path, pfet=" ".join(pfet),
                       string=cell.resistors[0].name)
    log = spice.run(deck, RUN, "gate")
    ohm = spice.figures(log, ["drop"])["drop"] / 1e-6
    # the pfet gives about 10 kOhm and the string about 22 kOhm at tt
    assert ohm == pytest.approx(load_sizes()["vgu"]["gate_resistor_ohm"], rel=0.1)


# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

def nfet(name, w=1.0):
    return Mos(name, device="nfet_01v8", w=w, l=0.15)


def test_row_of_two_kinds_fails():
    pfet = Mos("p", device="pfet_01v8", w=1.0, l=0.15)
    with pytest.raises(ValueError, match="one device kind"):
        DeviceRow("row", [(nfet("n"), {"D": "A", "G": "B", "S": "C"}),
                          (pfet, {"D": "A", "G": "B", "S": "C"})], "VSS")


def test_gate_net_on_a_drain_fails():
    row = DeviceRow("row", [(nfet("n"), {"D": "A", "G": "A", "S": "C"})], "VSS")
    with pytest.raises(ValueError, match="on a gate and on a drain"):
        row.draw(Tcl("row"))


def test_device_in_the_ring_margin_fails():
    row = DeviceRow("row", [(nfet("n"), {"D": "A", "G": "B", "S": "C"})], "VSS", positions=[99])
    with pytest.raises(ValueError, match="margin"):
        row.draw(Tcl("row"))


def test_short_track_stays_under_its_device():
    devices = [(nfet("a"), {"D": "VDD", "G": "GA", "S": "SA"}),
               (nfet("b"), {"D": "VDD", "G": "GB", "S": "SB"})]
    drawn = DeviceRow("row", devices, "VSS", positions=[100, 2000], short=("GA", "GB")).draw(Tcl("row"))
    first, second = drawn.pins["GA"][1], drawn.pins["GB"][1]
    width = nfet("a").size()[0]
    assert first.x1 < second.x0
    assert first.width == 2 * SHORT_REACH and first.x0 == 100 + width // 2 - SHORT_REACH
    # a track not named short runs the whole row
    assert drawn.pins["VDD"][1].width > second.x1 - first.x0


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_layout_labels_every_port_once():
    cell = unit()
    tcl = Tcl("vgu")
    tcl.pins(cell.draw(tcl), cell.ports)
    labels = re.findall(r"^label (\S+) ", tcl.text(), re.M)
    assert labels == PORTS


def test_column_off_its_pin_fails():
    cell = unit()
    pin = ("metal2", Rect(0, 0, 1000, 64))
    with pytest.raises(LayoutError, match="misses its pin"):
        cell.column(Tcl("vgu"), "OUTN", pin, ("metal2", Rect(2000, 500, 3000, 564)), 500)


def test_column_from_metal1_fails():
    cell = unit()
    with pytest.raises(LayoutError, match="not metal2"):
        cell.column(Tcl("vgu"), "VSS", ("metal1", Rect(0, 0, 1000, 64)),
                    ("metal2", Rect(0, 500, 1000, 564)), 500)


def test_nokit_fails():
    with pytest.raises(Exception, match="nokit"):
        Vgu("vgu", load_sizes(), kit="nokit").spice()


def test_riser_that_misses_the_ring_above_fails():
    from kabcellkit.magic import Drawn
    start = Drawn(Rect(0, 0, 1000, 500))
    ring = Drawn(Rect(0, 800, 1050, 1300))
    with pytest.raises(LayoutError, match="misses the ring"):
        unit().riser(Tcl("vgu"), ("metal2", Rect(100, 100, 900, 164)), start, ring)


def test_track_of_the_ring_net_reaches_both_side_bands():
    pfet = Mos("p", device="pfet_01v8", w=2.0, l=0.15)
    row = DeviceRow("row", [(pfet, {"D": "GN", "G": "VSS", "S": "VDD"})], "VDD")
    tcl = Tcl("row")
    drawn = row.draw(tcl)
    vias = [line for index, line in enumerate(tcl.lines[1:], start=1)
            if line == "paint via1" and tcl.lines[index - 1].startswith("box values")]
    track = drawn.pins["VDD"][1]
    boxes = [tcl.lines[index - 1] for index, line in enumerate(tcl.lines) if line == "paint metal2"]
    reach = [box for box in boxes if box.startswith("box values") and int(box.split()[2]) < 0]
    assert len(reach) == 1 and int(reach[0].split()[4]) > drawn.outer.x1 - 68
    assert track.x0 > 0 and len(vias) >= 2
