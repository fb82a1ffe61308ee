# ============================================================================
# test_vgu_ac.py  vgu_ac post script on synthetic wrdata tables
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import vgu_ac

CASES = Path(__file__).parent / "cases"
NAMES = {"gain_range_db", "gain_error_db", "vctrl_low", "vctrl_high",
         "slope_db_per_v", "gain_max_db", "bw_min_mhz", "peaking_db"}

# ngspice spreads `ac dec 20 1e6 5e9` evenly in log f over 74 points. The
# committed cases use three points to stay small.
GRID   = np.logspace(6.0, math.log10(5e9), 74)
COARSE = np.array([1e6, 1e7, 5e9])

GAIN_MAX_DB    = 2.0
SLOPE_DB_PER_V = 40.0
EDGE_DB_PER_V  = 100.0
TAIL_STEP_DB   = 10.0
LOW, HIGH      = 1.0, 1.5          # V
BUMP_AT        = 1.25              # V, the middle of 51 points
CORNERS_HZ     = (0.8e9, 1.6e9)    # at LOW and HIGH
OUTSIDE_HZ     = 0.3e9


# ----------------------------------------------------------------------------
# Synthetic characteristic
# ----------------------------------------------------------------------------

def characteristic(high=HIGH, bump_db=0.0, corners_hz=CORNERS_HZ):
    """10 MHz gain and pole of every VCTRL step. The gain turns on steeply up
    to LOW, falls straight to high and then steps up, which ends every window."""
    control = np.round(np.arange(vgu_ac.VCTRL_POINTS) * vgu_ac.VCTRL_STEP, 6)
    spot = np.where(control < LOW,
                    GAIN_MAX_DB - EDGE_DB_PER_V * (LOW - control),
                    GAIN_MAX_DB - SLOPE_DB_PER_V * (control - LOW))
    tail = control > high + 1e-9
    spot[tail] = GAIN_MAX_DB - SLOPE_DB_PER_V * (high - LOW) + TAIL_STEP_DB
    spot[np.isclose(control, BUMP_AT)] += bump_db

    # Settings outside the window get a lower pole, which must not count.
    inside = (control >= LOW - 1e-9) & ~tail
    corner = np.full(control.size, OUTSIDE_HZ)
    corner[inside] = np.interp(control[inside], [LOW, high], corners_hz)
    return control, spot, corner


def responses(spot, corner, frequency):
    # Single poles scaled so that the gain at 10 MHz is exactly spot.
    ratio = (1 + (frequency[None, :] / corner[:, None]) ** 2) / (1 + (1e7 / corner[:, None]) ** 2)
    return spot[:, None] - 10 * np.log10(ratio)


def table_text(control, frequency, gain_db):
    # Spacing as ngspice's wrdata writes it.
    return "".join(f" {hz:.8e} {gain:.8e} {level:.8e} \n"
                   for level, row in zip(control, gain_db)
                   for hz, gain in zip(frequency, row))


def synthetic(frequency=GRID, **options):
    control, spot, corner = characteristic(**options)
    return table_text(control, frequency, responses(spot, corner, frequency))


