# ============================================================================
# test_bias_timing.py  Post scripts of the bias_ptat and sequencer testbenches
# ============================================================================

import numpy as np
import pytest

from kabcellkit import spice
from kabcellkit.measure import bias_ptat, sequencer, sequencer_pulse, settling
from records import ramp, record

STEP = 1e-9
VDD = 1.8


def settling_curve(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


# ----------------------------------------------------------------------------
# bias_ptat
# ----------------------------------------------------------------------------

def bias_record(path, taus):
    time = np.arange(0, 3e-6 + STEP / 2, STEP)
    en = ramp(time, 1e-6, 1e-9)
    tail, vb, vbl = (settling_curve(time, 1e-6, tau, final)
                     for tau, final in zip(taus, (350.0, 1.1, 1.25)))
    return record(path, time, en, tail, vb, vbl)


@pytest.mark.parametrize("taus, slowest", [
    ((40e-9, 20e-9, 10e-9), 40e-9),
    ((10e-9, 20e-9, 40e-9), 40e-9),
    ((10e-9, 40e-9, 20e-9), 40e-9),
])
def test_startup_is_the_slowest_signal(tmp_path, taus, slowest):
    found = bias_ptat.figures(*bias_ptat.read(bias_record(tmp_path / "b.txt", taus)))
    # 1 % of a first-order step: tau ln 100, from EN's 50 % point half a step after 1 us
    expected = slowest * np.log(100) - 0.5e-9
    assert found["startup_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_unsettled_tail_fails(tmp_path):
    path = bias_record(tmp_path / "b.txt", (2e-6, 20e-9, 20e-9))
    with pytest.raises(settling.NotSettled):
        bias_ptat.figures(*bias_ptat.read(path))


def test_wrong_vector_count_fails(tmp_path):
    time = np.arange(0, 1e-6, STEP)
    path = record(tmp_path / "b.txt", time, time, time)
    with pytest.raises(settling.RecordError, match="not 4"):
        bias_ptat.read(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        bias_ptat.read(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 1 0 2 0 3\n1e-9 0 1e-9 x 1e-9 2 1e-9 3\n")
    with pytest.raises(spice.SimulationError, match="not numeric"):
        bias_ptat.read(garbled)


def test_short_window_fails():
    time = np.arange(0, 1e-8, STEP)
    with pytest.raises(settling.RecordError, match="fewer than"):
        bias_ptat.window(time, {"en": time}, 1e-9)


def test_post_script_prints_figures_and_fails_without_its_table(tmp_path, monkeypatch, capsys):
    bias_record(tmp_path / bias_ptat.TABLE, (20e-9, 20e-9, 20e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_ptat.main() == 0
    assert capsys.readouterr().out.startswith("startup_us = ")
    (tmp_path / bias_ptat.TABLE).unlink()
    assert bias_ptat.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bias_ptat.main() == 1


# ----------------------------------------------------------------------------
# sequencer
# ----------------------------------------------------------------------------

def sequencer_record(path, first_tpc=0.7e-6, second_tpc=0.65e-6, reset_tau=3e-9, pc_falls=True):
    time = np.arange(0, 6e-6 + STEP / 2, STEP)
    en = ramp(time, 1e-6, 1e-9) - ramp(time, 4e-6, 1e-9) + ramp(time, 4.1e-6, 1e-9)
    pc = np.full_like(time, VDD)
    if pc_falls:
        pc -= ramp(time, 1e-6 + first_tpc, 1e-9)
        pc += ramp(time, 4e-6, 1e-9)
        pc -= ramp(time, 4.1e-6 + second_tpc, 1e-9)
    tail = settling_curve(time, 1e-6, 30e-9, 350.0)
    vb = settling_curve(time, 1e-6, 20e-9, 1.1)
    vbl = settling_curve(time, 1e-6, 10e-9, 1.25)
    d = np.where(time < 4e-6, settling_curve(time, 1e-6, 1.7e-6, VDD),
                 VDD * (1 - np.exp(-3e-6 / 1.7e-6)) * np.exp(-np.maximum(time - 4e-6, 0) / reset_tau))
    return record(path, time, en, pc, tail, vb, vbl, d)


def test_sequencer_figures_against_hand_values(tmp_path):
    found = sequencer.figures(*bias_ptat.read(sequencer_record(tmp_path / "s.txt"), sequencer.VECTORS))
    # PC's 50 % point lies half a step after each ramp's start, as EN's does
    assert found["tpc_us"] == pytest.approx(0.7, abs=1e-3)
    assert found["tpc_after_pulse_us"] == pytest.approx(0.65, abs=1e-3)
    assert found["tpc_kept"] == pytest.approx(0.65 / 0.7, rel=2e-3)
    assert found["startup_us"] == pytest.approx(0.03 * np.log(100), rel=0.02)
    assert found["tpc_over_startup"] == pytest.approx(0.7 / (0.03 * np.log(100)), rel=0.02)
    # D from 1.50 V with a 3 ns time constant, read 50 ns after EN's 50 % point
    start = VDD * (1 - np.exp(-3e-6 / 1.7e-6))
    assert found["d_left_pct"] == pytest.approx(100 * start * np.exp(-50.5 / 3) / VDD, rel=0.05)


@pytest.mark.parametrize("first, second", [(0.7e-6, 0.3e-6), (0.3e-6, 0.7e-6)])
def test_kept_share_follows_the_order(tmp_path, first, second):
    found = sequencer.figures(*bias_ptat.read(
        sequencer_record(tmp_path / "s.txt", first_tpc=first, second_tpc=second), sequencer.VECTORS))
    assert found["tpc_kept"] == pytest.approx(second / first, rel=5e-3)


def test_pc_that_never_falls_fails(tmp_path):
    path = sequencer_record(tmp_path / "s.txt", pc_falls=False)
    with pytest.raises(settling.NoCrossing):
        sequencer.figures(*bias_ptat.read(path, sequencer.VECTORS))


@pytest.mark.parametrize("tau, least, most", [(17.5e-9, 4.5, 5.0), (18e-9, 5.0, 5.5)])
def test_charge_left_either_side_of_the_limit(tmp_path, tau, least, most):
    path = sequencer_record(tmp_path / "s.txt", reset_tau=tau)
    found = sequencer.figures(*bias_ptat.read(path, sequencer.VECTORS))
    assert least < found["d_left_pct"] < most


def test_delay_node_that_is_not_reset_keeps_its_charge(tmp_path):
    path = sequencer_record(tmp_path / "s.txt", reset_tau=1e-3)
    found = sequencer.figures(*bias_ptat.read(path, sequencer.VECTORS))
    assert found["d_left_pct"] > 80


def test_reading_past_the_record_fails():
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(settling.RecordError, match="outside the record"):
        sequencer.value_at(time, time, 2e-6)


def test_sequencer_table_with_a_vector_missing_fails(tmp_path):
    time = np.arange(0, 1e-6, STEP)
    path = record(tmp_path / "s.txt", time, time, time, time, time, time)
    with pytest.raises(settling.RecordError, match="not 6"):
        bias_ptat.read(path, sequencer.VECTORS)


# ----------------------------------------------------------------------------
# sequencer_pulse
# ----------------------------------------------------------------------------

def pulse_record(path, kept=0.5, tail_level=350.0, cuts=None):
    """EN-low pulses at the bench's times; PC holds for kept of the first Tpc after each.

    kept and cuts may give one value per pulse; a pulse that cuts takes the tail to a quarter.
    """
    widths = sequencer_pulse.WIDTHS
    kept = kept if isinstance(kept, (list, tuple)) else [kept] * len(widths)
    cuts = cuts or [True] * len(widths)
    time = np.arange(0, 23e-6 + STEP / 2, STEP)
    tpc = 0.7e-6
    en = ramp(time, 1e-6, 1e-9)
    pc = VDD - ramp(time, 1e-6 + tpc, 1e-9)
    tail = settling_curve(time, 1e-6, 30e-9, 1.0) * tail_level
    vb = settling_curve(time, 1e-6, 20e-9, 1.1)
    vbl = settling_curve(time, 1e-6, 10e-9, 1.25)
    for number, width in enumerate(widths):
        fall = sequencer_pulse.FIRST + number * sequencer_pulse.SPACING
        rise = fall + width * 1e-9
        en = en - ramp(time, fall, 1e-9) + ramp(time, rise, 1e-9)
        pc = pc + ramp(time, fall, 1e-9) - ramp(time, rise + kept[number] * tpc, 1e-9)
        if cuts[number]:
            tail = np.where((time > fall + 2e-9) & (time < fall + 50e-9), tail_level * 0.25, tail)
    return record(path, time, en, pc, tail, vb, vbl)


def pulse_figures(path):
    return sequencer_pulse.figures(*bias_ptat.read(path, sequencer_pulse.VECTORS))


@pytest.mark.parametrize("kept", [0.3, 0.9])
def test_pulse_figures_against_hand_values(tmp_path, kept):
    found = pulse_figures(pulse_record(tmp_path / "p.txt", kept))
    assert found["tpc_us"] == pytest.approx(0.7, abs=1e-3)
    startup = 0.03 * np.log(100)
    assert found["startup_us"] == pytest.approx(startup, rel=0.02)
    for width in sequencer_pulse.WIDTHS:
        assert found[f"kept_{width}ns"] == pytest.approx(kept, abs=3e-3)
        assert found[f"tail_least_{width}ns_pct"] == pytest.approx(25.0)
    assert found["cut_kept"] == pytest.approx(kept, abs=3e-3)
    assert found["restart_over_startup"] == pytest.approx(kept * 0.7 / startup, rel=0.02)


@pytest.mark.parametrize("least_at", [0, -1])
def test_restart_is_the_least_over_the_pulses_that_cut(tmp_path, least_at):
    kept = [0.8] * len(sequencer_pulse.WIDTHS)
    kept[least_at] = 0.4
    found = pulse_figures(pulse_record(tmp_path / "p.txt", kept))
    assert found["cut_kept"] == pytest.approx(0.4, abs=3e-3)
    assert found["restart_over_startup"] == pytest.approx(0.4 * 0.7 / (0.03 * np.log(100)), rel=0.02)


def test_pulse_that_leaves_the_bias_running_is_no_restart(tmp_path):
    kept = [0.1] + [0.8] * (len(sequencer_pulse.WIDTHS) - 1)
    cuts = [False] + [True] * (len(sequencer_pulse.WIDTHS) - 1)
    found = pulse_figures(pulse_record(tmp_path / "p.txt", kept, cuts=cuts))
    assert found["cut_kept"] == pytest.approx(0.8, abs=3e-3)
    assert found["restart_over_startup"] == pytest.approx(0.8 * 0.7 / (0.03 * np.log(100)), rel=0.02)


def test_no_pulse_that_cuts_the_bias_fails(tmp_path):
    path = pulse_record(tmp_path / "p.txt", cuts=[False] * len(sequencer_pulse.WIDTHS))
    with pytest.raises(settling.RecordError, match="cut the bias"):
        pulse_figures(path)


def test_pulse_record_without_tail_current_fails(tmp_path):
    path = pulse_record(tmp_path / "p.txt", tail_level=0.0)
    with pytest.raises(ValueError):
        pulse_figures(path)


def test_pulse_record_with_a_vector_missing_fails(tmp_path):
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(settling.RecordError, match="not 5"):
        bias_ptat.read(record(tmp_path / "p.txt", time, time), sequencer_pulse.VECTORS)
