# ============================================================================
# test_resstring.py  ResString checks, netlist, value and geometry
# ============================================================================

import re

import pytest

from kabcellkit import magic, spice
from kabcellkit.magic import Tcl
from kabcellkit.primitives import ParameterError
from kabcellkit.primitives.resstring import ResString
from layout_reading import corners_of, groups, placed, read_mag, require_magic, shapes, touch

MISSING = object()
GOOD = dict(device="res_high_po", w=0.35, segment_l=10, segments=2, dummies=1)


def build(**changes):
    parameters = {**GOOD, **changes}
    parameters = {key: value for key, value in parameters.items() if value is not MISSING}
    return ResString("cell", **parameters)


# ----------------------------------------------------------------------------
# Parameter limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("device",    "res_xhigh_po"),
    ("w",         0.35),
    ("w",         0.69),
    ("w",         1.41),
    ("segment_l", 0.51),
    ("segment_l", 10.01),
    ("segments",  1),
    ("segments",  2.0),
    ("dummies",   1),
])
def test_value_at_limit_passes(key, value):
    build(**{key: value}).check()


def test_shortest_xhigh_segment_passes():
    build(device="res_xhigh_po", w=1.41, segment_l=0.51).check()


@pytest.mark.parametrize("key, value", [
    ("device",    "res_generic_po"),
    ("device",    "res_high_po_0p35"),
    ("device",    None),
    ("w",         0.34),
    ("w",         0.36),
    ("w",         0.70),
    ("w",         1.40),
    ("w",         2.85),
    ("segment_l", 0.5),
    ("segment_l", 0.505),
    ("segment_l", 10.005),
    ("segment_l", 10.002),
    ("segment_l", -10),
    ("segments",  0),
    ("segments",  1.5),
    ("dummies",   0),
    ("dummies",   1.5),
])
def test_value_past_limit_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key, value", [
    ("w",         "0.35"),
    ("segment_l", "10"),
    ("segment_l", float("nan")),
    ("segments",  "2"),
    ("dummies",   True),
])
def test_non_number_fails(key, value):
    with pytest.raises(ParameterError, match=rf"\b{key}\b"):
        build(**{key: value}).check()


@pytest.mark.parametrize("key", ["segment_l", "segments"])
def test_missing_parameter_fails(key):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(**{key: MISSING}).check()


@pytest.mark.parametrize("key", ["device", "w", "dummies"])
def test_cleared_default_fails(key):
    with pytest.raises(ParameterError, match=rf"\b{key}\b.*missing"):
        build(**{key: None}).check()


def test_unknown_kit_fails():
    with pytest.raises(ParameterError, match=r"\bkit\b.*nokit"):
        build(kit="nokit").check()


def test_garbled_cell_name_fails():
    with pytest.raises(ParameterError, match="name"):
        ResString("two words", **GOOD).check()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def instances(netlist):
    devices = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            devices.append({"name": words[0], "pins": words[1:4], "model": words[4], "line": line,
                            "sizes": dict(word.split("=", 1) for word in words[5:])})
    return devices


@pytest.mark.parametrize("device, w, code", [
    ("res_high_po",  0.35, "0p35"),
    ("res_high_po",  1.41, "1p41"),
    ("res_xhigh_po", 0.69, "0p69"),
])
@pytest.mark.parametrize("segments, dummies", [(1, 1), (2, 1), (5, 2)])
def test_netlist_devices_and_sizes(device, w, code, segments, dummies):
    netlist = build(device=device, w=w, segment_l=4.2, segments=segments, dummies=dummies).spice()
    devices = instances(netlist)
    subckt = [line for line in netlist.splitlines() if line.startswith(".subckt")]
    dummy = [each for each in devices if each["pins"] == ["VSS"] * 3]

    assert subckt == [".subckt cell A B VSS"]
    assert len(devices) == segments + 2 * dummies
    assert len(dummy) == 2 * dummies
    for each in devices:
        assert each["model"] == f"sky130_fd_pr__{device}_{code}"
        assert each["sizes"] == {"l": "4.2"}, each["line"]
        assert each["pins"][2] == "VSS"
        assert not re.search(r"\bm\s*=", each["line"])


