# ============================================================================
# test_benches.py  Benches agree with the cells and sizes they assume
# ============================================================================

import re

import pytest

from blocks.vga.cells import cells
from blocks.vga.vga import INSTANCES
from kabcellkit import spice
from kabcellkit.sizing import fgu as fgu_study

BENCHES = spice.ROOT / "benches"


# ----------------------------------------------------------------------------
# Unit benches biased by the bias cell
# ----------------------------------------------------------------------------
# Sources that may touch a net of the deck's cells: supplies, control, input.
UNIT_BENCH_SOURCES = {
    "vgu_ac.sp": {"vdd", "vbias", "vss", "vip", "vin"},
    "fgu_op.sp": {"vdd", "vss"},
    "fgu_ac.sp": {"vdd", "vss", "vc", "vip", "vin"},
}
SOURCE_KINDS = "vibefgh"


def elements(text):
    """Words of each element line ahead of the control block, lower case."""
    found = []
    for line in text.lower().splitlines()[1:]:
        if line.startswith(".control"):
            break
        if line.strip() and not line.startswith(("*", ".")):
            found.append(line.split())
    return found


def instances(text, units):
    """Cell and nets by port of every instance of a project cell."""
    found = {}
    for words in elements(text):
        if words[0].startswith("x") and words[-1] in units:
            ports = units[words[-1]].ports
            if len(words) - 2 != len(ports):
                raise ValueError(f"{words[0]} has {len(words) - 2} nets, {words[-1]} has {len(ports)} ports")
            found[words[0]] = (words[-1], dict(zip(ports, words[1:-1])))
    return found


def sources_on_cells(text, units):
    """Names of the sources whose output nodes touch a net of a project cell."""
    nets = {net for _, by_port in instances(text, units).values() for net in by_port.values()} - {"0"}
    return {words[0] for words in elements(text)
            if words[0][0] in SOURCE_KINDS and nets & set(words[1:3])}


def bias_misses(text, units):
    """Ports of the deck's cells that are not on the bias cell's net that vga gives them."""
    by_cell = {}
    for instance, (cell, by_port) in instances(text, units).items():
        if cell in by_cell:
            raise ValueError(f"{instance} is a second {cell}")
        by_cell[cell] = by_port
    if "bias" not in by_cell:
        raise ValueError("the deck has no bias instance")

    block = {}
    for _, unit, nets in INSTANCES:
        block.setdefault(unit, nets)
    bias_port = {net: port for port, net in block["bias"].items()}

    misses = []
    for cell, by_port in by_cell.items():
        for port, net in block[cell].items():
            if cell != "bias" and net in bias_port and by_port[port] != by_cell["bias"][bias_port[net]]:
                misses.append(f"{cell}.{port}")
    return misses


@pytest.fixture(scope="module")
def units():
    return cells()


@pytest.mark.parametrize("bench", sorted(UNIT_BENCH_SOURCES))
def test_unit_bench_takes_its_bias_from_the_bias_cell(bench, units):
    text = (BENCHES / bench).read_text()
    assert bias_misses(text, units) == []
    assert sources_on_cells(text, units) == UNIT_BENCH_SOURCES[bench]


@pytest.mark.parametrize("bench", sorted(UNIT_BENCH_SOURCES))
def test_unit_bench_runs_the_bias_on(bench, units):
    found = {cell: by_port for cell, by_port in instances((BENCHES / bench).read_text(), units).values()}
    bias = found["bias"]
    assert (bias["ON"], bias["ONB"]) == (bias["VDD"], bias["VSS"])
    if "vb_replica" in found:
        replica = found["vb_replica"]
        assert (replica["ON"], replica["ONB"]) == (bias["VDD"], bias["VSS"])
        assert (replica["PCB"], replica["PC"]) == (bias["VDD"], bias["VSS"])


def test_ideal_vbl_is_found(units):
    text = (BENCHES / "vgu_ac.sp").read_text()
    text = text.replace("vbl vbn2 vdd vss vgu", "vblx vbn2 vdd vss vgu").replace(".control", "vblx vblx 0 1.25\n.control")
    assert bias_misses(text, units) == ["vgu.VBL"]
    assert "vblx" in sources_on_cells(text, units)


def test_unit_on_another_reference_is_found(units):
    text = (BENCHES / "fgu_ac.sp").read_text()
    assert bias_misses(text.replace("vbn1 vdd vss fgu", "vbn2 vdd vss fgu"), units) == ["fgu.VBN"]
    text = text.replace("xrep vb vdd vss iref vss vdd vss vdd vb_replica",
                        "xrep vb vdd vss irefx vss vdd vss vdd vb_replica")
    assert bias_misses(text, units) == ["vb_replica.IREF"]


def test_deck_without_bias_fails(units):
    text = (BENCHES / "fgu_op.sp").read_text().replace(" bias\n", " nobias\n")
    with pytest.raises(ValueError, match="no bias"):
        bias_misses(text, units)


def test_instance_with_missing_net_fails(units):
    text = (BENCHES / "fgu_op.sp").read_text().replace("vbn1 vdd vss fgu", "vdd vss fgu")
    with pytest.raises(ValueError, match="nets"):
        instances(text, units)


def test_fgu_op_shadows_are_the_input_unit():
    sizes, _ = fgu_study.read_sizes()
    text = (BENCHES / "fgu_op.sp").read_text()
    for side in "np":
        line = re.search(rf"^xsin{side} .* w=([\d.]+) l=([\d.]+) nf=1$", text, re.M)
        assert (float(line[1]), float(line[2])) == (sizes.unit_w, sizes.l)


# ----------------------------------------------------------------------------
# Probes of the vga_enable bench
# ----------------------------------------------------------------------------

def probed_nets(text):
    """Inner nets of the block that the deck reads, as v(xvga.NET)."""
    nets = re.findall(r"v\(xvga\.(\w+)\)", text)
    if not nets:
        raise ValueError("the deck reads no inner net of the block")
    return nets


def top_nets(netlist):
    body = re.search(r"^\.subckt vga .*?^\.ends", netlist, re.M | re.S)[0]
    return {net.lower() for line in body.splitlines()[1:-1] if line[:1].upper() == "X"
            for net in line.split()[1:-1]}


def test_vga_enable_reads_only_nets_of_the_top_cell():
    text = (BENCHES / "vga_enable.sp").read_text()
    assert set(probed_nets(text)) <= top_nets(cells()["vga"].spice())


def test_vga_enable_writes_the_vectors_its_post_script_reads():
    from kabcellkit.measure import vga_enable
    text = (BENCHES / "vga_enable.sp").read_text()
    line = re.search(r"^wrdata vga_enable\.txt (.*)$", text, re.M)[1]
    assert len(line.split()) == len(vga_enable.VECTORS)


def test_probes_of_a_deck_without_them_fail():
    with pytest.raises(ValueError):
        probed_nets("tran 1n 2u\nwrdata x.txt v(en)\n")
