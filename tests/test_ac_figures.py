# ============================================================================
# test_ac_figures.py  VGA chain figures on synthetic ac runs
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from kabcellkit import spice
from kabcellkit.measure import ac, vgu_ac

GENERATOR = spice.ROOT / "doc" / "figures" / "ac_chain.py"
CORNERS   = list(spice.corners(spice.SIGNOFF_CORNER_FILES))
OUTPUTS   = ["ac_gain.png", "ac_bandwidth.png", "ac_mc.png"]
SAMPLES   = 40
CONTROL   = np.round(np.arange(ac.STEPS) * ac.STEP_V, 6)

GAIN_MAX_DB    = 10.0
SLOPE_DB_PER_V = 40.0
EDGE_DB_PER_V  = 100.0
TAIL_STEP_DB   = 10.0
LOW            = 0.40                                  # V
HIGHS          = [1.20, 1.25, 1.30, 1.35, 1.40, 1.22]  # V, one per corner
BANDWIDTHS_MHZ = [400.0, 350.0, 300.0, 450.0, 500.0, 320.0]
SAMPLE_HIGH    = 1.20                                  # V
BUMP_AT        = 0.80                                  # V, the middle of the samples' window


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def spot_gain(high, slope=SLOPE_DB_PER_V, bump_db=0.0):
    """Steep turn-on up to LOW, a straight fall to high, then a step up."""
    spot = np.where(CONTROL < LOW,
                    GAIN_MAX_DB - EDGE_DB_PER_V * (LOW - CONTROL),
                    GAIN_MAX_DB - slope * (CONTROL - LOW))
    spot[CONTROL > high + 1e-9] = GAIN_MAX_DB - slope * (high - LOW) + TAIL_STEP_DB
    spot[np.isclose(CONTROL, BUMP_AT)] += bump_db
    return spot


def lines(control, frequency, gain_db):
    return "".join(f" {hz:.8e} {gain:.8e} {level:.8e} \n"
                   for level, row in zip(control, gain_db)
                   for hz, gain in zip(frequency, row))


def sweep_text(spot, high, bandwidth_mhz):
    """One pole placed so that the gain falls 3 dB below its 10 MHz value exactly at bandwidth_mhz."""
    upper_hz = bandwidth_mhz * 1e6
    ratio_3db = 10 ** 0.3
    pole_hz = np.sqrt((upper_hz ** 2 - ratio_3db * ac.SPOT_HZ ** 2) / (ratio_3db - 1))
    frequency = np.array([vgu_ac.START_HZ, ac.SPOT_HZ, upper_hz, vgu_ac.STOP_HZ])
    ratio = (1 + (frequency / pole_hz) ** 2) / (1 + (ac.SPOT_HZ / pole_hz) ** 2)

    inside = (CONTROL > LOW - 1e-9) & (CONTROL < high + 1e-9)
    gain_db = spot[inside][:, None] - 10 * np.log10(ratio)[None, :]
    return lines(CONTROL[inside], frequency, gain_db)


def write_run(folder, spot, sweep=None):
    (folder / ac.SPOT_PASS).mkdir(parents=True)
    (folder / ac.SPOT_PASS / ac.TABLE).write_text(lines(CONTROL, [ac.SPOT_HZ], spot[:, None]))
    if sweep is not None:
        (folder / ac.SWEEP_PASS).mkdir()
        (folder / ac.SWEEP_PASS / ac.TABLE).write_text(sweep)


def sample_shapes(order):
    """Slope rising and bump falling with the sample number, or the reverse."""
    numbers = np.arange(1, SAMPLES + 1)[::order]
    return [(SLOPE_DB_PER_V + 0.1 * number, 0.02 * (SAMPLES + 1 - number)) for number in numbers]


def write_runs(runs, order=1):
    for corner, high, bandwidth_mhz in zip(CORNERS, HIGHS, BANDWIDTHS_MHZ):
        spot = spot_gain(high)
        write_run(runs / corner, spot, sweep_text(spot, high, bandwidth_mhz))
    for number, (slope, bump_db) in enumerate(sample_shapes(order), start=1):
        write_run(runs / f"tt_sample_{number}", spot_gain(SAMPLE_HIGH, slope, bump_db))


def run(runs, output_dir):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(GENERATOR), "--runs", str(runs), "--output-dir", str(output_dir)],
                          cwd=runs.parent, env=environment, capture_output=True, text=True, timeout=120)


def rows(stdout):
    table = stdout.split("\n\n")[0].splitlines()
    header = table[0].split()
    return {fields[0]: dict(zip(header, fields)) for fields in (line.split() for line in table[1:])}


# ----------------------------------------------------------------------------
# Complete runs
# ----------------------------------------------------------------------------

