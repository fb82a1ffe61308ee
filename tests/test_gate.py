# ============================================================================
# test_gate.py  Gate checks, netlists, switching and layout
# ============================================================================

import re

import pytest

from kabcellkit import magic, spice
from kabcellkit.magic import Tcl, units
from kabcellkit.primitives import Gate, ParameterError
from kabcellkit.primitives.gate import RING_WIDTH
from layout_reading import placed, read_mag, require_magic, shapes

MISSING = object()
PORTS = {"inv": ["A", "Y", "VDD", "VSS"], "nand2": ["A", "B", "Y", "VDD", "VSS"]}
LAYERS = {"A": "metal2", "B": "metal2", "Y": "metal2", "VDD": "metal1", "VSS": "metal1"}
GOOD = dict(kind="inv", wn=0.42, wp=0.84, l=0.15)


def build(name="cell", **changes):
    parameters = {**GOOD, **changes}
    parameters = {key: value for key, value in parameters.items() if value is not MISSING}
    return Gate(name, **parameters)


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("wn",   0.42),
    ("wn",   0.425),
    ("wp",   0.42),
    ("wp",   0.425),
    ("l",    0.15),
    ("l",    0.155),
    ("kind", "inv"),
    ("kind", "nand2"),
])
def test_value_at_limit_passes(key, value):
    build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("wn", 0.415),
    ("wn", 0.422),
    ("wp", 0.415),
    ("wp", 0.842),
    ("l",  0.145),
    ("l",  0.152),
    ("l",  -0.15),
])
def test_value_past_limit_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("kind", ["nor2", "INV", "nand3", "", 2])
def test_unknown_kind_fails(kind):
    with pytest.raises(ParameterError, match=r"\bkind\b"):
        build(kind=kind).check()


def test_unknown_kind_has_no_ports():
    with pytest.raises(ParameterError, match=r"\bkind\b"):
        build(kind="nor2").ports


@pytest.mark.parametrize("key", ["kind", "wn", "wp", "l"])
def test_missing_parameter_fails(key):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(**{key: MISSING}).check()


@pytest.mark.parametrize("key, value", [
    ("wn", "0.42"),
    ("wp", True),
    ("l",  float("nan")),
    ("l",  "0.15"),
    ("wp", float("inf")),
])
def test_garbled_parameter_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match=r"\bkit\b.*nokit"):
        build(kit="nokit").check()


def test_garbled_cell_name_fails():
    with pytest.raises(ParameterError, match="name"):
        build("two words").check()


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


# pins are drain, gate, source, body
EXPECTED = {
    "inv": {
        "XN": (["Y", "A", "VSS", "VSS"], "nfet_01v8"),
        "XP": (["Y", "A", "VDD", "VDD"], "pfet_01v8"),
    },
    "nand2": {
        "XN1": (["Y", "A", "MID", "VSS"], "nfet_01v8"),
        "XN2": (["MID", "B", "VSS", "VSS"], "nfet_01v8"),
        "XP1": (["Y", "A", "VDD", "VDD"], "pfet_01v8"),
        "XP2": (["Y", "B", "VDD", "VDD"], "pfet_01v8"),
    },
}


@pytest.mark.parametrize("kind", ["inv", "nand2"])
@pytest.mark.parametrize("wn, wp, l", [(0.42, 0.84, 0.15), (1.0, 0.42, 0.5), (0.84, 2.2, 0.15)])
def test_netlist_ports_and_devices(kind, wn, wp, l):
    netlist = build(kind=kind, wn=wn, wp=wp, l=l).spice()
    devices = instances(netlist)
    subckt = [line.split() for line in netlist.splitlines() if line.startswith(".subckt")]
    ends = [line.split() for line in netlist.splitlines() if line.startswith(".ends")]

    assert subckt == [[".subckt", "cell"] + PORTS[kind]]
    assert ends == [[".ends", "cell"]]
    assert set(devices) == set(EXPECTED[kind])
    for name, (pins, model) in EXPECTED[kind].items():
        device = devices[name]
        width = wn if model == "nfet_01v8" else wp
        assert device["pins"] == pins, device["line"]
        assert device["model"] == f"sky130_fd_pr__{model}"
        assert set(device["sizes"]) == {"w", "l", "nf"}, device["line"]
        assert (float(device["sizes"]["w"]), float(device["sizes"]["l"])) == (width, l)
        assert device["sizes"]["nf"] == "1"
        assert not re.search(r"\bm\s*=", device["line"])


def test_whole_float_widths_render_like_integers():
    assert build(wn=1, wp=2).spice() == build(wn=1.0, wp=2.0).spice()


# ----------------------------------------------------------------------------
# Switching at tt
# ----------------------------------------------------------------------------

