# ============================================================================
# __init__.py  Layout primitives of the kit
# ============================================================================

from .base import ParameterError, Primitive
from .diffpair import DiffPair
from .guardring import GuardRing
from .mos import Mos

__all__ = ["DiffPair", "GuardRing", "Mos", "ParameterError", "Primitive"]
