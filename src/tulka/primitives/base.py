# ==============================================================================
# base.py  common field checks of every primitive
# ==============================================================================

import functools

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


# builders whose results are kept on their object
BUILT_ONCE = ("drawing", "placed", "core", "content")


def built_once(method):
    """Keeps a method's result on its object, once for each set of arguments.

    The object is frozen, so the result never goes stale. Callers share the
    one result and must not change it.
    """
    key = f"_built_{method.__qualname__}"

    @functools.wraps(method)
    def cached(self, *args, **kwargs):
        results = self.__dict__.setdefault(key, {})
        arguments = (args, tuple(sorted(kwargs.items())))
        if arguments not in results:
            results[arguments] = method(self, *args, **kwargs)
        return results[arguments]

    cached.built_once = True
    return cached


class Primitive:
    """Shared writers; subclasses give name, spice() and drawing()."""

    name: str

    def __init_subclass__(cls, **kwargs):
        # builders are wrapped here rather than decorated, so that an override
        # in any subclass, a planted fault's among them, is kept as well
        super().__init_subclass__(**kwargs)
        for name in BUILT_ONCE:
            method = cls.__dict__.get(name)
            if callable(method) and not getattr(method, "built_once", False):
                setattr(cls, name, built_once(method))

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
