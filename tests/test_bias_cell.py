# ============================================================================
# test_bias_cell.py  Bias cell netlist, rows and floorplan
# ============================================================================

import re

import pytest

from blocks.vga import bias as module
from blocks.vga.bias import PORTS, Bias
from blocks.vga.floorplan import BAND, SIDE_GAP
from kabcellkit import magic
from kabcellkit.magic import Drawn, LayoutError, Rect, Tcl
from kabcellkit.primitives import ResString
from kabcellkit.primitives.base import ParameterError
from layout_reading import read_mag, require_magic, shapes


def top_lines(netlist):
    body = re.search(r"^\.subckt bias .*?^\.ends bias$", netlist, re.M | re.S)[0]
    return [line.split() for line in body.splitlines()[1:-1] if not line.startswith("*")]


def device(name, d, g, s, body, kind, w, l):
    return [f"Xbias_{name}", d, g, s, body, f"sky130_fd_pr__{kind}", f"w={w:g}", f"l={l:g}", "nf=1"]


def instances(tcl):
    """Each generator call of a Tcl script as (name, x, y, parameters)."""
    found = []
    corner = None
    for line in tcl.lines:
        words = line.split()
        if words[:2] == ["box", "values"]:
            corner = (int(words[2]), int(words[3]))
        elif words and words[0] == "magic::gencell":
            found.append((words[2], *corner, dict(zip(words[3::2], words[4::2]))))
    return found


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_in_order():
    netlist = Bias().spice()
    assert re.search(r"^\.subckt bias (.*)$", netlist, re.M)[1].split() == PORTS


def test_every_part_is_defined_once():
    netlist = Bias().spice()
    for name in ("bias_pnp", "bias_vbl_pnp", "bias_r1", "bias_r2", "bias"):
        assert len(re.findall(rf"^\.subckt {name} ", netlist, re.M)) == 1


def test_parts_on_their_nets():
    lines = {words[0]: words for words in top_lines(Bias().spice()) if not words[0].startswith("Xbias_")}
    assert lines == {
        "XPNP":     ["XPNP", "E1", "E8", "VSS", "VSS", "bias_pnp"],
        "XR1":      ["XR1", "RT", "E8", "VSS", "bias_r1"],
        "XVPNP":    ["XVPNP", "EV", "VSS", "VSS", "bias_vbl_pnp"],
        "XR2":      ["XR2", "VBL", "EV", "VSS", "bias_r2"],
        "XCORE":    ["XCORE", "E1", "RT", "VBL", "NX", "PG", "VDD", "bias_core"],
        "XPAIR":    ["XPAIR", "RT", "E1", "PG", "ND", "NS", "VSS", "bias_pair"],
        "XLOAD":    ["XLOAD", "ND", "PG", "VDD", "bias_load"],
        "XAMPTAIL": ["XAMPTAIL", "NB", "NS", "VSS", "bias_amp_tail"],
        "XNX":      ["XNX", "NX", "PO", "VSS", "bias_nx"],
        "XOUTPUT":  ["XOUTPUT", "PO", "VBN1", "VBN2", "VBN3", "VBN4", "IREF", "VDD", "bias_output"],
    }


