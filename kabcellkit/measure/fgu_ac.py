# ============================================================================
# fgu_ac.py  Post script of the fgu_ac testbench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from kabcellkit import spice
from kabcellkit.measure import bandwidth
from kabcellkit.measure.vgu_ac import SPOT_HZ, TableError, split

TABLE     = "fgu_ac.txt"
SETTINGS  = (1.1, 1.35, 1.6)        # V of VCTRL on the VGU that loads the unit
TOLERANCE = 1e-6                    # V
# The sweep runs on to 10 GHz, because the schematic's bandwidth lies at
# 4.9 to 6.7 GHz and a sweep that stops at 5 GHz leaves it no -3 dB point.
START_HZ  = 1e6                     # ac dec 20 1e6 1e10
STOP_HZ   = 1e10


def read(path):
    """Frequency grid and gain table (setting by frequency) of one run."""
    levels, grid, gain_db = split(path, start_hz=START_HZ, stop_hz=STOP_HZ)
    if levels.size != len(SETTINGS) or np.abs(levels - np.array(SETTINGS)).max() > TOLERANCE:
        found = ", ".join(f"{level:g}" for level in levels)
        raise TableError(f"{path}: the sweeps are at VCTRL {found} V, not at "
                         f"{', '.join(f'{value:g}' for value in SETTINGS)} V")
    return grid, gain_db


def figures(frequency, gain_db):
    """Least 10 MHz gain and least upper -3 dB frequency over the settings."""
    gains = [bandwidth.gain_at(frequency, row, SPOT_HZ) for row in gain_db]
    corners = [bandwidth.upper_3db(frequency, row, SPOT_HZ) for row in gain_db]
    return {"gain_db": min(gains), "bw_mhz": min(corners) / 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fgu_ac: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = figures(*read(Path(folder) / TABLE))
    except (spice.SimulationError, TableError, ValueError) as error:
        print(f"fgu_ac: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
