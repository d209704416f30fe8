# ==============================================================================
# dummies.py  end dummies of resistor arrays
# ==============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from .rings import Ring, corner, rows_of


@dataclass
class Array:
    ring: Ring
    rows: list[list[db.Polygon]]
    missing: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.missing

    def line(self, dbu: float) -> str:
        box = db.Box()
        for row in self.rows:
            for finger in row:
                box += finger.bbox()
        sizes = [len(row) for row in self.rows]
        if len(sizes) == 1:
            shape = f"1 row of {sizes[0]} fingers"
        elif len(set(sizes)) == 1:
            shape = f"{len(sizes)} rows of {sizes[0]} fingers"
        else:
            shape = f"{len(sizes)} rows of {', '.join(str(size) for size in sizes)} fingers"
        found = ", ".join(self.missing) if self.missing else "dummies at both ends"
        return f"array in ring {self.ring.number} at {corner(box, dbu)}: {shape}, {found}"


def is_dummy(finger: db.Polygon, poly: db.Region, ring_metal: db.Region) -> bool:
    """Both heads of the finger lie under met1 that is merged with the ring's."""
    body = db.Region(finger)
    heads = (poly.interacting(body) - body).merged()
    if heads.count() != 2:
        return False
    return all(not ring_metal.overlapping(db.Region(head)).is_empty() for head in heads.each())


def find_arrays(rings: list[Ring], polyres: db.Region, poly: db.Region) -> list[Array]:
    """One array per ring whose hole holds res_xhigh_po fingers."""
    poly = poly.merged()
    held: dict[int, list[db.Polygon]] = {}

    # each finger belongs to the innermost ring around it
    for finger in polyres.merged().each():
        shape = db.Region(finger)
        around = [ring for ring in rings if not ring.hole.is_empty() and not shape.inside(ring.hole).is_empty()]
        if around:
            owner = min(around, key=lambda ring: ring.hole.area())
            held.setdefault(owner.number, []).append(finger)

    arrays = []
    for ring in rings:
        if ring.number not in held:
            continue
        array = Array(ring, rows_of(held[ring.number]))
        for number, row in enumerate(array.rows, start=1):
            where = f" in row {number}" if len(array.rows) > 1 else ""
            if not is_dummy(row[0], poly, ring.metal["met1"]):
                array.missing.append(f"left dummy missing{where}")
            if not is_dummy(row[-1], poly, ring.metal["met1"]):
                array.missing.append(f"right dummy missing{where}")
        arrays.append(array)
    return arrays
