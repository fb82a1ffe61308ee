# ============================================================================
# settling.py  Delay and settling times of transient records
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from kabcellkit import spice

EDGES       = ("rise", "fall")
MIN_SAMPLES = 3                 # two for a crossing, one more to stay


class RecordError(ValueError):
    pass


class NoCrossing(ValueError):
    """A signal never crosses its level on the edge asked for."""


class NotSettled(ValueError):
    """A signal does not stay inside its band for long enough before the record ends."""


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _count(path):
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            if len(fields) % 2:
                raise RecordError(f"{path}: the first line holds {len(fields)} columns, "
                                  f"not pairs of time and value")
            return len(fields) // 2
    raise spice.SimulationError(f"{path} is empty")


def read(path, count=None):
    """Time and signals (one row per vector, in wrdata order) of a wrdata file.

    count is the number of vectors written; without it the first line sets it.
    """
    path = Path(path)
    if count is None:
        count = _count(path)
    table = spice.read_table(path, 2 * count)

    time = table[:, 0]
    for vector in range(1, count):
        other = table[:, 2 * vector]
        if not np.array_equal(other, time):
            sample = np.flatnonzero(other != time)[0]
            raise RecordError(f"{path}: the time of vector {vector + 1} differs from the first "
                              f"vector's at sample {sample + 1} ({other[sample]:g} s against "
                              f"{time[sample]:g} s)")
    try:
        _time(time)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return time, table[:, 1::2].T


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise RecordError("the time must be one-dimensional")
    if time.size < MIN_SAMPLES:
        raise RecordError(f"the record holds {time.size} samples, fewer than {MIN_SAMPLES}")
    if not np.isfinite(time).all():
        raise RecordError("the time holds a NaN or infinite value")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        index = steps[0]
        raise RecordError(f"the time does not rise from sample {index + 1} to {index + 2} "
                          f"({time[index]:g} s to {time[index + 1]:g} s)")
    return time


def _record(time, signal):
    time = _time(time)
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1:
        raise RecordError("a signal must be one-dimensional")
    if signal.size != time.size:
        raise RecordError(f"{time.size} time samples against {signal.size} signal samples")
    if not np.isfinite(signal).all():
        raise RecordError("the signal holds a NaN or infinite value")
    return time, signal


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"the {name} must be finite, not {value}")
    return value


def _edge(edge):
    if edge not in EDGES:
        raise ValueError(f"the edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def _from(time, signal, start):
    """The record from start on, with the value at start interpolated."""
    start = _finite(start, "start")
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"the start {start:g} s lies outside the record "
                         f"({time[0]:g} to {time[-1]:g} s)")
    later = time > start
    value = np.interp(start, time, signal)
    return np.concatenate(([start], time[later])), np.concatenate(([value], signal[later]))


