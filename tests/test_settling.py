# ============================================================================
# test_settling.py  Delay and settling times by hand and against ngspice
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import settling

CASES = Path(__file__).parent / "cases"
NS    = 1e-9

# Piecewise-linear traces on a 0.25 ns grid, with every knot on the grid so
# that interpolated crossings are exact.
GRID = np.linspace(0.0, 20.0, 81) * NS


def trace(knots_ns, values, time=GRID):
    return np.interp(time, np.array(knots_ns) * NS, values)


# Reference crosses 0.5 rising at 1.5 ns and falling at 6.0 ns
REFERENCE = trace([0, 1, 2, 5.5, 6.5, 20], [0, 0, 1, 1, 0, 0])

# Signal crosses 0.5 rising at 4 and 14 ns, falling at 9 and 18 ns
SIGNAL = trace([0, 3, 5, 8, 10, 13, 15, 17, 19, 20], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])


def edges(reference_edge, edge, level=0.5, reference=REFERENCE, signal=SIGNAL):
    return settling.delay(GRID, reference, signal, reference_level=level, reference_edge=reference_edge,
                          level=level, edge=edge)


# ----------------------------------------------------------------------------
# Delay by hand
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference_edge, edge, expected_ns", [
    ("rise", "rise", 2.5),
    ("rise", "fall", 7.5),
    ("fall", "rise", 8.0),
    ("fall", "fall", 3.0),
])
def test_delay_for_every_pair_of_edges(reference_edge, edge, expected_ns):
    assert edges(reference_edge, edge) == pytest.approx(expected_ns * NS, rel=1e-9)


@pytest.mark.parametrize("reference_edge, edge, expected_ns", [
    ("rise", "rise", 3.5 - 1.25),
    ("fall", "fall", 9.5 - 6.25),
])
def test_delay_at_a_quarter_level(reference_edge, edge, expected_ns):
    assert edges(reference_edge, edge, level=0.25) == pytest.approx(expected_ns * NS, rel=1e-9)


def test_precharge_time_at_half_supply():
    enable = 1.8 * REFERENCE
    precharge = trace([0, 4, 5, 20], [1.8, 1.8, 0, 0])
    found = settling.delay(GRID, enable, precharge, reference_level=0.9, reference_edge="rise",
                           level=0.9, edge="fall")
    assert found == pytest.approx(3.0 * NS, rel=1e-9)


def test_crossing_before_the_reference_is_not_counted():
    early = trace([0, 0.5, 1.0, 20], [0, 0, 1, 1])
    with pytest.raises(settling.NoCrossing, match="after the reference edge"):
        edges("rise", "rise", signal=early)


def test_crossing_in_the_reference_sample_interval():
    # The signal crosses at 1.6 ns, inside the 1.5 to 1.75 ns interval that
    # holds the reference edge.
    signal = trace([0, 1.5, 1.75, 20], [0, 0.4, 0.65, 0.65])
    assert edges("rise", "rise", signal=signal) == pytest.approx(0.1 * NS, rel=1e-6)


# ----------------------------------------------------------------------------
# Level never crossed
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("peak, crossed", [(0.499, False), (0.5, True), (0.501, True)])
def test_peak_just_either_side_of_the_level(peak, crossed):
    signal = trace([0, 3, 5, 7, 20], [0, 0, peak, 0, 0])
    if crossed:
        expected_ns = 3 + 2 * 0.5 / peak - 1.5
        assert edges("rise", "rise", signal=signal) == pytest.approx(expected_ns * NS, rel=1e-9)
    else:
        with pytest.raises(settling.NoCrossing, match="never crosses 0.5 on a rise edge"):
            edges("rise", "rise", signal=signal)


def test_reference_never_crossed_fails():
    with pytest.raises(settling.NoCrossing, match="never crosses 1.5"):
        edges("rise", "rise", level=1.5)


def test_signal_never_crossed_fails():
    with pytest.raises(settling.NoCrossing, match="never crosses 0.5 on a fall edge"):
        edges("rise", "fall", signal=trace([0, 20], [0, 1]))


def test_rising_edge_is_not_found_as_falling():
    rising = trace([0, 3, 5, 20], [0, 0, 1, 1])
    assert edges("rise", "rise", signal=rising) == pytest.approx(2.5 * NS, rel=1e-9)
    with pytest.raises(settling.NoCrossing):
        edges("rise", "fall", signal=rising)


# ----------------------------------------------------------------------------
# Settling by hand
# ----------------------------------------------------------------------------

