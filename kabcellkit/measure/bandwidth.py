# ============================================================================
# bandwidth.py  Upper -3 dB frequency of AC sweeps
# ============================================================================

import math

import numpy as np

REFERENCE_HZ = 10e6
DROP_DB      = 3.0


class NoCrossing(ValueError):
    """The gain stays within 3 dB of the reference up to the sweep's end."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1:
        raise ValueError("the frequency grid must be one-dimensional")
    if frequency.size == 0:
        raise ValueError("the frequency grid is empty")
    if not np.isfinite(frequency).all():
        raise ValueError("the frequency grid holds a NaN or infinite value")
    if (frequency <= 0).any():
        raise ValueError("every frequency must be above zero")
    if (np.diff(frequency) <= 0).any():
        raise ValueError("the frequency must rise strictly, without repeats")
    return frequency


def _response(frequency, gain_db):
    frequency = _frequency(frequency)
    gain_db = np.asarray(gain_db, dtype=float)
    if gain_db.ndim != 1:
        raise ValueError("the gain must be one-dimensional")
    if gain_db.size != frequency.size:
        raise ValueError(f"{frequency.size} frequencies against {gain_db.size} gain points")
    if not np.isfinite(gain_db).all():
        raise ValueError("the gain holds a NaN or infinite value")
    return frequency, gain_db


def _reference(frequency, reference_hz):
    reference_hz = float(reference_hz)
    if not (math.isfinite(reference_hz) and frequency[0] <= reference_hz <= frequency[-1]):
        raise ValueError(f"the reference {reference_hz:g} Hz lies outside the sweep "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return reference_hz


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gain_at(frequency, gain_db, at_hz=REFERENCE_HZ):
    """Gain at one frequency inside the sweep, interpolated in log f."""
    frequency, gain_db = _response(frequency, gain_db)
    at_hz = _reference(frequency, at_hz)
    return float(np.interp(math.log10(at_hz), np.log10(frequency), gain_db))


def upper_3db(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """First frequency above the reference where the gain lies 3 dB below it."""
    frequency, gain_db = _response(frequency, gain_db)
    reference_hz = _reference(frequency, reference_hz)
    reference_db = gain_at(frequency, gain_db, reference_hz)
    level = reference_db - DROP_DB

    below = np.flatnonzero((frequency > reference_hz) & (gain_db <= level))
    if below.size == 0:
        raise NoCrossing(f"the gain never falls {DROP_DB:g} dB below its value at "
                         f"{reference_hz:g} Hz within the sweep (up to {frequency[-1]:g} Hz)")
    index = below[0]

    lower_hz, lower_db = frequency[index - 1], gain_db[index - 1]
    share = (lower_db - level) / (lower_db - gain_db[index])
    start, stop = math.log10(lower_hz), math.log10(frequency[index])
    return float(10 ** (start + share * (stop - start)))


def lowest(frequency, table, rows=None, reference_hz=REFERENCE_HZ):
    """Least upper -3 dB frequency over the chosen rows of a settings-by-frequency table.

    A setting that never falls 3 dB has its corner above the sweep's end, so
    it cannot be the least while another setting crosses inside the sweep.
    When no chosen setting crosses, the least is unknown and this fails.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2:
        raise ValueError("the gain table must hold one row per setting")
    chosen = np.arange(table.shape[0])
    if rows is not None:
        rows = np.asarray(rows)
        if rows.dtype == bool and rows.shape != chosen.shape:
            raise ValueError(f"{rows.size} row flags against {table.shape[0]} settings")
        chosen = chosen[rows]
    if chosen.size == 0:
        raise ValueError("no gain setting was chosen")

    found, beyond = [], []
    for row in chosen:
        try:
            found.append(upper_3db(frequency, table[row], reference_hz))
        except NoCrossing as error:
            beyond.append(f"setting {row}: {error}")
        except ValueError as error:
            raise ValueError(f"setting {row}: {error}") from None
    if not found:
        raise ValueError(f"no chosen setting falls {DROP_DB:g} dB within the sweep; {beyond[0]}")
    return min(found)


def peaking(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """Rise of the gain above its value at the reference, anywhere above the reference; zero for none."""
    frequency, gain_db = _response(frequency, gain_db)
    reference_db = gain_at(frequency, gain_db, reference_hz)
    above = gain_db[frequency > reference_hz]
    if above.size == 0:
        raise ValueError(f"the sweep holds no point above {reference_hz:g} Hz")
    return float(max(0.0, above.max() - reference_db))
