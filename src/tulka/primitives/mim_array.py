# ==============================================================================
# mim_array.py  common-centroid cap_mim_m3_1 array, dummy ring optional
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Box, Drawing, cut_array
from .base import Primitive, check_count, check_grid, check_kit, require

# plate routing around the array
BUS_GAP_NM = 1700             # capm edge to the near edge of a met3 bus
MET3_BUS_NM = 1000
MET5_BUS_GAP_NM = 3000        # capm edge to the near edge of a met5 bus
STACK_PAD_NM = 250            # half a least-area met3 pad of a via stack up to a met5 bus
MET4_INSET_NM = tech.CAPM_VIA3_ENCLOSURE.nm - tech.MET4_VIA3_ENCLOSURE.nm
MET5_INSET_NM = 100           # per side of a column, so neighbouring met5 strips keep m5.2
MET5_OVERHANG_NM = 200        # met5 past the met4 landing of its vias
VIA4_BAND_NM = tech.VIA4_SIZE.nm + 2 * tech.MET4_VIA4_ENCLOSURE.nm
VIA_BAND_GAP_NM = 200         # via3 clear of the via4 band

# A capacitor's top plate leaves on met5 and its bottom plate on met3, one
# above the array and the other below; the second capacitor takes the other
# sides, so no bus crosses a plate of the other capacitor.
DIRECTIONS = {"A": ("up", "down"), "B": ("down", "up")}


