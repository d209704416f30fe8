# ==============================================================================
# routing.py  checked trunks and via stacks between named nets
# ==============================================================================

import math
from dataclasses import dataclass

from . import tech
from .layout import Box, Drawing
from .tech import Layer, Rule

METALS = (tech.MET1, tech.MET2, tech.MET3, tech.MET4, tech.MET5)
CUTS = (tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4)

SPACING = {
    tech.MET1: tech.MET1_SPACE,
    tech.MET2: tech.MET2_SPACE,
    tech.MET3: tech.MET3_SPACE,
    tech.MET4: tech.MET4_SPACE,
    tech.MET5: tech.MET5_SPACE,
    tech.VIA1: tech.VIA1_SPACE,
    tech.VIA2: tech.VIA2_SPACE,
    tech.VIA3: tech.VIA3_SPACE,
    tech.VIA4: tech.VIA4_SPACE,
}
WIDTH = {
    tech.MET1: Rule("m1.1", 0.14),
    tech.MET2: tech.MET2_WIDTH,
    tech.MET3: tech.MET3_WIDTH,
    tech.MET4: tech.MET4_WIDTH,
    tech.MET5: tech.MET5_WIDTH,
}
LEAST_AREA = {tech.MET2: tech.MET2_MIN_AREA_UM2, tech.MET3: tech.MET3_MIN_AREA_UM2, tech.MET4: tech.MET4_MIN_AREA_UM2}


@dataclass(frozen=True)
class Via:
    cut: Layer
    size: Rule
    below: Rule
    above: Rule


# cut between each metal and the next, with the enclosure each metal needs on every side
VIAS = {
    tech.MET1: Via(tech.VIA1, tech.VIA1_SIZE, tech.MET1_VIA1_ENCLOSURE, tech.MET2_VIA1_ENCLOSURE),
    tech.MET2: Via(tech.VIA2, tech.VIA2_SIZE, tech.MET2_VIA2_ENCLOSURE, tech.MET3_VIA2_ENCLOSURE),
    tech.MET3: Via(tech.VIA3, tech.VIA3_SIZE, tech.MET3_VIA3_ENCLOSURE, tech.MET4_VIA3_ENCLOSURE),
    tech.MET4: Via(tech.VIA4, tech.VIA4_SIZE, tech.MET4_VIA4_ENCLOSURE, tech.MET5_VIA4_ENCLOSURE),
}


def layer_of(layer: Layer | None) -> Layer:
    if layer is None:
        raise ValueError("a route needs a layer")
    if layer not in SPACING:
        raise ValueError(f"layer {getattr(layer, 'name', layer)} is not a routing layer "
                         f"({', '.join(known.name for known in SPACING)})")
    return layer


