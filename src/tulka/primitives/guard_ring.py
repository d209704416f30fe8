# ==============================================================================
# guard_ring.py  closed P+ substrate or N-well tap ring
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Box, Drawing, cut_array
from .base import Primitive, check_grid, check_kit, require

# kind: net, tap implant, pin use
KINDS = {"p": ("vss", tech.PSDM, "GROUND"), "n": ("vdd", tech.NSDM, "POWER")}


@dataclass(frozen=True)
class GuardRing(Primitive):
    """Tap, li and met1 ring of one width around an inner box given in um.

    The N-well kind also draws the well over the ring and everything inside it.
    """

    inner: tuple[float, float, float, float]
    width: float = 0.34
    kind: str = "p"
    name: str = "guard_ring_p"
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        require(self.kind in KINDS, f"ring kind {self.kind} is not one of {', '.join(KINDS)}")
        check_grid("ring width", self.width)
        for value in self.inner:
            check_grid("ring inner box coordinate", value)

        least_width = tech.LICON_SIZE.um + 2 * tech.LI_LICON_ENCLOSURE.um
        require(self.width >= least_width - 1e-9,
                f"ring width {self.width} um is under {least_width:.2f} um, "
                f"a licon ({tech.LICON_SIZE.name}) with {tech.LI_LICON_ENCLOSURE.name} on both sides")

        # the implant hole inside the ring must itself be a legal psdm space
        x0, y0, x1, y1 = self.inner
        space, enclosure = ((tech.PSDM_SPACE, tech.PSDM_TAP_ENCLOSURE) if self.kind == "p"
                            else (tech.NSDM_SPACE, tech.NSDM_TAP_ENCLOSURE))
        least_side = space.um + 2 * enclosure.um
        for side, length in (("width", x1 - x0), ("height", y1 - y0)):
            require(length >= least_side - 1e-9,
                    f"ring inner {side} {length:.3f} um is under {least_side:.2f} um, "
                    f"{space.name} plus twice {enclosure.name}")

    @property
    def net(self) -> str:
        return KINDS[self.kind][0]

    @property
    def inner_box(self) -> Box:
        return Box(*(tech.nm(value) for value in self.inner))

    @property
    def outer_box(self) -> Box:
        return self.inner_box.grow(tech.nm(self.width))

    def sides(self) -> list[Box]:
        inner, outer = self.inner_box, self.outer_box
        return [
            Box(outer.x0, outer.y0, outer.x1, inner.y0),
            Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1),
            Box(inner.x1, inner.y0, outer.x1, inner.y1),
        ]

    def drawing(self) -> Drawing:
        drawing = Drawing()
        sides = self.sides()
        across = (tech.nm(self.width) - tech.LICON_SIZE.nm) // 2

        for number, side in enumerate(sides):
            drawing.add(tech.TAP, side)
            drawing.add(tech.LI, side)
            if number < 2:
                along = tech.LICON_TAP_ENCLOSURE_ONE_SIDE.nm
                cut_array(drawing, tech.LICON, side, tech.LICON_SIZE, tech.LICON_SPACE, along, across)
                cut_array(drawing, tech.MCON, side, tech.MCON_SIZE, tech.MCON_SPACE, along, across)
            else:
                cut_array(drawing, tech.LICON, side, tech.LICON_SIZE, tech.LICON_SPACE,
                          across, tech.LICON_SPACE.nm)
                cut_array(drawing, tech.MCON, side, tech.MCON_SIZE, tech.MCON_SPACE,
                          across, tech.MCON_SPACE.nm)

        # met1 strap; the left side carries the pin
        for side in sides[:2] + sides[3:]:
            drawing.add(tech.MET1, side)
        _, implant, use = KINDS[self.kind]
        drawing.pin(self.net, tech.MET1, sides[2], use=use)

        # implant ring, reaching psd.5b (nsd.5b) past the tap on both edges
        enclosure = tech.PSDM_TAP_ENCLOSURE.nm
        inner = self.inner_box.grow(-enclosure)
        outer = self.outer_box.grow(enclosure)
        drawing.add(implant, Box(outer.x0, outer.y0, outer.x1, inner.y0))
        drawing.add(implant, Box(outer.x0, inner.y1, outer.x1, outer.y1))
        drawing.add(implant, Box(outer.x0, inner.y0, inner.x0, inner.y1))
        drawing.add(implant, Box(inner.x1, inner.y0, outer.x1, inner.y1))

        if self.kind == "n":
            drawing.add(tech.NWELL, self.outer_box.grow(tech.NWELL_TAP_ENCLOSURE.nm))
        return drawing

    def ports(self) -> list[str]:
        return [self.net]

    def spice(self) -> str:
        return "\n".join([
            f"* {self.name}: {self.kind.upper()}+ ring, width {self.width} um",
            f".subckt {self.name} {self.net}",
            f".ends {self.name}",
            "",
        ])