@dataclass(frozen=True)
class MimArray(Primitive):
    """One or two capacitors of square cap_mim_m3_1 units in columns.

    Each column holds the units of one capacitor on one met3 bottom plate,
    their top plates joined on met4. Columns are ordered ABBA (mirrored), so
    both capacitors share one centroid. A dummy column on each side and a
    dummy unit at both ends of every column form the dummy ring; each dummy's
    top plate is tied to its column's bottom plate. A single capacitor that
    needs no matching, such as a compensation capacitor, may leave the ring out.
    """

    unit: float = 10.0
    units: int = 20
    capacitors: int = 2
    columns: int = 2
    dummy_ring: bool = True
    name: str = "mim_array"
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_grid("unit size", self.unit)
        least = self.least_unit()
        require(self.unit >= least - 1e-9,
                f"unit size {self.unit} um is under {least:.2f} um, the least unit that holds the met5 "
                f"strip ({tech.MET5_WIDTH.name}) and the via4 landing of a top plate")
        check_count("units per capacitor", self.units)
        check_count("columns per capacitor", self.columns)
        require(self.capacitors in (1, 2), f"capacitor count {self.capacitors} is not 1 or 2")
        require(self.units % self.columns == 0,
                f"{self.units} units per capacitor do not fill {self.columns} columns")
        require(self.capacitors == 1 or self.columns % 2 == 0,
                f"columns per capacitor {self.columns} is odd; two capacitors need an even count")
        require(isinstance(self.dummy_ring, bool), f"dummy ring {self.dummy_ring!r} is not True or False")
        require(self.dummy_ring or self.capacitors == 1,
                f"{self.name} leaves out its dummy ring, which only a single capacitor may do; "
                "a matched pair keeps its ring")

    @staticmethod
    def least_unit() -> float:
        """Least unit that holds a top plate's met5 strip and its via4 landing beside the via3."""
        landing = 2 * MET4_INSET_NM + VIA4_BAND_NM + VIA_BAND_GAP_NM + tech.VIA3_SIZE.nm \
            + 2 * tech.CAPM_VIA3_ENCLOSURE.nm
        return tech.um(max(tech.MET5_WIDTH.nm + 2 * MET5_INSET_NM, landing))

    # ------------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------------

    @property
    def rows(self) -> int:
        return self.units // self.columns

    @property
    def margin(self) -> int:
        """Dummy units at each end of a column, and dummy columns at each side."""
        return 1 if self.dummy_ring else 0

    @property
    def last_row(self) -> int:
        """Index of the last unit drawn in a column."""
        return self.rows + 2 * self.margin - 1

    def order(self) -> str:
        """Column letters, with dummy columns D at both ends when the ring is drawn."""
        if not self.dummy_ring:
            return "A" * self.columns
        if self.capacitors == 1:
            return "D" + "A" * self.columns + "D"
        half = "".join("AB"[index % 2] for index in range(self.columns))
        return "D" + half + half[::-1] + "D"

    def owner(self, column: int) -> str:
        """Capacitor whose bottom plate a column's met3 joins."""
        letter = self.order()[column]
        if letter != "D":
            return letter
        return "A" if column == 0 or self.capacitors == 1 else "B"

    @property
    def pitch_x(self) -> int:
        return tech.nm(self.unit) + 2 * tech.MET3_CAPM_ENCLOSURE.nm + tech.BOTTOM_PLATE_SPACE.nm

    @property
    def pitch_y(self) -> int:
        return tech.nm(self.unit) + tech.CAPM_SPACE.nm

    def capm(self, column: int, row: int) -> Box:
        x, y = column * self.pitch_x, row * self.pitch_y
        return Box(x, y, x + tech.nm(self.unit), y + tech.nm(self.unit))

    @property
    def top(self) -> int:
        return self.capm(0, self.last_row).y1

    def via4_band(self, column: int, row: int, way: str) -> Box:
        """met4 strip that takes the top plate's via4 row, at the bus side of a unit."""
        unit = self.capm(column, row)
        if way == "up":
            y1 = unit.y1 - MET4_INSET_NM
            return Box(unit.x0 + MET5_INSET_NM, y1 - VIA4_BAND_NM, unit.x1 - MET5_INSET_NM, y1)
        y0 = unit.y0 + MET4_INSET_NM
        return Box(unit.x0 + MET5_INSET_NM, y0, unit.x1 - MET5_INSET_NM, y0 + VIA4_BAND_NM)

    def nets(self, letter: str) -> tuple[str, str]:
        index = "AB".index(letter)
        return f"top{index}", f"bot{index}"

    # ------------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------------

    def ports(self) -> list[str]:
        ports = []
        for letter in "AB"[:self.capacitors]:
            ports += list(self.nets(letter))
        return ports

    def spice(self) -> str:
        size = f"w={self.unit:g} l={self.unit:g}"
        ring = "dummy ring" if self.dummy_ring else "no dummies"
        lines = [f"* {self.name}: {self.capacitors} x {self.units} cap_mim_m3_1 units of {self.unit:g} um, "
                 f"columns {self.order()}, {ring}",
                 f".subckt {self.name} {' '.join(self.ports())}"]
        ends = (0, self.last_row) if self.dummy_ring else ()
        for column, letter in enumerate(self.order()):
            bottom = self.nets(self.owner(column))[1]
            for row in range(self.last_row + 1):
                if letter == "D" or row in ends:
                    lines.append(f"XD{column}_{row} {bottom} {bottom} {tech.CAP_MIM} {size}")
                else:
                    top_net, bottom_net = self.nets(letter)
                    lines.append(f"XC{column}_{row} {top_net} {bottom_net} {tech.CAP_MIM} {size}")
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    # ------------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------------

    def met5_gap(self) -> int:
        """capm edge to a met5 bus. Where the other capacitor's met3 bus shares the side, a via stack
        reaching the met5 bus from below keeps its met3 pad capm.2b from that bus."""
        if self.capacitors == 1:
            return MET5_BUS_GAP_NM
        shared = BUS_GAP_NM + MET3_BUS_NM + tech.BOTTOM_PLATE_SPACE.nm + STACK_PAD_NM - tech.MET5_WIDTH.nm // 2
        return max(MET5_BUS_GAP_NM, shared)

    def drawing(self) -> Drawing:
        drawing = Drawing()
        order = self.order()
        enclosure = tech.MET3_CAPM_ENCLOSURE.nm
        via3, via3_space = tech.VIA3_SIZE.nm, tech.CAPM_VIA3_SPACE.nm
        # without dummies the bottom plate only has to enclose the capm (capm.3)
        tie_reach = via3_space + via3 + tech.MET3_VIA3_ENCLOSURE.nm if self.dummy_ring else enclosure
        last = self.last_row
        first_active, last_active = self.margin, self.margin + self.rows - 1
        bottom_bus = Box(0, -BUS_GAP_NM - MET3_BUS_NM, 0, -BUS_GAP_NM)
        top_bus = Box(0, self.top + BUS_GAP_NM, 0, self.top + BUS_GAP_NM + MET3_BUS_NM)
        met5_gap = self.met5_gap()
        met5_low = Box(0, -met5_gap - tech.MET5_WIDTH.nm, 0, -met5_gap)
        met5_high = Box(0, self.top + met5_gap, 0, self.top + met5_gap + tech.MET5_WIDTH.nm)
        bus_columns: dict[tuple[str, str, str], list[Box]] = {}

        for column, letter in enumerate(order):
            first, final = self.capm(column, 0), self.capm(column, last)
            x0, x1 = first.x0, first.x1

            # bottom plate, out to its bus
            owner = self.owner(column)
            _, bottom_way = DIRECTIONS[owner]
            strip = Box(x0 - enclosure, first.y0 - tie_reach, x1 + enclosure, final.y1 + tie_reach)
            bus = bottom_bus if bottom_way == "down" else top_bus
            strip = strip.union(Box(strip.x0, bus.y0, strip.x1, bus.y1))
            drawing.add(tech.MET3, strip)
            bus_columns.setdefault((tech.MET3.name, bottom_way, owner), []).append(strip)

            # units with their top-plate vias; Magic splits a via3 array under via4 into
            # slivers narrower than mimcc's width rule, so via4 lands beside them
            top_way = DIRECTIONS[letter][0] if letter != "D" else ""
            landing_row = last_active if top_way == "up" else first_active
            band = self.via4_band(column, landing_row, top_way) if top_way else None
            for row in range(last + 1):
                unit = self.capm(column, row)
                drawing.add(tech.CAPM, unit)
                area = unit
                if band is not None and row == landing_row:
                    reach = VIA_BAND_GAP_NM - tech.CAPM_VIA3_ENCLOSURE.nm
                    area = Box(unit.x0, unit.y0, unit.x1, band.y0 - reach) if top_way == "up" else \
                        Box(unit.x0, band.y1 + reach, unit.x1, unit.y1)
                cut_array(drawing, tech.VIA3, area, tech.VIA3_SIZE, tech.VIA3_SPACE,
                          tech.CAPM_VIA3_ENCLOSURE.nm, tech.CAPM_VIA3_ENCLOSURE.nm)

            # dummy top plates tied to the bottom plate past the outer capm edges
            if self.dummy_ring:
                low_tie = Box(x0, first.y0 - via3_space - via3, x1, first.y0 - via3_space)
                high_tie = Box(x0, final.y1 + via3_space, x1, final.y1 + via3_space + via3)
                for tie in (low_tie, high_tie):
                    cut_array(drawing, tech.VIA3, tie, tech.VIA3_SIZE, tech.VIA3_SPACE,
                              tech.CAPM_VIA3_ENCLOSURE.nm, 0)
                over = tech.MET4_VIA3_ENCLOSURE.nm
                if letter == "D":
                    drawing.add(tech.MET4, Box(x0 + MET4_INSET_NM, low_tie.y0 - over, x1 - MET4_INSET_NM,
                                               high_tie.y1 + over))
                    continue
                drawing.add(tech.MET4, Box(x0 + MET4_INSET_NM, low_tie.y0 - over, x1 - MET4_INSET_NM,
                                           first.y1 - MET4_INSET_NM))
                drawing.add(tech.MET4, Box(x0 + MET4_INSET_NM, final.y0 + MET4_INSET_NM, x1 - MET4_INSET_NM,
                                           high_tie.y1 + over))

            # active top plate, up to met5 at the unit nearest its bus
            plate = Box(x0 + MET4_INSET_NM, self.capm(column, first_active).y0 + MET4_INSET_NM,
                        x1 - MET4_INSET_NM, self.capm(column, last_active).y1 - MET4_INSET_NM)
            drawing.add(tech.MET4, plate)
            landing = self.capm(column, landing_row)
            met5_bus = met5_high if top_way == "up" else met5_low
            strip5 = Box(x0 + MET5_INSET_NM, min(landing.y0 - MET5_OVERHANG_NM, met5_bus.y0),
                         x1 - MET5_INSET_NM, max(landing.y1 + MET5_OVERHANG_NM, met5_bus.y1))
            drawing.add(tech.MET5, strip5)
            placed = cut_array(drawing, tech.VIA4, band, tech.VIA4_SIZE, tech.VIA4_SPACE,
                               tech.MET5_VIA4_ENCLOSURE.nm, tech.MET4_VIA4_ENCLOSURE.nm)
            require(placed > 0, f"no via4 fits a {self.unit} um unit of {self.name}")
            bus_columns.setdefault((tech.MET5.name, top_way, letter), []).append(strip5)

        # buses across their columns, with the pins
        for (layer_name, way, letter), strips in bus_columns.items():
            layer = tech.MET3 if layer_name == tech.MET3.name else tech.MET5
            if layer is tech.MET3:
                rail = bottom_bus if way == "down" else top_bus
                net = self.nets(letter)[1]
            else:
                rail = met5_low if way == "down" else met5_high
                net = self.nets(letter)[0]
            drawing.pin(net, layer, Box(min(s.x0 for s in strips), rail.y0, max(s.x1 for s in strips), rail.y1))
        return drawing
