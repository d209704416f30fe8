# ==============================================================================
# base.py  common field checks of every primitive
# ==============================================================================

import gdstk

from .. import tech
from ..layout import Drawing
from ..views import lef


def require(condition: bool, message: str) -> None:
    if not condition:
        raise ValueError(message)


def check_kit(kit: str) -> None:
    require(kit == tech.KIT, f"kit {kit} is not {tech.KIT}, the only kit TULKA draws for")


def check_grid(field: str, value_um: float) -> None:
    require(tech.on_grid(value_um),
            f"{field} {value_um} um is off the {tech.GRID_NM} nm manufacturing grid (x.1b)")


def check_count(field: str, value: int, least: int = 1) -> None:
    require(isinstance(value, int) and value >= least,
            f"{field} {value} is under the least count of {least}")


class Primitive:
    """Shared writers; subclasses give name, spice() and drawing()."""

    name: str

    def drawing(self) -> Drawing:
        raise NotImplementedError

    def spice(self) -> str:
        raise NotImplementedError

    def gds(self, library: gdstk.Library | None = None) -> gdstk.Cell:
        cell = self.drawing().to_origin().cell(self.name)
        if library is not None:
            library.add(cell)
        return cell

    def lef(self) -> str:
        return lef.macro(self.name, self.drawing().to_origin())