# The samples run both ways, so a least or greatest taken from a fixed end shows.
@pytest.mark.parametrize("order", [1, -1])
def test_complete_runs_write_the_figures(tmp_path, order):
    runs, output_dir = tmp_path / "ac", tmp_path / "out"
    output_dir.mkdir()
    write_runs(runs, order)

    result = run(runs, output_dir)
    assert result.returncode == 0, result.stderr

    found = rows(result.stdout)
    assert list(found) == CORNERS
    for corner, high, bandwidth_mhz in zip(CORNERS, HIGHS, BANDWIDTHS_MHZ):
        assert found[corner]["gain_range_db"] == f"{SLOPE_DB_PER_V * (high - LOW):.2f}"
        assert found[corner]["gain_error_db"] == "0.000"
        assert found[corner]["vctrl_low"] == f"{LOW:.2f}"
        assert found[corner]["vctrl_high"] == f"{high:.2f}"
        assert found[corner]["slope_db_per_v"] == f"{SLOPE_DB_PER_V:.2f}"
        assert found[corner]["gain_max_db"] == f"{GAIN_MAX_DB:.2f}"
        assert found[corner]["bw_min_mhz"] == f"{bandwidth_mhz:.1f}"

    # The bump sits at the middle of the window, so it leaves the fitted slope alone.
    shapes = sample_shapes(order)
    errors = [ac.spot_figures(CONTROL, spot_gain(SAMPLE_HIGH, slope, bump_db))[1]["gain_error_db"]
              for slope, bump_db in shapes]
    spans = [slope * (SAMPLE_HIGH - LOW) for slope, _ in shapes]
    assert min(errors) < max(errors)
    assert result.stdout.splitlines()[-1] == (
        f"{SAMPLES} samples  gain_error_db {min(errors):.3f} to {max(errors):.3f}"
        f"  gain_range_db {min(spans):.2f} to {max(spans):.2f}")

    for name in OUTPUTS:
        with Image.open(output_dir / name) as image:
            assert image.format == "PNG"
            assert image.text["Description"] == f"Generated by doc/figures/ac_chain.py from the ac runs in {runs}"
    assert sorted(path.name for path in output_dir.iterdir()) == sorted(OUTPUTS)


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

def remove_corner(runs):
    shutil.rmtree(runs / "ff_hot")


def garble_spot(runs):
    path = runs / "tt" / ac.SPOT_PASS / ac.TABLE
    text = path.read_text().splitlines(keepends=True)
    text[49] = text[49].replace("e+07", "e+0?")
    path.write_text("".join(text))


def drop_sample(runs):
    shutil.rmtree(runs / f"tt_sample_{SAMPLES}")


def narrow_sample(runs):
    shutil.rmtree(runs / "tt_sample_7")
    write_run(runs / "tt_sample_7", spot_gain(SAMPLE_HIGH, 30.0))


BROKEN = [
    (remove_corner, "corner ff_hot has no run folder"),
    (garble_spot,   "line 50 of"),
    (drop_sample,   f"only {SAMPLES - 1} of the {SAMPLES} mismatch samples"),
    (narrow_sample, "sample tt_sample_7: gain_error_db is not printed"),
]


@pytest.mark.parametrize("damage, message", BROKEN)
def test_broken_runs_fail_and_leave_no_figure(tmp_path, damage, message):
    runs, output_dir = tmp_path / "ac", tmp_path / "out"
    output_dir.mkdir()
    write_runs(runs)
    damage(runs)
    for name in OUTPUTS:
        (output_dir / name).write_bytes(b"stale")

    result = run(runs, output_dir)
    assert result.returncode == 1
    assert result.stderr.startswith("ac_chain: ")
    assert message in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert result.stdout == ""
    assert list(output_dir.iterdir()) == []


# ----------------------------------------------------------------------------
# Chain against twice the unit
# ----------------------------------------------------------------------------

def write_unit_runs(units, offset_db):
    """vgu_ac tables of a unit whose gain is half the chain's less offset_db over two."""
    frequency = np.array([vgu_ac.START_HZ, ac.SPOT_HZ, 1e9, vgu_ac.STOP_HZ])
    pole = (1 + (frequency / 2e9) ** 2) / (1 + (ac.SPOT_HZ / 2e9) ** 2)
    for corner, high in zip(CORNERS, HIGHS):
        unit = (spot_gain(high) - offset_db) / 2
        gain_db = unit[:, None] - 10 * np.log10(pole)[None, :]
        (units / corner).mkdir(parents=True)
        (units / corner / vgu_ac.TABLE).write_text(
            "".join(f" {hz:.8e} {gain:.8e} {level:.8e} \n"
                    for level, row in zip(CONTROL, gain_db) for hz, gain in zip(frequency, row)))


def test_chain_equals_twice_the_unit(tmp_path):
    runs, units, output_dir = tmp_path / "ac", tmp_path / "vgu_ac", tmp_path / "out"
    output_dir.mkdir()
    write_runs(runs)
    write_unit_runs(units, 6.0)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(GENERATOR), "--runs", str(runs), "--output-dir", str(output_dir),
                             "--unit-runs", str(units)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    table = result.stdout.split("\n\n")[-1].splitlines()
    for line, high in zip(table[1:], HIGHS):
        fields = line.split()
        assert fields[1] == fields[2] == f"{SLOPE_DB_PER_V * (high - LOW):.2f}"
        assert fields[5] == fields[6] == f"{SLOPE_DB_PER_V:.2f}"
        assert fields[7] == "0.000"


def test_missing_unit_run_fails(tmp_path):
    runs, units, output_dir = tmp_path / "ac", tmp_path / "vgu_ac", tmp_path / "out"
    output_dir.mkdir()
    write_runs(runs)
    write_unit_runs(units, 6.0)
    shutil.rmtree(units / CORNERS[2])

    result = subprocess.run([sys.executable, str(GENERATOR), "--runs", str(runs), "--output-dir", str(output_dir),
                             "--unit-runs", str(units)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert f"unit run at {CORNERS[2]}" in result.stderr
    assert not any((output_dir / name).exists() for name in OUTPUTS)
