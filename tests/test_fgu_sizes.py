# ============================================================================
# test_fgu_sizes.py  Committed FGU sizes and VB replica against the study
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.primitives import resstring
from kabcellkit.sizing import fgu

RUN = spice.ROOT / "build" / "tests" / "fgu_sizes"

AT_LIMITS = {"gain_db": fgu.GAIN_MIN_DB, "bw_hz": fgu.BANDWIDTH_AIM,
             "tail_margin_mv": fgu.TAIL_MARGIN_MV, "input_margin_mv": fgu.INPUT_MARGIN_MV,
             "ratio_db": fgu.GAIN_MIN_DB / 2, "loop_gain_db": fgu.LOOP_GAIN_MIN_DB,
             "phase_margin_deg": fgu.PHASE_MARGIN_MIN, "replica_margin_mv": fgu.REPLICA_MARGIN_MV}

# Stack of the committed size at ss_cold, from the study's run
PARTS = {"vgs_load": 1.021, "rl_ohm": 826.0, "tail_v": 0.231, "vdsat_input": 0.065, "vdsat_tail": 0.109}


def good():
    return fgu.make_sizes(unit_w=5.0, l=0.25, units_per_side=6, tail_ua=300.0, follower_w=3.0,
                          follower_l=0.15, rl_ohm=750.0)


def good_replica():
    return replace(fgu.REPLICA, set_ohm=33770.0)


def every(figure):
    return {corner: dict(figure) for corner in fgu.CORNERS}


# ----------------------------------------------------------------------------
# Committed sizes
# ----------------------------------------------------------------------------

def test_study_crossings_are_held_by_signoff():
    assert set(fgu.CROSSINGS) <= set(spice.corners(spice.SIGNOFF_CORNER_FILES))
    assert not set(fgu.CROSSINGS) & set(spice.corners([spice.LIMITS]))


def test_committed_sizes_read():
    sizes, replica = fgu.read_sizes()
    assert sizes.units_per_side % 2 == 0
    assert sizes.units_per_side % replica.divider == 0


def test_committed_sizes_hold_the_static_rules():
    sizes, replica = fgu.read_sizes()
    assert fgu.check_sizes(sizes, replica, every(AT_LIMITS)) == []


@pytest.mark.parametrize("corner", ["ss_cold", *fgu.CROSSINGS])
def test_committed_unit_holds(corner):
    # One deck: the unit with VB from its replica, and the replica's loop.
    sizes, replica = fgu.read_sizes()
    unit, loop = fgu.simulate([fgu.item(sizes, replica), fgu.item(sizes, replica, "loop")],
                              corner, RUN / corner)
    assert unit["tail_margin_mv"] >= fgu.TAIL_MARGIN_MV
    assert unit["input_margin_mv"] >= fgu.INPUT_MARGIN_MV
    assert fgu.misses(unit) == []
    assert fgu.replica_misses({**unit, **loop}) == []

    # The hand budget from the set node agrees with the simulated stack.
    parts = {"vgs_load": unit["vgs_load"], "rl_ohm": unit["rl_corner_ohm"], "tail_v": unit["set_v"],
             "vdsat_input": unit["vdsat_input"], "vdsat_tail": unit["vdsat_tail"]}
    plan = fgu.budget(sizes, corner, parts)
    assert plan["tail_margin_mv"] == pytest.approx(unit["tail_margin_mv"], abs=10)
    assert plan["input_margin_mv"] == pytest.approx(unit["input_margin_mv"], abs=20)


# ----------------------------------------------------------------------------
# Each limit, at and just past it
# ----------------------------------------------------------------------------

def test_figures_at_limits_pass():
    assert fgu.misses(AT_LIMITS) == []
    assert fgu.replica_misses(AT_LIMITS) == []
    top = {**AT_LIMITS, "gain_db": fgu.GAIN_MAX_DB, "ratio_db": fgu.GAIN_MAX_DB / 2}
    assert fgu.misses(top) == []


@pytest.mark.parametrize("key, value, message", [
    ("gain_db", fgu.GAIN_MIN_DB - 0.01, "gain"),
    ("bw_hz", fgu.BANDWIDTH_AIM * 0.999, "bandwidth"),
    ("bw_hz", math.nan, "bandwidth"),
    ("tail_margin_mv", fgu.TAIL_MARGIN_MV - 1, "tail margin"),
    ("input_margin_mv", fgu.INPUT_MARGIN_MV - 1, "input margin"),
    ("ratio_db", fgu.GAIN_MIN_DB / 2 - 0.01, "ratio"),
])
def test_figure_just_past_misses(key, value, message):
    found = fgu.misses({**AT_LIMITS, key: value})
    assert len(found) == 1 and found[0].startswith(message), found


