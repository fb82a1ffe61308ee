# ============================================================================
# test_pnparray.py  PnpArray checks, netlist, simulation and geometry
# ============================================================================

import math
import re

import pytest

from kabcellkit import magic, spice
from kabcellkit.magic import Tcl
from kabcellkit.primitives import ParameterError, PnpArray
from kabcellkit.primitives.pnparray import CELL, STEP, TAP_INSET
from layout_reading import corners_of, placed, read_mag, require_magic, shapes, touch

MISSING = object()
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PORTS = {8: ["E1", "E8", "B", "VSS"], 0: ["E1", "B", "VSS"]}


def build(**changes):
    parameters = {key: value for key, value in changes.items() if value is not MISSING}
    return PnpArray("cell", **parameters)


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("outer",      8),
    ("outer",      0),
    ("outer",      8.0),
    ("ring_width", 0.34),
    ("ring_width", 0.345),
])
def test_value_at_limit_passes(key, value):
    build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("outer",      9),
    ("outer",      7),
    ("outer",      1),
    ("outer",      -1),
    ("outer",      24),
    ("outer",      8.5),
    ("ring_width", 0.335),
    ("ring_width", 0.342),
])
def test_value_past_limit_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("outer",      "8"),
    ("outer",      True),
    ("outer",      float("nan")),
    ("ring_width", "0.34"),
    ("ring_width", float("inf")),
])
def test_non_number_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key", ["outer", "ring_width"])
def test_missing_parameter_fails(key):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(**{key: None}).check()


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match=r"\bkit\b.*nokit"):
        build(kit="nokit").check()


def test_garbled_cell_name_fails():
    with pytest.raises(ParameterError, match="name"):
        PnpArray("two words").check()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def instances(netlist):
    devices = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            devices.append({"name": words[0], "pins": words[1:4], "model": words[4], "rest": words[5:]})
    return devices


def subckt_ports(netlist):
    lines = [line for line in netlist.splitlines() if line.startswith(".subckt")]
    assert len(lines) == 1, netlist
    return lines[0].split()[2:]


@pytest.mark.parametrize("outer", [8, 0])
def test_netlist_devices_and_ports(outer):
    array = build(outer=outer)
    netlist = array.spice()
    devices = instances(netlist)

    assert array.ports == PORTS[outer]
    assert subckt_ports(netlist) == PORTS[outer]
    assert len(devices) == 1 + outer
    assert len({device["name"] for device in devices}) == len(devices)
    assert all(device["model"] == MODEL and device["rest"] == [] for device in devices)
    assert not re.search(r"\bm\s*=", netlist)

    # collector, base, emitter as the kit's subcircuit orders them
    centre = [device for device in devices if device["pins"] == ["VSS", "B", "E1"]]
    around = [device for device in devices if device["pins"] == ["VSS", "B", "E8"]]
    assert [device["name"] for device in centre] == ["XQ0"]
    assert len(around) == outer


def test_whole_float_count_renders_like_integer():
    assert build(outer=8.0).spice() == build(outer=8).spice()


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# Both emitters are fed 10 uA with base and collector grounded, so E8 runs
# each outer device at an eighth of the centre's current density.

