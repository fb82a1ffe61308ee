# ============================================================================
# test_fgu_ac.py  Post script of the fgu_ac testbench
# ============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import fgu_ac, vgu_ac

GRID = np.logspace(6.0, 10.0, 81)


def response(gain_db, corner_hz, grid=GRID):
    # single pole scaled to gain_db at 10 MHz
    ratio = (1 + (grid / corner_hz) ** 2) / (1 + (1e7 / corner_hz) ** 2)
    return gain_db - 10 * np.log10(ratio)


def crossing(corner_hz):
    return corner_hz * math.sqrt(10 ** 0.3 * (1 + (1e7 / corner_hz) ** 2) - 1)


def table(rows, settings=fgu_ac.SETTINGS, grid=GRID):
    return "".join(f" {f:.10e} {g:.10e} {v:.10e} \n" for v, row in zip(settings, rows) for f, g in zip(grid, row))


def run(folder, text=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        if text is not None:
            (folder / fgu_ac.TABLE).write_text(text)
    return subprocess.run([sys.executable, "-m", "kabcellkit.measure.fgu_ac"], cwd=spice.ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("order", [1, -1])
def test_least_gain_and_bandwidth_by_hand(tmp_path, order):
    rows = [response(8.0, 1.5e9), response(7.5, 2.5e9), response(8.2, 1.2e9)][::order]
    result = run(tmp_path, table(rows))
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout)
    assert found["gain_db"] == pytest.approx(7.5, abs=1e-4)
    # interpolation in log f at 20 points per decade is off by 0.2 % at most
    assert found["bw_mhz"] == pytest.approx(crossing(1.2e9) / 1e6, rel=3e-3)


def test_setting_that_never_falls_fails(tmp_path):
    rows = [response(8.0, 1.5e9), response(8.0, 1e13), response(8.0, 1.2e9)]
    result = run(tmp_path, table(rows))
    assert result.returncode != 0 and "never falls 3 dB" in result.stderr


@pytest.mark.parametrize("settings, message", [
    ((1.1, 1.35), "not at 1.1, 1.35, 1.6"),
    ((1.1, 1.35, 1.61), "not at 1.1, 1.35, 1.6"),
    ((1.35, 1.1, 1.6), "not at 1.1, 1.35, 1.6"),
])
def test_wrong_settings_fail(tmp_path, settings, message):
    rows = [response(8.0, 1.5e9)] * len(settings)
    result = run(tmp_path, table(rows, settings))
    assert result.returncode != 0 and message in result.stderr


def test_garbled_table_fails(tmp_path):
    text = table([response(8.0, 1.5e9)] * 3).replace("e+06", "x+06", 1)
    result = run(tmp_path, text)
    assert result.returncode != 0 and "not numeric" in result.stderr


def test_missing_table_and_folder_fail(tmp_path):
    assert run(tmp_path).returncode != 0
    result = run(None)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


# ----------------------------------------------------------------------------
# Sweep ends
# ----------------------------------------------------------------------------

# One end of the grid moves by twice the tolerance, or by half. The bench
# sweeps to 10 GHz, so the vgu_ac grid that ends at 5 GHz is short here.
PAST = 2 * vgu_ac.ENDS_TOLERANCE
NEAR = vgu_ac.ENDS_TOLERANCE / 2


def moved(start=1.0, stop=1.0):
    grid = GRID.copy()
    grid[0] *= start
    grid[-1] *= stop
    return grid


def run_on(tmp_path, grid):
    rows = [response(8.0, corner, grid) for corner in (1.5e9, 2.5e9, 1.2e9)]
    return run(tmp_path, table(rows, grid=grid))


@pytest.mark.parametrize("grid, message", [
    (moved(start=1 + PAST),                  "starts at 1.000004 MHz, not at 1 MHz"),
    (moved(start=1 - PAST),                  "starts at 0.999996 MHz, not at 1 MHz"),
    (moved(stop=1 - PAST),                   "ends at 9999.96 MHz, not at 10000 MHz"),
    (moved(stop=1 + PAST),                   "ends at 10000.04 MHz, not at 10000 MHz"),
    (np.logspace(6.0, math.log10(5e9), 74),  "ends at 5000 MHz, not at 10000 MHz"),
])
def test_sweep_off_its_ends_fails(tmp_path, grid, message):
    result = run_on(tmp_path, grid)
    assert result.returncode != 0 and message in result.stderr
    assert spice.figures(result.stdout) == {}


@pytest.mark.parametrize("grid", [GRID, moved(1 + NEAR, 1 - NEAR), moved(1 - NEAR, 1 + NEAR)])
def test_sweep_on_its_ends_passes(tmp_path, grid):
    result = run_on(tmp_path, grid)
    assert result.returncode == 0, result.stderr
    assert spice.figures(result.stdout)["bw_mhz"] == pytest.approx(crossing(1.2e9) / 1e6, rel=3e-3)
