# ============================================================================
# test_ac_bench.py  ac bench against standalone solves of the extracted VGA
# ============================================================================
# Needs the built layout (make layout), from which signoff extracts vga.

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kabcellkit import block_op, spice
from kabcellkit.measure import ac, vgu_ac

CORNER   = "ff_cold"
AGREE_DB = 0.01
BELOW_V  = 0.6                  # under the window's foot, where stepping strayed most
LAYOUT   = spice.ROOT / "build" / "gds" / "vga.gds"

STANDALONE = """.control
alter vc dc = {vctrl}
ac lin 1 10e6 10e6
let gain = db(v(outp) - v(outn))
print gain
.endc"""


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """One run of the ac bench at the corner, by signoff, with its figures."""
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT} is missing: run make layout first")
    out = tmp_path_factory.mktemp("ac")
    result = subprocess.run(["signoff", "sim", "signoff/vga.toml", "ac", "--corner", CORNER,
                             "--samples", "0", "--out", str(out)],
                            cwd=spice.ROOT, capture_output=True, text=True)
    folder = out / "spec" / "ac" / CORNER
    if result.returncode != 0 or not (folder / ac.SPOT_PASS / ac.TABLE).is_file():
        pytest.fail(f"the ac bench did not run at {CORNER}:\n{result.stdout}\n{result.stderr}")
    found = dict(re.findall(rf"(\w+)=({spice.NUMBER})", result.stdout))
    return folder, {name: float(value) for name, value in found.items()}


def standalone(folder, vctrl, work):
    """10 MHz gain from an operating point solved afresh, with no nodeset."""
    title, circuit, _ = block_op.split_deck(ac.DECK.read_text())
    text = block_op.compose(title, folder / "header.spice", folder / "cells.spice", circuit,
                            STANDALONE.format(vctrl=vctrl))
    log = spice.run(text, work, f"standalone_{round(vctrl * 100)}")
    return spice.figures(log, ["gain"])["gain"]


def test_bench_figures_come_from_its_tables(bench):
    folder, found = bench
    control, _, gain_db = vgu_ac.read(folder / ac.SPOT_PASS / ac.TABLE, 0, ac.STEPS, ac.SPOT_HZ, ac.SPOT_HZ)
    _, figures, _ = ac.spot_figures(control, gain_db[:, 0])
    for name in ("gain_range_db", "vctrl_low", "vctrl_high", "gain_max_db"):
        assert found[name] == pytest.approx(figures[name], abs=1e-3)


@pytest.mark.parametrize("where", ["inside", "below"])
def test_pass_agrees_with_a_standalone_point(bench, where, tmp_path):
    folder, found = bench
    if where == "inside":
        vctrl = round((found["vctrl_low"] + found["vctrl_high"]) / 2, 2)
    else:
        vctrl = round(found["vctrl_low"] - BELOW_V, 2)
    control, _, gain_db = vgu_ac.read(folder / ac.SPOT_PASS / ac.TABLE, 0, ac.STEPS, ac.SPOT_HZ, ac.SPOT_HZ)
    swept = float(gain_db[np.flatnonzero(np.isclose(control, vctrl))[0], 0])
    assert standalone(folder, vctrl, tmp_path) == pytest.approx(swept, abs=AGREE_DB)


def test_extracted_block_has_four_tails_and_no_floating_net(bench):
    folder, _ = bench
    tails = block_op.tail_devices(folder / "cells.spice")
    assert {gate: len(probes) for gate, probes in tails.items()} == {f"vbn{index}": 8 for index in range(1, 5)}
    assert block_op.floating(folder / "cells.spice") == []
