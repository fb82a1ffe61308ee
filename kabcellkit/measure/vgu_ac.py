# ============================================================================
# vgu_ac.py  Post script of the vgu_ac testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from kabcellkit import spice
from kabcellkit.measure import bandwidth, linearity

TABLE           = "vgu_ac.txt"
COLUMNS         = 3             # frequency, gain in dB, VCTRL
ERROR_DB        = 0.75
SPAN_DB         = 15.0
SPOT_HZ         = 10e6
VCTRL_STEP      = 0.01          # V
VCTRL_POINTS    = 181           # 0 to 1.8 V
VCTRL_TOLERANCE = 1e-6          # V
GRID_TOLERANCE  = 1e-9          # relative, between sweeps
START_HZ        = 1e6           # ac dec 20 1e6 5e9
STOP_HZ         = 5e9
ENDS_TOLERANCE  = 2e-6          # relative; wrdata prints nine significant digits


class TableError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def split(path, columns=COLUMNS, start_hz=START_HZ, stop_hz=STOP_HZ):
    """The sweeps of a table of "frequency gain_db setting" lines: settings, frequency grid and gain."""
    table = spice.read_table(path, columns)
    frequency, gain_db, control = table.T

    # A new sweep starts wherever the frequency stops rising.
    starts = np.concatenate(([0], np.flatnonzero(np.diff(frequency) <= 0) + 1, [len(table)]))
    sweeps = [slice(first, last) for first, last in zip(starts[:-1], starts[1:])]

    grid = frequency[sweeps[0]]
    if abs(grid[0] / start_hz - 1) > ENDS_TOLERANCE:
        raise TableError(f"{path}: the sweep starts at {grid[0] / 1e6:.9g} MHz, "
                         f"not at {start_hz / 1e6:g} MHz")
    if abs(grid[-1] / stop_hz - 1) > ENDS_TOLERANCE:
        raise TableError(f"{path}: the sweep ends at {grid[-1] / 1e6:.9g} MHz, "
                         f"not at {stop_hz / 1e6:g} MHz")

    for sweep in sweeps:
        line = sweep.start + 1
        if sweep.stop - sweep.start != grid.size:
            raise TableError(f"{path}: the sweep from line {line} holds "
                             f"{sweep.stop - sweep.start} points, the first holds {grid.size}")
        if np.abs(frequency[sweep] / grid - 1).max() > GRID_TOLERANCE:
            raise TableError(f"{path}: the sweep from line {line} is off the first sweep's frequency grid")
        if np.ptp(control[sweep]) > VCTRL_TOLERANCE:
            raise TableError(f"{path}: VCTRL changes inside the sweep from line {line}")

    levels = np.array([control[sweep.start] for sweep in sweeps])
    return levels, grid, gain_db.reshape(len(sweeps), grid.size)


def read(path, first=0, count=VCTRL_POINTS, start_hz=START_HZ, stop_hz=STOP_HZ):
    """Control grid, frequency grid and gain table (VCTRL by frequency) of steps first to first + count - 1."""
    levels, grid, gain_db = split(path, start_hz=start_hz, stop_hz=stop_hz)
    steps = np.round(levels / VCTRL_STEP)
    off = np.flatnonzero(np.abs(levels - steps * VCTRL_STEP) > VCTRL_TOLERANCE)
    if off.size:
        raise TableError(f"{path}: VCTRL {levels[off[0]]:g} V is off the {VCTRL_STEP * 1e3:g} mV grid")

    # Order is judged first, so two swapped sweeps do not read as a gap.
    change = np.diff(steps)
    disorder = np.flatnonzero(change <= 0)
    if disorder.size:
        before, after = levels[disorder[0]], levels[disorder[0] + 1]
        if change[disorder[0]] == 0:
            raise TableError(f"{path}: VCTRL {after:.2f} V is repeated")
        raise TableError(f"{path}: VCTRL falls from {before:.2f} to {after:.2f} V")
    gaps = np.flatnonzero(change > 1)
    if gaps.size:
        before, after = levels[gaps[0]], levels[gaps[0] + 1]
        raise TableError(f"{path}: VCTRL points between {before:.2f} and {after:.2f} V are missing")

    expected = np.round(np.arange(first, first + count) * VCTRL_STEP, 6)
    if steps.size != count or steps[0] != first:
        raise TableError(f"{path}: VCTRL runs from {levels[0]:.2f} to {levels[-1]:.2f} V in "
                         f"{steps.size} steps, not from {expected[0]:.2f} to {expected[-1]:.2f} V in {count}")

    return expected, grid, gain_db


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def window_figures(control, spot, error_limit_db, span_db):
    """Window figures of a 10 MHz characteristic; gain_error_db is None, with a note, where no window spans span_db."""
    window = linearity.falling_window(control, spot, error_limit_db)
    notes = []
    try:
        error_db = linearity.error_over_span(control, spot, span_db)
    except ValueError as error:
        error_db = None
        notes.append(f"gain_error_db is not printed: {error}")
    found = {
        "gain_range_db":  window.span_db,
        "gain_error_db":  error_db,
        "vctrl_low":      window.vctrl_low,
        "vctrl_high":     window.vctrl_high,
        "slope_db_per_v": abs(window.slope_db_per_v),
        "gain_max_db":    window.gain_max_db,
    }
    return window, found, notes


def figures(control, frequency, gain_db):
    """The unit's figures; gain_error_db is left out, with a note, where no window spans 15 dB."""
    spot = np.array([bandwidth.gain_at(frequency, row, SPOT_HZ) for row in gain_db])
    window, found, notes = window_figures(control, spot, ERROR_DB, SPAN_DB)

    inside = ((control >= window.vctrl_low - VCTRL_TOLERANCE)
              & (control <= window.vctrl_high + VCTRL_TOLERANCE))
    lowest_hz = bandwidth.lowest(frequency, gain_db, inside, SPOT_HZ)
    peaking_db = max(bandwidth.peaking(frequency, row, SPOT_HZ) for row in gain_db[inside])
    found["bw_min_mhz"] = lowest_hz / 1e6
    found["peaking_db"] = peaking_db
    return {name: value for name, value in found.items() if value is not None}, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vgu_ac: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Every figure is computed before any is printed, so a failure leaves none.
    # A unit too narrow for the error span still prints its range, so that the
    # range row fails on its value while the error row fails as not measured.
    try:
        found, notes = figures(*read(Path(folder) / TABLE))
    except (spice.SimulationError, TableError, ValueError) as error:
        print(f"vgu_ac: {error}", file=sys.stderr)
        return 1

    report("vgu_ac", found, notes)
    return 0


def report(prefix, found, notes):
    """Notes to standard error, then each figure as signoff reads it."""
    for note in notes:
        print(f"{prefix}: {note}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
