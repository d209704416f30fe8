# ==============================================================================
# __init__.py  layout primitives
# ==============================================================================

from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .mim_array import MimArray
from .mirror import Mirror
from .mos import MosRow
from .resistor_array import ResistorArray
from .row_group import RowGroup
from .sheet import Sheet
from .tiled import Tiled

__all__ = ["DiffPair", "GuardRing", "MimArray", "Mirror", "MosRow", "ResistorArray", "RowGroup", "Sheet", "Tiled"]
