# ============================================================================
# test_bias_cell.py  Bias cell netlist, rows and floorplan
# ============================================================================

import re

import pytest

from blocks.vga import bias as module
from blocks.vga.bias import PORTS, Bias
from kabcellkit import magic
from kabcellkit.magic import Tcl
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


def test_every_row_net_is_joined():
    groups = dict(Bias().links())
    assert [row for row, _ in groups["PG"]] == ["output", "nfets", "core", "core"]
    assert groups["VDD"] == [("output", "VDD"), ("core", "VDD")]
    for index in range(1, 5):
        assert groups[f"VBN{index}"] == [("output", f"VBN{index}"), ("nfets", f"VBN{index}"),
                                         ("nfets", f"VBN{index}.G")]
    # the ring carries VSS, and the emitters, RT and VBL have columns of their own
    assert not {"VSS", "E1", "RT", "VBL", "NS", "ON"} & set(groups)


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


def test_amplifier_pair_side_by_side():
    tcl = Tcl("bias")
    Bias().draw(tcl)
    xs = sorted((x, name) for name, x, _, _ in instances(tcl) if name.startswith("bias_m"))
    nfets = [name for _, name in xs if name in {f"bias_{label}" for label in
                                                ("mna", "mnb", "mnt", "mnd", "msn", "msk")}]
    assert nfets[:2] == ["bias_mna", "bias_mnb"]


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
