# ============================================================================
# test_transgate.py  TransmissionGate checks, netlist, resistance and layout
# ============================================================================

import math
import re

import pytest

from kabcellkit import magic, spice
from kabcellkit.magic import Tcl
from kabcellkit.primitives.base import ParameterError
from kabcellkit.primitives.transgate import TransmissionGate
from layout_reading import read_mag, require_magic

MISSING = object()
PORTS = ["A", "B", "EN", "ENB", "VDD", "VSS"]


def build(**changes):
    parameters = {key: value for key, value in changes.items() if value is not MISSING}
    return TransmissionGate("cell", **parameters)


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("nfet_w",     0.42),
    ("nfet_w",     0.425),
    ("pfet_w",     0.42),
    ("l",          0.15),
    ("l",          0.155),
    ("ring_width", 0.34),
    ("ring_width", 0.345),
])
def test_value_at_limit_passes(key, value):
    build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("nfet_w",     0.415),
    ("nfet_w",     0.422),
    ("pfet_w",     0.415),
    ("pfet_w",     2.001),
    ("l",          0.145),
    ("l",          0.152),
    ("l",          -0.15),
    ("ring_width", 0.335),
    ("ring_width", 0.342),
])
def test_value_past_limit_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key", ["nfet_w", "pfet_w", "l", "ring_width"])
def test_cleared_default_fails(key):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(**{key: None}).check()


@pytest.mark.parametrize("key, value", [
    ("nfet_w", "1"),
    ("pfet_w", True),
    ("l",      float("nan")),
])
def test_non_number_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match=r"\bkit\b.*nokit"):
        build(kit="nokit").check()


def test_garbled_cell_name_fails():
    with pytest.raises(ParameterError, match="name"):
        TransmissionGate("two words").check()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def instances(netlist):
    devices = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            devices[words[0]] = {"pins": words[1:5], "model": words[5], "line": line,
                                 "sizes": dict(word.split("=", 1) for word in words[6:])}
    return devices


@pytest.mark.parametrize("changes, sizes", [
    (dict(),                                    ((1.0, 0.15), (2.0, 0.15))),
    (dict(nfet_w=0.42, pfet_w=4.2, l=0.5),      ((0.42, 0.5), (4.2, 0.5))),
    (dict(nfet_w=3, pfet_w=0.42),               ((3.0, 0.15), (0.42, 0.15))),
])
def test_netlist_devices_and_sizes(changes, sizes):
    netlist = build(**changes).spice()
    devices = instances(netlist)
    subckt = [line.split() for line in netlist.splitlines() if line.startswith(".subckt")]

    assert subckt == [[".subckt", "cell"] + PORTS]
    assert set(devices) == {"XN", "XP"}
    assert devices["XN"]["pins"] == ["A", "EN", "B", "VSS"]
    assert devices["XP"]["pins"] == ["A", "ENB", "B", "VDD"]
    for (name, model), (w, l) in zip((("XN", "nfet_01v8"), ("XP", "pfet_01v8")), sizes):
        device = devices[name]
        assert device["model"] == f"sky130_fd_pr__{model}"
        assert set(device["sizes"]) == {"w", "l", "nf"}, device["line"]
        assert (float(device["sizes"]["w"]), float(device["sizes"]["l"])) == (w, l)
        assert device["sizes"]["nf"] == "1"
        assert not re.search(r"\bm\s*=", device["line"])


def test_whole_float_widths_render_like_integers():
    assert build(nfet_w=1, pfet_w=2).spice() == build(nfet_w=1.0, pfet_w=2.0).spice()


# ----------------------------------------------------------------------------
# On-resistance
# ----------------------------------------------------------------------------

# By hand at mid-rail, A and B at 0.9 V. Each gate is then 0.9 V from its
# source, about the threshold of either device under 0.9 V of body bias
# (near 0.77 V unbiased in the tt models, plus some 0.15 V of body effect),
# so both conduct in moderate inversion. The channel charge at threshold is
# Cox times 2 n UT ln 2, an overdrive of 47 mV with n = 1.3, and
#   k = u0 Cox W / L   nfet  0.0331 m2/Vs x 8.33 mF/m2 (tox 4.148 nm)
#                      pfet  0.00678 m2/Vs x 8.16 mF/m2 (tox 4.23 nm)
#   R = 1 / ((kn + kp) x 47 mV), 8.3 kOhm at 1/0.15 and 2/0.15 um.
# The estimate is held to a factor of 2, because a threshold 50 mV off moves
# the moderate-inversion charge by a factor of 1.7 either way.
UT = 0.025852
SLOPE = 1.3
MOBILITY = {"nfet": 0.0330735, "pfet": 0.00678452}
OXIDE = {"nfet": 4.148e-9, "pfet": 4.23e-9}


