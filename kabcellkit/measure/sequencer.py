# ============================================================================
# sequencer.py  Post script of the sequencer testbench
# ============================================================================

import sys

import numpy as np

from kabcellkit.measure import bias_ptat, settling
from kabcellkit.measure.bias_ptat import VDD

TABLE    = "sequencer.txt"
VECTORS  = ("en", "pc", "tail", "vb", "vbl", "d")
PULSE_AT = 4e-6                 # EN falls for 100 ns here
RESET_S  = 50e-9                # D is read this long after EN falls


def precharge(time, signals, start=None):
    """Seconds from EN's first rise at or after start until PC falls."""
    rise = settling.crossing(time, signals["en"], VDD / 2, "rise", start)
    return settling.crossing(time, signals["pc"], VDD / 2, "fall", rise) - rise


def value_at(time, signal, moment):
    """The signal at a moment inside the record, interpolated linearly."""
    if not time[0] <= moment <= time[-1]:
        raise settling.RecordError(f"{moment:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(moment, time, signal))


def figures(time, signals):
    first = precharge(time, signals)
    again = precharge(time, signals, PULSE_AT)
    fall = settling.crossing(time, signals["en"], VDD / 2, "fall", PULSE_AT - 0.1e-6)
    left = value_at(time, signals["d"], fall + RESET_S) / VDD
    early, early_signals = bias_ptat.window(time, signals, PULSE_AT - 0.1e-6)
    start = bias_ptat.startup(early, early_signals)
    return {
        "tpc_us": first * 1e6,
        "tpc_after_pulse_us": again * 1e6,
        "tpc_kept": again / first,
        "d_left_pct": left * 100,
        "startup_us": start * 1e6,
        "tpc_over_startup": first / start,
    }


def main():
    return bias_ptat.run(TABLE, lambda path: figures(*bias_ptat.read(path, VECTORS)))


if __name__ == "__main__":
    sys.exit(main())
