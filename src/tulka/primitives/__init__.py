# ==============================================================================
# __init__.py  layout primitives
# ==============================================================================

from .guard_ring import GuardRing
from .resistor_array import ResistorArray
from .tiled import Tiled

__all__ = ["GuardRing", "ResistorArray", "Tiled"]
