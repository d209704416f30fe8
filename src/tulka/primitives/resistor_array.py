# ==============================================================================
# resistor_array.py  res_xhigh_po unit arrays inside a P+ ring
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Box, Drawing, cut_array, snap_down
from .base import Primitive, check_count, check_grid, check_kit, require
from .guard_ring import GuardRing

STRAP_WIDTH_NM = 800
PIN_LENGTH_NM = 500


@dataclass(frozen=True)
class ResistorArray(Primitive):
    """Resistors of series x parallel units, side by side, with end dummies.

    Resistor k runs from pin a<k> to pin b<k>. Its units fill `series` groups of
    `parallel` neighbouring fingers, and the groups are joined head to head in
    a serpentine. Dummy fingers at both ends have both heads on the ring.
    """

    unit_w: float = 2.85
    unit_l: float = 20.0
    series: int = 1
    parallel: int = 1
    resistors: int = 1
    dummies: int = 1
    ring_width: float = 0.34
    name: str = "resistor_array"
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_grid("unit W", self.unit_w)
        check_grid("unit L", self.unit_l)
        widths = ", ".join(f"{width:.2f}" for width in tech.RES_XHIGH_PO_WIDTHS)
        require(any(abs(self.unit_w - width) < 1e-9 for width in tech.RES_XHIGH_PO_WIDTHS),
                f"unit W {self.unit_w} um is not a res_xhigh_po width ({widths} um, rpm.1b to rpm.1f)")
        require(self.unit_l >= tech.PRES_MIN_LENGTH.um - 1e-9,
                f"unit L {self.unit_l} um is under the minimum of {tech.PRES_MIN_LENGTH.um:.2f} um "
                f"({tech.PRES_MIN_LENGTH.name})")
        check_count("series count", self.series)
        check_count("parallel count", self.parallel)
        check_count("resistor count", self.resistors)
        check_count("dummies per end", self.dummies)
        self.ring()

    # ------------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------------

    def ports(self) -> list[str]:
        ports = []
        for index in range(self.resistors):
            ports += [f"a{index}", f"b{index}"]
        return ports + ["vss"]

    def spice(self) -> str:
        device = f"{tech.RES_XHIGH_PO} w={self.unit_w:g} l={self.unit_l:g}"
        lines = [
            f"* {self.name}: {self.resistors} x ({self.series} series x {self.parallel} parallel) "
            f"res_xhigh_po {self.unit_w:g} x {self.unit_l:g} um, {self.dummies} dummies per end",
            f".subckt {self.name} {' '.join(self.ports())}",
        ]
        for index in range(self.resistors):
            nodes = [f"a{index}"] + [f"r{index}_{step}" for step in range(1, self.series)] + [f"b{index}"]
            for step in range(self.series):
                for unit in range(self.parallel):
                    lines.append(f"XR{index}_{step}_{unit} {nodes[step]} {nodes[step + 1]} vss {device}")
        for unit in range(2 * self.dummies):
            lines.append(f"XD{unit} vss vss vss {device}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    # ------------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------------

    @property
    def fingers(self) -> int:
        return self.resistors * self.series * self.parallel + 2 * self.dummies

    @property
    def pitch(self) -> int:
        return tech.nm(self.unit_w) + tech.POLY_SPACE.nm

    def finger_x(self, finger: int) -> int:
        return finger * self.pitch

    def poly_box(self) -> Box:
        head = tech.PRES_HEAD_LENGTH.nm
        return Box(0, -head, self.finger_x(self.fingers - 1) + tech.nm(self.unit_w),
                   tech.nm(self.unit_l) + head)

    def ring(self) -> GuardRing:
        inner = self.poly_box().grow(tech.PRES_DIFF_SPACE.nm)
        return GuardRing(inner=tuple(tech.um(value) for value in (inner.x0, inner.y0, inner.x1, inner.y1)),
                         width=self.ring_width, kit=self.kit)

    def head_box(self, first: int, last: int, top: bool) -> Box:
        """li and met1 over the heads of fingers first..last at one end."""
        head, overlap = tech.PRES_HEAD_LENGTH.nm, tech.LI_LICON_ENCLOSURE.nm
        length = tech.nm(self.unit_l)
        x0, x1 = self.finger_x(first), self.finger_x(last) + tech.nm(self.unit_w)
        if top:
            return Box(x0, length - overlap, x1, length + head)
        return Box(x0, -head, x1, overlap)

    def _finger(self, drawing: Drawing, finger: int) -> None:
        width, length = tech.nm(self.unit_w), tech.nm(self.unit_l)
        head = tech.PRES_HEAD_LENGTH.nm
        x = self.finger_x(finger)
        drawing.add(tech.POLY, Box(x, -head, x + width, length + head))
        drawing.add(tech.POLYRES, Box(x, 0, x + width, length))

        # slotted head contacts, a fixed count per width
        slots = tech.RES_XHIGH_PO_CONTACTS[round(self.unit_w, 2)]
        slot, space = tech.PRES_CONTACT_WIDTH.nm, tech.PRES_CONTACT_SPACE.nm
        used = slots * slot + (slots - 1) * space
        first = x + snap_down((width - used) // 2)
        contact = tech.PRES_CONTACT_LENGTH.nm
        for number in range(slots):
            left = first + number * (slot + space)
            drawing.add(tech.LICON, Box(left, -contact, left + slot, 0))
            drawing.add(tech.LICON, Box(left, length, left + slot, length + contact))

        for top in (False, True):
            box = self.head_box(finger, finger, top)
            drawing.add(tech.LI, box)
            cut_array(drawing, tech.MCON, box, tech.MCON_SIZE, tech.MCON_SPACE,
                      tech.MET1_MCON_ENCLOSURE.nm, tech.MET1_MCON_ENCLOSURE.nm)

    def _strap(self, drawing: Drawing, net: str, first: int, last: int, top: bool, ring: GuardRing) -> None:
        """met2 from a group's head bar out across the ring, pin at the far end."""
        bar = self.head_box(first, last, top)
        centre = (bar.x0 + bar.x1) // 2
        half = snap_down(min(STRAP_WIDTH_NM, bar.width) // 2)
        outer = ring.outer_box.grow(tech.PSDM_TAP_ENCLOSURE.nm)
        if top:
            strap = Box(centre - half, bar.y0, centre + half, outer.y1 + PIN_LENGTH_NM)
            pin = Box(strap.x0, strap.y1 - PIN_LENGTH_NM, strap.x1, strap.y1)
        else:
            strap = Box(centre - half, outer.y0 - PIN_LENGTH_NM, centre + half, bar.y1)
            pin = Box(strap.x0, strap.y0, strap.x1, strap.y0 + PIN_LENGTH_NM)
        drawing.add(tech.MET2, strap)
        drawing.pin(net, tech.MET2, pin)
        overlap = Box(strap.x0, bar.y0, strap.x1, bar.y1)
        enclosure = max(tech.MET1_VIA1_ENCLOSURE.nm, tech.MET2_VIA1_ENCLOSURE.nm)
        placed = cut_array(drawing, tech.VIA1, overlap, tech.VIA1_SIZE, tech.VIA1_SPACE, enclosure, enclosure)
        require(placed > 0, f"no via fits the {net} strap of {self.name}")

    def drawing(self) -> Drawing:
        drawing = Drawing()
        ring = self.ring()
        drawing.extend(ring.drawing(), with_pins=True)

        for finger in range(self.fingers):
            self._finger(drawing, finger)

        # implants and markers over the whole array
        poly = self.poly_box()
        drawing.add(tech.URPM, poly.grow(tech.PRES_URPM_ENCLOSURE.nm))
        drawing.add(tech.NPC, poly.grow(tech.PRES_NPC_ENCLOSURE.nm))
        drawing.add(tech.PSDM, ring.inner_box)

        # dummies: both heads to the ring
        inner = ring.inner_box
        for top in (False, True):
            bar = self.head_box(0, self.dummies - 1, top)
            drawing.add(tech.MET1, Box(inner.x0, bar.y0, bar.x1, bar.y1))
            bar = self.head_box(self.fingers - self.dummies, self.fingers - 1, top)
            drawing.add(tech.MET1, Box(bar.x0, bar.y0, inner.x1, bar.y1))

        # groups joined head to head, terminals strapped out
        for index in range(self.resistors):
            base = self.dummies + index * self.series * self.parallel

            def group(step: int) -> tuple[int, int]:
                return base + step * self.parallel, base + (step + 1) * self.parallel - 1

            for step in range(self.series - 1):
                top = step % 2 == 0
                drawing.add(tech.MET1, self.head_box(group(step)[0], group(step + 1)[1], top))
            first, last = group(0)
            drawing.add(tech.MET1, self.head_box(first, last, False))
            self._strap(drawing, f"a{index}", first, last, False, ring)
            first, last = group(self.series - 1)
            top = self.series % 2 == 1
            drawing.add(tech.MET1, self.head_box(first, last, top))
            self._strap(drawing, f"b{index}", first, last, top, ring)
        return drawing
