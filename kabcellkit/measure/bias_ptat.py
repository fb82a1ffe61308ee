# ============================================================================
# bias_ptat.py  Post script of the bias_ptat testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from kabcellkit import spice
from kabcellkit.measure import settling

TABLE    = "bias_ptat.txt"
VECTORS  = ("en", "tail", "vb", "vbl")
BAND     = 0.01                 # of each signal's final value
VDD      = 1.8


def read(path, vectors=VECTORS):
    """Time and the named vectors of a bench's wrdata file."""
    time, signals = settling.read(path)
    if len(signals) != len(vectors):
        raise settling.RecordError(f"{path}: {len(signals)} vectors, not {len(vectors)} ({', '.join(vectors)})")
    return time, dict(zip(vectors, signals))


def window(time, signals, end):
    """The record up to end, in seconds."""
    keep = time <= end
    if keep.sum() < settling.MIN_SAMPLES:
        raise settling.RecordError(f"the record holds fewer than {settling.MIN_SAMPLES} samples before {end:g} s")
    return time[keep], {name: signal[keep] for name, signal in signals.items()}


def startup(time, signals, names=("tail", "vb", "vbl")):
    """Seconds from EN's first rise until the last of the named signals stays within 1 % of its end value."""
    times = [settling.settle(time, signals["en"], signals[name], reference_level=VDD / 2,
                             reference_edge="rise", relative=BAND)
             for name in names]
    return max(times)


def figures(time, signals):
    return {"startup_us": startup(time, signals) * 1e6}


def run(table, measure):
    """Reads the bench's table in SIGNOFF_DIR and prints its figures; 1 on any failure."""
    folder = os.environ.get("SIGNOFF_DIR")
    prefix = Path(table).stem
    if not folder:
        print(f"{prefix}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = measure(Path(folder) / table)
    except (spice.SimulationError, ValueError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"{prefix}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return run(TABLE, lambda path: figures(*read(path)))


if __name__ == "__main__":
    sys.exit(main())