def test_gain_just_above_the_budget_misses():
    found = fgu.misses({**AT_LIMITS, "gain_db": fgu.GAIN_MAX_DB + 0.01, "ratio_db": 7.0})
    assert len(found) == 1 and "above" in found[0], found


@pytest.mark.parametrize("key, value, message", [
    ("loop_gain_db", fgu.LOOP_GAIN_MIN_DB - 0.1, "loop gain"),
    ("phase_margin_deg", fgu.PHASE_MARGIN_MIN - 0.1, "phase margin"),
    ("replica_margin_mv", fgu.REPLICA_MARGIN_MV - 1, "replica device margin"),
])
def test_replica_just_past_misses(key, value, message):
    found = fgu.replica_misses({**AT_LIMITS, key: value})
    assert len(found) == 1 and found[0].startswith(message), found


def test_tail_margin_under_at_one_corner_is_rejected():
    figures = every(AT_LIMITS)
    figures["ss_cold"]["tail_margin_mv"] = fgu.TAIL_MARGIN_MV - 1
    failures = fgu.check_sizes(good(), good_replica(), figures)
    assert failures == ["ss_cold: tail margin 99 mV"], failures


@pytest.mark.parametrize("change, message", [
    ({"units_per_side": 5}, "even"),
    ({"units_per_side": 0}, "even"),
    ({"dummies": 0}, "dummies"),
    ({"unit_w": 0.41}, "unit_w"),
    ({"l": 0.149}, "l 0.149"),
    ({"follower_w": 0.41}, "follower_w"),
    ({"follower_l": 0.149}, "follower_l"),
    ({"gate_w": 0.41}, "gate_w"),
    ({"gate_l": 0.149}, "gate_l"),
    ({"tail_ua": 299.0}, "tail"),
    ({"tail_ua": 401.0}, "tail"),
    ({"rl_ohm": fgu.least_resistor(fgu.RL_W) - 1}, "RL"),
    ({"follower_w": 0.83}, "replica follower"),
])
def test_sizes_just_past_fail(change, message):
    failures = fgu.check_sizes(replace(good(), **change), good_replica(), every(AT_LIMITS))
    assert any(message in failure for failure in failures), failures


@pytest.mark.parametrize("change, message", [
    ({"divider": 4}, "does not divide"),
    ({"divider": 3}, "whole tail units"),
    ({"divider": 0}, "1 or more"),
    ({"set_ohm": math.nan}, "set resistor"),
    ({"set_ohm": fgu.least_resistor(fgu.SET_W) - 1}, "set resistor"),
    ({"amp_l": 0.149}, "amp_l"),
    ({"cap_w": 0.41}, "cap_w"),
])
def test_replica_just_past_fails(change, message):
    failures = fgu.check_sizes(good(), replace(good_replica(), **change), every(AT_LIMITS))
    assert any(message in failure for failure in failures), failures


def test_missing_corner_fails():
    figures = every(AT_LIMITS)
    del figures["ff_hot"]
    with pytest.raises(ValueError, match="ff_hot"):
        fgu.check_sizes(good(), good_replica(), figures)


@pytest.mark.parametrize("value", [math.nan, "120", True, None])
def test_garbled_figure_fails(value):
    figures = every(AT_LIMITS)
    figures["tt"]["input_margin_mv"] = value
    with pytest.raises(ValueError, match="input_margin_mv"):
        fgu.check_sizes(good(), good_replica(), figures)


# ----------------------------------------------------------------------------
# Stack budget
# ----------------------------------------------------------------------------

def test_budget_by_hand():
    plan = fgu.budget(good(), "ss_cold", PARTS)
    # the PTAT tail at ss_cold is 0.7235 times typical (kabcellkit.sizing.vgu.reference_ua)
    drain = 1.8 - 1.021 - 300e-6 * 0.7235 / 2 * 826.0
    assert plan["drain_v"] == pytest.approx(drain, abs=1e-5)
    assert plan["tail_margin_mv"] == pytest.approx(1000 * (0.231 - 0.109))
    assert plan["input_margin_mv"] == pytest.approx(1000 * (drain - 0.231 - 0.065), abs=1e-2)