def gap(first: Box, second: Box) -> float | None:
    """Euclidean distance between two boxes in nm; None where they overlap or touch."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1)
    dy = max(first.y0 - second.y1, second.y0 - first.y1)
    if dx <= 0 and dy <= 0:
        return None
    if dx <= 0:
        return dy
    if dy <= 0:
        return dx
    return math.hypot(dx, dy)


def where(box: Box) -> str:
    return f"({tech.um(box.x0):.3f}, {tech.um(box.y0):.3f})"


@dataclass(frozen=True)
class Shape:
    layer: Layer
    box: Box
    net: str | None
    owner: str
    keepout: Rule | None = None

    def describe(self) -> str:
        return f"net {self.net}" if self.net is not None else self.owner


class Router:
    """Route shapes of named nets, refused where they would touch or crowd another net.

    Shapes of placed instances are registered first: their pins with the
    pin's net, everything else with no net, which every route must keep
    clear of. A registered shape may carry a keep-out wider than its layer's
    spacing (the bottom plate of a MiM capacitor, capm.2b).
    """

    BUCKET_NM = 10000

    def __init__(self):
        self.shapes: list[Shape] = []
        self.routes = Drawing()
        self._buckets: dict[tuple[Layer, int], list[int]] = {}
        self._widest = max(rule.nm for rule in SPACING.values())

    # ------------------------------------------------------------------------------
    # Registry
    # ------------------------------------------------------------------------------

    def _columns(self, box: Box, reach: int) -> range:
        return range((box.x0 - reach) // self.BUCKET_NM, (box.x1 + reach) // self.BUCKET_NM + 1)

    def _remember(self, shape: Shape) -> None:
        self.shapes.append(shape)
        for column in self._columns(shape.box, 0):
            self._buckets.setdefault((shape.layer, column), []).append(len(self.shapes) - 1)

    def keep(self, layer: Layer, box: Box, net: str | None, owner: str, keepout: Rule | None = None) -> None:
        """Registers a shape that routes must respect; net None is a shape no route may touch."""
        self._remember(Shape(layer_of(layer), box, net, owner, keepout))
        if keepout is not None:
            self._widest = max(self._widest, keepout.nm)

    def near(self, layer: Layer, box: Box, reach: int) -> list[Shape]:
        seen, found = set(), []
        for column in self._columns(box, reach):
            for index in self._buckets.get((layer, column), ()):
                if index not in seen:
                    seen.add(index)
                    found.append(self.shapes[index])
        return found

    def conflict(self, net: str, layer: Layer, box: Box) -> str | None:
        """Why a shape of net on layer cannot go there, or None."""
        rule = SPACING[layer]
        for shape in self.near(layer, box, self._widest):
            if shape.net == net:
                continue
            need = rule if shape.keepout is None or shape.keepout.nm < rule.nm else shape.keepout
            distance = gap(box, shape.box)
            if distance is None:
                return (f"{layer.name} of net {net} at {where(box)} overlaps {shape.describe()} "
                        f"at {where(shape.box)}")
            if distance < need.nm:
                return (f"{layer.name} of net {net} at {where(box)} is {tech.um(distance):.3f} um from "
                        f"{shape.describe()} at {where(shape.box)}, under {need.name} of {need.um} um")
        return None

    # ------------------------------------------------------------------------------
    # Routes
    # ------------------------------------------------------------------------------

    def trunk(self, net: str, layer: Layer | None, box: Box) -> Box:
        """A straight piece of metal (or a cut) of one net."""
        layer = layer_of(layer)
        if not net:
            raise ValueError("a route needs a net")
        if not box.on_grid():
            raise ValueError(f"{layer.name} of net {net} at {where(box)} is off the {tech.GRID_NM} nm grid")
        if layer in WIDTH and min(box.width, box.height) < WIDTH[layer].nm:
            rule = WIDTH[layer]
            raise ValueError(f"{layer.name} of net {net} at {where(box)} is {tech.um(min(box.width, box.height)):.3f} "
                             f"um wide, under {rule.name} of {rule.um} um")
        problem = self.conflict(net, layer, box)
        if problem is not None:
            raise ValueError(problem)
        self._remember(Shape(layer, box, net, f"net {net}"))
        self.routes.add(layer, box)
        return box

    def pad(self, net: str, layer: Layer, x: int, y: int, half: int) -> Box:
        """A square of metal centred on (x, y), grown to the layer's least width and area."""
        if layer in WIDTH:
            half = max(half, -(-WIDTH[layer].nm // 2 // tech.GRID_NM) * tech.GRID_NM)
        if layer in LEAST_AREA:
            side = math.isqrt(round(LEAST_AREA[layer].um * 1e6)) + 1
            half = max(half, -(-side // 2 // tech.GRID_NM) * tech.GRID_NM)
        return self.trunk(net, layer, Box(x - half, y - half, x + half, y + half))

    def via(self, net: str, lower: Layer, x: int, y: int, pads: tuple[bool, bool] = (True, True)) -> None:
        """One cut from lower to the next metal at (x, y), with a pad on each side that pads asks for."""
        lower = layer_of(lower)
        if lower not in VIAS:
            raise ValueError(f"no via leads up from {lower.name}")
        via = VIAS[lower]
        upper = METALS[METALS.index(lower) + 1]
        half = via.size.nm // 2
        if pads[0]:
            self.trunk(net, lower, Box(x - half - via.below.nm, y - half - via.below.nm,
                                       x + half + via.below.nm, y + half + via.below.nm))
        self.trunk(net, via.cut, Box(x - half, y - half, x + half, y + half))
        if pads[1]:
            self.trunk(net, upper, Box(x - half - via.above.nm, y - half - via.above.nm,
                                       x + half + via.above.nm, y + half + via.above.nm))

    def stack(self, net: str, lower: Layer, upper: Layer, x: int, y: int,
              ends: tuple[bool, bool] = (True, True)) -> None:
        """Cuts from lower up to upper at one point; the metals in between get pads of their least area."""
        lower, upper = layer_of(lower), layer_of(upper)
        first, last = METALS.index(lower), METALS.index(upper)
        if last <= first:
            raise ValueError(f"a via stack runs up, not from {lower.name} to {upper.name}")
        for index in range(first, last + 1):
            metal = METALS[index]
            halves = []
            if index < last:
                up = VIAS[metal]
                halves.append(up.size.nm // 2 + up.below.nm)
                self.trunk(net, up.cut, Box(x - up.size.nm // 2, y - up.size.nm // 2,
                                            x + up.size.nm // 2, y + up.size.nm // 2))
            if index > first:
                down = VIAS[METALS[index - 1]]
                halves.append(down.size.nm // 2 + down.above.nm)
            if (index == first and not ends[0]) or (index == last and not ends[1]):
                continue
            self.pad(net, metal, x, y, max(halves))
