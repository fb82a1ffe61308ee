# ============================================================================
# test_primitives.py  Mos, DiffPair and GuardRing checks, netlists and geometry
# ============================================================================

import re

import pytest

from kabcellkit import magic
from kabcellkit.magic import Tcl
from kabcellkit.primitives import DiffPair, GuardRing, Mos, ParameterError
from layout_reading import corners_of, placed, read_mag, require_magic, shapes, touch

MISSING = object()
PAIR_PORTS = ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"]

GOOD = {
    Mos:       dict(device="nfet_01v8", w=1, l=0.15),
    DiffPair:  dict(w=1, l=0.15, units=4),
    GuardRing: dict(kind="p", box=(0, 0, 2, 2), width=0.34, net="VSS"),
}

def build(primitive, **changes):
    parameters = {**GOOD[primitive], **changes}
    parameters = {key: value for key, value in parameters.items() if value is not MISSING}
    return primitive("cell", **parameters)


def name_of(value):
    return getattr(value, "__name__", None)


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("primitive, key, value", [
    (Mos,       "w",          0.42),
    (Mos,       "w",          0.425),
    (Mos,       "l",          0.15),
    (Mos,       "nf",         1),
    (Mos,       "device",     "pfet_01v8"),
    (DiffPair,  "w",          0.42),
    (DiffPair,  "l",          0.15),
    (DiffPair,  "units",      2),
    (DiffPair,  "units",      4),
    (DiffPair,  "dummies",    1),
    (DiffPair,  "ring_width", 0.34),
    (GuardRing, "width",      0.34),
    (GuardRing, "width",      0.345),
    (GuardRing, "kind",       "p"),
    (GuardRing, "kind",       "n"),
    (GuardRing, "box",        (0, 0, 0.5, 0.5)),
], ids=name_of)
def test_value_at_limit_passes(primitive, key, value):
    build(primitive, **{key: value}).check()


@pytest.mark.parametrize("primitive, key, value", [
    (Mos,       "w",          0.415),
    (Mos,       "w",          0.422),
    (Mos,       "l",          0.145),
    (Mos,       "l",          0.152),
    (Mos,       "nf",         0),
    (Mos,       "nf",         1.5),
    (Mos,       "device",     "nofet"),
    (DiffPair,  "w",          0.415),
    (DiffPair,  "w",          0.422),
    (DiffPair,  "l",          0.145),
    (DiffPair,  "units",      3),
    (DiffPair,  "units",      0),
    (DiffPair,  "units",      4.5),
    (DiffPair,  "dummies",    0),
    (DiffPair,  "ring_width", 0.335),
    (DiffPair, "ring_width", 0.342),
    (GuardRing, "width",      0.335),
    (GuardRing, "width", 0.342),
    (GuardRing, "kind",       "x"),
    (GuardRing, "box",        (0, 0, 0.495, 0.5)),
    (GuardRing, "box",        (0, 0, 2)),
    (GuardRing, "box", (0, 0, 2.002, 2)),
    (GuardRing, "net",        "V SS"),
], ids=name_of)
def test_value_past_limit_fails(primitive, key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(primitive, **{key: value}).check()


@pytest.mark.parametrize("primitive, key", [
    (Mos,       "device"),
    (Mos,       "w"),
    (Mos,       "l"),
    (DiffPair,  "w"),
    (DiffPair,  "l"),
    (DiffPair,  "units"),
    (GuardRing, "kind"),
    (GuardRing, "box"),
    (GuardRing, "width"),
    (GuardRing, "net"),
], ids=name_of)
def test_missing_parameter_fails(primitive, key):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(primitive, **{key: MISSING}).check()


@pytest.mark.parametrize("primitive, key, value", [
    (Mos,       "w",          "1"),
    (Mos,       "l",          "0.15"),
    (Mos,       "nf",         "1"),
    (Mos,       "w",          True),
    (DiffPair,  "w",          "1"),
    (DiffPair,  "l",          float("nan")),
    (DiffPair,  "units",      "4"),
    (DiffPair,  "dummies",    "1"),
    (DiffPair,  "ring_width", "0.34"),
    (GuardRing, "width",      "0.34"),
    (GuardRing, "box",        ("0", "0", "2", "2")),
], ids=name_of)
def test_non_number_fails(primitive, key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(primitive, **{key: value}).check()


@pytest.mark.parametrize("primitive", [Mos, DiffPair, GuardRing], ids=name_of)
def test_unknown_kit_fails(primitive):
    with pytest.raises(ParameterError, match=r"\bkit\b.*nokit"):
        build(primitive, kit="nokit").check()


@pytest.mark.parametrize("primitive", [Mos, DiffPair, GuardRing], ids=name_of)
def test_garbled_cell_name_fails(primitive):
    with pytest.raises(ParameterError, match="name"):
        primitive("two words", **GOOD[primitive]).check()


@pytest.mark.parametrize("key, value", [
    ("units",   4),
    ("dummies", 1),
])
def test_whole_float_count_renders_like_integer(key, value):
    assert build(DiffPair, **{key: float(value)}).spice() == build(DiffPair, **{key: value}).spice()


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def instances(netlist):
    devices = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            devices.append({"pins": words[1:5], "model": words[5], "line": line,
                            "sizes": dict(word.split("=", 1) for word in words[6:])})
    return devices


def subckt_ports(netlist):
    lines = [line for line in netlist.splitlines() if line.startswith(".subckt")]
    assert len(lines) == 1, netlist
    return lines[0].split()[2:]


def assert_sizes(device, model, w, l, nf):
    assert device["model"] == f"sky130_fd_pr__{model}"
    assert set(device["sizes"]) == {"w", "l", "nf"}, device["line"]
    assert float(device["sizes"]["w"]) == w
    assert float(device["sizes"]["l"]) == l
    assert float(device["sizes"]["nf"]) == nf
    assert not re.search(r"\bm\s*=", device["line"])


@pytest.mark.parametrize("device, w, l, nf", [
    ("nfet_01v8", 0.42, 0.15, 1),
    ("pfet_01v8", 2,    0.5,  4),
])
def test_mos_netlist(device, w, l, nf):
    netlist = build(Mos, device=device, w=w, l=l, nf=nf).spice()
    devices = instances(netlist)

    assert subckt_ports(netlist) == ["D", "G", "S", "B"]
    assert len(devices) == 1
    assert devices[0]["pins"] == ["D", "G", "S", "B"]
    assert_sizes(devices[0], device, w, l, nf)


@pytest.mark.parametrize("units", [2, 4, 6])
@pytest.mark.parametrize("dummies", [1, 2])
def test_pair_netlist(units, dummies):
    netlist = build(DiffPair, w=0.42, l=0.5, units=units, dummies=dummies).spice()
    devices = instances(netlist)
    side_a = [device for device in devices if device["pins"][:2] == ["OUTN", "INP"]]
    side_b = [device for device in devices if device["pins"][:2] == ["OUTP", "INN"]]
    dummy = [device for device in devices if device["pins"] == ["VSS"] * 4]

    assert subckt_ports(netlist) == PAIR_PORTS
    assert len(devices) == 2 * units + 4 * dummies
    assert len(side_a) == len(side_b) == units
    assert len(dummy) == 4 * dummies
    assert all(device["pins"][2:] == ["TAIL", "VSS"] for device in side_a + side_b)
    for device in devices:
        assert_sizes(device, "nfet_01v8", 0.42, 0.5, 1)


def test_ring_netlist_has_no_device():
    ring = build(GuardRing, net="VSUB")
    assert ring.ports == ["VSUB"]
    assert instances(ring.spice()) == []


# ----------------------------------------------------------------------------
# Pair placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("units, top, bottom", [
    (2, "AB",     "BA"),
    (4, "ABBA",   "BAAB"),
    (6, "ABBAAB", "BAABBA"),
])
def test_pair_rows(units, top, bottom):
    assert build(DiffPair, units=units).rows() == [top, bottom]


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_pair_centroids_coincide(units):
    rows = build(DiffPair, units=units).rows()

    def centroid(side):
        points = [(x, y) for y, row in enumerate(rows) for x, each in enumerate(row) if each == side]
        return [sum(axis) / len(points) for axis in zip(*points)]

    assert centroid("A") == pytest.approx(centroid("B"))


