# ============================================================================
# test_sequencer_cell.py  Sequencer netlist and layout
# ============================================================================

import re

import pytest

from blocks.vga import sequencer as module
from blocks.vga.sequencer import PORTS, Sequencer
from kabcellkit import magic
from kabcellkit.magic import LayoutError, Tcl
from kabcellkit.primitives.base import ParameterError
from layout_reading import read_mag, require_magic, shapes

METALS = ("metal1", "metal2")


def top(netlist):
    found = re.search(r"^\.subckt sequencer .*?^\.ends sequencer$", netlist, re.M | re.S)
    assert found, "no subcircuit sequencer"
    return [line.split() for line in found[0].splitlines()[1:-1] if not line.startswith("*")]


def inside(small, large):
    return large[0] <= small[0] and large[1] <= small[1] and small[2] <= large[2] and small[3] <= large[3]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_ports_in_order():
    netlist = Sequencer().spice()
    assert re.search(r"^\.subckt sequencer (.*)$", netlist, re.M)[1].split() == PORTS


def test_netlist_devices():
    caps = [["Xsequencer_mc%d" % index, "VDD", "D", "VDD", "VDD", "sky130_fd_pr__pfet_01v8",
             "w=10", "l=10", "nf=1"] for index in range(1, 6)]
    assert top(Sequencer().spice()) == [
        ["XRD", "EN", "D", "VSS", "sequencer_rd"],
        ["XRX", "ONBR", "X", "VSS", "sequencer_rx"],
        *caps,
        ["Xsequencer_mcx", "VSS", "X", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "w=10", "l=10", "nf=1"],
        ["Xsequencer_mrst", "D", "ENB", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.15", "nf=1"],
        ["Xsequencer_mclr", "D", "ONBR", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.15", "nf=1"],
        ["XIEN", "EN", "ENB", "VDD", "VSS", "sequencer_ien"],
        ["XID1", "D", "DB", "VDD", "VSS", "sequencer_id1"],
        ["XID2", "DB", "DD", "VDD", "VSS", "sequencer_id2"],
        ["XNPC", "EN", "DD", "PC", "VDD", "VSS", "sequencer_npc"],
        ["XIPC", "PC", "PCB", "VDD", "VSS", "sequencer_ipc"],
        ["XNON", "ENB", "DB", "ONR", "VDD", "VSS", "sequencer_non"],
        ["XIONR", "ONR", "ONBR", "VDD", "VSS", "sequencer_ionr"],
        ["XICUT", "X", "ON", "VDD", "VSS", "sequencer_icut"],
        ["XION", "ON", "ONB", "VDD", "VSS", "sequencer_ion"],
    ]


def test_delay_string_and_slow_inverter_sizes():
    netlist = Sequencer().spice()
    string = re.search(r"^\.subckt sequencer_rd .*?^\.ends", netlist, re.M | re.S)[0]
    segments = re.findall(r"^XR\d+ \S+ \S+ VSS sky130_fd_pr__res_high_po_0p35 l=40$", string, re.M)
    assert len(segments) == 10
    for name in ("id1", "icut"):
        slow = re.search(rf"^\.subckt sequencer_{name} .*?^\.ends", netlist, re.M | re.S)[0]
        assert re.findall(r"w=(\S+) l=(\S+)", slow) == [("0.42", "0.5"), ("0.42", "0.5")]


def test_cut_string_is_one_segment():
    netlist = Sequencer().spice()
    string = re.search(r"^\.subckt sequencer_rx .*?^\.ends", netlist, re.M | re.S)[0]
    segments = re.findall(r"^XR\d+ \S+ \S+ VSS sky130_fd_pr__res_high_po_0p35 l=20$", string, re.M)
    assert len(segments) == 1


# ----------------------------------------------------------------------------
# Faulty sizes and kit
# ----------------------------------------------------------------------------

def test_nokit_fails():
    cell = Sequencer(kit="nokit")
    with pytest.raises(ParameterError, match="nokit"):
        cell.spice()
    with pytest.raises(ParameterError, match="nokit"):
        cell.draw(Tcl("sequencer"))


@pytest.mark.parametrize("key, value", [
    ("CAP_W",           float("nan")),
    ("CAP_L",           "10"),
    ("RESET_W",         0.415),
    ("RESET_L",         0.152),
    ("DELAY_SEGMENT_L", 40.005),
    ("DELAY_SEGMENTS",  2.5),
    ("CLEAR_W",         0.415),
    ("CLEAR_L",         0.152),
    ("CUT_SEGMENT_L",   20.005),
    ("CUT_CAP_W",       "10"),
    ("CUT_CAP_L",       float("nan")),
])
def test_garbled_size_fails(monkeypatch, key, value):
    monkeypatch.setattr(module, key, value)
    cell = Sequencer()
    with pytest.raises(ParameterError):
        cell.spice()
    with pytest.raises(ParameterError):
        cell.draw(Tcl("sequencer"))


@pytest.mark.parametrize("key", ["RESET_W", "CLEAR_W"])
def test_reset_at_the_least_width_passes(monkeypatch, key):
    monkeypatch.setattr(module, key, 0.42)
    Sequencer().draw(Tcl("sequencer"))


def test_garbled_gate_size_fails(monkeypatch):
    gates = [(label, kind, dict(sizes, l=0.152) if label == "id1" else sizes, inputs, output)
             for label, kind, sizes, inputs, output in module.GATES]
    monkeypatch.setattr(module, "GATES", gates)
    with pytest.raises(ParameterError, match="sequencer_id1"):
        Sequencer().spice()
    with pytest.raises(ParameterError, match="sequencer_id1"):
        Sequencer().draw(Tcl("sequencer"))


def test_capacitor_rows_that_miss_a_unit_fail(monkeypatch):
    monkeypatch.setattr(module, "CAP_ROWS", (2, 2))
    with pytest.raises(LayoutError, match="capacitors"):
        Sequencer().draw(Tcl("sequencer"))


@pytest.mark.parametrize("label", ["ipc", "icut"])
def test_gate_column_without_a_gate_fails(monkeypatch, label):
    monkeypatch.setattr(module, "STACK", [other for other in module.STACK if other != label])
    with pytest.raises(LayoutError, match="gate column"):
        Sequencer().draw(Tcl("sequencer"))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def generator_cells():
    cell = Sequencer()
    names = [f"sequencer_rd_R{number}" for number in range(1, 11)] + ["sequencer_rd_D1", "sequencer_rd_D2"]
    names += ["sequencer_rx_R1", "sequencer_rx_D1", "sequencer_rx_D2"]
    names += [mos.name for row in (cell.caps, cell.cut_cap, cell.reset) for mos, _ in row.devices]
    for gate, _, _ in cell.gates:
        names += [mos.name for device in ("nfet_01v8", "pfet_01v8") for mos, _ in gate.devices(device)]
    return names


def test_layout_labels_every_port_once_on_metal():
    cell = Sequencer()
    tcl = Tcl("sequencer")
    drawn = cell.draw(tcl)
    tcl.pins(drawn, cell.ports)
    labels = re.findall(r"^label (\S+) ", tcl.text(), re.M)
    assert sorted(labels) == sorted(PORTS)
    assert all(drawn.pins[port][0] in METALS for port in PORTS)


def test_layout_places_every_gate_and_row():
    tcl = Tcl("sequencer")
    Sequencer().draw(tcl)
    assert sorted(tcl.instances) == sorted(generator_cells())


def test_layout_no_taller_than_the_string():
    cell = Sequencer()
    outer = cell.draw(Tcl("sequencer")).outer
    assert outer.height == cell.measure(cell.delay).height


def test_magic_builds_the_cell_with_pins_on_metal(tmp_path):
    require_magic()
    cell = Sequencer()
    tcl = Tcl("sequencer")
    tcl.pins(cell.draw(tcl), cell.ports)
    magic.run(magic.script([tcl], ".", "sequencer.gds"), tmp_path, "sequencer")
    assert (tmp_path / "sequencer.gds").stat().st_size > 0

    layers, uses = read_mag(tmp_path / "sequencer.mag")
    assert sorted(uses) == sorted(generator_cells())
    found = {}
    for line in (tmp_path / "sequencer.mag").read_text().splitlines():
        words = line.split()
        if words and words[0] == "rlabel":
            found.setdefault(words[-1], []).append((words[1], tuple(int(word) for word in words[2:6])))
    assert sorted(found) == sorted(PORTS)
    for port, places in found.items():
        assert len(places) == 1, port
        layer, rect = places[0]
        assert layer in METALS, port
        assert any(inside(rect, shape) for shape in shapes(layers[layer])), port