def budget_figures(parts):
    return {**AT_LIMITS, **{key: value for key, value in fgu.budget(good(), "ss_cold", parts).items()
                            if key.endswith("_mv")}}


def test_stack_that_fits_passes():
    assert fgu.misses(budget_figures(PARTS)) == []


def test_stack_with_rl_too_large_is_rejected():
    found = fgu.misses(budget_figures({**PARTS, "rl_ohm": 5000.0}))
    assert len(found) == 1 and found[0].startswith("input margin"), found


def test_stack_with_tail_one_mv_short_is_rejected():
    # The tail node 1 mV under its VDSAT plus 100 mV.
    found = fgu.misses(budget_figures({**PARTS, "tail_v": PARTS["vdsat_tail"] + 0.099}))
    assert len(found) == 1 and found[0].startswith("tail margin"), found


@pytest.mark.parametrize("parts", [{**PARTS, "rl_ohm": math.nan},
                                   {key: value for key, value in PARTS.items() if key != "vgs_load"}])
def test_garbled_stack_fails(parts):
    with pytest.raises(ValueError, match="stack parts lack"):
        fgu.budget(good(), "ss_cold", parts)


# ----------------------------------------------------------------------------
# Worst and best picks, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_either_order(order):
    records = [{"gain_db": 9.5}, {"gain_db": 10.5}][::order]
    assert fgu.least(records, "gain_db") == 9.5
    assert fgu.greatest(records, "gain_db") == 10.5


def test_least_with_a_missing_value_is_nan():
    assert math.isnan(fgu.least([{"gain_db": 9.5}, {"gain_db": math.nan}], "gain_db"))
    assert math.isnan(fgu.greatest([{"gain_db": 9.5}, {}], "gain_db"))


def ranked(pairs):
    return [sizes for sizes, _ in sorted(pairs, key=lambda pair: fgu.rank_key(*pair))]


def corners(gain, margin, crossing_gain=None):
    found = [{"corner": "tt", "gain_db": gain, "input_margin_mv": margin},
             {"corner": "ss_cold", "gain_db": gain + 1, "input_margin_mv": margin + 50}]
    if crossing_gain is not None:
        found.append({"corner": fgu.CROSSINGS[0], "gain_db": crossing_gain, "input_margin_mv": margin})
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_rank_puts_the_aim_first(order):
    low = (replace(good(), tail_ua=300.0), corners(fgu.GAIN_AIM_DB - 0.01, 300))
    high = (replace(good(), tail_ua=400.0), corners(fgu.GAIN_AIM_DB, 60))
    assert ranked([low, high][::order])[0] == high[0]


@pytest.mark.parametrize("order", [1, -1])
def test_rank_takes_the_aim_at_the_specification_corners_only(order):
    crossed = (replace(good(), tail_ua=350.0), corners(fgu.GAIN_AIM_DB, 60, fgu.GAIN_MIN_DB + 0.5))
    below = (replace(good(), tail_ua=300.0), corners(fgu.GAIN_AIM_DB - 0.01, 300, fgu.GAIN_AIM_DB + 1))
    assert ranked([crossed, below][::order])[0] == crossed[0]


@pytest.mark.parametrize("order", [1, -1])
def test_rank_then_tail_then_area_then_margin(order):
    cheap = (replace(good(), tail_ua=300.0, units_per_side=8), corners(10.5, 60))
    small = (replace(good(), tail_ua=350.0), corners(10.5, 60))
    roomy = (replace(good(), tail_ua=350.0, units_per_side=8), corners(10.5, 200))
    tight = (replace(good(), tail_ua=350.0, units_per_side=8), corners(10.5, 100))
    entries = [tight, roomy, small, cheap][::order]
    assert ranked(entries) == [cheap[0], small[0], roomy[0], tight[0]]


def gate_row(width, bandwidth, peaking):
    return {"gate_w": width, "gate_l": 1.0, "bw_min_hz": bandwidth, "peaking_db": peaking}


@pytest.mark.parametrize("order", [1, -1])
def test_gate_of_most_bandwidth_within_peaking(order):
    rows = [gate_row(1.0, 1.5e9, 0.0), gate_row(0.5, 1.7e9, fgu.PEAKING_MAX),
            gate_row(0.42, 1.9e9, fgu.PEAKING_MAX + 0.01)][::order]
    assert fgu.choose_gate(rows)["gate_w"] == 0.5