def pole_crossing(corner_hz, reference_hz=1e7):
    return corner_hz * math.sqrt(10 ** 0.3 * (1 + (reference_hz / corner_hz) ** 2) - 1)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def run(folder, text=None):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
        if text is not None:
            (Path(folder) / vgu_ac.TABLE).write_text(text)
    return subprocess.run([sys.executable, "-m", "kabcellkit.measure.vgu_ac"], cwd=spice.ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def passes(result, names=NAMES):
    assert result.returncode == 0, result.stderr
    found = spice.figures(result.stdout)
    assert set(found) == names
    return found


def fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert spice.figures(result.stdout) == {}


# ----------------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------------

# A bump h on the middle of the 51-point window leaves its slope alone and
# sits h(1 - 1/51) above its line. The least-error window of 15 dB or more
# holds 39 points (15.2 dB) with the bump 6 points off its centre, so the
# bump sits h(1 - 1/39 - 36/4940) above that line, where 4940 is the sum of
# squared index offsets of 39 points.
BUMP_DB = 0.5
ERROR_OVER_15_DB = BUMP_DB * (1 - 1 / 39 - 36 / 4940)


@pytest.mark.parametrize("corners_hz", [CORNERS_HZ, CORNERS_HZ[::-1]])
def test_figures_by_hand(tmp_path, corners_hz):
    found = passes(run(tmp_path, synthetic(bump_db=BUMP_DB, corners_hz=corners_hz)))
    assert found["gain_range_db"] == pytest.approx(SLOPE_DB_PER_V * (HIGH - LOW), abs=1e-3)
    assert found["gain_error_db"] == pytest.approx(ERROR_OVER_15_DB, abs=1e-4)
    assert found["vctrl_low"] == pytest.approx(LOW, abs=1e-9)
    assert found["vctrl_high"] == pytest.approx(HIGH, abs=1e-9)
    assert found["slope_db_per_v"] == pytest.approx(SLOPE_DB_PER_V, abs=1e-3)
    assert found["gain_max_db"] == pytest.approx(GAIN_MAX_DB, abs=1e-4)
    # Interpolation in log f at 20 points per decade is off by 0.17 % at most.
    assert found["bw_min_mhz"] == pytest.approx(pole_crossing(min(corners_hz)) / 1e6, rel=3e-3)
    # single poles never rise above their 10 MHz gain
    assert found["peaking_db"] == 0.0


@pytest.mark.parametrize("bump_db, whole", [(0.755, True), (0.775, False)])
def test_error_limit_just_either_side(tmp_path, bump_db, whole):
    # The whole window holds while 0.75 dB >= bump_db * 50/51 (0.740 and 0.760).
    found = passes(run(tmp_path, synthetic(bump_db=bump_db)))
    if whole:
        assert found["gain_range_db"] == pytest.approx(20.0, abs=1e-3)
    else:
        assert found["gain_range_db"] < 19.0


def test_span_of_15db_just_reached(tmp_path):
    found = passes(run(tmp_path, synthetic(high=1.38)))
    assert found["gain_range_db"] == pytest.approx(15.2, abs=1e-3)
    assert found["gain_error_db"] < 1e-4


def test_span_of_15db_just_missed_leaves_out_the_error(tmp_path):
    result = run(tmp_path, synthetic(high=1.37))
    found = passes(result, names=NAMES - {"gain_error_db"})
    assert found["gain_range_db"] == pytest.approx(14.8, abs=1e-3)
    assert "gain_error_db is not printed" in result.stderr and "spans 15" in result.stderr


def test_setting_flat_to_the_sweep_end_is_not_the_lowest(tmp_path):
    # A setting inside the window whose corner lies past 5 GHz leaves the
    # lowest to the 0.8 GHz end of the window.
    control, spot, corner = characteristic()
    corner[np.isclose(control, 1.3)] = 1e13
    found = passes(run(tmp_path, table_text(control, GRID, responses(spot, corner, GRID))))
    assert found["bw_min_mhz"] == pytest.approx(pole_crossing(min(CORNERS_HZ)) / 1e6, rel=3e-3)


def test_coarse_grid_passes(tmp_path):
    passes(run(tmp_path, synthetic(frequency=COARSE)))


# ----------------------------------------------------------------------------
# Committed broken tables
# ----------------------------------------------------------------------------

def coarse_sweeps():
    lines = synthetic(frequency=COARSE).splitlines(keepends=True)
    return [lines[first:first + COARSE.size] for first in range(0, len(lines), COARSE.size)]


def join(sweeps):
    return "".join(line for sweep in sweeps for line in sweep)


def missing_point(sweeps):
    return join(sweeps[:120] + sweeps[121:])


def repeated(sweeps):
    return join(sweeps[:121] + sweeps[120:])


def unsorted(sweeps):
    return join(sweeps[:120] + [sweeps[121], sweeps[120]] + sweeps[122:])


def garbled(sweeps):
    sweeps[100][1] = sweeps[100][1].replace("e+07", "e+0?")
    return join(sweeps)


def ragged(sweeps):
    sweeps[100][1] = sweeps[100][1].rsplit(" ", 2)[0] + "\n"
    return join(sweeps)


def truncated(sweeps):
    text = join(sweeps[:150])
    return text + sweeps[150][0] + sweeps[150][1][:10]


BROKEN = [
    ("vgu_ac_missing_point.txt", missing_point, "between 1.19 and 1.21 V are missing"),
    ("vgu_ac_repeated.txt",      repeated,      "VCTRL 1.20 V is repeated"),
    ("vgu_ac_unsorted.txt",      unsorted,      "VCTRL falls from 1.21 to 1.20 V"),
    ("vgu_ac_garbled.txt",       garbled,       "line 302 of"),
    ("vgu_ac_ragged.txt",        ragged,        "it has 2 columns, not 3"),
    ("vgu_ac_truncated.txt",     truncated,     "it has 1 columns, not 3"),
]


@pytest.mark.parametrize("name, damage, message", BROKEN)
def test_committed_case_fails(tmp_path, name, damage, message):
    # Each case is the passing coarse table with one fault, and nothing else.
    text = (CASES / name).read_text()
    assert text == damage(coarse_sweeps())
    fails(run(tmp_path, text), message)


# ----------------------------------------------------------------------------
# Other broken runs
# ----------------------------------------------------------------------------

def nan_gain():
    sweeps = coarse_sweeps()
    frequency, _, level = sweeps[60][1].split()
    sweeps[60][1] = f" {frequency} nan {level} \n"
    return join(sweeps)


def shifted_sweep():
    sweeps = coarse_sweeps()
    sweeps[60] = [line.replace(" 1.00000000e+07 ", " 1.10000000e+07 ") for line in sweeps[60]]
    return join(sweeps)


def short_sweep():
    sweeps = coarse_sweeps()
    del sweeps[60][1]
    return join(sweeps)


def drifting_vctrl():
    sweeps = coarse_sweeps()
    sweeps[60][2] = sweeps[60][2].replace("6.00000000e-01", "6.10000000e-01")
    return join(sweeps)


def off_grid_vctrl():
    sweeps = coarse_sweeps()
    sweeps[60] = [line.replace("6.00000000e-01", "6.05000000e-01") for line in sweeps[60]]
    return join(sweeps)


def rising_only():
    control = np.round(np.arange(vgu_ac.VCTRL_POINTS) * vgu_ac.VCTRL_STEP, 6)
    spot = -100.0 + 50.0 * control
    corner = np.full(control.size, 1e9)
    return table_text(control, COARSE, responses(spot, corner, COARSE))


def flat_inside():
    control, spot, corner = characteristic()
    inside = (control >= 1.0 - 1e-9) & (control <= 1.5 + 1e-9)
    corner[inside] = 1e13
    return table_text(control, COARSE, responses(spot, corner, COARSE))


OTHER = [
    (lambda: "",                             "is empty"),
    (nan_gain,                               "non-finite"),
    (lambda: join(coarse_sweeps()[:-1]),     "in 180 steps, not from 0.00 to 1.80 V in 181"),
    (lambda: join(coarse_sweeps()[1:]),      "runs from 0.01 to 1.80 V"),
    (shifted_sweep,                          "off the first sweep's frequency grid"),
    (short_sweep,                            "holds 2 points, the first holds 3"),
    (drifting_vctrl,                         "VCTRL changes inside the sweep"),
    (off_grid_vctrl,                         "VCTRL 0.605 V is off the 10 mV grid"),
    (lambda: synthetic(frequency=GRID[20:]), "starts at 10.3"),
    (rising_only,                            "no falling window"),
    (flat_inside,                            "no chosen setting falls 3 dB"),
]


@pytest.mark.parametrize("text, message", OTHER)
def test_broken_run_fails(tmp_path, text, message):
    fails(run(tmp_path, text()), message)


def test_missing_table_fails(tmp_path):
    fails(run(tmp_path), "vgu_ac.txt is missing")


@pytest.mark.parametrize("folder", [None, ""])
def test_missing_signoff_dir_fails(folder):
    fails(run(folder), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_peaking_is_the_greatest_inside_the_window(tmp_path, first, second):
    control, spot, corner = characteristic()
    gain = responses(spot, corner, GRID)
    # a rise at 100 MHz, where the poles of 1.1 GHz and more take 0.04 dB at most
    rise = np.exp(-np.log10(GRID / 1e8) ** 2 / 0.02)
    for at, height in ((1.2, first), (1.4, second), (0.5, 3.0)):
        gain[np.isclose(control, at)] += height * rise
    # the 3 dB rise at 0.5 V lies below the window and must not count
    found = passes(run(tmp_path, table_text(control, GRID, gain)))
    assert found["peaking_db"] == pytest.approx(max(first, second), abs=0.06)


# ----------------------------------------------------------------------------
# Sweep ends
# ----------------------------------------------------------------------------

# Each grid moves one end of the coarse grid by twice the tolerance, or by half.
PAST = 2 * vgu_ac.ENDS_TOLERANCE
NEAR = vgu_ac.ENDS_TOLERANCE / 2

ENDS = [
    ([1e6 * (1 + PAST), 1e7, 5e9], "starts at 1.000004 MHz, not at 1 MHz"),
    ([1e6 * (1 - PAST), 1e7, 5e9], "starts at 0.999996 MHz, not at 1 MHz"),
    ([1e6, 1e7, 5e9 * (1 - PAST)], "ends at 4999.98 MHz, not at 5000 MHz"),
    ([1e6, 1e7, 5e9 * (1 + PAST)], "ends at 5000.02 MHz, not at 5000 MHz"),
    ([1e6, 1e7, 5e9, 1e10],        "ends at 10000 MHz, not at 5000 MHz"),
]


@pytest.mark.parametrize("frequency, message", ENDS)
def test_sweep_off_its_ends_fails(tmp_path, frequency, message):
    fails(run(tmp_path, synthetic(frequency=np.array(frequency))), message)


@pytest.mark.parametrize("frequency", [
    COARSE,
    [1e6 * (1 + NEAR), 1e7, 5e9 * (1 - NEAR)],
    [1e6 * (1 - NEAR), 1e7, 5e9 * (1 + NEAR)],
])
def test_sweep_on_its_ends_passes(tmp_path, frequency):
    passes(run(tmp_path, synthetic(frequency=np.array(frequency))))
