# ============================================================================
# test_figures.py  VGU gain figure on synthetic corner runs
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from kabcellkit import spice
from kabcellkit.measure import vgu_ac

GENERATOR = spice.ROOT / "doc" / "figures" / "vgu_gain.py"
CORNERS   = list(spice.corners(spice.SIGNOFF_CORNER_FILES))
FREQUENCY = np.array([1e6, 1e7, 5e9])
POLE_HZ   = 1e9

GAIN_MAX_DB    = 2.0
SLOPE_DB_PER_V = 40.0
EDGE_DB_PER_V  = 100.0
TAIL_STEP_DB   = 10.0
LOW            = 1.0                             # V
HIGHS          = [1.38, 1.45, 1.50, 1.55, 1.60, 1.42]  # V, one per corner
LIMIT_BYTES    = 100_000


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def table_text(high):
    """Steep turn-on up to LOW, a straight fall to high, then a step up."""
    control = np.round(np.arange(vgu_ac.VCTRL_POINTS) * vgu_ac.VCTRL_STEP, 6)
    spot = np.where(control < LOW,
                    GAIN_MAX_DB - EDGE_DB_PER_V * (LOW - control),
                    GAIN_MAX_DB - SLOPE_DB_PER_V * (control - LOW))
    spot[control > high + 1e-9] = GAIN_MAX_DB - SLOPE_DB_PER_V * (high - LOW) + TAIL_STEP_DB

    # One pole, scaled so that the gain at 10 MHz is exactly spot.
    ratio = (1 + (FREQUENCY / POLE_HZ) ** 2) / (1 + (1e7 / POLE_HZ) ** 2)
    gain_db = spot[:, None] - 10 * np.log10(ratio)[None, :]
    return "".join(f" {hz:.8e} {gain:.8e} {level:.8e} \n"
                   for level, row in zip(control, gain_db)
                   for hz, gain in zip(FREQUENCY, row))


def write_runs(folder, highs=HIGHS):
    for corner, high in zip(CORNERS, highs):
        (folder / corner).mkdir(parents=True)
        (folder / corner / vgu_ac.TABLE).write_text(table_text(high))
    return dict(zip(CORNERS, highs))


def run(runs, output):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(GENERATOR), "--runs", str(runs), "--output", str(output)],
                          cwd=runs.parent, env=environment, capture_output=True, text=True, timeout=120)


def rows(stdout):
    lines = stdout.splitlines()
    header = lines[0].split()
    return {fields[0]: dict(zip(header, fields)) for fields in (line.split() for line in lines[1:])}


def fails(result, output, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not output.exists()
    assert list(output.parent.iterdir()) == []


# ----------------------------------------------------------------------------
# Complete runs
# ----------------------------------------------------------------------------

# The highs run both ways, so a row that took another corner's figures shows.
@pytest.mark.parametrize("highs", [HIGHS, HIGHS[::-1]])
def test_complete_runs_write_the_figure(tmp_path, highs):
    runs, output = tmp_path / "vgu_ac", tmp_path / "out" / "gain.png"
    output.parent.mkdir()
    expected = write_runs(runs, highs)

    result = run(runs, output)
    assert result.returncode == 0, result.stderr

    found = rows(result.stdout)
    assert list(found) == CORNERS
    for corner, high in expected.items():
        assert found[corner]["vctrl_low"] == f"{LOW:.2f}"
        assert found[corner]["vctrl_high"] == f"{high:.2f}"
        assert found[corner]["gain_range_db"] == f"{SLOPE_DB_PER_V * (high - LOW):.2f}"
        assert found[corner]["slope_db_per_v"] == f"{SLOPE_DB_PER_V:.2f}"
        assert found[corner]["gain_max_db"] == f"{GAIN_MAX_DB:.2f}"

    # Columns line up, so every line is as long as the header.
    assert len({len(line) for line in result.stdout.splitlines()}) == 1

    assert output.stat().st_size < LIMIT_BYTES
    with Image.open(output) as image:
        assert image.format == "PNG"
        assert image.size == (600, 400)
        assert "doc/figures/vgu_gain.py" in image.text["Description"]
        assert "vgu_ac runs" in image.text["Description"]
    assert list(output.parent.iterdir()) == [output]


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

def remove_folder(runs, corner):
    (runs / corner / vgu_ac.TABLE).unlink()
    (runs / corner).rmdir()


def remove_file(runs, corner):
    (runs / corner / vgu_ac.TABLE).unlink()


def garble(runs, corner):
    path = runs / corner / vgu_ac.TABLE
    lines = path.read_text().splitlines(keepends=True)
    lines[301] = lines[301].replace("e+07", "e+0?")
    path.write_text("".join(lines))


def drop_sweep(runs, corner):
    path = runs / corner / vgu_ac.TABLE
    lines = path.read_text().splitlines(keepends=True)
    del lines[360:363]
    path.write_text("".join(lines))


BROKEN = [
    (remove_folder, "has no run folder"),
    (remove_file,   "vgu_ac.txt is missing"),
    (garble,        "line 302 of"),
    (drop_sweep,    "between 1.19 and 1.21 V are missing"),
]


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("damage, message", BROKEN)
def test_broken_corner_fails_and_writes_nothing(tmp_path, damage, message, corner):
    runs, output = tmp_path / "vgu_ac", tmp_path / "out" / "gain.png"
    output.parent.mkdir()
    write_runs(runs)
    damage(runs, corner)
    result = run(runs, output)
    fails(result, output, message)
    assert f"corner {corner}" in result.stderr


def test_span_just_short_of_15db_has_no_error(tmp_path):
    # 1.38 V gives 15.2 dB and passes above, 1.37 V gives 14.8 dB.
    runs, output = tmp_path / "vgu_ac", tmp_path / "out" / "gain.png"
    output.parent.mkdir()
    write_runs(runs, [1.37] + HIGHS[1:])
    result = run(runs, output)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["tt"]["gain_error_db"] == "-" and table["tt"]["gain_range_db"] == "14.80"
    assert output.exists()


def test_missing_run_folder_fails(tmp_path):
    output = tmp_path / "out" / "gain.png"
    output.parent.mkdir()
    fails(run(tmp_path / "vgu_ac", output), output, "is missing")


def test_failed_run_removes_the_old_figure(tmp_path):
    runs, output = tmp_path / "vgu_ac", tmp_path / "out" / "gain.png"
    output.parent.mkdir()
    write_runs(runs)
    assert run(runs, output).returncode == 0
    assert output.exists()

    remove_file(runs, "tt")
    fails(run(runs, output), output, "vgu_ac.txt is missing")


def test_missing_output_folder_fails(tmp_path):
    runs = tmp_path / "vgu_ac"
    write_runs(runs)
    result = run(runs, tmp_path / "out" / "gain.png")
    assert result.returncode != 0
    assert "vgu_gain:" in result.stderr
    assert not (tmp_path / "out").exists()
