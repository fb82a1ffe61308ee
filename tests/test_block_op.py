# ============================================================================
# test_block_op.py  Logs, seed check and nodeset of the block's benches
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from kabcellkit import block_op
from kabcellkit.block_op import OperatingPointError

CASES = Path(__file__).parent / "cases"
STEPS = [0, 1, 2]
VDD   = 1.8
VCTRL = 1.4
VB    = 1.145
VBL   = 1.26
TAIL  = 350.0                   # uA of every reference copy


def log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_clean_log_passes():
    block_op.check_log(log("block_op_clean.txt"), STEPS)


@pytest.mark.parametrize("name, message", [
    ("block_op_stepped.txt",        "step 1 fell back to stepping: Note: Starting dynamic gmin stepping"),
    ("block_op_source_stepped.txt", "step 2 fell back to stepping"),
    ("block_op_missing_step.txt",   "step 1 is missing"),
    ("block_op_cut.txt",            "ends before the pass does"),
    ("block_op_garbled.txt",        "step 0 is missing"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(OperatingPointError, match=message):
        block_op.check_log(log(name), STEPS)


def test_empty_log_fails():
    with pytest.raises(OperatingPointError, match="empty"):
        block_op.check_log("", STEPS)


def test_failed_solve_names_its_step():
    text = log("block_op_clean.txt").replace("step 2\n", "step 2\nError: no convergence in DC operating point\n")
    with pytest.raises(OperatingPointError, match="step 2 failed"):
        block_op.check_log(text, STEPS)


def test_log_of_other_steps_fails():
    with pytest.raises(OperatingPointError, match="step 3 is missing"):
        block_op.check_log(log("block_op_clean.txt"), [0, 1, 2, 3])


def test_repeated_step_fails():
    text = log("block_op_clean.txt").replace("step 2\n", "step 1\nstep 2\n")
    with pytest.raises(OperatingPointError, match="out of order or repeated"):
        block_op.check_log(text, STEPS)


# ----------------------------------------------------------------------------
# Raw files and nodeset
# ----------------------------------------------------------------------------

def test_raw_reads_every_vector():
    state = block_op.read_raw(CASES / "block_op_seed.txt")
    assert state["v(xvga.vb)"] == pytest.approx(VB)
    assert state["i(@m.xvga.x1.msky130_fd_pr__nfet_01v8[id])"] == pytest.approx(350e-6)
    assert len(state) == 5


def test_nodeset_leaves_out_device_nodes():
    lines = block_op.nodeset(block_op.read_raw(CASES / "block_op_seed.txt")).splitlines()
    assert lines == [".nodeset v(vctrl)=1.4", ".nodeset v(xvga.vb)=1.145", ".nodeset v(xvga.g1p)=1.145"]


@pytest.mark.parametrize("name, message", [
    ("block_op_seed_short.txt",   "holds 3 values for 5 vectors"),
    ("block_op_seed_garbled.txt", "not a number"),
    ("block_op_clean.txt",        "not an ASCII raw file"),
    ("block_op_absent.txt",       "is missing"),
])
def test_bad_raw_fails(name, message):
    with pytest.raises(OperatingPointError, match=message):
        block_op.read_raw(CASES / name)


def test_nodeset_of_no_voltage_fails():
    with pytest.raises(OperatingPointError, match="no node voltage"):
        block_op.nodeset({"i(vdd)": 1e-3})


# ----------------------------------------------------------------------------
# Tail devices and floating nets
# ----------------------------------------------------------------------------

def probe(path):
    return f"@m.xvga.{path}.msky130_fd_pr__nfet_01v8[id]"


def test_tail_devices_are_found_by_structure():
    # Either way round, with a lost net name; not the input device, a device
    # off VSS, a pfet, the reference diode or its pull-down.
    found = block_op.tail_devices(CASES / "block_op_tails.spice")
    assert found == {"vbn1": [probe("x0"), probe("x1")], "vbn2": [probe("x2")]}


def test_tail_devices_inside_the_units():
    found = block_op.tail_devices(CASES / "block_op_tails_hierarchy.spice")
    assert found == {"vbn1": [probe("xfgu1.xtail.xtail_1"), probe("xfgu1.xtail.xtail_2")],
                     "vbn2": [probe("xvgu1.xtail.xtail_1"), probe("xvgu1.xtail.xtail_2")]}


@pytest.mark.parametrize("name, message", [
    ("block_op_tails_mixed.spice", "vbn1 biases more than one tail"),
    ("block_op_tails_none.spice",  "no tail device"),
    ("block_op_unknown.spice",     "element E1 of vga is of no kind"),
    ("block_op_clean.txt",         "holds no subcircuit vga"),
])
def test_bad_tails_fail(name, message):
    with pytest.raises(OperatingPointError, match=message):
        block_op.tail_devices(CASES / name)


def test_floating_nets_are_found_where_they_are_made():
    assert block_op.floating(CASES / "block_op_floating.spice") == [
        ("plate_pair", "PLATE"), ("vga", "gate_only"), ("vga", "island_a"), ("vga", "island_b")]


def test_connected_block_has_no_floating_net():
    assert block_op.floating(CASES / "block_op_connected.spice") == []
    path, leaks = block_op.with_leaks(CASES / "block_op_connected.spice", "/nonexistent")
    assert (path, leaks) == (CASES / "block_op_connected.spice", [])


def test_leaks_go_into_the_owning_cell(tmp_path):
    path, leaks = block_op.with_leaks(CASES / "block_op_floating.spice", tmp_path)
    assert leaks == ["plate_pair/PLATE", "vga/gate_only", "vga/island_a", "vga/island_b"]
    cells = block_op.subcircuits(path.read_text())
    assert [words for words in cells["plate_pair"][1] if words[0].startswith("rleak")] == [
        ["rleak0", "PLATE", "0", "1e+12"]]
    assert [words[1] for words in cells["vga"][1] if words[0].startswith("rleak")] == [
        "gate_only", "island_a", "island_b"]
    assert block_op.floating(path) == []


# ----------------------------------------------------------------------------
# Seed against bias_ptat
# ----------------------------------------------------------------------------

def live():
    state = {"v(vctrl)": VCTRL, "v(xvga.vb)": VB, "v(xvga.vbl)": VBL, "v(xvga.d1p)": 1.2}
    for gate in block_op.FGU_GATES:
        state[f"v(xvga.{gate})"] = VB
    for gate in block_op.VGU_GATES:
        state[f"v(xvga.{gate})"] = VCTRL
    tails = {"vbn1": 0.95 * TAIL, "vbn2": 0.93 * TAIL, "vbn3": 0.95 * TAIL, "vbn4": 0.93 * TAIL}
    target = {"tails_ua": {f"vbn{index}": TAIL for index in range(1, 5)}, "vb": VB, "vbl": VBL}
    return state, tails, target


def problems(state, tails, target):
    return block_op.seed_problems(state, tails, target, VDD, VCTRL)


def test_live_seed_passes():
    assert problems(*live()) == []
    block_op.check_seed(*live(), VDD, VCTRL)


def test_tail_at_zero_fails():
    state, tails, target = live()
    tails["vbn4"] = 0.0
    with pytest.raises(OperatingPointError, match="the tail on vbn4 is 0.0 uA"):
        block_op.check_seed(state, tails, target, VDD, VCTRL)


def test_vb_at_vss_fails():
    state, tails, target = live()
    state["v(xvga.vb)"] = 0.0
    found = problems(state, tails, target)
    assert any(item.startswith("VB is 0.0000 V") for item in found)
    assert any(item.startswith("g1p is 1145.0 mV from VB") for item in found)


def test_net_far_above_the_supply_fails():
    state, tails, target = live()
    state["v(xvga.net_9_05_111_52)"] = 170.0
    assert problems(state, tails, target) == ["v(xvga.net_9_05_111_52) is 170 V, outside the supplies"]


@pytest.mark.parametrize("ratio, held", [(0.59, False), (0.61, True), (1.59, True), (1.61, False)])
def test_tail_ratio_limits(ratio, held):
    state, tails, target = live()
    tails["vbn1"] = ratio * TAIL
    assert (problems(state, tails, target) == []) == held


@pytest.mark.parametrize("name", ["vb", "vbl"])
@pytest.mark.parametrize("gap, held", [(0.29, True), (0.31, False), (-0.29, True), (-0.31, False)])
def test_bias_gap_limits(name, gap, held):
    state, tails, target = live()
    target[name] += gap
    found = [item for item in problems(state, tails, target) if item.startswith(name.upper())]
    assert (found == []) == held


@pytest.mark.parametrize("value, held", [(-0.29, True), (-0.31, False), (2.09, True), (2.11, False)])
def test_rail_limits(value, held):
    state, tails, target = live()
    state["v(xvga.d1p)"] = value
    assert (problems(state, tails, target) == []) == held


@pytest.mark.parametrize("gate", ["g3n", "g4p"])
@pytest.mark.parametrize("gap, held", [(0.0049, True), (0.0051, False), (-0.0051, False)])
def test_coupling_gap_limits(gate, gap, held):
    state, tails, target = live()
    state[f"v(xvga.{gate})"] += gap
    assert (problems(state, tails, target) == []) == held


def test_reference_with_a_dead_copy_fails():
    state, tails, target = live()
    target["tails_ua"]["vbn3"] = 0.0
    assert problems(state, tails, target) == ["bias_ptat gives no live tail on vbn3"]


def test_seed_without_vb_fails():
    state, tails, target = live()
    del state["v(xvga.vb)"]
    with pytest.raises(OperatingPointError, match="lacks v\\(xvga.vb\\)"):
        problems(state, tails, target)


def test_tails_sum_their_devices():
    state = {f"i({probe('x1')})": 1e-4, f"i({probe('x2')})": 2.5e-4, f"i({probe('x3')})": 3e-4}
    found = block_op.tails_ua(state, {"vbn1": [probe("x1"), probe("x2")], "vbn2": [probe("x3")]})
    assert found == {"vbn1": pytest.approx(350.0), "vbn2": pytest.approx(300.0)}


def test_missing_tail_probe_fails():
    with pytest.raises(OperatingPointError, match="lacks @m.xvga.x7"):
        block_op.tails_ua({}, {"vbn1": [probe("x7")]})


# ----------------------------------------------------------------------------
# Reference log
# ----------------------------------------------------------------------------

REFERENCE_LOG = "\n".join(["tail_ua = 3.5e+02", "tail_ua = 3.4e+02", "tail_ua = 3.3e+02",
                           "tail_ua = 3.2e+02", "vb_v = 1.14", "vbl_v = 1.26"])


def test_reference_keeps_each_copy_by_its_vbn():
    found = block_op.read_reference(REFERENCE_LOG)
    assert found["tails_ua"] == {"vbn1": 350.0, "vbn2": 340.0, "vbn3": 330.0, "vbn4": 320.0}
    assert (found["vb"], found["vbl"]) == (1.14, 1.26)


@pytest.mark.parametrize("text, message", [
    (REFERENCE_LOG.replace("tail_ua = 3.2e+02\n", ""), "printed 3 tails"),
    (REFERENCE_LOG.replace("vbl_v = 1.26", ""),        "vbl_v was not printed"),
    ("",                                               "printed 0 tails"),
])
def test_bad_reference_fails(text, message):
    with pytest.raises((OperatingPointError, RuntimeError), match=message):
        block_op.read_reference(text)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_without_control_fails():
    with pytest.raises(OperatingPointError, match="no .control block"):
        block_op.split_deck("title\nvdd vdd 0 1.8\n.end\n")


def test_deck_without_title_fails():
    with pytest.raises(OperatingPointError, match="no title line"):
        block_op.split_deck("")


# ----------------------------------------------------------------------------
# A pass in ngspice
# ----------------------------------------------------------------------------

PASS_DECK = """divider pass
{circuit}
.control
let step = first
while step <= last
  echo step $&step
  alter vin dc = step
  op
  let step = step + 1
end
echo pass done
.endc
.end
"""


@pytest.mark.parametrize("circuit, message", [
    ("vin a 0 1\nr1 a b 1k\nr2 b 0 1k", None),
    ("vin a 0 1\nv2 a 0 2",             "pass: step 0 failed"),
])
def test_pass_in_ngspice(tmp_path, circuit, message):
    deck, header, netlist = tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice"
    deck.write_text(PASS_DECK.format(circuit=circuit))
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    nodes = tmp_path / "nodeset.sp"
    nodes.write_text(".nodeset v(b)=0.5\n")
    arguments = (deck, header, netlist, nodes, tmp_path / "run", "pass", {"first": 0, "last": 1}, [0, 1])
    if message is None:
        assert "pass done" in block_op.sweep(*arguments)
    else:
        with pytest.raises(OperatingPointError, match=message):
            block_op.sweep(*arguments)


# ----------------------------------------------------------------------------
# Logs of deck benches
# ----------------------------------------------------------------------------

def post(tmp_path, text=None):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "kabcellkit.block_op"], cwd=block_op.ROOT,
                          env=environment, capture_output=True, text=True)


def test_deck_log_without_stepping_passes(tmp_path):
    assert post(tmp_path, log("block_op_clean.txt")).returncode == 0


@pytest.mark.parametrize("name, message", [
    ("block_op_stepped.txt",        "fell back to stepping: Note: Starting dynamic gmin stepping"),
    ("block_op_source_stepped.txt", "fell back to stepping"),
])
def test_deck_log_with_stepping_fails(tmp_path, name, message):
    result = post(tmp_path, log(name))
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_or_empty_deck_log_fails(tmp_path):
    assert "run.log is missing" in post(tmp_path).stderr
    assert "the log is empty" in post(tmp_path, "").stderr
