# ============================================================================
# test_replica_cell.py  VB replica cell against the FGU study's netlist
# ============================================================================

import re
from dataclasses import replace

import pytest

from blocks.vga import replica as module
from blocks.vga.replica import BOOST, PORTS, PULL, STUDY_PORTS, VbReplica, committed, lanes, parse, parse_line
from blocks.vga.rows import DeviceRow, gate_key
from kabcellkit.magic import LayoutError, Tcl
from kabcellkit.primitives import Mos, ResString
from kabcellkit.primitives.base import ParameterError
from kabcellkit.primitives.resstring import MINIMUM_L, SHEET, high_po
from kabcellkit.sizing import fgu


def sizes():
    return committed()


def subcircuit(netlist, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", netlist, re.M | re.S)
    assert found, f"no subcircuit {name}"
    return found[0]


def set_ohm_for(length):
    return high_po(fgu.SET_W, length, SHEET["res_high_po"])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_in_order():
    netlist = VbReplica().spice()
    assert re.search(r"^\.subckt vb_replica (.*)$", netlist, re.M)[1].split() == PORTS


def test_devices_equal_the_study():
    unit, chosen = sizes()
    cell = VbReplica("vb_replica", unit, chosen)
    netlist = cell.spice()
    _, _, study = parse(fgu.replica_subckt(unit, chosen))
    top = subcircuit(netlist, "vb_replica").splitlines()
    lines = [line.split() for line in top[1:-1] if not line.startswith("*")]
    # the study's devices, the power-down pull on VB, then the boost
    boost = [line.split() for line in BOOST]
    assert [words[0] for words in lines] == ([device.name for device in study] + ["xpull"]
                                             + [words[0] for words in boost])
    assert lines[len(study)] == PULL.split()
    assert lines[len(study) + 1:] == boost
    for words, device in zip(lines, study):
        if not device.resistor:
            assert words == [device.name, *device.nets, device.model, f"w={device.w:g}",
                             f"l={device.l:g}", "nf=1"]
            continue
        # each resistor is a string of one segment of the study's model, on the 10 nm grid
        assert words[1:4] == list(device.nets)
        body = subcircuit(netlist, words[4])
        segments = re.findall(rf"^XR\d+ \S+ \S+ VSS {device.model} l=(\S+)$", body, re.M)
        assert len(segments) == 1
        assert abs(float(segments[0]) - device.l) <= 0.005


def test_a_change_in_the_study_changes_the_cell():
    unit, chosen = sizes()
    wider = VbReplica("vb_replica", replace(unit, units_per_side=8), chosen)
    inputs = [device for device in wider.devices if device.name.startswith("xin")]
    assert len(inputs) == 8 // chosen.divider
    wider.draw(Tcl("vb_replica"))


def test_no_multiplier_and_kit_devices_only():
    for line in VbReplica().spice().splitlines():
        if line.startswith(("*", ".")):
            continue
        assert " m=" not in line
        assert line[0] in "xX", line


def test_nokit_fails():
    unit, chosen = sizes()
    cell = VbReplica("vb_replica", unit, chosen, kit="nokit")
    with pytest.raises(ParameterError):
        cell.spice()
    with pytest.raises(ParameterError):
        cell.draw(Tcl("vb_replica"))


def test_set_resistor_just_below_the_shortest_string_fails():
    unit, chosen = sizes()
    VbReplica("vb_replica", unit, replace(chosen, set_ohm=set_ohm_for(MINIMUM_L))).check()
    short = VbReplica("vb_replica", unit, replace(chosen, set_ohm=set_ohm_for(MINIMUM_L - 0.01)))
    with pytest.raises(ParameterError):
        short.check()


def test_unset_resistor_fails():
    unit, _ = sizes()
    with pytest.raises(ValueError):
        VbReplica("vb_replica", unit, fgu.REPLICA)


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

GOOD = """\
.subckt fgu_vb VB VDD VSS IREF
xn1 VB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
xr1 VB VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.5
.ends fgu_vb
"""


def test_parse_reads_ports_and_devices():
    name, ports, devices = parse(GOOD)
    assert (name, ports) == ("fgu_vb", STUDY_PORTS)
    assert devices[0].nets == ("VB", "IREF", "VSS", "VSS") and devices[0].w == 1.0
    assert devices[1].resistor and devices[1].w == 0.35 and devices[1].l == 2.5


@pytest.mark.parametrize("old, new", [
    ("nf=1\n", "nf=1 m=2\n"),                                   # multiplier
    ("nf=1\n", "nf=2\n"),                                       # fingers
    ("w=1 ", "w=wide "),                                        # garbled value
    ("w=1 ", "w=nan "),
    ("res_high_po_0p35", "res_poly_0p35"),                      # unknown model
    ("VB VSS VSS sky130", "VB VSS sky130"),                     # a net short
    (".ends fgu_vb\n", ""),                                     # not closed
    ("xr1 ", "+ xr1 "),                                         # continuation
    ("xr1 ", "xn1 "),                                           # name twice
])
def test_parse_refuses_garbled_text(old, new):
    assert old in GOOD
    with pytest.raises(ValueError):
        parse(GOOD.replace(old, new))


def test_study_with_other_ports_fails(monkeypatch):
    unit, chosen = sizes()
    text = fgu.replica_subckt(unit, chosen).replace("VB VDD VSS IREF", "VB VSS VDD IREF", 1)
    monkeypatch.setattr(module.fgu, "replica_subckt", lambda *arguments: text)
    with pytest.raises(ValueError):
        VbReplica("vb_replica", unit, chosen)


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "fgu_sizes.toml"
    path.write_text("[fgu_pair\nunit_w = 4\n")
    with pytest.raises(ValueError):
        committed(path)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        committed(tmp_path / "missing.toml")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def test_layout_labels_every_port_once():
    cell = VbReplica()
    tcl = Tcl("vb_replica")
    drawn = cell.draw(tcl)
    tcl.pins(drawn, cell.ports)
    labels = re.findall(r"^label (\S+) ", tcl.text(), re.M)
    assert sorted(labels) == sorted(PORTS)
    assert all(drawn.pins[port][0] == "metal2" for port in PORTS)


def test_lanes_keep_the_pitch():
    # two overlapping columns fit a range exactly one pitch wide, and not one unit less
    assert lanes([(0, 200, 0, 100), (0, 200, 50, 150)]) == [0, 200]
    with pytest.raises(LayoutError):
        lanes([(0, 199, 0, 100), (0, 199, 50, 150)])
    # columns apart in height share an x
    assert lanes([(0, 0, 0, 100), (0, 0, 100, 200)]) == [0, 0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lanes_in_either_order(order):
    requests = [(0, 1000, 0, 500), (100, 1000, 200, 800)]
    placed = lanes([requests[index] for index in order])
    assert abs(placed[0] - placed[1]) >= 200
    for index, x in zip(order, placed):
        assert requests[index][0] <= x <= requests[index][1]


def test_split_row_gives_a_diode_two_tracks():
    diode = Mos("diode", device="nfet_01v8", w=1.0, l=0.5)
    devices = [(diode, {"D": "NA", "G": "NA", "S": "VSS"})]
    with pytest.raises(ValueError):
        DeviceRow("row", devices, ring_net="VSS").draw(Tcl("row"))
    pins = DeviceRow("row", devices, ring_net="VSS", split=True).draw(Tcl("row")).pins
    assert pins["NA"][1].y1 < pins[gate_key("NA")][1].y0


def test_strings_are_one_segment_each():
    cell = VbReplica()
    assert cell.strings and all(isinstance(string, ResString) and string.segments == 1
                                for string in cell.strings.values())


def test_pull_takes_vb_to_vss_on_onb():
    assert PORTS == STUDY_PORTS + ["ONB", "PCB", "PC", "ON"]
    device = parse_line(PULL)
    assert device.nets == ("VB", "ONB", "VSS", "VSS") and device.kind == "nfet_01v8"
    assert VbReplica().devices[-1 - len(BOOST)] == device


def test_boost_nets_and_sizes():
    devices = {device.name: device for device in VbReplica().devices[-len(BOOST):]}
    assert len(devices) == len(BOOST) == 2 * 7 + 4 + 3
    for index in range(1, 8):
        assert devices[f"xbsrc{index}"].nets == ("BP", "PM", "VDD", "VDD")
        assert (devices[f"xbsrc{index}"].w, devices[f"xbsrc{index}"].l) == (8, 1)
        assert devices[f"xbsnk{index}"].nets == ("BN", "NB", "VSS", "VSS")
        assert (devices[f"xbsnk{index}"].w, devices[f"xbsnk{index}"].l) == (2, 1)
    switches = {"xbpc": (("BQ", "PCB", "BP", "VDD"), 4), "xbonb": (("VB", "ONB", "BQ", "VDD"), 4),
                "xbpcn": (("BM", "PC", "BN", "VSS"), 2), "xbon": (("VB", "ON", "BM", "VSS"), 2)}
    for name, (nets, width) in switches.items():
        assert devices[name].nets == nets and (devices[name].w, devices[name].l) == (width, 0.15)
    for index in range(1, 4):
        assert devices[f"xcapb{index}"].nets == ("VSS", "VB", "VSS", "VSS")
        assert (devices[f"xcapb{index}"].w, devices[f"xcapb{index}"].l) == (10, 10)


def test_each_device_written_once():
    cell = VbReplica()
    lines = subcircuit(cell.spice(), "vb_replica").splitlines()[1:-1]
    names = [line.split()[0] for line in lines if not line.startswith("*")]
    assert sorted(names) == sorted(device.name for device in cell.devices)


@pytest.mark.parametrize("old, new", [("w=8 l=1", "w=8 l=1.0x"), ("w=4 l=0.15", "w=4 l=0.152")])
def test_garbled_boost_size_fails(monkeypatch, old, new):
    monkeypatch.setattr(module, "BOOST", [line.replace(old, new) for line in BOOST])
    with pytest.raises((ValueError, ParameterError)):
        VbReplica().spice()