TAU       = 100 * NS
FINE      = np.linspace(0.0, 2000.0, 20001) * NS
STEP_AT   = 100 * NS
FINE_EDGE = trace([0, 99.9, 100.1, 2000], [0, 0, 1, 1], FINE)


def exponential():
    return np.where(FINE > STEP_AT, 1 - np.exp(-(FINE - STEP_AT) / TAU), 0.0)


def settle_fine(signal, **band):
    return settling.settle(FINE, FINE_EDGE, signal, reference_level=0.5, reference_edge="rise", **band)


@pytest.mark.parametrize("band, expected", [
    (dict(relative=0.01, final=1.0), math.log(100)),
    (dict(relative=0.01), math.log(100)),
    (dict(absolute=0.01), math.log(100)),
    (dict(relative=0.05), math.log(20)),
])
def test_exponential_by_hand(band, expected):
    assert settle_fine(exponential(), **band) == pytest.approx(TAU * expected, rel=1e-4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_last_entry_into_the_band_counts(sign):
    # Enters the band of 0.01 near 3 ns, leaves it to 0.03 at 4 ns and enters
    # again for good at 4 + 2/3 ns.
    signal = 1 + sign * trace([0, 2, 3, 4, 5, 20], [-1, -1, 0.005, -0.03, 0, 0])
    found = settling.settle(GRID, REFERENCE, signal, reference_level=0.5, reference_edge="rise",
                            absolute=0.01, final=1.0)
    assert found == pytest.approx((4 + 2 / 3 - 1.5) * NS, rel=1e-9)


def test_relative_band_is_taken_on_the_final_value():
    # Final 2, so 5 % is a band of 0.1, entered at 5.3 ns
    signal = trace([0, 1.5, 5.5, 20], [0, 0, 2, 2])
    common = dict(reference_level=0.5, reference_edge="rise")
    relative = settling.settle(GRID, REFERENCE, signal, relative=0.05, **common)
    absolute = settling.settle(GRID, REFERENCE, signal, absolute=0.1, **common)
    assert relative == pytest.approx(3.8 * NS, rel=1e-9)
    assert absolute == pytest.approx(relative, rel=1e-12)


def test_settled_before_the_reference_edge_is_zero():
    found = settling.settle(GRID, REFERENCE, np.ones_like(GRID), reference_level=0.5,
                            reference_edge="rise", relative=0.01)
    assert found == 0.0


def test_falling_reference_edge():
    signal = trace([0, 6, 10, 20], [1, 1, 0, 0])
    found = settling.settle(GRID, REFERENCE, signal, reference_level=0.5, reference_edge="fall",
                            absolute=0.1)
    assert found == pytest.approx(3.6 * NS, rel=1e-9)


# ----------------------------------------------------------------------------
# Never settled
# ----------------------------------------------------------------------------

def test_ramp_never_settles():
    # The last sample is always inside its own band, so a ramp enters the
    # band of its last value 0.2 ns before the record ends.
    with pytest.raises(settling.NotSettled, match="stays only"):
        settle_fine(FINE / FINE[-1], relative=0.01)


def test_square_wave_never_settles():
    square = np.where(np.floor(GRID / (2 * NS)) % 2 == 0, 0.0, 1.0)
    with pytest.raises(settling.NotSettled):
        settling.settle(GRID, REFERENCE, square, reference_level=0.5, reference_edge="rise",
                        absolute=0.1)


def test_slow_exponential_never_settles():
    slow = np.where(FINE > STEP_AT, 1 - np.exp(-(FINE - STEP_AT) / (2000 * NS)), 0.0)
    with pytest.raises(settling.NotSettled):
        settle_fine(slow, relative=0.01)


@pytest.mark.parametrize("share, inside", [(0.99, True), (1.01, False)])
def test_drift_just_either_side_of_the_band_at_the_end(share, inside):
    # A drift over the last 10 ns to share times the band below the final value
    signal = exponential()
    signal[-101:] -= np.linspace(0.0, share * 0.01, 101)
    if inside:
        assert settle_fine(signal, relative=0.01, final=1.0) == pytest.approx(TAU * math.log(100), rel=1e-4)
    else:
        with pytest.raises(settling.NotSettled, match="outside the band"):
            settle_fine(signal, relative=0.01, final=1.0)


# The signal enters its band of 0.1 at 3.3 ns, 1.8 ns after the reference edge.
def hold_case(stop_ns):
    time = np.arange(0.0, stop_ns + 0.125, 0.25) * NS
    reference = trace([0, 1, 2, 20], [0, 0, 1, 1], time)
    signal = trace([0, 1.5, 3.5, 20], [1, 1, 0, 0], time)
    return time, reference, signal


@pytest.mark.parametrize("stop_ns, hold_ns, passes", [
    (5.25, None, True),
    (5.0, None, False),
    (5.0, 1.65, True),
    (5.0, 1.75, False),
])
def test_hold_just_either_side_of_its_limit(stop_ns, hold_ns, passes):
    time, reference, signal = hold_case(stop_ns)
    hold = None if hold_ns is None else hold_ns * NS
    arguments = dict(reference_level=0.5, reference_edge="rise", absolute=0.1, final=0.0, hold=hold)
    if passes:
        assert settling.settle(time, reference, signal, **arguments) == pytest.approx(1.8 * NS, rel=1e-9)
    else:
        with pytest.raises(settling.NotSettled, match="stays only"):
            settling.settle(time, reference, signal, **arguments)


# ----------------------------------------------------------------------------
# Bad arguments and garbled arrays
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band, message", [
    (dict(relative=0.01, absolute=0.01), "not both or neither"),
    (dict(), "not both or neither"),
    (dict(relative=0.01, final=0.0), "above zero"),
    (dict(absolute=-0.01), "above zero"),
    (dict(relative=math.nan), "finite"),
    (dict(absolute=0.1, final=math.inf), "finite"),
    (dict(absolute=0.1, hold=-1 * NS), "must not be negative"),
])
def test_bad_band_fails(band, message):
    with pytest.raises(ValueError, match=message):
        settling.settle(GRID, REFERENCE, SIGNAL, reference_level=0.5, reference_edge="rise", **band)


