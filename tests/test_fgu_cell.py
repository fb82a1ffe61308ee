# ============================================================================
# test_fgu_cell.py  FGU cell netlist, RL string and floorplan
# ============================================================================

import re

import pytest

from blocks.vga.fgu import PORTS, Fgu, rl_string
from kabcellkit.magic import Tcl
from kabcellkit.primitives import ParameterError
from kabcellkit.sizing import fgu as study


def unit():
    sizes, _ = study.read_sizes()
    return Fgu("fgu", sizes)


def top_lines(netlist):
    body = netlist.split(".subckt fgu ")[1].split(".ends fgu")[0]
    return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.strip()}


def test_ports_in_order():
    assert re.search(r"^\.subckt fgu (.*)$", unit().spice(), re.M)[1].split() == PORTS


def test_devices_and_sizes():
    sizes, _ = study.read_sizes()
    lines = top_lines(unit().spice())
    assert lines["XPAIR"] == ["XPAIR", "INP", "INN", "OUTP", "OUTN", "TAIL", "VSS", "fgu_pair"]
    assert lines["XTAIL"] == ["XTAIL", "TAIL", "VBN", "VSS", "fgu_tail"]
    follower = f"w={sizes.follower_w:g} l={sizes.follower_l:g} nf=1".split()
    assert lines["Xfgu_fn"] == ["Xfgu_fn", "VDD", "GN", "AN", "VSS", "sky130_fd_pr__nfet_01v8", *follower]
    # the gate resistor from VDD to the follower's gate, its gate at VSS and its well at VDD
    gate = f"w={sizes.gate_w:g} l={sizes.gate_l:g} nf=1".split()
    assert lines["Xfgu_pn"] == ["Xfgu_pn", "VDD", "VSS", "GN", "VDD", "sky130_fd_pr__pfet_01v8", *gate]
    assert lines["XRLN"] == ["XRLN", "OUTN", "AN", "VSS", "fgu_rln"]
    assert lines["XRLP"] == ["XRLP", "OUTP", "AP", "VSS", "fgu_rlp"]


def test_rl_matches_the_study():
    sizes, _ = study.read_sizes()
    assert rl_string("rl", sizes.rl_ohm).value() == pytest.approx(sizes.rl_ohm, rel=0.02)


def test_rl_at_the_shortest_segment_passes():
    # one 0.51 um segment of 1.41 um res_high_po is 395.6 ohm at tt
    assert rl_string("rl", 395.6).segment_l == pytest.approx(0.51)


def test_rl_below_the_shortest_segment_fails():
    with pytest.raises(ParameterError, match="out of reach"):
        rl_string("rl", 385.0)


def test_layout_labels_every_port_once():
    cell = unit()
    tcl = Tcl("fgu")
    tcl.pins(cell.draw(tcl), cell.ports)
    assert re.findall(r"^label (\S+) ", tcl.text(), re.M) == PORTS


def test_nokit_fails():
    sizes, _ = study.read_sizes()
    with pytest.raises(Exception, match="nokit"):
        Fgu("fgu", sizes, kit="nokit").spice()
