# ============================================================================
# test_mirror.py  Mirror checks, netlist, row order and layout
# ============================================================================

import re
from fractions import Fraction

import pytest

from kabcellkit import magic
from kabcellkit.magic import Tcl
from kabcellkit.primitives.base import ParameterError
from kabcellkit.primitives.mirror import Mirror
from layout_reading import require_magic

MISSING = object()
GOOD = dict(device="nfet_01v8", w=1, l=0.15, branches={"REF": 1, "OUT": 8})


def build(**changes):
    parameters = {**GOOD, **changes}
    parameters = {key: value for key, value in parameters.items() if value is not MISSING}
    return Mirror("cell", **parameters)


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("w",          0.42),
    ("w",          0.425),
    ("l",          0.15),
    ("device",     "pfet_01v8"),
    ("branches",   {"A": 1}),
    ("branches",   {"A": 2.0, "B": 1}),
    ("diode",      "REF"),
    ("diode",      "OUT"),
    ("dummies",    1),
    ("ring_width", 0.34),
    ("ring_width", 0.345),
    ("rows",       1),
])
def test_value_at_limit_passes(key, value):
    build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("w",          0.415),
    ("w",          0.422),
    ("l",          0.145),
    ("l",          0.152),
    ("device",     "nofet"),
    ("device",     "nfet_01v8_lvt"),
    ("branches",   {}),
    ("branches",   [("A", 1)]),
    ("branches",   {"A": 0}),
    ("branches",   {"A": -1}),
    ("branches",   {"A": 1.5}),
    ("branches",   {"A": "1"}),
    ("branches",   {"A": True}),
    ("branches",   {"A": float("nan")}),
    ("branches",   {"A": float("inf")}),
    ("branches",   {"two words": 1}),
    ("branches",   {1: 1}),
    ("branches",   {"G": 1}),
    ("branches",   {"S": 1}),
    ("branches",   {"s": 1}),
    ("branches",   {"OUT": 1, "out": 2}),
    ("diode",      "NONE"),
    ("diode",      "ref"),
    ("diode",      "G"),
    ("dummies",    0),
    ("dummies",    1.5),
    ("ring_width", 0.335),
    ("ring_width", 0.342),
    ("rows",       0),
    ("rows",       1.5),
    ("rows",       3),
])
def test_value_past_limit_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("device",   None),
    ("w",        MISSING),
    ("l",        MISSING),
    ("branches", MISSING),
])
def test_missing_parameter_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("w",          "1"),
    ("l",          float("nan")),
    ("dummies",    "1"),
    ("ring_width", "0.34"),
])
def test_non_number_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match=r"\bkit\b.*nokit"):
        build(kit="nokit").check()


def test_garbled_cell_name_fails():
    with pytest.raises(ParameterError, match="name"):
        Mirror("two words", **GOOD).check()


@pytest.mark.parametrize("branches, diode, ports", [
    ({"REF": 1, "OUT": 8}, None,  ["REF", "OUT", "G", "S"]),
    ({"OUT": 8, "REF": 1}, None,  ["OUT", "REF", "G", "S"]),
    ({"REF": 1, "OUT": 8}, "REF", ["REF", "OUT", "S"]),
    ({"TAIL": 8},          None,  ["TAIL", "G", "S"]),
])
def test_ports(branches, diode, ports):
    assert build(branches=branches, diode=diode).ports == ports


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def instances(netlist):
    devices = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            devices.append({"name": words[0], "pins": words[1:5], "model": words[5], "line": line,
                            "sizes": dict(word.split("=", 1) for word in words[6:])})
    return devices


@pytest.mark.parametrize("device, w, l, branches, diode, dummies", [
    ("nfet_01v8", 4,    0.5,  {"OUT": 8},           None,  1),
    ("nfet_01v8", 2,    0.5,  {"REF": 1, "OUT": 4}, "REF", 1),
    ("pfet_01v8", 0.42, 0.15, {"REF": 2, "OUT": 3}, "OUT", 2),
])
def test_netlist(device, w, l, branches, diode, dummies):
    mirror = build(device=device, w=w, l=l, branches=branches, diode=diode, dummies=dummies)
    netlist = mirror.spice()
    devices = instances(netlist)
    gate = diode or "G"
    subckt = [line.split() for line in netlist.splitlines() if line.startswith(".subckt")]

    assert len(subckt) == 1 and subckt[0][2:] == mirror.ports
    assert len({device["name"].upper() for device in devices}) == len(devices)
    for name, count in branches.items():
        assert sum(device["pins"] == [name, gate, "S", "S"] for device in devices) == count
    assert sum(device["pins"] == ["S"] * 4 for device in devices) == 2 * dummies
    assert len(devices) == sum(branches.values()) + 2 * dummies
    for each in devices:
        assert each["model"] == f"sky130_fd_pr__{device}"
        assert set(each["sizes"]) == {"w", "l", "nf"}, each["line"]
        assert (float(each["sizes"]["w"]), float(each["sizes"]["l"])) == (w, l)
        assert float(each["sizes"]["nf"]) == 1
        assert not re.search(r"\bm\s*=", each["line"])


def test_whole_float_counts_render_like_integers():
    assert build(branches={"REF": 1.0, "OUT": 8.0}, dummies=1.0).spice() == build().spice()


# ----------------------------------------------------------------------------
# Row order
# ----------------------------------------------------------------------------

def centroid_offsets(row):
    """Each branch's centroid distance from the row's centre, in unit pitches."""
    centre = Fraction(len(row) - 1, 2)
    places = {}
    for position, name in enumerate(row):
        places.setdefault(name, []).append(position)
    return {name: abs(Fraction(sum(spots), len(spots)) - centre) for name, spots in places.items()}