def subckt(netlist, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", netlist, re.M | re.S)[0]
    return [line.split() for line in body.splitlines()[1:-1]]


@pytest.mark.parametrize("name, kind, w, l, units", [
    ("bias_core",     "pfet_01v8", 24, 4, {("E1", "G"): 2, ("RT", "G"): 1, ("VBL", "G"): 1, ("NX", "G"): 1}),
    ("bias_load",     "pfet_01v8", 12, 2, {("ND", "ND"): 2, ("PG", "ND"): 2}),
    ("bias_amp_tail", "nfet_01v8", 16, 2, {("NB", "NB"): 1, ("NS", "NB"): 1}),
    ("bias_nx",       "nfet_01v8", 8, 8, {("NX", "NX"): 1, ("PO", "NX"): 4}),
    ("bias_output",   "pfet_01v8", 6, 3, {("PO", "PO"): 4, ("VBN1", "PO"): 8, ("VBN2", "PO"): 8,
                                          ("VBN3", "PO"): 8, ("VBN4", "PO"): 8, ("IREF", "PO"): 4}),
])
def test_mirror_units(name, kind, w, l, units):
    found = {}
    for words in subckt(Bias().spice(), name):
        assert words[5] == f"sky130_fd_pr__{kind}" and words[8] == "nf=1", words
        assert (float(words[6][2:]), float(words[7][2:])) == (w, l), words
        assert words[3] == words[4] == "S"
        if words[1] != "S":
            found[(words[1], words[2])] = found.get((words[1], words[2]), 0) + 1
    assert found == units


def test_pair_units():
    lines = subckt(Bias().spice(), "bias_pair")
    active = sorted((words[1], words[2], words[3]) for words in lines if not words[0].startswith("XMD"))
    assert active == [("OUTN", "INP", "TAIL")] * 4 + [("OUTP", "INN", "TAIL")] * 4
    assert all((float(words[6][2:]), float(words[7][2:])) == (14, 2) for words in lines)


def test_pfet_row():
    lines = [words for words in top_lines(Bias().spice()) if words[0].startswith("Xbias_")]
    assert lines[:8] == [
        device("mfpg", "PG", "ON", "VDD", "VDD", "pfet_01v8", 0.42, 0.5),
        device("mfnd", "ND", "ON", "VDD", "VDD", "pfet_01v8", 0.42, 0.5),
        device("mfpo", "PO", "ON", "VDD", "VDD", "pfet_01v8", 0.42, 0.5),
        *(device(f"mfeed{index}", "NB", "PG", "VDD", "VDD", "pfet_01v8", 6, 1) for index in range(1, 5)),
        device("msp", "SU", "ONB", "VDD", "VDD", "pfet_01v8", 0.42, 8),
    ]


def test_capacitor_on_pg():
    lines = [words for words in top_lines(Bias().spice()) if words[0].startswith("Xbias_")]
    assert lines[8] == device("mcpg", "VDD", "PG", "VDD", "VDD", "pfet_01v8", 20, 10)


def test_nfet_row():
    lines = [words for words in top_lines(Bias().spice()) if words[0].startswith("Xbias_")][9:]
    references = []
    for index in range(1, 5):
        net = f"VBN{index}"
        references += [device(f"mfvbn{index}", net, "ONB", "VSS", "VSS", "nfet_01v8", 0.42, 0.5),
                       *(device(f"mdn{index}{turn}", net, net, "VSS", "VSS", "nfet_01v8", 4, 0.5)
                         for turn in "ab")]
    assert lines == [
        *references,
        *(device(f"mf{net.lower()}", net, "ONB", "VSS", "VSS", "nfet_01v8", 0.42, 0.5)
          for net in ("IREF", "NX", "NB", "SU")),
        device("msn", "SU", "NB", "VSS", "VSS", "nfet_01v8", 1, 1),
        device("msk", "PG", "SU", "VSS", "VSS", "nfet_01v8", 2, 1),
    ]


def test_strings_are_equal_segments_seven_to_one():
    netlist = Bias().spice()
    for name, count in (("bias_r1", 1), ("bias_r2", 7)):
        body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", netlist, re.M | re.S)[0]
        segments = re.findall(r"^XR\d+ \S+ \S+ VSS sky130_fd_pr__res_high_po_1p41 l=(\S+)$", body, re.M)
        assert segments == ["26.6"] * count


def test_no_multiplier_and_kit_devices_only():
    for line in Bias().spice().splitlines():
        if line.startswith(("*", ".")):
            continue
        assert " m=" not in line
        assert line[0] == "X", line


# ----------------------------------------------------------------------------
# Sizes and kit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("CORE_W", 0.415),                  # below the kit's least width
    ("PAIR_L", float("nan")),
    ("LOAD_W", "5"),
    ("NX_L", 0.145),                    # below the kit's least length
    ("OUTPUT_ROWS", 3),                 # leaves a branch split unevenly
    ("SWITCH_L", 0.5025),               # off the 5 nm grid
    ("STARTUP_KICK", (2.0, None)),
    ("SEGMENT_L", 26.605),              # off the string's 10 nm grid
    ("RES_W", 1.4),                     # no width of the kit
])
def test_garbled_size_fails(monkeypatch, name, value):
    monkeypatch.setattr(module, name, value)
    cell = Bias()
    with pytest.raises(ParameterError):
        cell.spice()
    tcl = Tcl("bias")
    before = list(tcl.lines)
    with pytest.raises(ParameterError):
        cell.draw(tcl)
    assert tcl.lines == before


@pytest.mark.parametrize("length, fails", [(module.SEGMENT_L, False), (module.SEGMENT_L + 0.01, True)])
def test_r2_of_another_segment_fails(length, fails):
    cell = Bias()
    cell.r2 = ResString("bias_r2", device="res_high_po", w=module.RES_W, segment_l=length,
                        segments=module.R2_SEGMENTS)
    if not fails:
        cell.check()
        return
    with pytest.raises(ParameterError, match="R2/R1"):
        cell.check()


def test_nokit_fails():
    cell = Bias(kit="nokit")
    with pytest.raises(ParameterError):
        cell.spice()
    with pytest.raises(ParameterError):
        cell.draw(Tcl("bias"))


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_layout_labels_every_port_once_on_metal():
    cell = Bias()
    tcl = Tcl("bias")
    drawn = cell.draw(tcl)
    tcl.pins(drawn, cell.ports)
    labels = re.findall(r"^label (\S+) c (\S+)$", tcl.text(), re.M)
    assert sorted(name for name, _ in labels) == sorted(PORTS)
    assert all(layer.startswith("metal") for _, layer in labels)


