# ==============================================================================
# sheet.py  different primitives side by side in one cell
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Drawing
from .base import Primitive, require
from .row_group import least_offset
from .tiled import SPACING, Composite

# neighbours are separate cells, so besides each layer's own spacing the wells
# keep their rules to the taps and diffusion of the next ring
SPACINGS = [(layer, layer, rule) for layer, rule in SPACING.items()] + [
    (tech.NWELL, tech.TAP, tech.PTAP_NWELL_SPACE),
    (tech.NWELL, tech.DIFF, tech.NDIFF_NWELL_SPACE),
    (tech.NWELL, tech.HVI, tech.HVI_NWELL_SPACE),
]


@dataclass(frozen=True)
class Sheet(Composite):
    """Primitives in one row, each at the least legal distance from the last; copy k's nets end in _kk."""

    units: tuple[Primitive, ...]
    name: str

    def __post_init__(self):
        require(len(self.units) >= 1, "a sheet needs one primitive or more")
        names = [unit.name for unit in self.units]
        require(len(set(names)) == len(names), "every primitive of a sheet needs a name of its own")

    def summary(self) -> str:
        return f"{len(self.units)} primitives side by side"

    def placed(self) -> list[tuple[str, Primitive, Drawing]]:
        placed, previous = [], None
        for index, unit in enumerate(self.units):
            drawing = unit.drawing().to_origin()
            if previous is not None:
                drawing = drawing.shifted(least_offset(previous, drawing, SPACINGS), 0)
            placed.append((f"{index:02d}", unit, drawing))
            previous = drawing
        return placed