# The inverters differ only in wp, so a stronger pfet must give a higher
# threshold. The standard sizes should switch near mid-rail.
INVERTERS = """* inverter thresholds at tt
{header}
{netlists}
XWEAK a y_weak vdd 0 inv_weak
XMID a y_mid vdd 0 inv_mid
XSTRONG a y_strong vdd 0 inv_strong
CWEAK y_weak 0 5f
CMID y_mid 0 5f
CSTRONG y_strong 0 5f
VDD vdd 0 1.8
VA a 0 pwl(0 0 1u 1.8)
.control
tran 1n 1u
meas tran vm_weak find v(a) when v(y_weak)=v(a)
meas tran vm_mid find v(a) when v(y_mid)=v(a)
meas tran vm_strong find v(a) when v(y_strong)=v(a)
meas tran y_start find v(y_mid) at=0
meas tran y_end find v(y_mid) at=1u
.endc
.end
"""


def test_inverter_threshold_follows_pfet_width(tmp_path):
    gates = [build(f"inv_{label}", wn=0.42, wp=wp) for label, wp in
             (("weak", 0.42), ("mid", 0.84), ("strong", 1.68))]
    deck = INVERTERS.format(header=spice.corner_header("tt"),
                            netlists="".join(gate.spice() for gate in gates))
    log = spice.run(deck, tmp_path, "inverters")
    figures = spice.figures(log, ["vm_weak", "vm_mid", "vm_strong", "y_start", "y_end"])

    assert figures["vm_weak"] < figures["vm_mid"] < figures["vm_strong"]
    assert 0.7 < figures["vm_mid"] < 1.1
    assert figures["y_start"] > 1.79 and figures["y_end"] < 0.01


# A rises with B high, B falls with A high, then A falls with B low, so
# every input pair but A and B both low is passed and Y falls only in the middle.
NAND = """* NAND2 switching at tt
{header}
{netlist}
X1 a b y vdd 0 {name}
CL y 0 5f
VDD vdd 0 1.8
VA a 0 pwl(0 0 1u 1.8 2u 1.8 3u 0)
VB b 0 pwl(0 1.8 1u 1.8 2u 0 3u 0)
.control
tran 1n 3u
meas tran vm_a find v(a) when v(y)=v(a) cross=1
meas tran vm_b find v(b) when v(y)=v(b) td=1.5u cross=1
meas tran y_a0_b1 find v(y) at=0
meas tran y_a1_b1 find v(y) at=1u
meas tran y_a1_b0 find v(y) at=2u
meas tran y_a0_b0 find v(y) at=3u
meas tran y_late_min min v(y) from=2u to=3u
print y_late_min
.endc
.end
"""


def test_nand2_truth_table_and_thresholds(tmp_path):
    gate = build("nand", kind="nand2", wn=0.84, wp=0.84)
    deck = NAND.format(header=spice.corner_header("tt"), netlist=gate.spice(), name=gate.name)
    log = spice.run(deck, tmp_path, "nand")
    names = ["vm_a", "vm_b", "y_a0_b1", "y_a1_b1", "y_a1_b0", "y_a0_b0", "y_late_min"]
    figures = spice.figures(log, names)

    assert figures["y_a1_b1"] < 0.01
    for name in ("y_a0_b1", "y_a1_b0", "y_a0_b0", "y_late_min"):
        assert figures[name] > 1.79, name
    for name in ("vm_a", "vm_b"):
        assert 0.6 < figures[name] < 1.2, name


# ----------------------------------------------------------------------------
# Tcl output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["inv", "nand2"])
def test_layout_labels_every_port_once(kind):
    text = build(kind=kind).layout().text()
    assert re.findall(r"^label (\S+) ", text, re.MULTILINE) == PORTS[kind]