@pytest.mark.parametrize("segments", [1, 2, 3, 6])
def test_netlist_is_one_chain_from_a_to_b(segments):
    devices = [each for each in instances(build(segments=segments).spice())
               if each["pins"] != ["VSS"] * 3]
    expected = ["A"] + [f"n{number}" for number in range(1, segments)] + ["B"]

    assert [each["name"] for each in devices] == [f"XR{number}" for number in range(1, segments + 1)]
    assert [each["pins"][0] for each in devices] + [devices[-1]["pins"][1]] == expected
    for first, second in zip(devices, devices[1:]):
        assert first["pins"][1] == second["pins"][0]


def test_whole_float_counts_render_like_integers():
    assert build(segments=2.0, dummies=1.0).spice() == build().spice()


# ----------------------------------------------------------------------------
# Value
# ----------------------------------------------------------------------------

# By hand from the tt models, with weff the width less its narrowing terms:
#   high_po 0.35 x 10  weff = 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152
#                      body = 325 * (10 + 0.247) / 0.326152  = 10210.81
#                      head = 345.8312 / (0.326152 + 0.1558) =   717.56
#   xhigh_po 0.69 x 5  weff = 0.69 - 0.056                  = 0.634
#                      body = 2000 * (5 - 0.0592) / 0.634    = 15586.12
#                      heads = 2 * 188.2 / (0.634 + 1.41)   =   184.15
#   high_po 1.41 x 2   weff = 1.41 - 0.001                  = 1.409
#                      body = 325 * (2 + 0.247) / 1.409      =   518.29
#                      head = 345.8312 / (1.409 + 0.1558)   =   221.01
@pytest.mark.parametrize("changes, ohms", [
    (dict(), 2 * (10210.81 + 717.56)),
    (dict(device="res_xhigh_po", w=0.69, segment_l=5, segments=3), 3 * (15586.12 + 184.15)),
    (dict(w=1.41, segment_l=2, segments=4), 4 * (518.29 + 221.01)),
])
def test_value_by_hand(changes, ohms):
    assert build(**changes).value() == pytest.approx(ohms, rel=1e-5)


def test_sheet_override_moves_only_the_body():
    string = build()
    assert string.value(sheet=650) - string.value() == pytest.approx(2 * 10210.81, rel=1e-5)


def test_bad_string_has_no_value():
    with pytest.raises(ParameterError, match="segments"):
        build(segments=0).value()


OPERATING_POINT = """* resistance of {name} at tt
{header}
{netlist}
X1 top 0 0 {name}
V1 top 0 1
.control
op
let resistance = -1 / v1#branch
print resistance
.endc
.end
"""


@pytest.mark.parametrize("changes", [
    dict(),
    dict(device="res_xhigh_po", w=0.69, segment_l=5, segments=3, dummies=2),
])
def test_value_matches_ngspice(tmp_path, changes):
    string = build(**changes)
    deck = OPERATING_POINT.format(name=string.name, header=spice.corner_header("tt"),
                                  netlist=string.spice())
    log = spice.run(deck, tmp_path, "string")
    assert spice.figures(log, ["resistance"])["resistance"] == pytest.approx(string.value(), rel=0.03)


# ----------------------------------------------------------------------------
# Tcl output
# ----------------------------------------------------------------------------

def test_two_strings_share_a_parent():
    tcl = Tcl("parent")
    ResString("left", **GOOD).draw(tcl)
    with tcl.moved(2000, 0):
        ResString("right", **GOOD).draw(tcl)
    assert len(set(tcl.instances)) == len(tcl.instances) == 2 * (GOOD["segments"] + 2)


def test_layout_labels_every_port_once():
    text = build().layout().text()
    assert re.findall(r"^label (\S+) ", text, re.MULTILINE) == ["A", "B", "VSS"]