PART_NETS = {
    "bias_core": {"E1": "E1", "RT": "RT", "VBL": "VBL", "NX": "NX", "G": "PG", "S": "VDD"},
    "bias_pair": {"INP": "RT", "INN": "E1", "OUTP": "PG", "OUTN": "ND", "TAIL": "NS", "VSS": "VSS"},
    "bias_load": {"ND": "ND", "PG": "PG", "S": "VDD"},
    "bias_amp_tail": {"NB": "NB", "NS": "NS", "S": "VSS"},
    "bias_nx": {"NX": "NX", "PO": "PO", "S": "VSS"},
    "bias_output": {"PO": "PO", "VBN1": "VBN1", "VBN2": "VBN2", "VBN3": "VBN3", "VBN4": "VBN4",
                    "IREF": "IREF", "S": "VDD"},
    "bias_pnp": {"E1": "E1", "E8": "E8", "B": "VSS", "VSS": "VSS"},
    "bias_vbl_pnp": {"E1": "EV", "B": "VSS", "VSS": "VSS"},
    "bias_r1": {"A": "RT", "B": "E8", "VSS": "VSS"},
    "bias_r2": {"A": "VBL", "B": "EV", "VSS": "VSS"},
}
CONDUCTORS = {"metal1": ("metal1",), "metal2": ("metal2",), "metal3": ("metal3",),
              "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}


def painted(tcl):
    """Each painted rectangle of the routing layers as (layer, x0, y0, x1, y1)."""
    found = []
    for box, line in zip(tcl.lines, tcl.lines[1:]):
        words = line.split()
        if words[:1] == ["paint"] and words[1] in CONDUCTORS and box.startswith("box values"):
            found.append((words[1], *(int(word) for word in box.split()[2:6])))
    return found


def components(rects):
    """Groups of touching metal and the vias between them, by index into rects."""
    parent = list(range(len(rects)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(rects)), key=lambda index: rects[index][1])
    for position, first in enumerate(order):
        layer, x0, y0, x1, y1 = rects[first]
        for second in order[position + 1:]:
            other, a0, b0, a1, b1 = rects[second]
            if a0 > x1:
                break
            if b0 <= y1 and y0 <= b1 and set(CONDUCTORS[layer]) & set(CONDUCTORS[other]):
                parent[root(first)] = root(second)
    return [root(index) for index in range(len(rects))]


@pytest.fixture
def placed(monkeypatch):
    """Each part that Bias.draw places, by name, as drawn."""
    found = {}
    place = Bias.place

    def recording(self, tcl, part, x, y):
        drawn = place(self, tcl, part, x, y)
        found[part.name] = drawn
        return drawn

    monkeypatch.setattr(Bias, "place", recording)
    return found


def test_every_pin_joins_its_own_net_alone(placed):
    cell = Bias()
    tcl = Tcl("bias")
    cell.draw(tcl)
    rects = painted(tcl)
    roots = components(rects)
    rows = {row.name for row in cell.rows.values()}

    def root_of(layer, rect):
        inside = [index for index, (other, x0, y0, x1, y1) in enumerate(rects)
                  if other == layer and x0 <= rect.x0 and y0 <= rect.y0 and rect.x1 <= x1 and rect.y1 <= y1]
        assert inside, (layer, rect)
        return roots[inside[0]]

    nets = {}
    for part, drawn in placed.items():
        for key, (layer, rect) in drawn.pins.items():
            net = key.removesuffix(".G") if part in rows else PART_NETS[part][key]
            nets.setdefault(net, set()).add(root_of(layer, rect))
    assert {"PG", "ND", "NB", "NS", "NX", "PO", "SU", "ONB", "E1", "E8", "RT", "VBL", "EV", "VDD",
            "VSS"} <= set(nets)
    for net, found in nets.items():
        assert len(found) == 1, f"{net} is drawn in {len(found)} pieces"
    owners = {}
    for net, found in nets.items():
        owners.setdefault(found.pop(), []).append(net)
    assert all(len(names) == 1 for names in owners.values()), [names for names in owners.values() if len(names) > 1]


@pytest.mark.parametrize("change", ["twice", "missing"])
def test_every_device_is_drawn_once(change):
    cell = Bias()
    cell.nfets.devices = cell.nfets.devices * 2 if change == "twice" else []
    with pytest.raises(LayoutError, match="exactly once"):
        cell.check()


def test_rings_carry_the_bodies():
    for row in Bias().rows.values():
        assert row.ring_net == {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}[row.device]
        assert row.tied


# The long core units, the 40-unit output mirror and the 1.41 um strings
# take 13,118 um2 as drawn at 4f74809.
def test_cell_stays_within_its_area():
    outer = Bias().draw(Tcl("bias")).outer
    assert outer.width * outer.height * 25e-6 <= 13200


# ----------------------------------------------------------------------------
# Placement and column helpers
# ----------------------------------------------------------------------------

def block(x0, y0, x1, y1):
    return Drawn(Rect(x0, y0, x1, y1))


@pytest.mark.parametrize("gap, fails", [(SIDE_GAP, False), (SIDE_GAP - 1, True)])
def test_rings_side_by_side_keep_their_gap(gap, fails):
    first, second = block(0, 0, 1000, 1000), block(1000 + gap, 0, 2000 + gap, 1000)
    for blocks in ([first, second], [second, first]):
        if fails:
            with pytest.raises(LayoutError, match="apart"):
                Bias().keep_apart(blocks, shared=[])
        else:
            Bias().keep_apart(blocks, shared=[])


@pytest.mark.parametrize("overlap, fails", [(BAND, False), (BAND - 1, True), (BAND + 1, True)])
def test_rings_that_share_a_band_overlap_by_one_band(overlap, fails):
    lower, upper = block(0, 0, 1000, 1000), block(0, 1000 - overlap, 800, 2000)
    if fails:
        with pytest.raises(LayoutError, match="share one band"):
            Bias().keep_apart([lower, upper], shared=[(lower, upper)])
    else:
        Bias().keep_apart([lower, upper], shared=[(upper, lower)])


def track(x0, x1, y):
    return ("metal2", Rect(x0, y, x1, y + 64))


def test_tracks_that_one_x_reaches_take_one_column():
    pins = [track(0, 1000, 0), track(500, 1500, 400)]
    assert Bias().groups("PG", pins) == [pins]


def test_a_lone_track_takes_no_column():
    assert Bias().groups("ON", [track(0, 1000, 0)]) == []


def test_tracks_apart_land_on_the_widest():
    bus, left, right = track(0, 5000, 0), track(100, 900, 400), track(3000, 4000, 800)
    for pins in ([bus, left, right], [right, left, bus]):
        assert Bias().groups("PG", pins) == [[bus, left], [bus, right]]


def test_track_off_the_widest_fails():
    pins = [track(0, 5000, 0), track(100, 900, 400), track(6000, 7000, 800)]
    with pytest.raises(LayoutError, match="no column joins the PG track"):
        Bias().groups("PG", pins)


def test_pair_beside_the_strings_and_the_array(placed):
    Bias().draw(Tcl("bias"))
    band = [placed[name].outer for name in ("bias_pair", "bias_r1", "bias_pnp", "bias_r2")]
    assert len({outer.y0 for outer in band}) == 1
    assert all(first.x1 + SIDE_GAP == second.x0 for first, second in zip(band, band[1:]))


def test_strings_drawn_alike_side_by_side():
    tcl = Tcl("bias")
    Bias().draw(tcl)
    found = {name: (x, y, parameters) for name, x, y, parameters in instances(tcl)}
    r1 = [found[name] for name in found if name.startswith("bias_r1_R")]
    r2 = [found[name] for name in found if name.startswith("bias_r2_R")]
    assert len(r1) == 1 and len(r2) == 7
    assert {str(parameters) for _, _, parameters in r1 + r2} == {str(r1[0][2])}
    assert {y for _, y, _ in r1 + r2} == {r1[0][1]}


def test_magic_layout_pins_on_painted_metal(tmp_path):
    require_magic()
    cell = Bias()
    tcl = Tcl("bias")
    tcl.pins(cell.draw(tcl), cell.ports)
    magic.run(magic.script([tcl], ".", "bias.gds"), tmp_path, "bias")
    assert (tmp_path / "bias.gds").stat().st_size > 0

    layers, uses = read_mag(tmp_path / "bias.mag")
    assert sum(1 for use in uses.values() if use["cell"].startswith("sky130_fd_pr__rf_pnp")) == 10
    found = {}
    for line in (tmp_path / "bias.mag").read_text().splitlines():
        words = line.split()
        if words and words[0] == "rlabel":
            found.setdefault(words[-1], []).append((words[1], tuple(int(word) for word in words[2:6])))
    assert sorted(found) == sorted(PORTS)
    for net, places in found.items():
        assert len(places) == 1, net
        layer, rect = places[0]
        assert layer.startswith("metal"), net
        assert any(shape[0] <= rect[0] and shape[1] <= rect[1] and rect[2] <= shape[2] and rect[3] <= shape[3]
                   for shape in shapes(layers[layer])), net