@pytest.mark.parametrize("kind", ["inv", "nand2"])
@pytest.mark.parametrize("wn, wp, l", [(0.42, 0.84, 0.15), (2, 0.42, 0.5)])
def test_pins_lie_across_the_cell(kind, wn, wp, l):
    tcl = Tcl("cell")
    drawn = build(kind=kind, wn=wn, wp=wp, l=l).draw(tcl)
    outer = drawn.outer
    band = units(RING_WIDTH)

    assert not any(line.startswith("label") for line in tcl.lines)
    assert list(drawn.pins) == PORTS[kind]
    assert {net: layer for net, (layer, _) in drawn.pins.items()} == {net: LAYERS[net] for net in PORTS[kind]}
    for layer, rect in drawn.pins.values():
        assert outer.x0 <= rect.x0 and rect.x1 <= outer.x1 and outer.y0 <= rect.y0 and rect.y1 <= outer.y1
    for net in PORTS[kind][:-2]:
        rect = drawn.pins[net][1]
        assert (rect.x0, rect.x1) == (outer.x0 + band // 2, outer.x1 - band // 2)
    tracks = sorted((drawn.pins[net][1].y0, drawn.pins[net][1].y1) for net in PORTS[kind][:-2])
    assert all(low[1] < high[0] for low, high in zip(tracks, tracks[1:]))


@pytest.mark.parametrize("changes", [
    dict(wn=0.415),
    dict(wp=0.415),
    dict(l=0.145),
    dict(kind="nor2"),
    dict(kit="nokit"),
    dict(wn=None),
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

def labels(path):
    """Each label of a .mag as (layer, rect) by its text."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "rlabel":
            found.setdefault(words[-1], []).append((words[1], tuple(int(word) for word in words[2:6])))
    return found


def inside(small, large):
    return large[0] <= small[0] and large[1] <= small[1] and small[2] <= large[2] and small[3] <= large[3]


def covered(intervals, low, high):
    reach = low
    for start, end in sorted(intervals):
        if start > reach:
            return False
        reach = max(reach, end)
    return reach >= high


def ring_around(rects, boxes, band):
    """The tap forms one shape whose four bands are unbroken, outside every box and around them all."""
    pieces = shapes(rects)
    if len(pieces) != 1:
        return False
    x0, y0, x1, y1 = pieces[0]
    bottom, top, left, right = y0 + band // 2, y1 - band // 2, x0 + band // 2, x1 - band // 2
    sides = [
        ([(r[0], r[2]) for r in rects if r[1] <= bottom <= r[3]], x0, x1),
        ([(r[0], r[2]) for r in rects if r[1] <= top <= r[3]], x0, x1),
        ([(r[1], r[3]) for r in rects if r[0] <= left <= r[2]], y0, y1),
        ([(r[1], r[3]) for r in rects if r[0] <= right <= r[2]], y0, y1),
    ]
    inner = (x0 + band, y0 + band, x1 - band, y1 - band)
    return (all(covered(*side) for side in sides)
            and all(inside(box, inner) for box in boxes)
            and not any(r[0] < inner[2] and inner[0] < r[2] and r[1] < inner[3] and inner[1] < r[3]
                        for r in rects))


def test_ring_reading_sees_a_gap():
    band = 68
    closed = [(0, 0, 500, 68), (0, 432, 500, 500), (0, 0, 68, 500), (432, 0, 500, 500)]
    gapped = [(0, 0, 200, 68), (260, 0, 500, 68)] + closed[1:]
    box = (150, 150, 300, 300)
    assert ring_around(closed, [box], band)
    assert not ring_around(gapped, [box], band)
    assert not ring_around(closed, [(50, 150, 300, 300)], band)


@pytest.mark.parametrize("kind, wn, wp, devices", [
    ("inv",   0.42, 0.84, {"n": ["n"], "p": ["p"]}),
    ("nand2", 0.84, 0.84, {"n": ["n1", "n2"], "p": ["p1", "p2"]}),
])
def test_magic_layout_pins_and_rings(tmp_path, kind, wn, wp, devices):
    require_magic()
    gate = Gate("probe", kind=kind, wn=wn, wp=wp, l=0.15)
    magic.run(magic.script([gate.layout()], ".", "probe.gds"), tmp_path, "probe")
    assert (tmp_path / "probe.gds").stat().st_size > 0

    layers, uses = read_mag(tmp_path / "probe.mag")
    found = labels(tmp_path / "probe.mag")
    band = units(RING_WIDTH)

    # one label per port, on its layer and on painted metal
    assert sorted(found) == sorted(PORTS[kind])
    for net, places in found.items():
        assert len(places) == 1, net
        layer, rect = places[0]
        assert layer == LAYERS[net]
        assert any(inside(rect, shape) for shape in shapes(layers[layer])), net

    # every device in the ring of its body, the nwell over the pfets
    boxes = {name: placed(use["transform"], use["box"]) for name, use in uses.items()}
    assert sorted(boxes) == sorted(f"probe_{label}" for labels in devices.values() for label in labels)
    nfets = [boxes[f"probe_{label}"] for label in devices["n"]]
    pfets = [boxes[f"probe_{label}"] for label in devices["p"]]
    ptap = layers["psubdiff"] + layers["psubdiffcont"]
    ntap = layers["nsubdiff"] + layers["nsubdiffcont"]
    assert ring_around(ptap, nfets, band)
    assert ring_around(ntap, pfets, band)
    assert not ring_around(ptap, pfets, band)
    assert any(all(inside(box, well) for box in pfets) for well in shapes(layers["nwell"]))
    assert not any(inside(box, well) for box in nfets for well in shapes(layers["nwell"]))