# ----------------------------------------------------------------------------
# Tcl output
# ----------------------------------------------------------------------------

def test_pair_layout_labels_every_port_once():
    text = build(DiffPair, units=4).layout().text()
    labels = re.findall(r"^label (\S+) ", text, re.MULTILINE)
    assert sorted(labels) == sorted(PAIR_PORTS)


@pytest.mark.parametrize("primitive, changes", [
    (DiffPair,  dict(units=3)),
    (DiffPair,  dict(w=0.415)),
    (DiffPair,  dict(dummies=0)),
    (DiffPair,  dict(ring_width=0.335)),
    (DiffPair,  dict(kit="nokit")),
    (DiffPair, dict(ring_width=0.342)),
    (Mos,       dict(w=0.415)),
    (Mos,       dict(nf=2)),
    (GuardRing, dict(kind="x")),
], ids=name_of)
def test_bad_primitive_writes_no_tcl(primitive, changes):
    tcl = Tcl("cell")
    before = list(tcl.lines)
    with pytest.raises(ParameterError):
        build(primitive, **changes).draw(tcl)
    assert tcl.lines == before


def test_bad_pair_layout_raises():
    with pytest.raises(ParameterError, match="units"):
        build(DiffPair, units=3).layout()


# ----------------------------------------------------------------------------
# Generator geometry in Magic
# ----------------------------------------------------------------------------

ORIGIN = (300, 200)
CHANNEL = {"nfet_01v8": "nmos", "pfet_01v8": "pmos"}


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="magic"):
        require_magic()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT"):
        require_magic()


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("w, l", [(1, 0.15), (2, 0.5)])
@pytest.mark.parametrize("gate", ["top", "bottom"])
def test_mos_matches_generator(tmp_path, device, w, l, gate):
    require_magic()
    mos = Mos("probe", device=device, w=w, l=l)
    tcl = Tcl("holder")
    terminals = mos.draw(tcl, *ORIGIN, gate)
    magic.run(magic.script([tcl], tmp_path, tmp_path / "holder.gds"), tmp_path, "holder")

    # generator cell as placed in the holder
    _, uses = read_mag(tmp_path / "holder.mag")
    use = uses["probe"]
    layers, _ = read_mag(tmp_path / f"{use['cell']}.mag")
    box = placed(use["transform"], use["box"])
    metal = [placed(use["transform"], shape) for shape in shapes(layers["metal1"])]
    channel = placed(use["transform"], layers[CHANNEL[device]][0])

    # prediction against the generator
    assert (box[2] - box[0], box[3] - box[1]) == mos.size()
    assert box == corners_of(terminals["box"])
    assert corners_of(terminals["S"]) in metal
    assert corners_of(terminals["D"]) in metal
    gate_metal = [shape for shape in metal if shape not in
                  (corners_of(terminals["S"]), corners_of(terminals["D"]))]
    assert len(gate_metal) == 1 and touch(corners_of(terminals["G"]), gate_metal[0])
    assert (channel[1], channel[3]) == (terminals["channel"].y0, terminals["channel"].y1)
