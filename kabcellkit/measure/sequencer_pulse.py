# ============================================================================
# sequencer_pulse.py  Post script of the sequencer_pulse testbench
# ============================================================================

import sys

import numpy as np

from kabcellkit.measure import bias_ptat, settling
from kabcellkit.measure.bias_ptat import VDD
from kabcellkit.measure.sequencer import precharge

TABLE   = "sequencer_pulse.txt"
VECTORS = ("en", "pc", "tail")
WIDTHS  = (2, 5, 6, 7, 8, 10, 20, 50)   # ns, in the deck's order
FIRST   = 3e-6                  # s, the first pulse falls here
SPACING = 2e-6                  # s between pulses
WATCH   = 0.3e-6                # s after a fall in which the tail's dip is read


def figures(time, signals):
    """Tpc after each pulse as a share of the first Tpc, and the tail's least current in % of its level."""
    full = precharge(time, signals)
    found = {"tpc_us": full * 1e6}
    for number, width in enumerate(WIDTHS):
        fall = settling.crossing(time, signals["en"], VDD / 2, "fall", FIRST + number * SPACING - 0.1e-6)
        kept = precharge(time, signals, fall) / full
        before = time < fall
        level = signals["tail"][before][-1]
        if not level > 0:
            raise settling.RecordError(f"the tail carries {level:g} uA before the {width} ns pulse")
        watched = (time >= fall) & (time <= fall + WATCH)
        found[f"kept_{width}ns"] = kept
        found[f"tail_least_{width}ns_pct"] = 100 * float(np.min(signals["tail"][watched])) / level
    return found


def main():
    return bias_ptat.run(TABLE, lambda path: figures(*bias_ptat.read(path, VECTORS)))


if __name__ == "__main__":
    sys.exit(main())
