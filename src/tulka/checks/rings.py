# ==============================================================================
# rings.py  guard ring closure, tie and enclosure
# ==============================================================================

from dataclasses import dataclass, field

import klayout.db as db

NETS = {"P+": "vss", "N-well": "vdd"}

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
    faults: list[str] = field(default_factory=list)
    gaps: dict[str, int | None] = field(default_factory=dict)
    tie: str = ""
    tied: bool = False
    well: str = ""

    @property
    def net(self) -> str:
        return NETS[self.kind]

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
        return (f"ring {self.number} ({self.kind}, {self.net}) at {corner(self.tap.bbox(), dbu)}: "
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


def _check_tie(ring: Ring, labels: list[db.Text]) -> None:
    pieces = list(ring.metal["met1"].each())
    if not pieces:
        ring.tie = "not tied (no met1)"
        return

    names = sorted({label.string for label in labels
                    if any(piece.inside(label.position()) for piece in pieces)})
    own = [name for name in names if names_net(name, ring.net)]
    other = [name for name in names if not names_net(name, ring.net)]
    if not names:
        ring.tie = "not tied (no met1 label)"
    elif not own:
        ring.tie = f"not tied (labelled {', '.join(names)}, not {ring.net})"
    elif other:
        ring.tie = f"tied ({', '.join(own)}) but shorted to {', '.join(other)}"
    else:
        ring.tie = f"tied ({', '.join(own)})"
        ring.tied = True


def find_rings(tap: db.Region, li: db.Region, met1: db.Region, nwell: db.Region,
               labels: list[db.Text]) -> list[Ring]:
    """One ring per merged tap polygon, numbered row by row from the bottom left."""
    polygons = [polygon for row in rows_of(list(tap.merged().each())) for polygon in row]
    li, met1, nwell = li.merged(), met1.merged(), nwell.merged()
    rings = []

    for number, polygon in enumerate(polygons, start=1):
        shape = db.Region(polygon)
        in_well = not shape.inside(nwell).is_empty()
        metal = {"li": li.overlapping(shape), "met1": met1.overlapping(shape)}
        ring = Ring(number, polygon, "N-well" if in_well else "P+", holes_of(polygon), metal)

        if not in_well and not shape.overlapping(nwell).is_empty():
            ring.well = "tap partly in nwell"
        if polygon.holes() == 0:
            ring.gaps["tap"] = closing_gap(polygon)
        elif polygon.holes() > 1:
            ring.faults.append(f"tap has {polygon.holes()} holes")
        for layer in ("li", "met1"):
            _check_layer(ring, layer, metal[layer])

        _check_tie(ring, labels)
        rings.append(ring)
    return rings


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
