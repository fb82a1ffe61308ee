# ============================================================================
# records.py  Synthetic wrdata records for the post scripts' tests
# ============================================================================

import numpy as np

VDD = 1.8


def record(path, time, *signals):
    """A wrdata file: time and value for each vector, side by side."""
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))
    return path


def ramp(time, start, rise, low=0.0, high=VDD):
    return np.clip(low + (high - low) * (time - start) / rise, min(low, high), max(low, high))
