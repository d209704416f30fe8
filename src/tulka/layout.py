# ==============================================================================
# layout.py  boxes, contact arrays and pins on gdstk
# ==============================================================================

from dataclasses import dataclass, field

import gdstk

from . import tech
from .tech import GRID_NM, Layer, Rule


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box {self} is inverted")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def center(self) -> tuple[int, int]:
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def on_grid(self) -> bool:
        return all(value % GRID_NM == 0 for value in (self.x0, self.y0, self.x1, self.y1))


def snap_down(value: int) -> int:
    return value - value % GRID_NM


def snap_up(value: int) -> int:
    return -snap_down(-value)


@dataclass(frozen=True)
class Pin:
    net: str
    layer: Layer
    box: Box
    use: str = "SIGNAL"


class LayerIndex:
    """Boxes of a shape list by layer, with their bounds, caught up as the list grows."""

    def __init__(self, shapes: list[tuple[Layer, Box]]):
        self.shapes = shapes
        self.count = 0
        self.last: tuple[Layer, Box] | None = None
        self.layers: dict[Layer, list[Box]] = {}
        self.bounds: list[int] | None = None

    def current(self, shapes: list[tuple[Layer, Box]]) -> bool:
        """Whether shapes is the indexed list, with every indexed entry still in it."""
        if shapes is not self.shapes or len(shapes) < self.count:
            return False
        return self.count == 0 or shapes[self.count - 1] is self.last

    def catch_up(self) -> None:
        fresh = self.shapes[self.count:]
        if not fresh:
            return
        # a Layer hashes all its fields on every lookup, so the loop finds
        # each layer's list by the object's identity instead
        by_identity = {}
        for layer, box in fresh:
            boxes = by_identity.get(id(layer))
            if boxes is None:
                boxes = by_identity[id(layer)] = self.layers.setdefault(layer, [])
            boxes.append(box)
        x0 = min(box.x0 for _, box in fresh)
        y0 = min(box.y0 for _, box in fresh)
        x1 = max(box.x1 for _, box in fresh)
        y1 = max(box.y1 for _, box in fresh)
        if self.bounds is None:
            self.bounds = [x0, y0, x1, y1]
        else:
            bounds = self.bounds
            bounds[:] = [min(bounds[0], x0), min(bounds[1], y0), max(bounds[2], x1), max(bounds[3], y1)]
        self.count = len(self.shapes)
        self.last = self.shapes[-1]


@dataclass
class Drawing:
    """Shapes of one cell in integer nm, with its labelled pins.

    Shapes are only appended. The layer index catches up with every append,
    through the methods or to the list itself, and is built again when the
    list is replaced or its last indexed entry is gone. An entry overwritten
    in place before that one is not seen.
    """

    shapes: list[tuple[Layer, Box]] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    index: LayerIndex | None = field(default=None, init=False, repr=False, compare=False)

    def add(self, layer: Layer, box: Box) -> None:
        self.shapes.append((layer, box))

    def extend(self, other: "Drawing", with_pins: bool = False) -> None:
        self.shapes.extend(other.shapes)
        if with_pins:
            self.pins.extend(other.pins)

    def pin(self, net: str, layer: Layer, box: Box, use: str = "SIGNAL") -> None:
        self.add(layer, box)
        self.pins.append(Pin(net, layer, box, use))

    def add_pin(self, pin: Pin) -> None:
        """Labels a shape that is already drawn."""
        self.pins.append(pin)

    def indexed(self) -> LayerIndex:
        if self.index is None or not self.index.current(self.shapes):
            self.index = LayerIndex(self.shapes)
        self.index.catch_up()
        return self.index

    def boxes(self, layer: Layer) -> list[Box]:
        """Boxes of one layer in drawing order."""
        return list(self.indexed().layers.get(layer, ()))

    def bbox(self) -> Box:
        bounds = self.indexed().bounds
        if bounds is None:
            raise ValueError("empty drawing has no bounding box")
        return Box(*bounds)

    def shifted(self, dx: int, dy: int) -> "Drawing":
        # boxes and pins are frozen, so a copy that stays in place can share them
        if dx == 0 and dy == 0:
            return Drawing(list(self.shapes), list(self.pins))
        shapes = [(layer, box.shift(dx, dy)) for layer, box in self.shapes]
        pins = [Pin(p.net, p.layer, p.box.shift(dx, dy), p.use) for p in self.pins]
        return Drawing(shapes, pins)

    def to_origin(self) -> "Drawing":
        box = self.bbox()
        return self.shifted(-box.x0, -box.y0)

    def cell(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        for layer, box in self.shapes:
            cell.add(_rectangle(layer.gds, layer.datatype, box))
        for pin in self.pins:
            cell.add(_rectangle(pin.layer.gds, pin.layer.pin_datatype, pin.box))
            x, y = pin.box.center
            cell.add(gdstk.Label(pin.net, (tech.um(x), tech.um(y)),
                                 layer=pin.layer.gds, texttype=pin.layer.label_datatype))
        return cell


def _rectangle(layer: int, datatype: int, box: Box) -> gdstk.Polygon:
    return gdstk.rectangle((tech.um(box.x0), tech.um(box.y0)), (tech.um(box.x1), tech.um(box.y1)),
                           layer=layer, datatype=datatype)


def cut_positions(start: int, stop: int, size: int, space: int, enclosure: int) -> list[int]:
    """Lower edges of the most cuts of one size that fit in [start, stop], centred on the grid."""
    room = stop - start - 2 * enclosure
    if room < size:
        return []
    count = (room + space) // (size + space)
    used = count * size + (count - 1) * space
    first = start + enclosure + snap_down((room - used) // 2)
    return [first + index * (size + space) for index in range(count)]


def cut_array(drawing: Drawing, layer: Layer, box: Box, size: Rule, space: Rule,
              enclosure_x: int, enclosure_y: int) -> int:
    """Fills a box with square cuts; returns how many were placed."""
    xs = cut_positions(box.x0, box.x1, size.nm, space.nm, enclosure_x)
    ys = cut_positions(box.y0, box.y1, size.nm, space.nm, enclosure_y)
    for x in xs:
        for y in ys:
            drawing.add(layer, Box(x, y, x + size.nm, y + size.nm))
    return len(xs) * len(ys)


def write_gds(cells: list[gdstk.Cell], path: str) -> None:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(path)
