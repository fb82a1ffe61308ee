# ============================================================================
# test_ac.py  Figures of the ac bench on synthetic passes
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import ac
from kabcellkit.measure.vgu_ac import TableError

TOP_DB   = 10.0
SLOPE    = 80.0                 # dB/V
LOW      = 1.0                  # V
HIGH     = 1.5
EDGE     = 300.0                # dB/V of the turn-on below LOW
GRID     = np.logspace(6.0, np.log10(5e9), 75)


# ----------------------------------------------------------------------------
# Synthetic chain
# ----------------------------------------------------------------------------

def spot_pass(bump_db=0.0, high=HIGH):
    """Turn-on edge to LOW, a straight fall to high, then a step up that ends every window."""
    control = np.round(np.arange(ac.STEPS) * ac.STEP_V, 6)
    gain = np.where(control < LOW, TOP_DB - EDGE * (LOW - control), TOP_DB - SLOPE * (control - LOW))
    gain[control > high + 1e-9] = TOP_DB - SLOPE * (high - LOW) + 10.0
    gain[np.isclose(control, (LOW + high) / 2)] += bump_db
    return control, gain


def sweeps(spot, corners_hz):
    """Single-pole responses scaled so that each 10 MHz gain equals the spot gain."""
    corners_hz = np.asarray(corners_hz, dtype=float)
    ratio = (1 + (GRID[None, :] / corners_hz[:, None]) ** 2) / (1 + (1e7 / corners_hz[:, None]) ** 2)
    return spot[:, None] - 10 * np.log10(ratio)


# ----------------------------------------------------------------------------
# Window figures
# ----------------------------------------------------------------------------

def test_line_gives_its_span_slope_and_top():
    control, gain = spot_pass()
    window, found, notes = ac.spot_figures(control, gain)
    # 80 dB/V over 0.5 V is 40 dB, by hand
    assert found["gain_range_db"] == pytest.approx(40.0, abs=1e-9)
    assert found["slope_db_per_v"] == pytest.approx(SLOPE)
    assert found["gain_max_db"] == pytest.approx(TOP_DB)
    assert (found["vctrl_low"], found["vctrl_high"]) == (pytest.approx(LOW), pytest.approx(HIGH))
    assert found["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert ac.window_steps(window) == (100, 51)
    assert notes == []


@pytest.mark.parametrize("bump, held", [(1.49, True), (1.51, False)])
def test_bump_against_the_chain_tolerance(bump, held):
    # A bump in the middle of the 51 points lifts the fitted line by a 51st of
    # itself, so a bump of 51/50 times d leaves exactly d at that point.
    control, gain = spot_pass(bump_db=bump * 51 / 50)
    _, found, _ = ac.spot_figures(control, gain)
    assert (found["gain_range_db"] == pytest.approx(40.0)) == held


def test_window_under_30_db_prints_no_error():
    control, gain = spot_pass(high=1.35)         # 28 dB
    _, found, notes = ac.spot_figures(control, gain)
    assert found["gain_error_db"] is None
    assert "no falling window spans 30" in notes[0]


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [(800e6, 1200e6), (1200e6, 800e6)])
def test_lowest_bandwidth_either_order(corners):
    control, gain = spot_pass()
    steps = control[[110, 111]]
    found = ac.sweep_figures(control, gain, steps, GRID, sweeps(gain[[110, 111]], corners))
    assert found["bw_min_mhz"] == pytest.approx(800.0, rel=0.02)


@pytest.mark.parametrize("gap, held", [(0.009, True), (0.011, False)])
def test_passes_must_agree(gap, held):
    control, gain = spot_pass()
    table = sweeps(gain[[110]], [1e9]) + gap
    if held:
        ac.sweep_figures(control, gain, control[[110]], GRID, table)
    else:
        with pytest.raises(TableError, match="at VCTRL 1.10 V the sweep's 10 MHz gain differs"):
            ac.sweep_figures(control, gain, control[[110]], GRID, table)


def test_swept_step_off_the_pass_fails():
    control, gain = spot_pass()
    with pytest.raises(TableError, match="off the 10 MHz pass"):
        ac.sweep_figures(control, gain, np.array([1.105]), GRID, sweeps(gain[[110]], [1e9]))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_without_its_run_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "kabcellkit.measure.ac"], cwd=spice.ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD not set" in result.stderr
    assert result.stdout == ""


def test_command_with_a_missing_netlist_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, "-m", "kabcellkit.measure.ac"], cwd=spice.ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_swept_step_past_the_pass_fails():
    control, gain = spot_pass()
    with pytest.raises(TableError, match="off the 10 MHz pass"):
        ac.sweep_figures(control[:100], gain[:100], control[[110]], GRID, sweeps(gain[[110]], [1e9]))
