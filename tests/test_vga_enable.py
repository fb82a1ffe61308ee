# ============================================================================
# test_vga_enable.py  Post script of the vga_enable testbench
# ============================================================================

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import bias_ptat, settling, vga_enable
from records import ramp, record

STEP = 1e-9
VDD = 1.8
EN_RISE = 0.2e-6
TPC = 0.7e-6
VB_END = 1.2
VCTRL = 1.3
TAU = 50e-9


def enable_record(path, errors=None, vb_at_release=None, end=2.2e-6, vectors=vga_enable.VECTORS):
    """EN rising at 0.2 us, PC falling 0.7 us later, VB a first-order step to 1.2 V.

    errors gives each coupling node's offset from its bias in V; vb_at_release,
    if given, holds VB at that value from 100 ns before PC falls to 300 ns after.
    """
    errors = errors or {}
    time = np.arange(0, end + STEP / 2, STEP)
    fall = EN_RISE + TPC
    en = ramp(time, EN_RISE, STEP)
    pc = VDD - ramp(time, fall, STEP)
    vb = np.where(time < EN_RISE, 0.0, VB_END * (1 - np.exp(-(time - EN_RISE) / TAU)))
    if vb_at_release is not None:
        vb = np.where((time > fall - 100e-9) & (time < fall + 300e-9), vb_at_release, vb)
    vctrl = np.full_like(time, VCTRL)
    signals = {"en": en, "pc": pc, "vb": vb, "vctrl": vctrl}
    for node in vga_enable.FGU_NODES:
        signals[node] = vb + errors.get(node, 0.0)
    for node in vga_enable.VGU_NODES:
        signals[node] = vctrl + errors.get(node, 0.0)
    return record(path, time, *(signals[name] for name in vectors))


def figures(path):
    return vga_enable.figures(*bias_ptat.read(path, vga_enable.VECTORS))


def test_figures_against_hand_values(tmp_path):
    found = figures(enable_record(tmp_path / "e.txt", {"g1p": 3e-3, "g4n": -2e-3}))
    # VB enters 5 mV of 1.2 V at tau ln(1.2 / 0.005), from EN's 50 % point half a step in
    start = TAU * np.log(VB_END / 5e-3) - 0.5 * STEP
    assert found["tpc_us"] == pytest.approx(0.7, abs=2e-3)
    assert found["vb_start_us"] == pytest.approx(start * 1e6, rel=0.01)
    assert found["tpc_over_vb_start"] == pytest.approx(0.7e-6 / start, rel=0.01)
    assert found["vb_end_v"] == pytest.approx(VB_END, abs=1e-6)
    assert found["fgu_release_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["vgu_release_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("errors, fgu, vgu", [
    ({"g1p": 4e-3, "g3n": -1e-3, "g2n": 0.5e-3, "g4p": -2.2e-3}, 4.0, 2.2),
    ({"g1p": 1e-3, "g3n": -4e-3, "g2n": 2.2e-3, "g4p": -0.5e-3}, 4.0, 2.2),
])
def test_release_errors_are_the_largest_in_either_sense(tmp_path, errors, fgu, vgu):
    found = figures(enable_record(tmp_path / "e.txt", errors))
    assert found["fgu_release_mv"] == pytest.approx(fgu, abs=0.01)
    assert found["vgu_release_mv"] == pytest.approx(vgu, abs=0.01)


@pytest.mark.parametrize("offset, settles", [(4.9e-3, True), (5.1e-3, False), (-5.1e-3, False)])
def test_vb_must_be_within_5_mv_when_pc_falls(tmp_path, offset, settles):
    path = enable_record(tmp_path / "e.txt", vb_at_release=VB_END + offset)
    if settles:
        start = TAU * np.log(VB_END / 5e-3) - 0.5 * STEP
        assert figures(path)["vb_start_us"] == pytest.approx(start * 1e6, rel=0.01)
    else:
        with pytest.raises(settling.NotSettled):
            figures(path)


def test_record_ending_at_the_release_fails(tmp_path):
    path = enable_record(tmp_path / "e.txt", end=EN_RISE + TPC + 100e-9)
    with pytest.raises(settling.RecordError, match="too soon"):
        figures(path)


def test_pc_that_never_falls_fails(tmp_path):
    path = enable_record(tmp_path / "e.txt", end=EN_RISE + TPC - 50e-9)
    with pytest.raises(settling.NoCrossing):
        figures(path)


def test_record_with_a_vector_missing_fails(tmp_path):
    path = enable_record(tmp_path / "e.txt", vectors=vga_enable.VECTORS[:-1])
    with pytest.raises(settling.RecordError, match="not 12"):
        figures(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "e.txt"
    path.write_text("0 0.0 0 1.8\nnot a number\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        figures(path)


@pytest.mark.parametrize("log, status", [
    ("Doing analysis at TEMP = 27\nNo. of Data Rows : 2201\n", 0),
    ("Warning: gmin stepping failed\nNote: Starting source stepping\n", 1),
    ("", 1),
])
def test_main_refuses_a_stepped_or_empty_log(tmp_path, monkeypatch, log, status):
    enable_record(tmp_path / vga_enable.TABLE)
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vga_enable.main() == status


def test_main_without_its_log_fails(tmp_path, monkeypatch):
    enable_record(tmp_path / vga_enable.TABLE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vga_enable.main() == 1
