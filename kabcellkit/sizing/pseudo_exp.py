# ============================================================================
# pseudo_exp.py  Range of the pseudo-exponential f(x) against e^-x
# ============================================================================

import json
import math

import numpy as np
from scipy.optimize import brentq

from kabcellkit import spice

OUTPUT = spice.ROOT / "build" / "study" / "pseudo_exp.json"
PRINTED_SPAN_DB = 13.0
LIMIT_DB = 0.5
X_CEILING = 20.0


def pseudo(x):
    return -x + np.sqrt(np.square(x) + 1.0)


def exponential(x):
    return np.exp(-x)


def deviation_db(x):
    """Gain of f(x) over e^-x in dB."""
    return 20.0 * np.log10(pseudo(x) / exponential(x))


def _check_limit(limit_db):
    if limit_db is None:
        raise ValueError("the dB limit is missing")
    if isinstance(limit_db, bool) or not isinstance(limit_db, (int, float)):
        raise ValueError(f"the dB limit {limit_db!r} is not a number")
    if not math.isfinite(limit_db) or limit_db <= 0.0:
        raise ValueError(f"the dB limit must be positive and finite, not {limit_db}")


def range_within(limit_db=LIMIT_DB):
    """Widest x range around 0 where |deviation_db| stays within limit_db."""
    _check_limit(limit_db)

    # The deviation is odd in x and rises monotonically, so the range is
    # symmetric and its edge is the single root of deviation = limit.
    if deviation_db(X_CEILING) <= limit_db:
        raise ValueError(f"the dB limit {limit_db} is beyond x = {X_CEILING}")
    edge = brentq(lambda x: deviation_db(x) - limit_db, 0.0, X_CEILING, xtol=1e-12)
    return -edge, edge


def span_db(function, x_low, x_high, points=2001):
    """Largest minus smallest of 20 log10(function) over [x_low, x_high]."""
    if not x_low < x_high:
        raise ValueError(f"x_low {x_low} must lie below x_high {x_high}")
    gain = 20.0 * np.log10(function(np.linspace(x_low, x_high, points)))
    return float(gain.max() - gain.min())


def figures(limit_db=LIMIT_DB):
    x_low, x_high = range_within(limit_db)
    return {
        "limit_db": limit_db,
        "x_low": x_low,
        "x_high": x_high,
        "span_pseudo_db": span_db(pseudo, x_low, x_high),
        "span_exponential_db": span_db(exponential, x_low, x_high),
        "span_pseudo_075_db": span_db(pseudo, -0.75, 0.75),
        "span_exponential_075_db": span_db(exponential, -0.75, 0.75),
        "deviation_075_db": float(deviation_db(0.75)),
        "printed_span_db": PRINTED_SPAN_DB,
    }


def main():
    result = figures()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(json.dumps(result, indent=2) + "\n")
    for name, value in result.items():
        print(f"{name:<26} {value:10.4f}")


if __name__ == "__main__":
    main()
