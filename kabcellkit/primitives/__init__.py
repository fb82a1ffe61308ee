# ============================================================================
# __init__.py  Layout primitives of the kit
# ============================================================================

from .base import ParameterError, Primitive
from .diffpair import DiffPair
from .gate import Gate
from .guardring import GuardRing
from .mimarray import MimArray
from .mirror import Mirror
from .mos import Mos
from .pnparray import PnpArray
from .resstring import ResString
from .transgate import TransmissionGate

__all__ = ["DiffPair", "Gate", "GuardRing", "MimArray", "Mirror", "Mos", "ParameterError", "PnpArray",
           "Primitive", "ResString", "TransmissionGate"]