@pytest.mark.parametrize("changes", [
    dict(segments=0),
    dict(w=0.36),
    dict(segment_l=0.5),
    dict(dummies=0),
    dict(kit="nokit"),
])
def test_bad_string_writes_no_tcl(changes):
    tcl = Tcl("cell")
    before = list(tcl.lines)
    with pytest.raises(ParameterError):
        build(**changes).draw(tcl)
    assert tcl.lines == before


# ----------------------------------------------------------------------------
# Generator geometry in Magic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    dict(),
    dict(device="res_xhigh_po", w=0.69, segment_l=5, segments=3, dummies=2),
])
def test_string_matches_generator(tmp_path, changes):
    require_magic()
    string = ResString("holder", **{**GOOD, **changes})
    tcl = Tcl("holder")
    drawn = string.draw(tcl)
    magic.run(magic.script([tcl], tmp_path, tmp_path / "holder.gds"), tmp_path, "holder")
    layers, uses = read_mag(tmp_path / "holder.mag")
    width, height = string.size()

    # placement: dummies at both row ends, equal pitch, one orientation
    uses = {name.removeprefix("holder_"): use for name, use in uses.items()}
    order = sorted(uses, key=lambda name: uses[name]["transform"][2])
    dummies, segments = string.dummies, string.segments
    assert order == ([f"D{number}" for number in range(1, dummies + 1)]
                     + [f"R{number}" for number in range(1, segments + 1)]
                     + [f"D{number}" for number in range(dummies + 1, 2 * dummies + 1)])
    boxes = [placed(uses[name]["transform"], uses[name]["box"]) for name in order]
    assert {tuple(uses[name]["transform"][i] for i in (0, 1, 3, 4)) for name in order} == {(1, 0, 0, 1)}
    assert {(box[2] - box[0], box[3] - box[1]) for box in boxes} == {(width, height)}
    assert len({box[1] for box in boxes}) == 1
    assert len({second[0] - first[0] for first, second in zip(boxes, boxes[1:])}) == 1

    # pads as predicted, from the generator's own cell
    pads = {}
    for name, box in zip(order, boxes):
        use = uses[name]
        assert use["cell"].startswith(string.model() + "_")
        cell_layers, _ = read_mag(tmp_path / f"{use['cell']}.mag")
        metal = {placed(use["transform"], shape) for shape in shapes(cell_layers["metal1"])}
        pads[name] = string.pads(box[0], box[1])
        assert {corners_of(pad) for pad in pads[name]} == metal

    # joins alternate top and bottom; dummies reach the ring; A and B stand alone
    every_pad = {(name, end): corners_of(pad) for name in order for end, pad in enumerate(pads[name])}
    joined = groups(layers["metal1"] + list(every_pad.values()))
    net_of = {key: next(number for number, group in enumerate(joined) if rect in group)
              for key, rect in every_pad.items()}
    ring = next(number for number, group in enumerate(joined)
                if any(touch(rect, corners_of(drawn.pins["VSS"][1])) for rect in group))
    for number in range(1, segments):
        end = 1 if number % 2 else 0
        assert net_of[(f"R{number}", end)] == net_of[(f"R{number + 1}", end)]
        assert net_of[(f"R{number}", 1 - end)] != net_of[(f"R{number + 1}", 1 - end)]
    for number in range(1, 2 * dummies + 1):
        assert net_of[(f"D{number}", 0)] == net_of[(f"D{number}", 1)] == ring
    last_end = segments % 2
    for key in (("R1", 0), (f"R{segments}", last_end)):
        assert [other for other, net in net_of.items() if net == net_of[key]] == [key]
    assert net_of[("R1", 0)] != net_of[(f"R{segments}", last_end)]

    # met2 pins over the two ends
    for net, key in (("A", ("R1", 0)), ("B", (f"R{segments}", last_end))):
        layer, pin = drawn.pins[net]
        assert layer == "metal2" and touch(corners_of(pin), every_pad[key])
