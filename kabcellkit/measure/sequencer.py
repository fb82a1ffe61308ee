# ============================================================================
# sequencer.py  Post script of the sequencer testbench
# ============================================================================

import sys

from kabcellkit.measure import bias_ptat, settling
from kabcellkit.measure.bias_ptat import VDD

TABLE    = "sequencer.txt"
VECTORS  = ("en", "pc", "tail", "vb", "vbl", "d")
PULSE_AT = 4e-6                 # EN falls for 100 ns here
RESET_V  = 0.05 * VDD           # D counts as discharged below this


def precharge(time, signals, start=None):
    """Seconds from EN's first rise at or after start until PC falls."""
    rise = settling.crossing(time, signals["en"], VDD / 2, "rise", start)
    return settling.crossing(time, signals["pc"], VDD / 2, "fall", rise) - rise


def figures(time, signals):
    first = precharge(time, signals)
    again = precharge(time, signals, PULSE_AT)
    fall = settling.crossing(time, signals["en"], VDD / 2, "fall", PULSE_AT - 0.1e-6)
    reset = settling.crossing(time, signals["d"], RESET_V, "fall", fall) - fall
    early, early_signals = bias_ptat.window(time, signals, PULSE_AT - 0.1e-6)
    start = bias_ptat.startup(early, early_signals)
    return {
        "tpc_us": first * 1e6,
        "tpc_after_pulse_us": again * 1e6,
        "tpc_kept": again / first,
        "reset_ns": reset * 1e9,
        "startup_us": start * 1e6,
        "tpc_over_startup": first / start,
    }


def main():
    return bias_ptat.run(TABLE, lambda path: figures(*bias_ptat.read(path, VECTORS)))


if __name__ == "__main__":
    sys.exit(main())
