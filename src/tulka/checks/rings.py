# ==============================================================================
# rings.py  guard ring closure, tie and enclosure
# ==============================================================================

import json
import math
import pathlib
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech

# nets of the rings that no rings file lists, and the kinds that a rings file names
NETS = {"P+": "vss", "N-well": "vdd"}
KINDS = {"p": "P+", "n": "N-well"}

# a listed outer box matches a found tap when every edge is this close
MATCH_NM = 1

# vertex pairs are tried only on polygons this small, the count grows as n squared
VERTEX_LIMIT = 200


def holes_of(polygon: db.Polygon) -> db.Region:
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def corner(box: db.Box, dbu: float) -> str:
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


def rows_of(polygons: list[db.Polygon]) -> list[list[db.Polygon]]:
    """Polygons whose y extents overlap share a row; rows run bottom up, polygons left to right."""
    rows: list[list[db.Polygon]] = []
    top = None
    for polygon in sorted(polygons, key=lambda polygon: polygon.bbox().bottom):
        box = polygon.bbox()
        if rows and box.bottom < top:
            rows[-1].append(polygon)
            top = max(top, box.top)
        else:
            rows.append([polygon])
            top = box.top
    return [sorted(row, key=lambda polygon: polygon.bbox().left) for row in rows]


def names_net(label: str, net: str) -> bool:
    """True for the net's own name and for tiled copies such as vdd_01."""
    return label == net or (label.startswith(net + "_") and len(label) > len(net) + 1)


# ------------------------------------------------------------------------------
# Gap of an open polygon
# ------------------------------------------------------------------------------

def _closes(shape: db.Region, bridge: db.Box) -> bool:
    joined = (shape + db.Region(bridge.enlarged(1, 1))).merged()
    return any(polygon.holes() for polygon in joined.each())


def closing_gap(polygon: db.Polygon) -> int | None:
    """Shortest bridge, in database units, that gives an open polygon a hole.

    Facing edges come first, so the two ends of a cut side measure exactly.
    Vertex pairs are the fallback for a missing side (a U shape), whose ends
    do not face each other. None means that no bridge closes the polygon.
    """
    shape = db.Region(polygon)
    box = polygon.bbox()
    reach = box.width() + box.height() + 1
    best = None

    for pair in shape.space_check(reach, False, db.Metrics.Euclidian).each():
        distance = pair.distance()
        if (best is None or distance < best) and _closes(shape, pair.bbox()):
            best = distance
    if best is not None:
        return best

    points = list(polygon.each_point_hull())
    if len(points) > VERTEX_LIMIT:
        return None
    for index, first in enumerate(points):
        for second in points[index + 1:]:
            distance = round(first.distance(second))
            if (best is None or distance < best) and _closes(shape, db.Box(first, second)):
                best = distance
    return best


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

@dataclass
class Ring:
    number: int
    tap: db.Polygon
    kind: str
    hole: db.Region
    metal: dict[str, db.Region]
    net: str | None = None
    faults: list[str] = field(default_factory=list)
    gaps: dict[str, int | None] = field(default_factory=dict)
    tie: str = ""
    tied: bool = False
    well: str = ""

    @property
    def closed(self) -> bool:
        return not self.gaps and not self.faults

    @property
    def passed(self) -> bool:
        return self.closed and self.tied and not self.well

    def line(self, dbu: float) -> str:
        found = []
        for layer, gap in self.gaps.items():
            found.append(f"{layer} gap not measured" if gap is None else f"{layer} gap {gap * dbu:.3f} um")
        found += self.faults
        closure = "closed" if not found else "not closed, " + ", ".join(found)
        well = f", {self.well}" if self.well else ""
        net = self.net or "no net"
        return (f"ring {self.number} ({self.kind}, {net}) at {corner(self.tap.bbox(), dbu)}: "
                f"{closure}, {self.tie}{well}")


def _check_layer(ring: Ring, layer: str, pieces: db.Region) -> None:
    """Records whether one layer of the ring is a single loop around its content."""
    polygons = list(pieces.each())
    if not polygons:
        ring.faults.append(f"no {layer} on the tap")
        return
    if len(polygons) > 1:
        ring.faults.append(f"{layer} in {len(polygons)} pieces")
        return

    polygon = polygons[0]
    if polygon.holes() == 0:
        ring.gaps[layer] = closing_gap(polygon)
    elif polygon.holes() > 1:
        ring.faults.append(f"{layer} has {polygon.holes()} holes")
    elif not ring.hole.is_empty() and (holes_of(polygon) & ring.hole).is_empty():
        ring.faults.append(f"{layer} hole is off the ring's content")


