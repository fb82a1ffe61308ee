# ============================================================================
# __init__.py  Layout primitives of the kit
# ============================================================================

from .base import ParameterError, Primitive
from .diffpair import DiffPair
from .guardring import GuardRing
from .mirror import Mirror
from .mos import Mos
from .resstring import ResString

__all__ = ["DiffPair", "GuardRing", "Mirror", "Mos", "ParameterError", "Primitive", "ResString"]
