# ============================================================================
# linearity.py  dB-linear window of a falling gain characteristic
# ============================================================================

from dataclasses import dataclass

import numpy as np

MIN_POINTS = 3


@dataclass(frozen=True)
class Window:
    span_db: float
    vctrl_low: float
    vctrl_high: float
    slope_db_per_v: float
    error_db: float
    gain_max_db: float


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _characteristic(control, gain_db):
    control = np.asarray(control, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if control.ndim != 1 or gain_db.ndim != 1:
        raise ValueError("VCTRL and gain must be one-dimensional")
    if control.size == 0 or gain_db.size == 0:
        raise ValueError("the characteristic is empty")
    if control.size != gain_db.size:
        raise ValueError(f"{control.size} VCTRL points against {gain_db.size} gain points")
    if not (np.isfinite(control).all() and np.isfinite(gain_db).all()):
        raise ValueError("the characteristic holds a NaN or infinite value")
    if (np.diff(control) <= 0).any():
        raise ValueError("VCTRL must rise strictly, without repeats")
    return control, gain_db


def _limit(value, name):
    value = float(value)
    if not np.isfinite(value) or value < 0:
        raise ValueError(f"the {name} must be finite and not negative, not {value}")
    return value


# ----------------------------------------------------------------------------
# Window search
# ----------------------------------------------------------------------------

def _windows(control, gain_db):
    """Every falling window of the part above the gain maximum, as arrays."""
    control, gain_db = _characteristic(control, gain_db)
    top = int(np.argmax(gain_db))
    x, y = control[top:], gain_db[top:]

    found = []
    for first in range(x.size - MIN_POINTS + 1):
        # Fits for every end point at once, from running sums about x[first].
        u = x[first:] - x[first]
        v = y[first:]
        count = np.arange(1, u.size + 1, dtype=float)
        sum_u, sum_v = np.cumsum(u), np.cumsum(v)
        sum_uu, sum_uv = np.cumsum(u * u), np.cumsum(u * v)
        spread = sum_uu - sum_u ** 2 / count
        ends = np.arange(MIN_POINTS - 1, u.size)
        slope = (sum_uv[ends] - sum_u[ends] * sum_v[ends] / count[ends]) / spread[ends]
        offset = (sum_v[ends] - slope * sum_u[ends]) / count[ends]

        residual = np.abs(v[None, :] - (offset[:, None] + slope[:, None] * u[None, :]))
        outside = np.arange(u.size)[None, :] > ends[:, None]
        residual[outside] = 0.0
        error = residual.max(axis=1)
        peak = np.where(outside, -np.inf, v[None, :]).max(axis=1)

        span = -slope * u[ends]
        falling = slope < 0
        for index in np.flatnonzero(falling):
            end = first + ends[index]
            found.append((span[index], x[first], x[end], slope[index], error[index], peak[index]))

    if not found:
        raise ValueError("the characteristic has no falling window")
    return np.array(found)


def _pick(table):
    span, low, _, _, error, _ = table.T
    # Widest first, then the smaller error, then the lower VCTRL.
    order = np.lexsort((low, error, -span))
    return Window(*(float(value) for value in table[order[0]]))


def falling_window(control, gain_db, limit_db):
    """Widest falling window whose points all lie within limit_db of its line."""
    limit_db = _limit(limit_db, "error limit")
    table = _windows(control, gain_db)
    inside = table[table[:, 4] <= limit_db]
    if inside.size == 0:
        raise ValueError(f"no falling window holds within {limit_db} dB")
    return _pick(inside)


def least_error_window(control, gain_db, span_db):
    """Falling window of least peak deviation among those spanning span_db or more."""
    span_db = _limit(span_db, "span")
    table = _windows(control, gain_db)
    wide = table[table[:, 0] >= span_db]
    if wide.size == 0:
        raise ValueError(f"no falling window spans {span_db} dB")
    span, low, _, _, error, _ = wide.T
    order = np.lexsort((low, -span, error))
    return Window(*(float(value) for value in wide[order[0]]))


def error_over_span(control, gain_db, span_db):
    return least_error_window(control, gain_db, span_db).error_db