def find_rings(tap: db.Region, li: db.Region, met1: db.Region, nwell: db.Region) -> list[Ring]:
    """One ring per merged tap polygon, numbered row by row from the bottom left, on its kind's net."""
    polygons = [polygon for row in rows_of(list(tap.merged().each())) for polygon in row]
    li, met1, nwell = li.merged(), met1.merged(), nwell.merged()
    rings = []

    for number, polygon in enumerate(polygons, start=1):
        shape = db.Region(polygon)
        in_well = not shape.inside(nwell).is_empty()
        metal = {"li": li.overlapping(shape), "met1": met1.overlapping(shape)}
        kind = "N-well" if in_well else "P+"
        ring = Ring(number, polygon, kind, holes_of(polygon), metal, NETS[kind])

        if not in_well and not shape.overlapping(nwell).is_empty():
            ring.well = "tap partly in nwell"
        if polygon.holes() == 0:
            ring.gaps["tap"] = closing_gap(polygon)
        elif polygon.holes() > 1:
            ring.faults.append(f"tap has {polygon.holes()} holes")
        for layer in ("li", "met1"):
            _check_layer(ring, layer, metal[layer])
        rings.append(ring)
    return rings


# ------------------------------------------------------------------------------
# Ties through the metal stack
# ------------------------------------------------------------------------------

# lower metal, cut, upper metal; via3 is split at capm in Nets
STACK = ((tech.LI, tech.MCON, tech.MET1),
         (tech.MET1, tech.VIA1, tech.MET2),
         (tech.MET2, tech.VIA2, tech.MET3),
         (tech.MET4, tech.VIA4, tech.MET5))


