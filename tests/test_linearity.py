# ============================================================================
# test_linearity.py  Falling-window search on synthetic characteristics
# ============================================================================

import time

import numpy as np
import pytest

from kabcellkit.measure import linearity

STEP = 0.01


def grid(low, high):
    return np.round(np.arange(low, high + STEP / 2, STEP), 6)


# ----------------------------------------------------------------------------
# Line with a bump
# ----------------------------------------------------------------------------

# A bump h on the middle point of an n-point line leaves the slope alone and
# lifts the fit by h/n, so the bump sits h(1 - 1/n) above the line.
BUMP = 0.5
POINTS = 101
HAND_ERROR = BUMP * (1 - 1 / POINTS)


def bumped_line():
    control = grid(0.0, 1.0)
    gain = -50.0 * control
    gain[POINTS // 2] += BUMP
    return control, gain


def test_bump_deviation_by_hand():
    control, gain = bumped_line()
    window = linearity.falling_window(control, gain, 0.75)
    assert window.error_db == pytest.approx(HAND_ERROR, abs=1e-9)
    assert window.span_db == pytest.approx(50.0, abs=1e-9)
    assert window.slope_db_per_v == pytest.approx(-50.0, abs=1e-9)
    assert (window.vctrl_low, window.vctrl_high) == (0.0, 1.0)
    assert window.gain_max_db == pytest.approx(0.0, abs=1e-12)


def test_limit_just_above_bump_keeps_whole_line():
    control, gain = bumped_line()
    window = linearity.falling_window(control, gain, HAND_ERROR + 1e-6)
    assert window.span_db == pytest.approx(50.0, abs=1e-9)


def test_limit_just_below_bump_shortens_window():
    control, gain = bumped_line()
    window = linearity.falling_window(control, gain, HAND_ERROR - 1e-6)
    assert window.span_db < 50.0 - 0.4
    assert window.error_db <= HAND_ERROR - 1e-6


def test_error_over_whole_span_is_the_bump():
    control, gain = bumped_line()
    assert linearity.error_over_span(control, gain, 50.0 - 1e-6) == pytest.approx(HAND_ERROR, abs=1e-9)


def test_error_over_short_span_avoids_the_bump():
    control, gain = bumped_line()
    assert linearity.error_over_span(control, gain, 10.0) < 1e-9


def test_error_over_span_wider_than_line_fails():
    control, gain = bumped_line()
    with pytest.raises(ValueError, match="spans"):
        linearity.error_over_span(control, gain, 50.5)


def test_error_over_span_just_past_line_fails():
    control, gain = bumped_line()
    with pytest.raises(ValueError, match="spans"):
        linearity.error_over_span(control, gain, 50.0 + 1e-6)


# ----------------------------------------------------------------------------
# Rising edge and rising lines
# ----------------------------------------------------------------------------

def edge_and_fall():
    # Exponential turn-on (a straight line in dB) of 104 dB up to 0.6 V, then
    # a fall of 40 dB/V that levels out beyond 1.1 V.
    control = grid(0.0, 1.8)
    gain = np.where(control < 0.6, 20 * np.log10(np.e) * (control - 0.6) / 0.05, 0.0)
    falling = control >= 0.6
    gain[falling] = -40.0 * (control[falling] - 0.6)
    level = control > 1.1
    gain[level] = -20.0 - 4.0 * (1.0 - np.exp(-(control[level] - 1.1) / 0.1))
    return control, gain


def test_rising_edge_is_not_the_window():
    control, gain = edge_and_fall()
    window = linearity.falling_window(control, gain, 0.75)
    assert window.slope_db_per_v < 0
    assert window.vctrl_low == pytest.approx(0.6)
    assert 20.0 < window.span_db < 30.0
    assert window.gain_max_db == pytest.approx(0.0)


def test_only_rising_edge_fails():
    control = grid(0.0, 0.6)
    gain = 100.0 * control
    with pytest.raises(ValueError, match="no falling window"):
        linearity.falling_window(control, gain, 0.75)


def test_rising_line_after_dip_is_never_chosen():
    # A 3 dB fall, a 20 dB drop, then a straight 20 dB rise that stays below
    # the first point, so the rise lies inside the part searched.
    control = grid(0.0, 1.8)
    gain = np.where(control <= 0.05, -60.0 * control, -23.0 + 20.0 / 1.74 * (control - 0.06))
    window = linearity.falling_window(control, gain, 0.75)
    assert window.slope_db_per_v < 0
    assert window.vctrl_high <= 0.05 + 1e-9
    assert window.span_db == pytest.approx(3.0, abs=1e-9)


def test_rising_line_alone_within_limit_fails():
    # A 10 dB drop after the top and then a straight rise: every falling
    # window holds the drop, so only rising windows meet the limit.
    control = grid(0.0, 1.0)
    gain = np.where(control < 0.005, 0.0, -10.0 + 5.0 * (control - 0.01))
    with pytest.raises(ValueError, match="no falling window holds"):
        linearity.falling_window(control, gain, 0.75)
    window = linearity.least_error_window(control, gain, 0.0)
    assert window.slope_db_per_v < 0
    assert window.error_db > 0.75


# ----------------------------------------------------------------------------
# Two windows, either order
# ----------------------------------------------------------------------------

def two_falls(first_span, second_span):
    # Two straight falls parted by a 10 dB step up, both below the start.
    control = grid(0.0, 1.2)
    gain = np.empty_like(control)
    half = control <= 0.6
    gain[half] = -first_span / 0.6 * control[half]
    top = gain[half][-1] + 10.0
    gain[~half] = top - second_span / 0.59 * (control[~half] - 0.61)
    return control, gain


@pytest.mark.parametrize("first_span, second_span", [(15.0, 25.0), (25.0, 15.0)])
def test_wider_of_two_windows(first_span, second_span):
    control, gain = two_falls(first_span, second_span)
    window = linearity.falling_window(control, gain, 0.5)
    assert window.span_db == pytest.approx(max(first_span, second_span), abs=1e-6)
    if first_span > second_span:
        assert (window.vctrl_low, window.vctrl_high) == (0.0, 0.6)
    else:
        assert (window.vctrl_low, window.vctrl_high) == (0.61, 1.2)


def bumped_falls(first_bump, second_bump):
    # Two 16 dB falls of 41 points parted by a 10 dB step up, each with a
    # bump on its middle point.
    control = grid(0.0, 0.81)
    gain = np.where(control <= 0.4, -40.0 * control, -6.0 - 40.0 * (control - 0.41))
    gain[20] += first_bump
    gain[61] += second_bump
    return control, gain


@pytest.mark.parametrize("first_bump, second_bump", [(0.3, 0.6), (0.6, 0.3)])
def test_least_error_of_two_windows(first_bump, second_bump):
    control, gain = bumped_falls(first_bump, second_bump)
    error = linearity.error_over_span(control, gain, 15.9)
    assert error == pytest.approx(min(first_bump, second_bump) * (1 - 1 / 41), abs=1e-6)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("control, gain, message", [
    ([0.0, 0.01, 0.02], [0.0, float("nan"), -1.0], "NaN"),
    ([0.0, 0.01, 0.02], [0.0, -1.0], "against"),
    ([0.0, 0.02, 0.01], [0.0, -1.0, -2.0], "rise strictly"),
    ([0.0, 0.01, 0.01], [0.0, -1.0, -2.0], "rise strictly"),
    ([], [], "empty"),
])
def test_garbled_input_fails(control, gain, message):
    with pytest.raises(ValueError, match=message):
        linearity.falling_window(control, gain, 0.75)
    with pytest.raises(ValueError, match=message):
        linearity.error_over_span(control, gain, 1.0)


@pytest.mark.parametrize("control, gain, message", [
    ([0.0, float("nan"), 0.02], [0.0, -1.0, -2.0], "NaN"),
    ([0.0, 0.01], [0.0, -1.0, -2.0], "against"),
    ([0.0, 0.01, 0.02], [], "empty"),
])
def test_garbled_control_fails(control, gain, message):
    with pytest.raises(ValueError, match=message):
        linearity.falling_window(control, gain, 0.75)
    with pytest.raises(ValueError, match=message):
        linearity.error_over_span(control, gain, 1.0)


@pytest.mark.parametrize("function", [linearity.falling_window, linearity.error_over_span])
def test_nan_limit_fails(function):
    control, gain = bumped_line()
    with pytest.raises(ValueError, match="finite"):
        function(control, gain, float("nan"))


def test_negative_limit_fails():
    control, gain = bumped_line()
    with pytest.raises(ValueError, match="not negative"):
        linearity.falling_window(control, gain, -0.1)


def test_full_grid_is_fast():
    control = grid(0.0, 1.8)
    gain = -40.0 * control + 0.3 * np.sin(17.0 * control)
    start = time.perf_counter()
    linearity.falling_window(control, gain, 0.75)
    assert time.perf_counter() - start < 5.0