def nearest(count, total):
    # An odd branch in an even row sits half a pitch off, shared over its units.
    return Fraction(1, 2 * count) if total % 2 == 0 and count % 2 else Fraction(0)


def test_order_of_one_to_eight():
    assert build(branches={"REF": 1, "OUT": 8}).order() == ["OUT"] * 4 + ["REF"] + ["OUT"] * 4


@pytest.mark.parametrize("branches", [
    {"REF": 1, "OUT": 8},
    {"REF": 2, "OUT": 2},
    {"A": 1, "B": 3},
    {"B": 3, "A": 1},
    {"A": 2, "B": 5},
    {"A": 5, "B": 2},
    {"A": 3, "B": 4},
    {"A": 4, "B": 3},
    {"A": 1, "B": 2, "C": 4},
    {"A": 3, "B": 3, "C": 1},
    {"REF": 1, "T1": 8, "T2": 8, "T3": 8, "T4": 8},
])
def test_centroids_as_near_as_counts_allow(branches):
    row = build(branches=branches).order()
    offsets = centroid_offsets(row)

    assert {name: row.count(name) for name in branches} == branches
    assert len(row) == sum(branches.values())
    for name, count in branches.items():
        assert offsets[name] == nearest(count, len(row)), (name, row)


def test_three_single_units_leave_two_off_centre():
    row = build(branches={"A": 1, "B": 1, "C": 1}).order()
    assert sorted(centroid_offsets(row).values()) == [0, 1, 1]


def test_equal_halves_are_interleaved():
    row = build(branches={"A": 4, "B": 4}).order()
    runs = [len(match.group()) for match in re.finditer(r"A+|B+", "".join(row))]
    assert max(runs) <= 2, row


# ----------------------------------------------------------------------------
# Tcl output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("branches, diode", [
    ({"REF": 1, "OUT": 4}, None),
    ({"REF": 1, "OUT": 4}, "REF"),
])
def test_layout_labels_every_port_once(branches, diode):
    mirror = build(branches=branches, diode=diode)
    labels = re.findall(r"^label (\S+) ", mirror.layout().text(), re.MULTILINE)
    assert labels == mirror.ports


@pytest.mark.parametrize("diode", [None, "REF"])
def test_draw_paints_no_label_and_pins_lie_inside(diode):
    mirror = build(diode=diode)
    tcl = Tcl("cell")
    drawn = mirror.draw(tcl)
    outer = drawn.outer

    assert not any(line.startswith("label") for line in tcl.lines)
    assert list(drawn.pins) == mirror.ports
    for layer, rect in drawn.pins.values():
        assert layer == "metal2"
        assert outer.x0 <= rect.x0 and rect.x1 <= outer.x1 and outer.y0 <= rect.y0 and rect.y1 <= outer.y1


@pytest.mark.parametrize("device, tap", [("nfet_01v8", "psubdiff"), ("pfet_01v8", "nsubdiff")])
def test_ring_kind_follows_device(device, tap):
    text = build(device=device).layout().text()
    assert f"paint {tap}" in text
    assert ("paint nwell" in text) == (device == "pfet_01v8")


@pytest.mark.parametrize("changes", [
    dict(w=0.415),
    dict(branches={"A": 0}),
    dict(diode="NONE"),
    dict(dummies=0),
    dict(ring_width=0.335),
    dict(kit="nokit"),
    dict(w=MISSING),
])
def test_bad_mirror_writes_no_tcl(changes):
    tcl = Tcl("cell")
    before = list(tcl.lines)
    with pytest.raises(ParameterError):
        build(**changes).draw(tcl)
    assert tcl.lines == before


# ----------------------------------------------------------------------------
# Layout in Magic
# ----------------------------------------------------------------------------

def test_layout_writes_gds_with_units_alike(tmp_path):
    require_magic()
    mirror = Mirror("probe", device="pfet_01v8", w=1, l=0.5, branches={"REF": 1, "OUT": 2}, diode="REF")
    magic.run(magic.script([mirror.layout()], ".", "probe.gds"), tmp_path, "probe")
    assert (tmp_path / "probe.gds").stat().st_size > 0

    # every unit and dummy is one generator use in the same orientation
    text = (tmp_path / "probe.mag").read_text()
    transforms = re.findall(r"^transform (-?\d+) (-?\d+) -?\d+ (-?\d+) (-?\d+) -?\d+$", text, re.MULTILINE)
    assert len(re.findall(r"^use sky130_fd_pr__pfet_01v8_", text, re.MULTILINE)) == 5
    assert len(transforms) == 5 and len(set(transforms)) == 1


# ----------------------------------------------------------------------------
# Several rows
# ----------------------------------------------------------------------------

def test_rows_share_every_branch_alike():
    mirror = build(branches={"REF": 2, "OUT": 8}, rows=2)
    rows = mirror.layout_rows()
    assert len(rows) == 2 and rows[0] == rows[1]
    assert sorted(rows[0]) == ["OUT"] * 4 + ["REF"]
    names = [unit["name"] for unit in mirror.units_list()]
    assert len(names) == len(set(names)) == 10 + 4


@pytest.mark.parametrize("diode", [None, "REF"])
def test_rows_keep_one_pin_per_port_inside_one_ring(diode):
    single = build(branches={"REF": 2, "OUT": 8}, diode=diode)
    double = build(branches={"REF": 2, "OUT": 8}, diode=diode, rows=2)
    tcl = Tcl("cell")
    drawn = double.draw(tcl)
    assert list(drawn.pins) == double.ports
    assert drawn.outer.height > single.draw(Tcl("cell")).outer.height
    assert sum(line.startswith("magic::gencell") for line in tcl.lines) == 14
    for _, rect in drawn.pins.values():
        assert drawn.outer.x0 <= rect.x0 and rect.x1 <= drawn.outer.x1
