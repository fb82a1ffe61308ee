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
        "XPNP":  ["XPNP", "E1", "E8", "VSS", "VSS", "bias_pnp"],
        "XR1":   ["XR1", "RT", "E8", "VSS", "bias_r1"],
        "XVPNP": ["XVPNP", "EV", "VSS", "VSS", "bias_vbl_pnp"],
        "XR2":   ["XR2", "VBL", "EV", "VSS", "bias_r2"],
    }


def test_core_pfet_row():
    lines = [words for words in top_lines(Bias().spice()) if words[0].startswith("Xbias_")]
    unit = ("pfet_01v8", 10, 0.5)
    assert lines[:9] == [
        device("mpc", "E1", "PG", "VDD", "VDD", *unit),
        device("mpr", "RT", "PG", "VDD", "VDD", *unit),
        device("mpa", "NB", "PG", "VDD", "VDD", *unit),
        device("mpv", "VBL", "PG", "VDD", "VDD", *unit),
        device("mla", "ND", "ND", "VDD", "VDD", "pfet_01v8", 5, 0.5),
        device("mlb", "PG", "ND", "VDD", "VDD", "pfet_01v8", 5, 0.5),
        device("mfpg", "PG", "ON", "VDD", "VDD", "pfet_01v8", 0.42, 0.5),
        device("mfnd", "ND", "ON", "VDD", "VDD", "pfet_01v8", 0.42, 0.5),
        device("msp", "SU", "ONB", "VDD", "VDD", "pfet_01v8", 0.42, 8),
    ]


def test_output_row_is_interleaved():
    lines = [words for words in top_lines(Bias().spice()) if words[0].startswith("Xbias_mo")]
    outputs = ["VBN1", "VBN2", "VBN3", "VBN4", "IREF"]
    assert [words[1] for words in lines] == outputs * 4
    assert all(words[2:] == ["PG", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", "w=10", "l=0.5", "nf=1"]
               for words in lines)


def test_nfet_row():
    lines = [words for words in top_lines(Bias().spice()) if words[0].startswith("Xbias_")][29:]
    pulls = ["NB", "SU", "IREF", "VBN1", "VBN2", "VBN3", "VBN4"]
    assert lines == [
        device("mna", "ND", "RT", "NS", "VSS", "nfet_01v8", 10, 2),
        device("mnb", "PG", "E1", "NS", "VSS", "nfet_01v8", 10, 2),
        device("mnt", "NS", "NB", "VSS", "VSS", "nfet_01v8", 4, 2),
        device("mnd", "NB", "NB", "VSS", "VSS", "nfet_01v8", 4, 2),
        device("msn", "SU", "NB", "VSS", "VSS", "nfet_01v8", 1, 1),
        device("msk", "PG", "SU", "VSS", "VSS", "nfet_01v8", 0.42, 10),
        *(device(f"mdn{index}", f"VBN{index}", f"VBN{index}", "VSS", "VSS", "nfet_01v8", 4, 0.5)
          for index in range(1, 5)),
        *(device(f"mf{net.lower()}", net, "ONB", "VSS", "VSS", "nfet_01v8", 0.42, 0.5) for net in pulls),
    ]


def test_strings_are_equal_segments_ten_to_one():
    netlist = Bias().spice()
    for name, count in (("bias_r1", 1), ("bias_r2", 10)):
        body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", netlist, re.M | re.S)[0]
        segments = re.findall(r"^XR\d+ \S+ \S+ VSS sky130_fd_pr__res_high_po_0p35 l=(\S+)$", body, re.M)
        assert segments == ["3.8"] * count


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
    ("MIRROR_W", 0.415),                # below the kit's least width
    ("AMP_L", float("nan")),
    ("LOAD_W", "5"),
    ("SWITCH_L", 0.5025),               # off the 5 nm grid
    ("STARTUP_KICK", (0.42, None)),
    ("SEGMENT_L", 3.805),               # off the string's 10 nm grid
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
    cell.r2 = ResString("bias_r2", device="res_high_po", w=0.35, segment_l=length,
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


def test_every_pin_joins_its_own_net_alone(monkeypatch):
    placed = {}
    place = Bias.place

    def recording(self, tcl, part, x, y):
        drawn = place(self, tcl, part, x, y)
        placed[part.name] = drawn
        return drawn

    monkeypatch.setattr(Bias, "place", recording)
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
    assert {"PG", "ND", "NB", "SU", "ONB", "E1", "E8", "RT", "VBL", "EV", "VDD", "VSS"} <= set(nets)
    for net, found in nets.items():
        assert len(found) == 1, f"{net} is drawn in {len(found)} pieces"
    owners = {}
    for net, found in nets.items():
        owners.setdefault(found.pop(), []).append(net)
    assert all(len(names) == 1 for names in owners.values()), [names for names in owners.values() if len(names) > 1]


@pytest.mark.parametrize("change", ["twice", "missing"])
def test_every_device_is_drawn_once(change):
    cell = Bias()
    cell.kick.devices = cell.kick.devices * 2 if change == "twice" else []
    with pytest.raises(LayoutError, match="exactly once"):
        cell.check()


def test_rings_carry_the_bodies():
    for row in Bias().rows.values():
        assert row.ring_net == {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}[row.device]
        assert row.tied


def test_cell_stays_within_its_area():
    outer = Bias().draw(Tcl("bias")).outer
    assert outer.width * outer.height * 25e-6 <= 2500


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


def test_amplifier_pair_side_by_side():
    tcl = Tcl("bias")
    Bias().draw(tcl)
    found = {name: (x, y) for name, x, y, _ in instances(tcl)}
    amplifier = sorted(found[mos.name] + (mos.name,) for mos, _ in Bias().amplifier.devices)
    assert [name for _, _, name in amplifier[:2]] == ["bias_mna", "bias_mnb"]
    assert amplifier[0][1] == amplifier[1][1]


def test_strings_drawn_alike_side_by_side():
    tcl = Tcl("bias")
    Bias().draw(tcl)
    found = {name: (x, y, parameters) for name, x, y, parameters in instances(tcl)}
    r1 = [found[name] for name in found if name.startswith("bias_r1_R")]
    r2 = [found[name] for name in found if name.startswith("bias_r2_R")]
    assert len(r1) == 1 and len(r2) == 10
    assert {str(parameters) for _, _, parameters in r1 + r2} == {str(r1[0][2])}
    assert {y for _, y, _ in r1 + r2} == {r1[0][1]}
    # r1 next to r2's last segment, two dummies and the two rings' gap between them
    assert 0 < r1[0][0] - max(x for x, _, _ in r2) < 1000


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