def garbled():
    nan_time = GRID.copy()
    nan_time[10] = math.nan
    nan_signal = SIGNAL.copy()
    nan_signal[20] = math.nan
    repeated = GRID.copy()
    repeated[31] = repeated[30]
    falling = GRID.copy()
    falling[[30, 31]] = falling[[31, 30]]
    return [
        (nan_time, REFERENCE, SIGNAL, "NaN"),
        (GRID, REFERENCE, nan_signal, "NaN"),
        (repeated, REFERENCE, SIGNAL, "does not rise"),
        (falling, REFERENCE, SIGNAL, "does not rise"),
        (GRID, REFERENCE[:-1], SIGNAL, "against"),
        (GRID, REFERENCE, SIGNAL[:-1], "against"),
        (GRID[:2], REFERENCE[:2], SIGNAL[:2], "fewer than 3"),
        ([], [], [], "fewer than 3"),
        (GRID, REFERENCE, SIGNAL.reshape(3, -1)[:, :27], "one-dimensional"),
    ]


@pytest.mark.parametrize("time, reference, signal, message", garbled())
def test_garbled_arrays_fail(time, reference, signal, message):
    common = dict(reference_level=0.5, reference_edge="rise")
    with pytest.raises(ValueError, match=message):
        settling.delay(time, reference, signal, level=0.5, edge="rise", **common)
    with pytest.raises(ValueError, match=message):
        settling.settle(time, reference, signal, relative=0.01, **common)


@pytest.mark.parametrize("arguments, message", [
    (dict(reference_edge="rising", edge="rise", reference_level=0.5, level=0.5), "'rise' or 'fall'"),
    (dict(reference_edge="rise", edge="up", reference_level=0.5, level=0.5), "'rise' or 'fall'"),
    (dict(reference_edge="rise", edge="rise", reference_level=math.nan, level=0.5), "finite"),
    (dict(reference_edge="rise", edge="rise", reference_level=0.5, level=math.nan), "finite"),
])
def test_bad_edge_or_level_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        settling.delay(GRID, REFERENCE, SIGNAL, **arguments)


def test_start_outside_the_record_fails():
    with pytest.raises(ValueError, match="outside the record"):
        settling.crossing(GRID, SIGNAL, 0.5, "rise", start=21 * NS)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_step_case():
    time, signals = settling.read(CASES / "settling_step.txt")
    assert signals.shape == (2, 10)
    assert time == pytest.approx(np.arange(10) * NS, abs=1e-21)
    assert settling.read(CASES / "settling_step.txt", 2)[1] == pytest.approx(signals)
    found = settling.delay(time, *signals, reference_level=0.5, reference_edge="rise",
                           level=0.5, edge="fall")
    assert found == pytest.approx(4 * NS, rel=1e-9)


