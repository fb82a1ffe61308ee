# ============================================================================
# test_benches.py  Benches agree with the committed sizes they assume
# ============================================================================

import re

import pytest

from blocks.vga.cells import load_sizes
from kabcellkit import spice
from kabcellkit.primitives import ResString
from kabcellkit.sizing import fgu as fgu_study

BENCHES = spice.ROOT / "benches"


def reference_ua(text):
    """The PTAT reference of a bench at 27 C: its voltage over its res_high_po at tt."""
    volts = float(re.search(r"^bptat ptat 0 v = ([\d.]+) \*", text, re.M)[1])
    length = float(re.search(r"^xrptat ptat sense vss sky130_fd_pr__res_high_po_0p35 l=([\d.]+)$", text, re.M)[1])
    ohm = ResString("reference", device="res_high_po", w=0.35, segment_l=length, segments=1).value()
    return volts / ohm * 1e6


def test_vgu_ac_reference_is_the_vgu_tail():
    found = reference_ua((BENCHES / "vgu_ac.sp").read_text())
    assert found == pytest.approx(load_sizes()["vgu"]["tail_ua"], rel=0.01)


@pytest.mark.parametrize("bench", ["fgu_op.sp", "fgu_ac.sp"])
def test_fgu_reference_is_the_fgu_tail(bench):
    sizes, _ = fgu_study.read_sizes()
    assert reference_ua((BENCHES / bench).read_text()) == pytest.approx(sizes.tail_ua, rel=0.01)


def test_fgu_op_shadows_are_the_input_unit():
    sizes, _ = fgu_study.read_sizes()
    text = (BENCHES / "fgu_op.sp").read_text()
    for side in "np":
        line = re.search(rf"^xsin{side} .* w=([\d.]+) l=([\d.]+) nf=1$", text, re.M)
        assert (float(line[1]), float(line[2])) == (sizes.unit_w, sizes.l)


def test_unknown_bench_text_fails():
    with pytest.raises(TypeError):
        reference_ua("no reference here")
