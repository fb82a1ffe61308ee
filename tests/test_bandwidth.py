# ============================================================================
# test_bandwidth.py  Upper -3 dB frequency by hand and against ngspice
# ============================================================================

import math

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import bandwidth

# ngspice spreads `ac dec 20 1e6 5e9` evenly in log f over 74 points.
GRID = np.logspace(6.0, math.log10(5e9), 74)


def single_pole(corner_hz, gain_db=0.0, frequency=GRID):
    return gain_db - 10 * np.log10(1 + (frequency / corner_hz) ** 2)


def pole_crossing(corner_hz, reference_hz=10e6):
    # 3 dB below the reference's own gain, not below the DC gain.
    return corner_hz * math.sqrt(10 ** 0.3 * (1 + (reference_hz / corner_hz) ** 2) - 1)


def knee(knee_hz, slope_db_per_decade, frequency=GRID):
    # Flat, then straight in log f, so interpolation is exact past the knee.
    return -slope_db_per_decade * np.maximum(0.0, np.log10(frequency / knee_hz))


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_knee_by_hand():
    # 20 dB/decade from 100 MHz reaches -3 dB at 10^(8 + 3/20) Hz.
    found = bandwidth.upper_3db(GRID, knee(1e8, 20.0) + 7.0)
    assert found == pytest.approx(10 ** 8.15, rel=1e-9)


def test_reference_interpolated_in_log_f():
    # A straight line of 2 dB/decade reads 14 dB at 10 MHz.
    assert bandwidth.gain_at(GRID, 2 * np.log10(GRID)) == pytest.approx(14.0, abs=1e-9)


@pytest.mark.parametrize("corner_hz", [159.15e6, 1e9])
def test_single_pole_by_hand(corner_hz):
    # Linear interpolation in log f at 20 points per decade is off by 0.17 %
    # at most on a single pole.
    found = bandwidth.upper_3db(GRID, single_pole(corner_hz, 12.0))
    assert found == pytest.approx(pole_crossing(corner_hz), rel=3e-3)


def test_reference_sets_the_level():
    # Below a 1 GHz pole the 10 MHz and 100 MHz references differ by 0.04 dB.
    response = single_pole(1e9)
    low = bandwidth.upper_3db(GRID, response, 10e6)
    high = bandwidth.upper_3db(GRID, response, 100e6)
    assert high == pytest.approx(pole_crossing(1e9, 100e6), rel=3e-3)
    assert high > low


def test_peaking_is_measured_from_the_reference():
    # A 2 dB peak at 300 MHz, then 20 dB/decade down from 1 GHz.
    peak = 2.0 * np.exp(-(np.log10(GRID / 3e8) / 0.2) ** 2)
    found = bandwidth.upper_3db(GRID, knee(1e9, 20.0) + peak)
    assert found == pytest.approx(10 ** 9.15, rel=2e-3)


# ----------------------------------------------------------------------------
# Limits of the sweep
# ----------------------------------------------------------------------------

def test_flat_response_fails():
    with pytest.raises(ValueError, match="never falls 3 dB"):
        bandwidth.upper_3db(GRID, np.zeros_like(GRID))


@pytest.mark.parametrize("drop_db, passes", [(2.99, False), (3.01, True)])
def test_drop_just_either_side_of_3db(drop_db, passes):
    # Straight in log f from 1 GHz down to drop_db at the end of the sweep.
    response = knee(1e9, drop_db / math.log10(5.0))
    if passes:
        found = bandwidth.upper_3db(GRID, response)
        assert GRID[-2] < found < GRID[-1]
        assert found == pytest.approx(1e9 * 5.0 ** (3.0 / drop_db), rel=1e-9)
    else:
        with pytest.raises(ValueError, match="never falls"):
            bandwidth.upper_3db(GRID, response)


@pytest.mark.parametrize("reference_hz", [0.9e6, 5.1e9, math.nan, math.inf])
def test_reference_outside_sweep_fails(reference_hz):
    with pytest.raises(ValueError, match="outside the sweep"):
        bandwidth.upper_3db(GRID, single_pole(1e9), reference_hz)


def test_reference_at_end_of_sweep_fails():
    with pytest.raises(ValueError, match="never falls"):
        bandwidth.upper_3db(GRID, single_pole(1e9), GRID[-1])