BIAS = """* pnp array {name} at {corner}
{header}
{netlist}
X1 {nodes} {name}
I1 0 e1 10u
{second}
.control
op
let vbe = v(e1)
let dvbe = v(e1) - {e8}
print vbe
print dvbe
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("outer", [8, 0])
def test_vbe_and_delta_vbe_by_hand(tmp_path, corner, outer):
    array = PnpArray("pnp", outer=outer)
    deck = BIAS.format(name=array.name, corner=corner, header=spice.corner_header(corner),
                       netlist=array.spice(), nodes="e1 e8 0 0" if outer else "e1 0 0",
                       second="I2 0 e8 10u" if outer else "", e8="v(e8)" if outer else "v(e1)")
    found = spice.figures(spice.run(deck, tmp_path, "pnp"), ["vbe", "dvbe"])

    # VBE near 0.74 V at 27 C, falling about 1.7 mV/K
    temperature = spice.corners()[corner]["temp"]
    assert found["vbe"] == pytest.approx(0.74 - 0.0017 * (temperature - 27), abs=0.03)

    # kT/q ln 8 between the centre and the outer eight
    thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    assert found["dvbe"] == pytest.approx(thermal * math.log(8) if outer else 0, abs=0.002)


# ----------------------------------------------------------------------------
# Tcl output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("outer", [8, 0])
def test_layout_labels_every_port_once(outer):
    text = build(outer=outer).layout().text()
    assert sorted(re.findall(r"^label (\S+) ", text, re.MULTILINE)) == sorted(PORTS[outer])


@pytest.mark.parametrize("outer", [8, 0])
def test_pins_are_met2_tracks_and_the_ring(outer):
    drawn = build(outer=outer).draw(Tcl("cell"))
    assert set(drawn.pins) == set(PORTS[outer])
    assert drawn.pins["VSS"][0] == "metal1"
    assert {drawn.pins[net][0] for net in PORTS[outer] if net != "VSS"} == {"metal2"}


@pytest.mark.parametrize("changes", [
    dict(outer=7),
    dict(outer="8"),
    dict(ring_width=0.335),
    dict(kit="nokit"),
])
def test_bad_array_writes_no_tcl(changes):
    tcl = Tcl("cell")
    before = list(tcl.lines)
    with pytest.raises(ParameterError):
        build(**changes).draw(tcl)
    assert tcl.lines == before


def test_two_arrays_share_a_parent():
    tcl = Tcl("parent")
    PnpArray("core").draw(tcl)
    with tcl.moved(5000, 0):
        PnpArray("vbl", outer=0).draw(tcl)
    assert len(set(tcl.instances)) == len(tcl.instances) == 10


# ----------------------------------------------------------------------------
# Geometry in Magic
# ----------------------------------------------------------------------------

def area(rect):
    return (rect[2] - rect[0]) * (rect[3] - rect[1])


def overlap(first, second):
    return (first[0] < second[2] and second[0] < first[2]
            and first[1] < second[3] and second[1] < first[3])


@pytest.mark.parametrize("outer, ring_width", [(8, 0.34), (0, 0.34), (8, 0.5)])
def test_drawn_array(tmp_path, outer, ring_width):
    require_magic()
    array = PnpArray("holder", outer=outer, ring_width=ring_width)
    tcl = Tcl("holder")
    drawn = array.draw(tcl)
    tcl.pins(drawn, array.ports)
    magic.run(magic.script([tcl], tmp_path, tmp_path / "holder.gds"), tmp_path, "holder")
    layers, uses = read_mag(tmp_path / "holder.mag")

    # kit cells on the generator's own step, one orientation, centre at the centre
    size = 3 if outer else 1
    assert len(uses) == size * size
    assert {use["cell"] for use in uses.values()} == {KIT_CELL}
    assert {tuple(use["transform"][i] for i in (0, 1, 3, 4)) for use in uses.values()} == {(1, 0, 0, 1)}
    boxes = {name.removeprefix("holder_"): placed(use["transform"], use["box"]) for name, use in uses.items()}
    assert {(box[2] - box[0], box[3] - box[1]) for box in boxes.values()} == {(CELL, CELL)}
    origins = sorted((box[0], box[1]) for box in boxes.values())
    assert origins == sorted((column * STEP, row * STEP) for row in range(size) for column in range(size))
    outline = corners_of(drawn.outer)
    centre = ((outline[0] + outline[2]) / 2, (outline[1] + outline[3]) / 2)
    middle = boxes["Q0"]
    assert ((middle[0] + middle[2]) / 2, (middle[1] + middle[3]) / 2) == centre

    # one closed ring of tap: exactly the frame of the outer box, abutting the collector taps
    width = round(ring_width * 200)
    tap = layers["psubdiff"] + layers["psubdiffcont"]
    assert shapes(tap) == [outline]
    hole = (outline[0] + width, outline[1] + width, outline[2] - width, outline[3] - width)
    assert not any(overlap(rect, hole) for rect in tap)
    assert sum(area(rect) for rect in tap) == area(outline) - area(hole)
    devices = (min(box[0] for box in boxes.values()), min(box[1] for box in boxes.values()),
               max(box[2] for box in boxes.values()), max(box[3] for box in boxes.values()))
    assert hole == (devices[0] + TAP_INSET, devices[1] + TAP_INSET, devices[2] - TAP_INSET, devices[3] - TAP_INSET)

    # the centre emitter's track: one via, over the centre and at most one neighbour
    _, track = drawn.pins["E1"]
    track = corners_of(track)
    assert len([via for via in layers["via1"] if touch(via, track)]) == 1
    crossed = sorted(name for name, box in boxes.items() if overlap(box, track))
    assert crossed == (["Q0", "Q4"] if outer else ["Q0"])
    if outer:
        assert boxes["Q4"][:2] == (0, STEP)
