# ==============================================================================
# resistor_array.py  interleaved res_xhigh_po arrays inside a P+ ring
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Box, Drawing, cut_array, snap_down
from .base import Primitive, check_count, check_grid, check_kit, require
from .guard_ring import GuardRing

STUB_WIDTH_NM = 400           # met1 from a head bar to its track, via1 on both sides
TRACK_WIDTH_NM = 400
TRACK_PITCH_NM = 700
CHANNEL_MARGIN_NM = 300       # head bar to the first track, last track to the next row's heads
PIN_LENGTH_NM = 500
PIN_STAGGER_NM = 700          # each further terminal on one side ends this much further out
LETTERS = "ABCDEFGH"


@dataclass(frozen=True)
class End:
    """One end of a group: its row, position in the row, and which head."""

    row: int
    position: int
    top: bool


@dataclass(frozen=True)
class Link:
    """A track in one channel: two group ends, or one end and the side it leaves by."""

    channel: int
    ends: tuple[End, ...]
    net: str = ""
    side: str = ""


@dataclass(frozen=True)
class ResistorArray(Primitive):
    """Resistors of series x parallel units, interleaved, folded into rows.

    Resistor k runs from pin a<k> to pin b<k>. Its units fill `series` groups
    of `parallel` neighbouring fingers. Every row holds series / rows groups
    of each resistor in a mirror-symmetric order (ABBA for two resistors), so
    each resistor's centroid is the array's centre line. The chain climbs the
    rows through one group of each row and comes back down through another,
    joined by met2 tracks in the channels between rows. Every row has dummy
    fingers at both ends with both heads on the ring.
    """

    unit_w: float = 2.85
    unit_l: float = 20.0
    series: int = 1
    parallel: int = 1
    resistors: int = 1
    dummies: int = 1
    rows: int = 1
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
        require(self.resistors <= len(LETTERS), f"resistor count {self.resistors} is over {len(LETTERS)}")
        check_count("dummies per end", self.dummies)
        check_count("row count", self.rows)
        require(self.series % self.rows == 0,
                f"{self.series} series groups do not share out over {self.rows} rows")
        self.ring()

    # ------------------------------------------------------------------------------
    # Order and chain
    # ------------------------------------------------------------------------------

    @property
    def per_row(self) -> int:
        """Groups of each resistor in every row."""
        return self.series // self.rows

    def order(self, row: int) -> str:
        """Resistor letter of every group position in a row, left to right.

        With an even count of groups per row the order is a palindrome, so
        every resistor's centroid is the centre line. An odd count of whole
        groups cannot be centred for two resistors or more; the rows then
        repeat one round-robin order, and the centroids sit up to a group
        apart.
        """
        letters = LETTERS[:self.resistors]
        count = self.per_row
        if count % 2 == 0:
            half = "".join(letters[index % len(letters)] for index in range(len(letters) * count // 2))
            return half + half[::-1]
        return "".join(letters[index % len(letters)] for index in range(len(letters) * count))

    def chain(self, resistor: int) -> list[tuple[int, int, bool]]:
        """Row, group position and direction (True up) of every series step of a resistor."""
        letter = LETTERS[resistor]
        positions = [[index for index, found in enumerate(self.order(row)) if found == letter]
                     for row in range(self.rows)]
        steps = []
        for sweep in range(self.per_row):
            up = sweep % 2 == 0
            for row in (range(self.rows) if up else reversed(range(self.rows))):
                steps.append((row, positions[row][sweep], up))
        return steps

    def links(self) -> list[Link]:
        """Every met2 track: series jumpers and the two terminals of each resistor."""
        links = []
        for resistor in range(self.resistors):
            steps = self.chain(resistor)

            def entry(row, position, up):
                return End(row, position, not up)

            def leave(row, position, up):
                return End(row, position, up)

            first, last = steps[0], steps[-1]
            links.append(Link(0, (entry(*first),), f"a{resistor}", "left"))
            for before, after in zip(steps, steps[1:]):
                start, finish = leave(*before), entry(*after)
                links.append(Link(self.channel_of(start), (start, finish)))
            end = leave(*last)
            links.append(Link(self.channel_of(end), (end,), f"b{resistor}", "right"))
        return links

    @staticmethod
    def channel_of(end: End) -> int:
        return end.row + 1 if end.top else end.row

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
            f"res_xhigh_po {self.unit_w:g} x {self.unit_l:g} um in {self.rows} rows, "
            f"{self.dummies} dummies per end of each row",
            f".subckt {self.name} {' '.join(self.ports())}",
        ]
        for index in range(self.resistors):
            nodes = [f"a{index}"] + [f"r{index}_{step}" for step in range(1, self.series)] + [f"b{index}"]
            for step in range(self.series):
                for unit in range(self.parallel):
                    lines.append(f"XR{index}_{step}_{unit} {nodes[step]} {nodes[step + 1]} vss {device}")
        for unit in range(2 * self.dummies * self.rows):
            lines.append(f"XD{unit} vss vss vss {device}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def placement(self) -> dict[str, tuple[int, int]]:
        """Row and finger of every unit, by its device name in spice()."""
        placed = {}
        for resistor in range(self.resistors):
            for step, (row, position, _) in enumerate(self.chain(resistor)):
                for unit in range(self.parallel):
                    placed[f"XR{resistor}_{step}_{unit}"] = (row, self.group_finger(position) + unit)
        return placed

    # ------------------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------------------

    @property
    def fingers(self) -> int:
        """Fingers of one row, dummies included."""
        return self.resistors * self.per_row * self.parallel + 2 * self.dummies

    @property
    def pitch(self) -> int:
        return tech.nm(self.unit_w) + tech.POLY_SPACE.nm

    def finger_x(self, finger: int) -> int:
        return finger * self.pitch

    def group_finger(self, position: int) -> int:
        return self.dummies + position * self.parallel

    def group_x(self, position: int) -> int:
        first = self.finger_x(self.group_finger(position))
        last = self.finger_x(self.group_finger(position) + self.parallel - 1) + tech.nm(self.unit_w)
        return snap_down((first + last) // 2)

    @property
    def row_height(self) -> int:
        return tech.nm(self.unit_l) + 2 * tech.PRES_HEAD_LENGTH.nm

    def span(self, link: Link) -> tuple[float, float]:
        """x range a link's track takes, with spacing; terminals run to their side."""
        xs = [self.group_x(end.position) for end in link.ends]
        reach = STUB_WIDTH_NM // 2 + tech.MET2_SPACE.nm
        low, high = min(xs) - reach, max(xs) + reach
        if link.side == "left":
            low = -float("inf")
        elif link.side == "right":
            high = float("inf")
        return low, high

    def tracks(self, channel: int) -> list[tuple[Link, int]]:
        """Links of a channel with their track levels, counted from the bottom.

        Links share a level where their tracks do not overlap. A stub rising
        from the row below must reach a lower level than a stub falling from
        the row above at the same x, or the two would meet.
        """
        members = [link for link in self.links() if link.channel == channel]
        reach = STUB_WIDTH_NM + tech.MET1_SPACE.nm
        below: dict[int, set[int]] = {index: set() for index in range(len(members))}
        for one, first in enumerate(members):
            for other, second in enumerate(members):
                if one == other:
                    continue
                for rising in (end for end in first.ends if end.top):
                    for falling in (end for end in second.ends if not end.top):
                        if abs(self.group_x(rising.position) - self.group_x(falling.position)) < reach:
                            below[other].add(one)

        levels: dict[int, int] = {}
        while len(levels) < len(members):
            ready = [index for index in range(len(members)) if index not in levels and below[index] <= set(levels)]
            require(bool(ready), f"the tracks of channel {channel} of {self.name} cannot be ordered")
            index = ready[0]
            level = max((levels[lower] + 1 for lower in below[index]), default=0)
            low, high = self.span(members[index])
            while any(levels[other] == level and not (high <= self.span(members[other])[0]
                                                      or self.span(members[other])[1] <= low)
                      for other in levels):
                level += 1
            levels[index] = level
        return [(members[index], levels[index]) for index in range(len(members))]

    def channel_height(self, channel: int) -> int:
        count = max((level + 1 for _, level in self.tracks(channel)), default=1)
        return 2 * CHANNEL_MARGIN_NM + count * TRACK_PITCH_NM - (TRACK_PITCH_NM - TRACK_WIDTH_NM)

    def row_y(self, row: int) -> int:
        """Lower edge of a row's resistor bodies; row 0 starts at 0."""
        y = 0
        for below in range(row):
            y += self.row_height + self.channel_height(below + 1)
        return y

    def channel_box(self, channel: int) -> tuple[int, int]:
        head = tech.PRES_HEAD_LENGTH.nm
        if channel == 0:
            top = -head
            return top - self.channel_height(0), top
        bottom = self.row_y(channel - 1) + tech.nm(self.unit_l) + head
        return bottom, bottom + self.channel_height(channel)

    def unit_centre(self, row: int, finger: int) -> tuple[int, int]:
        x = self.finger_x(finger) + tech.nm(self.unit_w) // 2
        return x, self.row_y(row) + tech.nm(self.unit_l) // 2

    def poly_box(self) -> Box:
        head = tech.PRES_HEAD_LENGTH.nm
        top = self.row_y(self.rows - 1) + tech.nm(self.unit_l) + head
        return Box(0, -head, self.finger_x(self.fingers - 1) + tech.nm(self.unit_w), top)

    def content_box(self) -> Box:
        low, _ = self.channel_box(0)
        _, high = self.channel_box(self.rows)
        box = self.poly_box().grow(tech.PRES_DIFF_SPACE.nm)
        return Box(box.x0, min(box.y0, low - tech.MET2_SPACE.nm), box.x1, max(box.y1, high + tech.MET2_SPACE.nm))

    def ring(self) -> GuardRing:
        inner = self.content_box()
        return GuardRing(inner=tuple(tech.um(value) for value in (inner.x0, inner.y0, inner.x1, inner.y1)),
                         width=self.ring_width, kit=self.kit)

    def head_box(self, row: int, first: int, last: int, top: bool) -> Box:
        """li and met1 over the heads of fingers first..last at one end of a row."""
        head, overlap = tech.PRES_HEAD_LENGTH.nm, tech.LI_LICON_ENCLOSURE.nm
        base, length = self.row_y(row), tech.nm(self.unit_l)
        x0, x1 = self.finger_x(first), self.finger_x(last) + tech.nm(self.unit_w)
        if top:
            return Box(x0, base + length - overlap, x1, base + length + head)
        return Box(x0, base - head, x1, base + overlap)

    # ------------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------------

    def _finger(self, drawing: Drawing, row: int, finger: int) -> None:
        width, length = tech.nm(self.unit_w), tech.nm(self.unit_l)
        head = tech.PRES_HEAD_LENGTH.nm
        x, base = self.finger_x(finger), self.row_y(row)
        drawing.add(tech.POLY, Box(x, base - head, x + width, base + length + head))
        drawing.add(tech.POLYRES, Box(x, base, x + width, base + length))

        # slotted head contacts, a fixed count per width
        slots = tech.RES_XHIGH_PO_CONTACTS[round(self.unit_w, 2)]
        slot, space = tech.PRES_CONTACT_WIDTH.nm, tech.PRES_CONTACT_SPACE.nm
        used = slots * slot + (slots - 1) * space
        first = x + snap_down((width - used) // 2)
        contact = tech.PRES_CONTACT_LENGTH.nm
        for number in range(slots):
            left = first + number * (slot + space)
            drawing.add(tech.LICON, Box(left, base - contact, left + slot, base))
            drawing.add(tech.LICON, Box(left, base + length, left + slot, base + length + contact))

        for top in (False, True):
            box = self.head_box(row, finger, finger, top)
            drawing.add(tech.LI, box)
            cut_array(drawing, tech.MCON, box, tech.MCON_SIZE, tech.MCON_SPACE,
                      tech.MET1_MCON_ENCLOSURE.nm, tech.MET1_MCON_ENCLOSURE.nm)

    def _track(self, drawing: Drawing, link: Link, level: int, ring: GuardRing, rank: int = 0) -> None:
        """Stubs from the heads into the channel, and the met2 track that joins them; a terminal of rank k
        on its side runs k staggers further out, so that every terminal pin can be left from below."""
        low, _ = self.channel_box(link.channel)
        y0 = low + CHANNEL_MARGIN_NM + level * TRACK_PITCH_NM
        y1 = y0 + TRACK_WIDTH_NM
        half, via = STUB_WIDTH_NM // 2, tech.VIA1_SIZE.nm // 2
        xs = []
        for end in link.ends:
            x = self.group_x(end.position)
            bar = self.head_box(end.row, self.group_finger(end.position),
                                self.group_finger(end.position) + self.parallel - 1, end.top)
            drawing.add(tech.MET1, bar)
            stub = Box(x - half, bar.y1, x + half, y1) if end.top else Box(x - half, y0, x + half, bar.y0)
            drawing.add(tech.MET1, stub)
            centre = (y0 + y1) // 2
            drawing.add(tech.VIA1, Box(x - via, centre - via, x + via, centre + via))
            xs.append(x)

        x0, x1 = min(xs) - half, max(xs) + half
        if not link.side:
            drawing.add(tech.MET2, Box(x0, y0, x1, y1))
            return

        # terminal: out across the ring, pin at the far end
        outer = ring.outer_box.grow(tech.PSDM_TAP_ENCLOSURE.nm)
        reach = PIN_LENGTH_NM + rank * PIN_STAGGER_NM
        if link.side == "left":
            track = Box(outer.x0 - reach, y0, x1, y1)
            pin = Box(track.x0, y0, track.x0 + PIN_LENGTH_NM, y1)
        else:
            track = Box(x0, y0, outer.x1 + reach, y1)
            pin = Box(track.x1 - PIN_LENGTH_NM, y0, track.x1, y1)
        drawing.add(tech.MET2, track)
        drawing.pin(link.net, tech.MET2, pin)

    def drawing(self) -> Drawing:
        drawing = Drawing()
        ring = self.ring()
        drawing.extend(ring.drawing(), with_pins=True)

        for row in range(self.rows):
            for finger in range(self.fingers):
                self._finger(drawing, row, finger)

        # implants and markers over the whole array
        poly = self.poly_box()
        drawing.add(tech.URPM, poly.grow(tech.PRES_URPM_ENCLOSURE.nm))
        drawing.add(tech.NPC, poly.grow(tech.PRES_NPC_ENCLOSURE.nm))
        drawing.add(tech.PSDM, ring.inner_box)

        # dummies of every row: both heads to the ring
        inner = ring.inner_box
        for row in range(self.rows):
            for top in (False, True):
                bar = self.head_box(row, 0, self.dummies - 1, top)
                drawing.add(tech.MET1, Box(inner.x0, bar.y0, bar.x1, bar.y1))
                bar = self.head_box(row, self.fingers - self.dummies, self.fingers - 1, top)
                drawing.add(tech.MET1, Box(bar.x0, bar.y0, inner.x1, bar.y1))

        # series jumpers and terminals, a track each
        for channel in range(self.rows + 1):
            tracks = self.tracks(channel)
            for link, level in tracks:
                rank = sum(1 for other, below in tracks if other.side and other.side == link.side and below < level)
                self._track(drawing, link, level, ring, rank)
        return drawing
