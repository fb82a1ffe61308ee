# ============================================================================
# vga_enable.py  Post script of the vga_enable testbench
# ============================================================================

import sys

import numpy as np

from kabcellkit import block_op
from kabcellkit.measure import bias_ptat, settling
from kabcellkit.measure.bias_ptat import VDD

TABLE      = "vga_enable.txt"
VECTORS    = ("en", "pc", "vb", "vctrl", "g1p", "g1n", "g3p", "g3n", "g2p", "g2n", "g4p", "g4n")
FGU_NODES  = ("g1p", "g1n", "g3p", "g3n")      # biased at VB through Rb
VGU_NODES  = ("g2p", "g2n", "g4p", "g4n")      # biased at VCTRL through Rb
VB_BAND    = 5e-3       # V about VB's end value
RELEASE    = 50e-9      # s after PC falls
END        = 100e-9     # s at the record's end over which VB's end value is taken


def figures(time, signals):
    """Tpc, VB's start-up into the couplings before PC falls, and the largest error on an
    FGU and on a VGU coupling node 50 ns after PC falls.

    VB's start-up is the time from EN's rise after which VB stays within 5 mV of
    its end value up to PC's fall; a VB still outside the band at the fall
    fails the run. An FGU node's error is taken against VB's end value, a VGU
    node's against VCTRL at the same instant.
    """
    rise = settling.crossing(time, signals["en"], VDD / 2, "rise")
    fall = settling.crossing(time, signals["pc"], VDD / 2, "fall", rise)
    release = fall + RELEASE
    last = time >= time[-1] - END
    if time[-1] - END <= release or last.sum() < settling.MIN_SAMPLES:
        raise settling.RecordError(f"the record ends at {time[-1]:g} s, too soon after the release at "
                                   f"{release:g} s to read VB's end value over {END:g} s")
    vb_end = float(np.mean(signals["vb"][last]))

    before = time <= fall
    start = settling.settle(time[before], signals["en"][before], signals["vb"][before],
                            reference_level=VDD / 2, reference_edge="rise",
                            absolute=VB_BAND, final=vb_end, hold=0)
    if not start > 0:
        raise settling.RecordError(f"VB lies within {VB_BAND * 1e3:g} mV of its end value already at EN's rise")

    def at(name):
        return float(np.interp(release, time, signals[name]))

    fgu = max(abs(at(node) - vb_end) for node in FGU_NODES)
    vgu = max(abs(at(node) - at("vctrl")) for node in VGU_NODES)
    tpc = fall - rise
    return {"tpc_us": tpc * 1e6, "vb_start_us": start * 1e6, "tpc_over_vb_start": tpc / start,
            "vb_end_v": vb_end, "fgu_release_mv": fgu * 1e3, "vgu_release_mv": vgu * 1e3}


def main():
    """Fails on a stepped or failed solve in run.log, then prints the figures."""
    status = block_op.main()
    if status:
        return status
    return bias_ptat.run(TABLE, lambda path: figures(*bias_ptat.read(path, VECTORS)))


if __name__ == "__main__":
    sys.exit(main())
