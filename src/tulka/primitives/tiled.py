# ==============================================================================
# tiled.py  a primitive repeated at its minimum legal pitch
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Box, Drawing, Pin
from .base import Primitive, check_count, require

# spacing that each outer layer needs to its copy in the next tile
SPACING = {
    tech.NWELL: tech.NWELL_SPACE,
    tech.TAP: tech.DIFFTAP_SPACE,
    tech.PSDM: tech.PSDM_SPACE,
    tech.NSDM: tech.NSDM_SPACE,
    tech.LVTN: tech.LVTN_SPACE,
    tech.HVI: tech.HVI_SPACE,
    tech.HVNTM: tech.HVNTM_SPACE,
    tech.URPM: tech.URPM_SPACE,
    tech.NPC: tech.NPC_SPACE,
    tech.POLY: tech.PRES_DIFF_SPACE,
    tech.LI: tech.LI_SPACE,
    tech.MET1: tech.MET1_SPACE,
    tech.MET2: tech.MET2_SPACE,
}

SHARED_NETS = ("vss",)


@dataclass(frozen=True)
class Tiled(Primitive):
    """columns x rows copies of one primitive; every net but the substrate's is kept apart."""

    unit: Primitive
    name: str
    columns: int = 2
    rows: int = 2

    def __post_init__(self):
        check_count("columns", self.columns)
        check_count("rows", self.rows)
        require(self.name != self.unit.name, "a tiled cell needs a name of its own")

    def gaps(self) -> tuple[int, int]:
        """Least gaps between neighbouring bounding boxes in x and in y; boxes never overlap."""
        unit = self.unit.drawing().to_origin()
        size = unit.bbox()
        gap_x = gap_y = 0
        for layer, rule in SPACING.items():
            boxes = [box for shape_layer, box in unit.shapes if shape_layer == layer]
            if not boxes:
                continue
            left = min(box.x0 for box in boxes)
            right = size.x1 - max(box.x1 for box in boxes)
            bottom = min(box.y0 for box in boxes)
            top = size.y1 - max(box.y1 for box in boxes)
            gap_x = max(gap_x, rule.nm - left - right)
            gap_y = max(gap_y, rule.nm - bottom - top)
        return gap_x, gap_y

    def tile_name(self, net: str, row: int, column: int) -> str:
        return net if net in SHARED_NETS else f"{net}_{row}{column}"

    def ports(self) -> list[str]:
        ports = []
        for row in range(self.rows):
            for column in range(self.columns):
                ports += [self.tile_name(net, row, column) for net in self.unit.ports() if net not in SHARED_NETS]
        return ports + [net for net in SHARED_NETS if net in self.unit.ports()]

    def spice(self) -> str:
        lines = [self.unit.spice(), f"* {self.name}: {self.columns} x {self.rows} {self.unit.name}",
                 f".subckt {self.name} {' '.join(self.ports())}"]
        for row in range(self.rows):
            for column in range(self.columns):
                nets = " ".join(self.tile_name(net, row, column) for net in self.unit.ports())
                lines.append(f"X{row}{column} {nets} {self.unit.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def drawing(self) -> Drawing:
        unit = self.unit.drawing().to_origin()
        size = unit.bbox()
        gap_x, gap_y = self.gaps()
        step_x = -(-(size.width + gap_x) // tech.GRID_NM) * tech.GRID_NM
        step_y = -(-(size.height + gap_y) // tech.GRID_NM) * tech.GRID_NM
        drawing = Drawing()
        for row in range(self.rows):
            for column in range(self.columns):
                tile = unit.shifted(column * step_x, row * step_y)
                drawing.shapes.extend(tile.shapes)
                drawing.pins.extend(Pin(self.tile_name(pin.net, row, column), pin.layer, pin.box, pin.use)
                                    for pin in tile.pins)
        return drawing
