# ============================================================================
# reading.py  GDS reading shared by the layout checks
# ============================================================================

from pathlib import Path

import klayout.db as db


class InputError(RuntimeError):
    pass


def load(path):
    """The layout of a GDS file; a missing or unreadable file is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not readable as a layout ({str(error).splitlines()[0]})")
    return layout