def hand_resistance(gate):
    overdrive = 2 * SLOPE * UT * math.log(2)
    conductance = 0
    for device, width in (("nfet", gate.nfet_w), ("pfet", gate.pfet_w)):
        oxide = 3.9 * 8.8541878128e-12 / OXIDE[device]
        conductance += MOBILITY[device] * oxide * width / gate.l * overdrive
    return 1 / conductance


def test_hand_estimate_at_default_size():
    assert hand_resistance(build()) == pytest.approx(8.34e3, rel=0.01)


RESISTANCE = """* on-resistance of {name} at tt
{header}
{netlist}
X1 a b en enb vdd 0 {name}
VDD vdd 0 1.8
VEN en 0 1.8
VENB enb 0 0
VA a 0 0.9
VB b a 0.01
.control
op
let resistance = 0.01 / abs(i(vb))
print resistance
alter ven dc=0
alter venb dc=1.8
op
let off_resistance = 0.01 / abs(i(vb))
print off_resistance
.endc
.end
"""


def test_resistance_at_mid_rail_matches_hand_estimate(tmp_path):
    gate = build()
    deck = RESISTANCE.format(name=gate.name, header=spice.corner_header("tt"), netlist=gate.spice())
    log = spice.run(deck, tmp_path, "switch")
    figures = spice.figures(log, ["resistance", "off_resistance"])
    assert 0.5 < figures["resistance"] / hand_resistance(gate) < 2
    assert figures["off_resistance"] > 1e9


# ----------------------------------------------------------------------------
# Tcl output
# ----------------------------------------------------------------------------

def test_layout_labels_every_port_once():
    text = build().layout().text()
    assert re.findall(r"^label (\S+) ", text, re.MULTILINE) == PORTS


@pytest.mark.parametrize("changes", [dict(), dict(nfet_w=4, pfet_w=0.42, l=0.5)])
def test_draw_paints_no_label_and_pins_lie_inside(changes):
    tcl = Tcl("cell")
    drawn = build(**changes).draw(tcl)
    outer = drawn.outer

    assert not any(line.startswith("label") for line in tcl.lines)
    assert list(drawn.pins) == PORTS
    assert {net: layer for net, (layer, _) in drawn.pins.items()} == {
        "A": "metal2", "B": "metal2", "EN": "metal2", "ENB": "metal2", "VDD": "metal1", "VSS": "metal1"}
    for layer, rect in drawn.pins.values():
        assert outer.x0 <= rect.x0 and rect.x1 <= outer.x1 and outer.y0 <= rect.y0 and rect.y1 <= outer.y1
    for net in ("A", "B"):
        rect = drawn.pins[net][1]
        assert (rect.x0, rect.x1) == (outer.x0, outer.x1)


def test_rings_follow_devices():
    text = build().layout().text()
    lines = text.splitlines()
    boxes = [(tuple(map(int, line.split()[2:])), after) for line, after in zip(lines, lines[1:])
             if line.startswith("box values")]
    painted = [box for box, after in boxes if after == "paint nwell"]
    origin = {after.split()[2]: box[:2] for box, after in boxes if after.startswith("magic::gencell")}

    assert len(re.findall(r"^paint psubdiff$", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^paint nsubdiff$", text, re.MULTILINE)) == 4
    assert len(painted) == 1
    x0, y0, x1, y1 = painted[0]
    inside = {name: x0 < x < x1 and y0 < y < y1 for name, (x, y) in origin.items()}
    assert inside == {"cell_n": False, "cell_p": True}


@pytest.mark.parametrize("changes", [
    dict(nfet_w=0.415),
    dict(pfet_w=0.415),
    dict(l=0.145),
    dict(ring_width=0.335),
    dict(kit="nokit"),
    dict(l=None),
])
def test_bad_gate_writes_no_tcl(changes):
    tcl = Tcl("cell")
    before = list(tcl.lines)
    with pytest.raises(ParameterError):
        build(**changes).draw(tcl)
    assert tcl.lines == before


# ----------------------------------------------------------------------------
# Layout in Magic
# ----------------------------------------------------------------------------

def test_layout_writes_gds_with_both_devices(tmp_path):
    require_magic()
    gate = TransmissionGate("probe")
    magic.run(magic.script([gate.layout()], ".", "probe.gds"), tmp_path, "probe")
    assert (tmp_path / "probe.gds").stat().st_size > 0

    _, uses = read_mag(tmp_path / "probe.mag")
    cells = sorted(use["cell"].rsplit("_", 1)[0] for use in uses.values())
    assert cells == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
    assert sorted(uses) == ["probe_n", "probe_p"]
