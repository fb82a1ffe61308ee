# ============================================================================
# test_coupling_cell.py  Coupling cell netlist, values, limits and floorplan
# ============================================================================

import re

import pytest

from blocks.vga.coupling import PORTS, Coupling
from blocks.vga.floorplan import Floorplan
from kabcellkit.magic import LayoutError, Rect, Tcl
from kabcellkit.primitives.base import ParameterError


def top_lines(netlist):
    body = netlist.split(".subckt coupling ")[1].split(".ends coupling")[0]
    return [line for line in body.splitlines()[1:] if line.strip()]


def subckt(netlist, name):
    body = netlist.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_in_order():
    netlist = Coupling("coupling").spice()
    assert re.search(r"^\.subckt coupling (.*)$", netlist, re.M)[1].split() == PORTS


def test_every_part_is_defined_once():
    netlist = Coupling("coupling").spice()
    for name in ("coupling_cc", "coupling_rbp", "coupling_rbn", "coupling_swp", "coupling_swn", "coupling"):
        assert len(re.findall(rf"^\.subckt {name} ", netlist, re.M)) == 1


def test_devices_and_sizes():
    netlist = Coupling("coupling").spice()
    lines = {line.split()[0]: line.split() for line in top_lines(netlist)}
    assert lines["XCC"] == ["XCC", "OUTP", "OUTN", "INP", "INN", "coupling_cc"]
    assert lines["XRBP"] == ["XRBP", "OUTP", "BIAS", "VSS", "coupling_rbp"]
    assert lines["XRBN"] == ["XRBN", "OUTN", "BIAS", "VSS", "coupling_rbn"]
    assert lines["XSWP"] == ["XSWP", "OUTP", "BIAS", "PC", "PCB", "VDD", "VSS", "coupling_swp"]
    assert lines["XSWN"] == ["XSWN", "OUTN", "BIAS", "PC", "PCB", "VDD", "VSS", "coupling_swn"]

    # top plate first, two 15.6 um units per side
    units = subckt(netlist, "coupling_cc")
    assert sorted(unit[1:3] for unit in units) == [["OUTN", "INN"]] * 2 + [["OUTP", "INP"]] * 2
    assert {" ".join(unit[3:]) for unit in units} == {"sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6"}

    for side in "pn":
        segments = [line for line in subckt(netlist, f"coupling_rb{side}") if line[0].startswith("XR")]
        assert [line[4:] for line in segments] == [["sky130_fd_pr__res_xhigh_po_0p35", "l=13.59"]] * 2
        devices = {line[0]: line for line in subckt(netlist, f"coupling_sw{side}")}
        assert devices["XN"][1:] == ["A", "EN", "B", "VSS", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.15", "nf=1"]
        assert devices["XP"][1:] == ["A", "ENB", "B", "VDD", "sky130_fd_pr__pfet_01v8", "w=2", "l=0.15", "nf=1"]


def test_no_multiplier_and_no_ideal_element():
    for line in Coupling("coupling").spice().splitlines():
        if line.startswith("*") or line.startswith("."):
            continue
        assert " m=" not in line
        assert line[0].upper() == "X", line


# ----------------------------------------------------------------------------
# Values and their limits
# ----------------------------------------------------------------------------

def test_nominal_values_lie_in_the_budget():
    cell = Coupling("coupling")
    capacitance = cell.capacitors.capacitance()
    assert set(capacitance) == {"OUTP", "OUTN"}
    for value in capacitance.values():
        assert 0.5e-12 <= value <= 1.0e-12
    for resistor in cell.resistors.values():
        assert resistor.value() == pytest.approx(200e3, rel=0.02)
        assert 200e3 <= resistor.value() <= 400e3
    time_constant = capacitance["OUTP"] * cell.resistors["p"].value()
    assert time_constant == pytest.approx(200e-9, rel=0.05)


@pytest.mark.parametrize("changes", [
    {"unit_side": 11.04},       # 0.5009 pF
    {"unit_side": 15.66},       # 0.9999 pF
    {"segment_l": 13.59},       # 200.05 kOhm
    {"segment_l": 27.14},       # 399.94 kOhm
])
def test_value_at_limit_passes(changes):
    Coupling("coupling", **changes).check()


@pytest.mark.parametrize("changes, word", [
    ({"unit_side": 11.03}, "Cc"),       # 0.49997 pF
    ({"unit_side": 15.67}, "Cc"),       # 1.0011 pF
    ({"unit_side": 15.7},  "Cc"),       # 1.005 pF, the first estimate
    ({"segment_l": 13.58}, "Rb"),       # 199.90 kOhm
    ({"segment_l": 27.15}, "Rb"),       # 400.09 kOhm
])
def test_value_past_limit_fails(changes, word):
    with pytest.raises(ParameterError, match=word):
        Coupling("coupling", **changes).check()


@pytest.mark.parametrize("short, long", [("p", "n"), ("n", "p")])
def test_either_string_out_of_range_fails(short, long):
    cell = Coupling("coupling")
    cell.resistors[short].parameters["segment_l"] = 13.58
    cell.resistors[long].parameters["segment_l"] = 13.6
    with pytest.raises(ParameterError, match=rf"side {short}\b"):
        cell.check()


@pytest.mark.parametrize("changes, word", [
    ({"unit_side": None},   "missing"),
    ({"unit_side": "15.6"}, "not a number"),
    ({"segment_l": None},   "missing"),
    ({"segment_l": "long"}, "not a number"),
])
def test_missing_or_garbled_size_fails(changes, word):
    with pytest.raises(ParameterError, match=word):
        Coupling("coupling", **changes).spice()


def test_nokit_fails():
    with pytest.raises(Exception, match="nokit"):
        Coupling("coupling", kit="nokit").spice()


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_layout_labels_every_port_once():
    cell = Coupling("coupling")
    tcl = Tcl("coupling")
    tcl.pins(cell.draw(tcl), cell.ports)
    labels = re.findall(r"^label (\S+) ", tcl.text(), re.M)
    assert labels == PORTS


@pytest.mark.parametrize("unit_side, taller", [(15.6, "array"), (11.04, "devices")])
def test_cell_is_as_tall_as_the_taller_of_array_and_devices(unit_side, taller):
    cell = Coupling("coupling", unit_side=unit_side)
    array = Floorplan.measure(cell.capacitors).height
    outer = cell.draw(Tcl("coupling")).outer
    if taller == "array":
        assert outer.height == array
    else:
        assert outer.height > array


BUS = ("metal4", Rect(1000, 5000, 3000, 5160))
PIN = ("metal2", Rect(3440, 100, 3504, 521))


def painted(tcl, layer):
    return [Rect(*map(int, tcl.lines[index - 1].split()[2:]))
            for index, line in enumerate(tcl.lines) if line == f"paint {layer}"]


@pytest.mark.parametrize("side", ["right", "left"])
def test_spur_leaves_the_bus_at_its_nearer_end(side):
    pin = PIN if side == "right" else ("metal2", Rect(496, 100, 560, 521))
    tcl = Tcl("coupling")
    Floorplan().spur(tcl, "OUTP", BUS, pin, (pin[1].x0 + pin[1].x1) // 2)
    reach = painted(tcl, "metal4")[0]
    assert (reach.x0 == 3000) if side == "right" else (reach.x1 == 1000)
    assert painted(tcl, "via2") and painted(tcl, "via3")


@pytest.mark.parametrize("bus, pin, x, word", [
    (("metal3", BUS[1]), PIN,                             3472, "not metal4"),
    (BUS,                ("metal1", PIN[1]),              3472, "not metal2"),
    (BUS,                PIN,                             3520, "misses its pin"),
])
def test_spur_off_its_metals_or_pin_fails(bus, pin, x, word):
    with pytest.raises(LayoutError, match=word):
        Floorplan().spur(Tcl("coupling"), "OUTP", bus, pin, x)
