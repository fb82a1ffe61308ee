# ============================================================================
# cells.py  Cells of the VGA block from the committed sizes
# ============================================================================

import tomllib
from pathlib import Path

from kabcellkit.primitives import DiffPair

from .vgu import Vgu

SIZES = Path(__file__).resolve().parent / "sizes.toml"


def load_sizes(path=SIZES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def cells(sizes=None):
    """Every cell of the block that is drawn so far, by name."""
    sizes = sizes or load_sizes()
    pair = sizes["vgu_pair"]
    return {
        "vgu_pair": DiffPair("vgu_pair", w=pair["unit_w"], l=pair["l"],
                             units=pair["units_per_side"], dummies=pair["dummies"]),
        "vgu": Vgu("vgu", sizes),
    }