# ----------------------------------------------------------------------------
# Lowest of several settings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [(0.8e9, 1.6e9), (1.6e9, 0.8e9)])
def test_lowest_of_two_settings(corners):
    table = np.array([single_pole(corner) for corner in corners])
    found = bandwidth.lowest(GRID, table)
    assert found == pytest.approx(pole_crossing(0.8e9), rel=3e-3)


@pytest.mark.parametrize("rows", [[False, True, True], [1, 2]])
def test_lowest_skips_settings_left_out(rows):
    table = np.array([single_pole(corner) for corner in (0.2e9, 1.6e9, 0.8e9)])
    found = bandwidth.lowest(GRID, table, rows)
    assert found == pytest.approx(pole_crossing(0.8e9), rel=3e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_flat_setting_lies_above_the_lowest(order):
    # the flat setting's corner is past the sweep's end, above the other's
    rows = [single_pole(1e9), np.zeros_like(GRID)]
    table = np.array([rows[index] for index in order])
    assert bandwidth.lowest(GRID, table) == pytest.approx(pole_crossing(1e9), rel=3e-3)


def test_lowest_fails_when_every_setting_is_flat():
    table = np.array([np.zeros_like(GRID), np.zeros_like(GRID)])
    with pytest.raises(ValueError, match="no chosen setting falls 3 dB.*setting 0: the gain never falls"):
        bandwidth.lowest(GRID, table)


@pytest.mark.parametrize("table, rows, message", [
    (np.zeros((2, GRID.size)), [False, False], "no gain setting"),
    (np.zeros((2, GRID.size)), [True], "row flags"),
    (np.zeros((0, GRID.size)), None, "no gain setting"),
    (np.zeros(GRID.size), None, "one row per setting"),
])
def test_lowest_bad_table_fails(table, rows, message):
    with pytest.raises(ValueError, match=message):
        bandwidth.lowest(GRID, table, rows)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def garbled():
    response = single_pole(1e9)
    nan_frequency = GRID.copy()
    nan_frequency[10] = math.nan
    nan_gain = response.copy()
    nan_gain[50] = math.nan
    unsorted = GRID.copy()
    unsorted[[30, 31]] = unsorted[[31, 30]]
    repeated = GRID.copy()
    repeated[31] = repeated[30]
    return [
        (nan_frequency, response, "NaN"),
        (GRID, nan_gain, "NaN"),
        (unsorted, response, "rise strictly"),
        (repeated, response, "rise strictly"),
        (GRID - GRID[0], response, "above zero"),
        (GRID, response[:-1], "against"),
        (GRID[:-1], response, "against"),
        ([], [], "empty"),
        (GRID, response.reshape(2, -1), "one-dimensional"),
    ]


@pytest.mark.parametrize("frequency, gain_db, message", garbled())
def test_garbled_response_fails(frequency, gain_db, message):
    with pytest.raises(ValueError, match=message):
        bandwidth.upper_3db(frequency, gain_db)


# ----------------------------------------------------------------------------
# RC low-pass in ngspice
# ----------------------------------------------------------------------------

RC_DECK = """RC low-pass of 1 kOhm and 1 pF
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
ac dec 20 1e6 5e9
wrdata rc.txt db(v(out))
.endc
.end
"""


def test_rc_corner_in_ngspice(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    frequency, gain_db = spice.read_table(tmp_path / "rc.txt", 2).T
    assert frequency.size == GRID.size
    corner_hz = 1 / (2 * math.pi * 1e3 * 1e-12)
    assert bandwidth.upper_3db(frequency, gain_db) == pytest.approx(corner_hz, rel=0.01)


# ----------------------------------------------------------------------------
# Peaking
# ----------------------------------------------------------------------------

def bump(height_db):
    # flat to 300 MHz, a rise of height_db at 1 GHz, then a single pole
    rise = height_db * np.exp(-np.log10(GRID / 1e9) ** 2 / 0.02)
    return rise + single_pole(3e9)


def test_single_pole_has_no_peaking():
    assert bandwidth.peaking(GRID, single_pole(1e9)) == 0.0


def test_peaking_by_hand():
    assert bandwidth.peaking(GRID, bump(1.0)) == pytest.approx(1.0 - 10 * math.log10(1 + (1e9 / 3e9) ** 2)
                                                               + 10 * math.log10(1 + (1e7 / 3e9) ** 2), abs=0.02)


def test_peaking_with_no_point_above_reference_fails():
    with pytest.raises(ValueError, match="no point above"):
        bandwidth.peaking(GRID[:5], np.zeros(5), GRID[4])