def test_no_gate_within_peaking_gives_none():
    assert fgu.choose_gate([gate_row(0.42, 1.9e9, 1.5), gate_row(1.0, math.nan, 0.0)]) is None


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_sizes_file_round_trip(tmp_path):
    path = tmp_path / "fgu_sizes.toml"
    path.write_text(fgu.sizes_toml(good(), good_replica()))
    assert fgu.read_sizes(path) == (good(), good_replica())
    assert path.read_text().splitlines()[1].startswith("# fgu_sizes.toml  Written by kabcellkit.sizing.fgu")


def drop_table(text, name):
    head, _, tail = text.partition(f"[{name}]")
    return head + ("[" + tail.split("[", 1)[1] if "[" in tail else "")


def set_line(text, key, line):
    return "\n".join(line if old.startswith(key + " ") else old for old in text.splitlines()) + "\n"


@pytest.mark.parametrize("garble, message", [
    (lambda text: drop_table(text, "vb_replica"), "no \\[vb_replica\\] table"),
    (lambda text: drop_table(text, "fgu_pair"), "no \\[fgu_pair\\] table"),
    (lambda text: text.replace("\nrl_ohm ", "\nrl "), "rl_ohm is missing"),
    (lambda text: set_line(text, "divider", "divider = 2.0"), "integer"),
    (lambda text: set_line(text, "set_ohm", 'set_ohm = "33770"'), "set_ohm is missing or not a number"),
    (lambda text: set_line(text, "tail_ua", "tail_ua = true"), "tail_ua is missing or not a number"),
    (lambda text: set_line(text, "rl_ohm", "rl_ohm = nan"), "not finite"),
    (lambda text: text + "[fgu\n", "not valid TOML"),
])
def test_garbled_sizes_file_fails(tmp_path, garble, message):
    path = tmp_path / "fgu_sizes.toml"
    path.write_text(garble(fgu.sizes_toml(good(), good_replica())))
    with pytest.raises(ValueError, match=message):
        fgu.read_sizes(path)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        fgu.read_sizes(tmp_path / "fgu_sizes.toml")


# ----------------------------------------------------------------------------
# Testbench pieces
# ----------------------------------------------------------------------------

def test_resistor_length_gives_back_the_value():
    for ohm, width in ((750.0, fgu.RL_W), (33770.0, fgu.SET_W)):
        length = fgu.resistor_length(ohm, width)
        assert resstring.high_po(width, length, resstring.SHEET["res_high_po"]) == pytest.approx(ohm)


def test_loop_of_one_pole_by_hand():
    # 40 dB with a pole at 100 kHz crosses 0 dB near 10 MHz with 90 degrees.
    frequency = 1e3 * 10 ** (np.arange(141) / 20)
    loop = 100 / (1 + 1j * frequency / 1e5)
    found = fgu.loop_figures(frequency, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop)))
    assert found["loop_gain_db"] == pytest.approx(40, abs=0.01)
    assert found["unity_hz"] == pytest.approx(1e5 * math.sqrt(100 ** 2 - 1), rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(90.6, abs=0.5)


def test_loop_without_crossing_fails():
    frequency = 1e3 * 10 ** (np.arange(5) / 20)
    with pytest.raises(spice.SimulationError, match="does not cross"):
        fgu.loop_figures(frequency, np.full(5, 20.0), np.zeros(5))


def test_vb_window_by_hand():
    vb = np.array([1.0, 1.1, 1.2, 1.3])
    tail = vb - 0.9
    drain = np.full(4, 0.62)
    found = fgu.vb_window(vb, tail, drain, np.full(4, 0.1), np.full(4, 0.1))
    # tail margins 0, 100, 200, 300 mV; input margins 420, 320, 220, 120 mV
    assert found == (1.1, 1.3)
    assert all(math.isnan(value) for value in fgu.vb_window(vb, tail, drain, np.full(4, 1.0), np.full(4, 0.1)))


@pytest.mark.parametrize("kind, hold_v, message", [("diode", 0.3, "unknown"), ("hold", math.nan, "tail voltage")])
def test_bad_testbench_item_fails(kind, hold_v, message):
    with pytest.raises(ValueError, match=message):
        fgu.item(good(), good_replica(), kind, hold_v)


def test_off_grid_sweep_fails():
    table = np.array([[1e3, 0.0], [1e4, 0.0]])
    with pytest.raises(spice.SimulationError, match="frequency grid"):
        fgu._frequency(table, "gain.txt")