BAD_FILES = [
    ("settling_missing.txt", spice.SimulationError, "is missing"),
    ("settling_empty.txt", spice.SimulationError, "is empty"),
    ("settling_garbled.txt", spice.SimulationError, "line 4 .* not numeric"),
    ("settling_ragged.txt", spice.SimulationError, "line 6 .* garbled"),
    ("settling_nan.txt", spice.SimulationError, "line 7 .* non-finite"),
    ("settling_odd.txt", settling.RecordError, "not pairs"),
    ("settling_short.txt", settling.RecordError, "2 samples"),
    ("settling_time_repeated.txt", settling.RecordError, "does not rise from sample 4 to 5"),
    ("settling_time_falls.txt", settling.RecordError, "does not rise from sample 5 to 6"),
    ("settling_time_apart.txt", settling.RecordError, "vector 2 differs .* at sample 8"),
]


@pytest.mark.parametrize("name, error, message", BAD_FILES)
def test_bad_file_fails(name, error, message):
    with pytest.raises(error, match=message):
        settling.read(CASES / name)


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_vector_count_fails(count):
    with pytest.raises(spice.SimulationError, match="garbled"):
        settling.read(CASES / "settling_step.txt", count)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def delay_arguments(signal=2):
    return ["delay", "--reference", "1", "--reference-level", "0.5", "--reference-edge", "rise",
            "--signal", str(signal), "--level", "0.5", "--edge", "fall"]


DELAY  = delay_arguments()
SETTLE = ["settle", "--reference", "1", "--reference-level", "0.5", "--reference-edge", "rise",
          "--signal", "2", "--absolute", "0.05"]


@pytest.mark.parametrize("figure, printed", [
    (DELAY, "delay_s = 4e-09"),
    (SETTLE + ["--hold", "1e-9"], "settle_s = 6.25e-09"),
])
def test_command_line_prints_the_figure(figure, printed, capsys):
    assert settling.main([str(CASES / "settling_step.txt")] + figure) == 0
    assert capsys.readouterr().out.strip() == printed


@pytest.mark.parametrize("name, figure, message", [
    ("settling_step.txt", SETTLE, "stays only"),
    ("settling_step.txt", delay_arguments(signal=3), "no vector 3"),
] + [(name, DELAY, "") for name, _, _ in BAD_FILES])
def test_command_line_fails(name, figure, message, capsys):
    assert settling.main([str(CASES / name)] + figure) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settling: ")
    assert message in captured.err


@pytest.mark.parametrize("name, status", [("settling_step.txt", 0), ("settling_ragged.txt", 1)])
def test_module_exit_status(name, status):
    result = subprocess.run([sys.executable, "-m", "kabcellkit.measure.settling", str(CASES / name)] + DELAY,
                            cwd=spice.ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stderr


# ----------------------------------------------------------------------------
# RC steps in ngspice
# ----------------------------------------------------------------------------

RC_DECK = """RC steps of 10 kOhm and 10 pF, rising and falling
v1 in1 0 pulse(0 1.8 100n 1n 1n 10u 20u)
v2 in2 0 pulse(1.8 0 100n 1n 1n 10u 20u)
r1 in1 out1 10k
c1 out1 0 10p
r2 in2 out2 10k
c2 out2 0 10p
.control
tran 1n 2u
wrdata rc.txt v(in1) v(out1) v(in2) v(out2)
.endc
.end
"""
RC_TAU = 10e3 * 10e-12


@pytest.fixture(scope="module")
def rc_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    spice.run(RC_DECK, folder, "rc")
    time, signals = settling.read(folder / "rc.txt")
    assert signals.shape[0] == 4
    return time, dict(zip(("in1", "out1", "in2", "out2"), signals))


@pytest.mark.parametrize("reference, reference_edge, signal, edge", [
    ("in1", "rise", "out1", "rise"),
    ("in2", "fall", "out2", "fall"),
    ("in1", "rise", "out2", "fall"),
    ("in2", "fall", "out1", "rise"),
])
def test_rc_half_level_delay(rc_record, reference, reference_edge, signal, edge):
    time, signals = rc_record
    found = settling.delay(time, signals[reference], signals[signal], reference_level=0.9,
                           reference_edge=reference_edge, level=0.9, edge=edge)
    assert found == pytest.approx(RC_TAU * math.log(2), rel=0.01)


@pytest.mark.parametrize("reference, reference_edge, signal, band", [
    ("in1", "rise", "out1", dict(relative=0.01)),
    ("in1", "rise", "out1", dict(relative=0.01, final=1.8)),
    ("in2", "fall", "out2", dict(absolute=0.018, final=0.0)),
])
def test_rc_one_percent_settling(rc_record, reference, reference_edge, signal, band):
    time, signals = rc_record
    found = settling.settle(time, signals[reference], signals[signal], reference_level=0.9,
                            reference_edge=reference_edge, **band)
    assert found == pytest.approx(RC_TAU * math.log(100), rel=0.02)
