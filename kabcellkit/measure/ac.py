# ============================================================================
# ac.py  The ac testbench of the extracted VGA and its figures
# ============================================================================

import os
import resource
import sys
from pathlib import Path

import numpy as np

from kabcellkit import block_op, spice
from kabcellkit.measure import bandwidth, vgu_ac
from kabcellkit.measure.vgu_ac import TableError

DECK      = spice.ROOT / "benches" / "ac.sp"
TABLE     = "ac.txt"
ERROR_DB  = 1.5                 # the chain's tolerance about its line
SPAN_DB   = 30.0                # span of the gain error's window
SPOT_HZ   = 10e6
STEPS     = vgu_ac.VCTRL_POINTS
STEP_V    = vgu_ac.VCTRL_STEP
AGREE_DB  = 0.01                # a step's 10 MHz gain in the two passes
SPOT_PASS  = "spot"
SWEEP_PASS = "sweep"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def spot_gain(frequency, gain_db):
    return np.array([bandwidth.gain_at(frequency, row, SPOT_HZ) for row in gain_db])


def window_steps(window):
    """First step and count of the steps inside a window."""
    first = int(round(window.vctrl_low / STEP_V))
    last = int(round(window.vctrl_high / STEP_V))
    return first, last - first + 1


def spot_figures(control, spot):
    """Window figures of the 10 MHz pass; gain_error_db is None, with a note, where no window spans 30 dB."""
    return vgu_ac.window_figures(control, spot, ERROR_DB, SPAN_DB)


def sweep_figures(control, spot, sweep_control, frequency, gain_db):
    """Lowest bandwidth over the swept steps, once each step's 10 MHz gain agrees with the 10 MHz pass."""
    index = np.searchsorted(control, sweep_control)
    if (index >= control.size).any() or np.abs(control[index] - sweep_control).max() > 1e-6:
        raise TableError("a swept step lies off the 10 MHz pass")
    gap = np.abs(spot_gain(frequency, gain_db) - spot[index])
    worst = int(np.argmax(gap))
    if gap[worst] > AGREE_DB:
        raise TableError(f"at VCTRL {sweep_control[worst]:.2f} V the sweep's 10 MHz gain differs from the "
                         f"10 MHz pass by {gap[worst]:.4f} dB, so the two passes solved different points")
    return {"bw_min_mhz": bandwidth.lowest(frequency, gain_db, None, SPOT_HZ) / 1e6}


# ----------------------------------------------------------------------------
# Passes
# ----------------------------------------------------------------------------

def core_seconds():
    """User and system seconds of every finished child process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, header, netlist, vdd, deck=DECK):
    """Seed, 10 MHz pass and frequency sweeps inside the window; the figures and notes."""
    folder = Path(folder).resolve()
    netlist, leaks = block_op.with_leaks(netlist, folder)
    spent = [core_seconds()]
    nodeset = block_op.seed(deck, header, netlist, folder, vdd)
    spent.append(core_seconds())

    steps = list(range(STEPS))
    block_op.sweep(deck, header, netlist, nodeset, folder / SPOT_PASS, "ac",
                   {"first": 0, "last": STEPS - 1, "sweep": 0}, steps)
    spent.append(core_seconds())
    control, _, gain_db = vgu_ac.read(folder / SPOT_PASS / TABLE, 0, STEPS, SPOT_HZ, SPOT_HZ)
    spot = gain_db[:, 0]
    window, found, notes = spot_figures(control, spot)

    first, count = window_steps(window)
    steps = list(range(first, first + count))
    block_op.sweep(deck, header, netlist, nodeset, folder / SWEEP_PASS, "ac",
                   {"first": first, "last": first + count - 1, "sweep": 1}, steps)
    spent.append(core_seconds())
    sweep_control, frequency, sweep_gain = vgu_ac.read(folder / SWEEP_PASS / TABLE, first, count)
    found.update(sweep_figures(control, spot, sweep_control, frequency, sweep_gain))

    if leaks:
        notes.append(f"{len(leaks)} nets with no DC path got {block_op.LEAK_OHM:g} Ohm to ground: {', '.join(leaks)}")
    seed, spot_pass, sweep_pass = (after - before for before, after in zip(spent, spent[1:]))
    notes.append(f"ngspice took {spent[-1] - spent[0]:.1f} core-s: seed and reference {seed:.1f}, "
                 f"10 MHz pass {spot_pass:.1f}, {count} sweeps {sweep_pass:.1f}")
    return {name: value for name, value in found.items() if value is not None}, notes


def main():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"ac: {', '.join(missing)} not set", file=sys.stderr)
        return 1

    # Every figure is computed before any is printed, so a failure leaves none.
    try:
        found, notes = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (block_op.OperatingPointError, spice.SimulationError, TableError, ValueError) as error:
        print(f"ac: {error}", file=sys.stderr)
        return 1

    vgu_ac.report("ac", found, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
