# ==============================================================================
# row_group.py  transistor rows side by side inside one ring
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Drawing, snap_up
from .base import Primitive, require
from .mos import MosRow, device_lines, enclose, ring_kind

# spacing between shapes of neighbouring rows, checked in both orders
SPACINGS = [
    (tech.NSDM, tech.NSDM, tech.NSDM_SPACE),
    (tech.PSDM, tech.PSDM, tech.PSDM_SPACE),
    (tech.LVTN, tech.LVTN, tech.LVTN_SPACE),
    (tech.HVI, tech.HVI, tech.HVI_SPACE),
    (tech.HVNTM, tech.HVNTM, tech.HVNTM_SPACE),
    (tech.HVI, tech.DIFF, tech.HVI_LV_DIFF_SPACE),
    (tech.HVNTM, tech.DIFF, tech.HVNTM_LV_NDIFF_SPACE),
    (tech.NPC, tech.NPC, tech.NPC_SPACE),
    (tech.POLY, tech.POLY, tech.POLY_SPACE),
    (tech.LI, tech.LI, tech.LI_SPACE),
    (tech.MET1, tech.MET1, tech.MET1_SPACE),
    (tech.MET2, tech.MET2, tech.MET2_SPACE),
]


def diff_spacing(left: MosRow, right: MosRow) -> tech.Rule:
    thick = tech.MOS_DEVICES[left.device].thick, tech.MOS_DEVICES[right.device].thick
    if all(thick):
        return tech.MV_DIFF_SPACE
    return tech.LV_MV_DIFF_SPACE if any(thick) else tech.DIFFTAP_SPACE


def least_offset(left: Drawing, right: Drawing, spacings) -> int:
    """Least shift of `right` that keeps every spacing to `left` and no overlap of their boxes."""
    def extent(drawing: Drawing, layer, side):
        boxes = drawing.boxes(layer)
        if not boxes:
            return None
        return max(box.x1 for box in boxes) if side == "right" else min(box.x0 for box in boxes)

    offset = left.bbox().x1 - right.bbox().x0
    for first, second, rule in spacings:
        for a, b in ((first, second), (second, first)):
            edge, start = extent(left, a, "right"), extent(right, b, "left")
            if edge is not None and start is not None:
                offset = max(offset, edge + rule.nm - start)
    return snap_up(offset)


@dataclass(frozen=True)
class RowGroup(Primitive):
    """MosRows of one polarity side by side in one ring; row k's nets end in k."""

    rows: tuple[MosRow, ...]
    name: str = "row_group"

    def __post_init__(self):
        require(len(self.rows) >= 1, "a row group needs one row or more")
        kinds = {ring_kind(row.device) for row in self.rows}
        require(len(kinds) == 1, "rows of both polarities cannot share one ring")

    @property
    def body(self) -> str:
        return tech.MOS_DEVICES[self.rows[0].device].body

    def ports(self) -> list[str]:
        ports = []
        for index in range(len(self.rows)):
            ports += [f"d{index}", f"g{index}", f"s{index}"]
        return ports + [self.body]

    def spice(self) -> str:
        lines = [f"* {self.name}: " + ", ".join(f"{row.device} {row.fingers} x {row.w:g} / {row.l:g} um"
                                                for row in self.rows),
                 f".subckt {self.name} {' '.join(self.ports())}"]
        for index, row in enumerate(self.rows):
            lines += device_lines(row.row(str(index)), str(index), dummy_gate=self.body)
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def content(self) -> Drawing:
        # the cores are kept on their rows, so they are copied in, never grown
        placed = Drawing()
        placed.extend(self.rows[0].core("0"), with_pins=True)
        for index, row in enumerate(self.rows[1:], start=1):
            core = row.core(str(index))
            spacings = SPACINGS + [(tech.DIFF, tech.DIFF, diff_spacing(self.rows[index - 1], row))]
            placed.extend(core.shifted(least_offset(placed, core, spacings), 0), with_pins=True)
        return placed

    def drawing(self) -> Drawing:
        return enclose(self.content(), ring_kind(self.rows[0].device))