def _band(final, relative, absolute):
    if (relative is None) == (absolute is None):
        raise ValueError("give the band either relative to the final value or absolute, not both or neither")
    if relative is not None:
        band = _finite(relative, "relative band") * abs(final)
    else:
        band = _finite(absolute, "absolute band")
    if band <= 0:
        raise ValueError(f"the band must be above zero, not {band:g} (final value {final:g})")
    return band


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def crossing(time, signal, level, edge, start=None):
    """First time, at or after start, where the signal crosses level on the given edge.

    A rising crossing goes from below the level to at or above it, a falling
    one from above to at or below. The time is interpolated linearly.
    """
    time, signal = _record(time, signal)
    level = _finite(level, "level")
    edge = _edge(edge)
    if start is not None:
        time, signal = _from(time, signal, start)

    before, after = signal[:-1], signal[1:]
    if edge == "rise":
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if found.size == 0:
        raise NoCrossing(f"the signal never crosses {level:g} on a {edge} edge between "
                         f"{time[0]:g} and {time[-1]:g} s (it spans {signal.min():g} to {signal.max():g})")

    index = found[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def delay(time, reference, signal, *, reference_level, reference_edge, level, edge):
    """Time from the reference's first crossing to the signal's first crossing after it."""
    start = crossing(time, reference, reference_level, reference_edge)
    try:
        found = crossing(time, signal, level, edge, start)
    except NoCrossing as error:
        raise NoCrossing(f"after the reference edge at {start:g} s, {error}") from None
    return found - start


def settle(time, reference, signal, *, reference_level, reference_edge,
           relative=None, absolute=None, final=None, hold=None):
    """Time from the reference's first crossing after which the signal stays in its band.

    The band is relative * |final| or absolute wide on either side of final,
    which is the last sample unless given. The signal must then stay inside
    the band for hold seconds before the record ends. Without hold, it must
    stay for at least as long as it took to settle, because the last sample
    is always inside its own band and a slow drift would otherwise read as
    settling just before the record's end.
    """
    start = crossing(time, reference, reference_level, reference_edge)
    time, signal = _record(time, signal)
    final = float(signal[-1]) if final is None else _finite(final, "final value")
    band = _band(final, relative, absolute)
    time, signal = _from(time, signal, start)

    outside = np.abs(signal - final) > band
    if outside[-1]:
        raise NotSettled(f"the signal ends at {signal[-1]:g}, outside the band of {band:g} "
                         f"about its final value {final:g}")
    if outside.any():
        index = np.flatnonzero(outside)[-1]
        edge = final + band if signal[index] > final else final - band
        share = (edge - signal[index]) / (signal[index + 1] - signal[index])
        settled = time[index] + share * (time[index + 1] - time[index])
    else:
        settled = start

    needed = settled - start if hold is None else _finite(hold, "hold time")
    if needed < 0:
        raise ValueError(f"the hold time must not be negative, not {needed:g}")
    if time[-1] - settled < needed:
        raise NotSettled(f"the signal enters the band of {band:g} about {final:g} for the last time "
                         f"at {settled:g} s and stays only {time[-1] - settled:g} s to the record's end, "
                         f"less than {needed:g} s")
    return float(settled - start)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m kabcellkit.measure.settling",
                                     description="Delay or settling time in a wrdata file, in seconds.")
    parser.add_argument("file", type=Path)
    parser.add_argument("--count", type=int, help="vectors in the file; the first line sets it by default")
    figures = parser.add_subparsers(dest="figure", required=True)

    for name in ("delay", "settle"):
        figure = figures.add_parser(name)
        figure.add_argument("--reference", type=int, required=True, help="vector number, from 1")
        figure.add_argument("--reference-level", type=float, required=True)
        figure.add_argument("--reference-edge", choices=EDGES, required=True)
        figure.add_argument("--signal", type=int, required=True, help="vector number, from 1")
        if name == "delay":
            figure.add_argument("--level", type=float, required=True)
            figure.add_argument("--edge", choices=EDGES, required=True)
        else:
            band = figure.add_mutually_exclusive_group(required=True)
            band.add_argument("--relative", type=float)
            band.add_argument("--absolute", type=float)
            figure.add_argument("--final", type=float)
            figure.add_argument("--hold", type=float)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    try:
        time, signals = read(arguments.file, arguments.count)
        for number in (arguments.reference, arguments.signal):
            if not 1 <= number <= len(signals):
                raise RecordError(f"{arguments.file} holds {len(signals)} vectors, no vector {number}")
        reference = signals[arguments.reference - 1]
        signal = signals[arguments.signal - 1]
        common = dict(reference_level=arguments.reference_level, reference_edge=arguments.reference_edge)
        if arguments.figure == "delay":
            found = delay(time, reference, signal, level=arguments.level, edge=arguments.edge, **common)
        else:
            found = settle(time, reference, signal, relative=arguments.relative, absolute=arguments.absolute,
                           final=arguments.final, hold=arguments.hold, **common)
    except (spice.SimulationError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.figure}_s = {found:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
