# ============================================================================
# ac_chain.py  VGA chain gain, bandwidth and mismatch figures
# ============================================================================

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Run as a plain script, so the repository root is put on the path by hand.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from kabcellkit import spice
from kabcellkit.measure import ac, bandwidth, vgu_ac
from png import save
from vgu_gain import COLOURS, COLUMNS, aligned

RUNS          = Path("build/signoff/vga/spec/ac")
OUTPUT_DIR    = Path("doc/figures")
GENERATOR     = "doc/figures/ac_chain.py"
GAIN_PNG      = "ac_gain.png"
BANDWIDTH_PNG = "ac_bandwidth.png"
MC_PNG        = "ac_mc.png"
SAMPLE_CORNER = "tt"
SIZE_IN       = (6.0, 4.0)
DPI           = 100
BIN_DB        = 0.02


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    control: np.ndarray
    spot: np.ndarray
    inside: np.ndarray
    line: np.ndarray
    swept: np.ndarray
    upper_hz: np.ndarray
    figures: dict


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def limits():
    """Bandwidth floor in MHz, gain error ceiling in dB and mismatch sample count."""
    try:
        with open(spice.LIMITS, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
        return rows["bandwidth"]["min"], rows["gain_error_mc"]["max"], rows["gain_error_mc"]["samples"]
    except (KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{spice.LIMITS} gives no bandwidth or gain_error_mc limit ({error})") from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_spot(folder):
    control, _, gain_db = vgu_ac.read(folder / ac.SPOT_PASS / ac.TABLE, 0, ac.STEPS, ac.SPOT_HZ, ac.SPOT_HZ)
    return control, gain_db[:, 0]


def read_corner(folder):
    control, spot = read_spot(folder)
    window, figures, _ = ac.spot_figures(control, spot)

    first, count = ac.window_steps(window)
    inside = np.zeros(control.size, dtype=bool)
    inside[first:first + count] = True
    slope, offset = np.polyfit(control[inside], spot[inside], 1)

    swept, frequency, gain_db = vgu_ac.read(folder / ac.SWEEP_PASS / ac.TABLE, first, count)
    figures.update(ac.sweep_figures(control, spot, swept, frequency, gain_db))

    # A step that stays within 3 dB up to the sweep's end is kept as NaN and
    # drawn at the end, since its -3 dB point lies somewhere above the sweep.
    upper_hz = np.full(count, np.nan)
    for step, row in enumerate(gain_db):
        try:
            upper_hz[step] = bandwidth.upper_3db(frequency, row, ac.SPOT_HZ)
        except bandwidth.NoCrossing:
            pass

    return Corner(control, spot, inside, offset + slope * control, swept, upper_hz, figures)


def load_corners(runs):
    if not runs.is_dir():
        raise RunError(f"run folder {runs} is missing")

    found = {}
    for corner in spice.corners(spice.SIGNOFF_CORNER_FILES):
        folder = runs / corner
        if not folder.is_dir():
            raise RunError(f"corner {corner} has no run folder {folder}")
        try:
            found[corner] = read_corner(folder)
        except (spice.SimulationError, vgu_ac.TableError, ValueError) as error:
            raise RunError(f"corner {corner}: {error}") from None
    return found


def load_samples(runs, count):
    """Spot figures of every mismatch sample, by name."""
    names = [f"{SAMPLE_CORNER}_sample_{number}" for number in range(1, count + 1)]
    missing = [name for name in names if not (runs / name).is_dir()]
    if missing:
        raise RunError(f"only {count - len(missing)} of the {count} mismatch samples have a run folder, "
                       f"{runs / missing[0]} is missing")

    found = {}
    for name in names:
        try:
            _, figures, notes = ac.spot_figures(*read_spot(runs / name))
        except (spice.SimulationError, vgu_ac.TableError, ValueError) as error:
            raise RunError(f"sample {name}: {error}") from None
        if figures["gain_error_db"] is None:
            raise RunError(f"sample {name}: {notes[0]}")
        found[name] = figures
    return found


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_axis():
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    axis.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axis


def plot_gain(corners):
    figure, axis = new_axis()

    for corner, found in corners.items():
        colour = COLOURS.get(corner)
        control, spot, inside = found.control, found.spot, found.inside
        axis.plot(control, spot, linewidth=1.0, color=colour, label=corner)
        axis.plot(control[inside], spot[inside], linewidth=2.2, color=colour, solid_capstyle="butt")
        for sign in (-1, 1):
            axis.plot(control[inside], found.line[inside] + sign * ac.ERROR_DB, linewidth=0.6,
                      linestyle=(0, (3, 2)), color=colour)

    # Legend entries of the window and its band
    axis.plot([], [], color="grey", linewidth=2.2, label="dB-linear window")
    axis.plot([], [], color="grey", linewidth=0.6, linestyle=(0, (3, 2)),
              label=f"\u00b1{ac.ERROR_DB:g} dB about its line")

    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel(f"Gain at {ac.SPOT_HZ / 1e6:g} MHz (dB)")
    axis.set_xlim(0.0, (ac.STEPS - 1) * ac.STEP_V)
    axis.set_title("VGA chain gain against VCTRL, extracted block", fontsize=10)
    axis.legend(fontsize=8, loc="lower right", ncols=2)
    return figure


def plot_bandwidth(corners, limit_mhz):
    figure, axis = new_axis()

    stop_mhz = vgu_ac.STOP_HZ / 1e6
    beyond_any = False
    for corner, found in corners.items():
        colour = COLOURS.get(corner)
        axis.plot(found.swept, found.upper_hz / 1e6, linewidth=1.2, color=colour, label=corner)
        beyond = np.isnan(found.upper_hz)
        if beyond.any():
            beyond_any = True
            axis.plot(found.swept[beyond], np.full(beyond.sum(), stop_mhz), linestyle="none",
                      marker="^", markersize=4, color=colour)

    if beyond_any:
        axis.plot([], [], linestyle="none", marker="^", markersize=4, color="grey",
                  label=f"above {stop_mhz:g} MHz")
    axis.axhline(limit_mhz, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"{limit_mhz:g} MHz limit")

    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("Upper -3 dB frequency (MHz)")
    axis.set_ylim(bottom=0.0)
    axis.set_title("VGA chain bandwidth over the dB-linear window, 200 fF per output", fontsize=10)
    axis.legend(fontsize=8, loc="lower left", ncols=2)
    return figure


def plot_mc(samples, limit_db):
    figure, axis = new_axis()

    error_db = np.array([figures["gain_error_db"] for figures in samples.values()])
    top = max(limit_db, error_db.max()) * 1.1
    bins = np.arange(0.0, top + BIN_DB, BIN_DB)
    axis.hist(error_db, bins=bins, color="tab:blue", edgecolor="white", linewidth=0.5,
              label="mismatch samples")
    axis.axvline(limit_db, color="tab:red", linestyle="--", linewidth=1.0, label=f"{limit_db:g} dB limit")

    axis.set_xlim(0.0, top)
    axis.set_xlabel(f"Gain error at {ac.SPOT_HZ / 1e6:g} MHz over the best {ac.SPAN_DB:g} dB window (dB)")
    axis.set_ylabel("Samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_title(f"VGA chain gain error, {len(samples)} {SAMPLE_CORNER} mismatch samples", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    return figure


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(corners):
    header = ["corner"] + [name for name, _ in COLUMNS]
    rows = [[corner] + [form.format(found.figures[name]) if found.figures.get(name) is not None else "-"
                        for name, form in COLUMNS]
            for corner, found in corners.items()]
    return aligned(header, rows)


def unit_table(corners, unit_runs):
    """The chain's range, error and slope beside twice one VGU's, and the spread of
    the chain's gain less twice the unit's over the chain's window."""
    header = ["corner", "range", "2 x unit", "error", "2 x unit", "slope", "2 x unit", "spread"]
    rows = []
    for corner, found in corners.items():
        try:
            control, frequency, gain_db = vgu_ac.read(unit_runs / corner / vgu_ac.TABLE)
            unit, _ = vgu_ac.figures(control, frequency, gain_db)
        except (spice.SimulationError, vgu_ac.TableError, ValueError) as error:
            raise RunError(f"unit run at {corner}: {error}") from None
        if "gain_error_db" not in unit or not np.array_equal(control, found.control):
            raise RunError(f"unit run at {corner} gives no 15 dB error or lies on another VCTRL grid")
        spot = np.array([bandwidth.gain_at(frequency, row, vgu_ac.SPOT_HZ) for row in gain_db])
        spread = np.ptp(found.spot[found.inside] - 2 * spot[found.inside])
        chain = found.figures
        rows.append([corner,
                     f"{chain['gain_range_db']:.2f}", f"{2 * unit['gain_range_db']:.2f}",
                     f"{chain['gain_error_db']:.3f}", f"{2 * unit['gain_error_db']:.3f}",
                     f"{chain['slope_db_per_v']:.2f}", f"{2 * unit['slope_db_per_v']:.2f}",
                     f"{spread:.3f}"])
    return aligned(header, rows)


def sample_line(samples):
    error_db = [figures["gain_error_db"] for figures in samples.values()]
    range_db = [figures["gain_range_db"] for figures in samples.values()]
    return (f"{len(samples)} samples  gain_error_db {min(error_db):.3f} to {max(error_db):.3f}"
            f"  gain_range_db {min(range_db):.2f} to {max(range_db):.2f}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Plots the VGA chain's gain, bandwidth and mismatch.")
    parser.add_argument("--runs", type=Path, default=None,
                        help=f"ac run folder holding one folder per corner and sample (default {RUNS})")
    parser.add_argument("--output-dir", type=Path, default=None,
                        help=f"folder to write the three PNGs into (default {OUTPUT_DIR})")
    parser.add_argument("--unit-runs", type=Path, default=None,
                        help="vgu_ac run folder; prints the chain against twice the unit")
    arguments = parser.parse_args()

    runs = arguments.runs if arguments.runs is not None else ROOT / RUNS
    folder = arguments.output_dir if arguments.output_dir is not None else ROOT / OUTPUT_DIR
    shown = arguments.runs if arguments.runs is not None else RUNS
    outputs = [folder / name for name in (GAIN_PNG, BANDWIDTH_PNG, MC_PNG)]
    metadata = {"Description": f"Generated by {GENERATOR} from the ac runs in {shown}"}

    # The old PNGs go first and every run is read before the plots start, so a
    # failed run leaves no figure. A failed save takes the others with it, so
    # the three always come from one set of runs.
    try:
        for output in outputs:
            output.unlink(missing_ok=True)
        limit_mhz, limit_db, count = limits()
        corners = load_corners(runs)
        samples = load_samples(runs, count)

        save(plot_gain(corners), metadata, outputs[0], DPI)
        save(plot_bandwidth(corners, limit_mhz), metadata, outputs[1], DPI)
        save(plot_mc(samples, limit_db), metadata, outputs[2], DPI)
        compared = unit_table(corners, arguments.unit_runs) if arguments.unit_runs else None
    except (RunError, OSError) as error:
        for output in outputs:
            output.unlink(missing_ok=True)
        print(f"ac_chain: {error}", file=sys.stderr)
        return 1

    print(table(corners))
    print()
    print(sample_line(samples))
    if compared:
        print()
        print(compared)
    return 0


if __name__ == "__main__":
    sys.exit(main())