class Nets:
    """Nets of li1 to met5 in one flat cell, each with the labels on its metal."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.texts: list[db.Texts] = []
        self.names: dict[tuple[str, int], set[str]] = {}

        metals = {}
        for metal in tech.METALS:
            shapes = self._layer(metal, metal.datatype) + self._layer(metal, metal.pin_datatype)
            self.l2n.register(shapes, metal.name)
            self.l2n.connect(shapes)
            labels = self.l2n.make_text_layer(self._index(metal, metal.label_datatype),
                                              f"{metal.name}.{metal.label_datatype}")
            self.l2n.connect(shapes, labels)
            self.texts.append(labels)
            metals[metal.name] = shapes
        self.met1 = metals[tech.MET1.name]

        for lower, cut, upper in STACK:
            self._join(metals[lower.name], self._layer(cut, cut.datatype), metals[upper.name])

        # A via3 inside capm lands on the capacitor's top plate, not on met3;
        # joined to met3 it would short every MiM plate pair.
        via3, capm = self._layer(tech.VIA3, tech.VIA3.datatype), self._layer(tech.CAPM, tech.CAPM.datatype)
        self.l2n.connect(capm)
        on_plate, off_plate = via3 & capm, via3 - capm
        self.l2n.register(on_plate, "via3.capm")
        self.l2n.register(off_plate, "via3.met3")
        self._join(capm, on_plate, metals[tech.MET4.name])
        self._join(metals[tech.MET3.name], off_plate, metals[tech.MET4.name])

        self.l2n.extract_netlist()

    def _index(self, layer: tech.Layer, datatype: int) -> int:
        return self.layout.layer(layer.gds, datatype)

    def _layer(self, layer: tech.Layer, datatype: int) -> db.Region:
        return self.l2n.make_layer(self._index(layer, datatype), f"{layer.name}.{datatype}")

    def _join(self, lower: db.Region, cut: db.Region, upper: db.Region) -> None:
        self.l2n.connect(cut)
        self.l2n.connect(lower, cut)
        self.l2n.connect(cut, upper)

    def labels(self, met1: db.Region) -> set[str]:
        """Label texts on every net that the given met1 pieces belong to."""
        names: set[str] = set()
        for piece in met1.each():
            # a probe on the boundary still finds the shape
            net = self.l2n.probe_net(self.met1, next(piece.each_point_hull()))
            if net is None:
                continue
            key = (net.circuit().name, net.cluster_id)
            if key not in self.names:
                self.names[key] = {text.string for layer in self.texts
                                   for text in self.l2n.shapes_of_net(net, layer, True).each()}
            names |= self.names[key]
        return names


def tie(ring: Ring, names: set[str]) -> None:
    """Judges a ring by the labels that its met1 reaches."""
    if ring.metal["met1"].is_empty():
        ring.tie = "not tied (no met1)"
        return

    own = sorted(name for name in names if names_net(name, ring.net))
    other = sorted(name for name in names if not names_net(name, ring.net))
    if not names:
        ring.tie = "not tied (reaches no label)"
    elif not own:
        ring.tie = f"not tied (reaches {', '.join(other)}, not {ring.net})"
    elif other:
        ring.tie = f"tied ({', '.join(own)}) but shorted to {', '.join(other)}"
    else:
        ring.tie = f"tied ({', '.join(own)})"
        ring.tied = True


# ------------------------------------------------------------------------------
# Rings file of a block
# ------------------------------------------------------------------------------

FIELDS = ("generator", "cell", "rings")
ENTRY_FIELDS = ("kind", "net", "outer")


class BadListing(Exception):
    pass


@dataclass
class Listed:
    number: int
    kind: str
    net: str
    outer: tuple[float, float, float, float]
    found: bool = False

    def line(self) -> str:
        return (f"listed ring {self.number} ({self.kind}, {self.net}) at "
                f"({self.outer[0]:.3f}, {self.outer[1]:.3f}): not found")


def _fields(data: object, names: tuple[str, ...], what: str) -> dict:
    if not isinstance(data, dict):
        raise BadListing(f"{what} is not a JSON object")
    missing = [name for name in names if name not in data]
    extra = sorted(name for name in data if name not in names)
    if missing:
        raise BadListing(f"{what} has no {', '.join(missing)}")
    if extra:
        raise BadListing(f"{what} has unknown fields {', '.join(extra)}")
    return data


def _entry(number: int, data: object) -> Listed:
    what = f"entry {number}"
    data = _fields(data, ENTRY_FIELDS, what)
    kind, net, outer = data["kind"], data["net"], data["outer"]
    if not isinstance(kind, str) or kind not in KINDS:
        raise BadListing(f"{what} has kind {kind!r}, not one of {', '.join(KINDS)}")
    if not isinstance(net, str) or not net:
        raise BadListing(f"{what} has no net name")
    if KINDS[kind] == "P+" and net != NETS["P+"]:
        raise BadListing(f"{what} is a P+ ring on {net}, but every P+ ring ties the substrate to {NETS['P+']}")
    numbers = isinstance(outer, list) and len(outer) == 4 and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        for value in outer)
    if not numbers:
        raise BadListing(f"{what} has an outer box that is not four numbers in um")
    x0, y0, x1, y1 = outer
    if x1 <= x0 or y1 <= y0:
        raise BadListing(f"{what} has an inverted or empty outer box")
    return Listed(number, KINDS[kind], net, (x0, y0, x1, y1))


def read_listing(path: pathlib.Path, cell: str) -> list[Listed] | None:
    """Listed rings of a block, None when it has no rings file."""
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as error:
        raise BadListing(f"unreadable ({error})") from error
    except json.JSONDecodeError as error:
        raise BadListing(f"not JSON ({error})") from error

    data = _fields(data, FIELDS, "the file")
    if not isinstance(data["generator"], str) or not data["generator"]:
        raise BadListing("the file names no generator")
    if data["cell"] != cell:
        raise BadListing(f"the file lists cell {data['cell']!r}, the GDS holds {cell}")
    if not isinstance(data["rings"], list):
        raise BadListing("rings is not a list")
    return [_entry(number, entry) for number, entry in enumerate(data["rings"], start=1)]


def _matches(listed: Listed, box: db.Box, dbu: float) -> bool:
    found = (box.left, box.bottom, box.right, box.top)
    return all(abs(edge * dbu - value) * 1000 <= MATCH_NM + 1e-6 for edge, value in zip(found, listed.outer))


def assign(rings: list[Ring], listing: list[Listed], dbu: float, source: str) -> list[str]:
    """Gives each ring its listed net; returns a line for every listed ring that was not found."""
    for ring in rings:
        box = ring.tap.bbox()
        at_box = [listed for listed in listing if _matches(listed, box, dbu)]
        same = [listed for listed in at_box if listed.kind == ring.kind]
        for listed in same:
            listed.found = True
        if len(same) == 1:
            ring.net = same[0].net
            continue

        ring.net = None
        if same:
            numbers = ", ".join(str(listed.number) for listed in same)
            ring.tie = f"listed {len(same)} times in {source} (entries {numbers})"
        elif at_box:
            ring.tie = f"not listed in {source} (its box is listed as {at_box[0].kind})"
        else:
            ring.tie = f"not listed in {source}"
    return [listed.line() for listed in listing if not listed.found]


# ------------------------------------------------------------------------------
# Content outside every ring
# ------------------------------------------------------------------------------

def outside(shapes: db.Region, rings: list[Ring]) -> list[db.Polygon]:
    """Polygons of a layer that no ring's hole holds, from the bottom left."""
    holes = db.Region()
    for ring in rings:
        holes += ring.hole
    stray = shapes.merged().not_inside(holes.merged())
    return sorted(stray.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
