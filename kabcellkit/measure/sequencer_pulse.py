# ============================================================================
# sequencer_pulse.py  Post script of the sequencer_pulse testbench
# ============================================================================

import sys

import numpy as np

from kabcellkit.measure import bias_ptat, settling
from kabcellkit.measure.bias_ptat import VDD
from kabcellkit.measure.sequencer import precharge

TABLE   = "sequencer_pulse.txt"
VECTORS = ("en", "pc", "tail", "vb", "vbl")
WIDTHS  = (2, 5, 6, 7, 8, 10, 14, 18, 20, 50)   # ns, in the deck's order; 14 and 18 just reach the
                                                # bias cut at ff_hot and ss_cold
FIRST   = 3e-6                  # s, the first pulse falls here
SPACING = 2e-6                  # s between pulses
WATCH   = 0.3e-6                # s after a fall in which the tail's dip is read
CUT_PCT = 90                    # a pulse whose tail dips below this has cut the bias


def figures(time, signals):
    """Tpc after each pulse as a share of the first Tpc, the tail's least current in % of its level,
    and the least Tpc after a pulse that cut the bias, over the first Tpc and over the start-up
    from the first rise."""
    full = precharge(time, signals)
    early, early_signals = bias_ptat.window(time, signals, FIRST - 0.1e-6)
    start = bias_ptat.startup(early, early_signals)
    found = {"tpc_us": full * 1e6, "startup_us": start * 1e6}
    restarts = []
    for number, width in enumerate(WIDTHS):
        fall = settling.crossing(time, signals["en"], VDD / 2, "fall", FIRST + number * SPACING - 0.1e-6)
        kept = precharge(time, signals, fall) / full
        before = time < fall
        level = signals["tail"][before][-1]
        if not level > 0:
            raise settling.RecordError(f"the tail carries {level:g} uA before the {width} ns pulse")
        watched = (time >= fall) & (time <= fall + WATCH)
        least = 100 * float(np.min(signals["tail"][watched])) / level
        found[f"kept_{width}ns"] = kept
        found[f"tail_least_{width}ns_pct"] = least
        if least < CUT_PCT:
            restarts.append(kept)
    if not restarts:
        raise settling.RecordError(f"no pulse of {', '.join(map(str, WIDTHS))} ns cut the bias")
    found["cut_kept"] = min(restarts)
    found["restart_over_startup"] = min(restarts) * full / start
    return found


def main():
    return bias_ptat.run(TABLE, lambda path: figures(*bias_ptat.read(path, VECTORS)))


if __name__ == "__main__":
    sys.exit(main())
