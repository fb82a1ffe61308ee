# ============================================================================
# test_device_row.py  Packed tracks and tied drains of a device row
# ============================================================================

import pytest

from blocks.vga.rows import TRACK_SPACE, DeviceRow
from kabcellkit.magic import Rect, Tcl
from kabcellkit.primitives import Mos
from kabcellkit.primitives.diffpair import PITCH

WIDTH = 216         # a 0.42/0.5 nfet's cell
DRAIN = 187         # its drain's middle from the cell's left edge
SOURCE = 29         # its source's middle


def nfet(name):
    return Mos(name, device="nfet_01v8", w=0.42, l=0.5)


def facing(second_x, **options):
    """Two nfets whose facing drain and source, on nets A and B, have tracks of their own."""
    devices = [(nfet("a"), {"D": "A", "G": "GA", "S": "VSS"}),
               (nfet("b"), {"D": "VSS", "G": "GB", "S": "B"})]
    return DeviceRow("row", devices, "VSS", positions=[100, second_x], packed=True, tied=True, **options)


def painted(tcl, layer):
    rects = []
    for box, line in zip(tcl.lines, tcl.lines[1:]):
        if line == f"paint {layer}" and box.startswith("box values"):
            rects.append(Rect(*(int(word) for word in box.split()[2:6])))
    return rects


# ----------------------------------------------------------------------------
# Packed tracks
# ----------------------------------------------------------------------------

def test_tracks_just_far_enough_apart_share_a_level():
    # A's track ends SHORT_REACH past its drain, B's starts SHORT_REACH before its source
    second_x = 100 + DRAIN + 2 * 60 + TRACK_SPACE - SOURCE
    pins = facing(second_x).draw(Tcl("row")).pins
    first, second = pins["A"][1], pins["B"][1]
    assert first.y0 == second.y0
    assert second.x0 - first.x1 == TRACK_SPACE


def test_tracks_just_too_close_take_two_levels():
    second_x = 100 + DRAIN + 2 * 60 + TRACK_SPACE - SOURCE - 1
    near = facing(second_x).draw(Tcl("row"))
    far = facing(second_x + 1).draw(Tcl("row"))
    assert abs(near.pins["A"][1].y0 - near.pins["B"][1].y0) == PITCH
    assert near.outer.height == far.outer.height + PITCH


@pytest.mark.parametrize("second_x", [600, 437])
def test_level_does_not_hang_on_the_order_of_the_devices(second_x):
    devices = [(nfet("a"), {"D": "A", "G": "GA", "S": "VSS"}),
               (nfet("b"), {"D": "VSS", "G": "GB", "S": "B"})]
    forward = DeviceRow("row", devices, "VSS", positions=[100, second_x], packed=True, tied=True)
    backward = DeviceRow("row", devices[::-1], "VSS", positions=[second_x, 100], packed=True, tied=True)
    one, other = forward.draw(Tcl("row")).pins, backward.draw(Tcl("row")).pins
    assert (one["A"][1].y0 == one["B"][1].y0) == (other["A"][1].y0 == other["B"][1].y0)
    assert {net: one[net][1].values() for net in "AB"} == {net: other[net][1].values() for net in "AB"}


def test_packed_tracks_reach_the_ends_of_the_row():
    drawn = facing(600).draw(Tcl("row"))
    first, second = drawn.pins["A"][1], drawn.pins["B"][1]
    inner_right = drawn.outer.x1 - 68 - drawn.outer.x0 - 68
    assert first.x0 == 100 and second.x1 == inner_right - 100


def test_track_named_full_runs_the_whole_row():
    drawn = facing(600, full=("A",)).draw(Tcl("row"))
    first, second = drawn.pins["A"][1], drawn.pins["B"][1]
    assert first.y0 != second.y0
    assert (first.x0, first.x1) == (100, second.x1)


def test_full_naming_no_track_fails():
    with pytest.raises(ValueError, match="NOPE in full"):
        facing(600, full=("NOPE",)).draw(Tcl("row"))


# ----------------------------------------------------------------------------
# Tied drains and sources
# ----------------------------------------------------------------------------

def test_tied_row_has_no_track_of_its_ring_net():
    drawn = facing(600).draw(Tcl("row"))
    assert drawn.pins["VSS"][0] == "metal1"
    assert drawn.pins["VSS"][1].y1 == 0


def test_tied_terminals_reach_the_bottom_band():
    tcl = Tcl("row")
    drawn = facing(600).draw(tcl)
    band = drawn.pins["VSS"][1]
    straps = [rect for rect in painted(tcl, "metal1") if rect.y0 == band.y0 and rect.width < 100]
    middles = sorted((rect.x0 + rect.x1) // 2 for rect in straps)
    assert middles == [100 + SOURCE, 600 + DRAIN]


def test_untied_row_keeps_its_ring_net_track():
    devices = [(nfet("a"), {"D": "A", "G": "GA", "S": "VSS"})]
    drawn = DeviceRow("row", devices, "VSS").draw(Tcl("row"))
    assert drawn.pins["VSS"][0] == "metal2"
