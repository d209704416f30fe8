# ==============================================================================
# tiled.py  a primitive repeated at its minimum legal pitch
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Drawing, Pin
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
    tech.MET3: tech.BOTTOM_PLATE_SPACE,
    tech.CAPM: tech.CAPM_MET3_SPACE,
    tech.MET4: tech.MET4_SPACE,
    tech.MET5: tech.MET5_SPACE,
}

SHARED_NETS = ("vss",)


class Composite(Primitive):
    """Copies of primitives placed in one cell; a copy's nets take its tag, but for the substrate's."""

    def placed(self) -> list[tuple[str, Primitive, Drawing]]:
        """Tag, primitive and moved drawing of every copy."""
        raise NotImplementedError

    def summary(self) -> str:
        raise NotImplementedError

    @staticmethod
    def local(net: str, tag: str) -> str:
        return net if net in SHARED_NETS else f"{net}_{tag}"

    def ports(self) -> list[str]:
        ports, shared = [], set()
        for tag, unit, _ in self.placed():
            ports += [self.local(net, tag) for net in unit.ports() if net not in SHARED_NETS]
            shared |= set(unit.ports()) & set(SHARED_NETS)
        return ports + [net for net in SHARED_NETS if net in shared]

    def spice(self) -> str:
        placed = self.placed()
        units = list({unit.name: unit for _, unit, _ in placed}.values())
        lines = [unit.spice() for unit in units]
        lines += [f"* {self.name}: {self.summary()}", f".subckt {self.name} {' '.join(self.ports())}"]
        for tag, unit, _ in placed:
            nets = " ".join(self.local(net, tag) for net in unit.ports())
            lines.append(f"X{tag} {nets} {unit.name}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def drawing(self) -> Drawing:
        drawing = Drawing()
        for tag, _, moved in self.placed():
            drawing.extend(moved)
            for pin in moved.pins:
                drawing.add_pin(Pin(self.local(pin.net, tag), pin.layer, pin.box, pin.use))
        return drawing


@dataclass(frozen=True)
class Tiled(Composite):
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
            boxes = unit.boxes(layer)
            if not boxes:
                continue
            left = min(box.x0 for box in boxes)
            right = size.x1 - max(box.x1 for box in boxes)
            bottom = min(box.y0 for box in boxes)
            top = size.y1 - max(box.y1 for box in boxes)
            gap_x = max(gap_x, rule.nm - left - right)
            gap_y = max(gap_y, rule.nm - bottom - top)
        return gap_x, gap_y

    def summary(self) -> str:
        return f"{self.columns} x {self.rows} {self.unit.name}"

    def placed(self) -> list[tuple[str, Primitive, Drawing]]:
        unit = self.unit.drawing().to_origin()
        size = unit.bbox()
        gap_x, gap_y = self.gaps()
        step_x = -(-(size.width + gap_x) // tech.GRID_NM) * tech.GRID_NM
        step_y = -(-(size.height + gap_y) // tech.GRID_NM) * tech.GRID_NM
        return [(f"{row}{column}", self.unit, unit.shifted(column * step_x, row * step_y))
                for row in range(self.rows) for column in range(self.columns)]
