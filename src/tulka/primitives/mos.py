# ==============================================================================
# mos.py  transistor rows with shared diffusion, and their rings
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from ..layout import Box, Drawing, cut_array, cut_positions, snap_down, snap_up
from .base import Primitive, check_count, check_grid, check_kit, require
from .guard_ring import GuardRing

# ------------------------------------------------------------------------------
# Row geometry in nm, diffusion from y = 0 to y = W
# ------------------------------------------------------------------------------

STRAP_WIDTH_NM = 260          # met1 over a via1 with via.4a on both sides
BUS_WIDTH_NM = 300
BUS_PITCH_NM = 500
TOP_BUS_GAP_NM = 400          # diffusion top to the first source/drain bus
BOTTOM_BUS_TOP_NM = -800      # top edge of the first gate bus
CONNECTOR_GAP_NM = 200        # row to the first top-to-bottom connector

# The gate licon sits this far under the diffusion, past licon.14, so that its
# li pad keeps li.3 from the source/drain li and its met1 keeps m1.2 from the
# source/drain straps.
GATE_CONTACT_GAP_NM = 290

RING_CLEARANCE = tech.DIFFTAP_SPACE

END_NM = tech.LICON_GATE_SPACE.nm + tech.LICON_SIZE.nm + tech.DIFF_LICON_ENCLOSURE_ONE_SIDE.nm
SOURCE_DRAIN_NM = 2 * tech.LICON_GATE_SPACE.nm + tech.LICON_SIZE.nm
assert END_NM >= tech.DIFF_GATE_EXTENSION.nm


def check_device(device: str, w: float, l: float) -> tech.MosDevice:
    """Checks a device name, W per finger and L; returns the device."""
    require(device in tech.MOS_DEVICES,
            f"device {device} is not one of {', '.join(tech.MOS_DEVICES)}")
    kind = tech.MOS_DEVICES[device]
    check_grid("W", w)
    check_grid("L", l)
    least_w = tech.GATE_MIN_WIDTH
    require(w >= least_w.um - 1e-9,
            f"{device} W {w:.3f} um is under the kit's minimum of {least_w.um:.2f} um ({least_w.name})")
    require(l >= kind.l_min.um - 1e-9,
            f"{device} L {l:.3f} um is under the minimum of {kind.l_min.um:.2f} um ({kind.l_min.name})")
    if kind.l_max is not None:
        require(l <= kind.l_max.um + 1e-9,
                f"{device} L {l:.3f} um is over the maximum of {kind.l_max.um:.2f} um ({kind.l_max.name})")
    return kind


@dataclass(frozen=True)
class Row:
    """One diffusion strip: the net of every source/drain column and every gate.

    Gate k lies between columns k and k + 1. Buses for the column nets run on
    met2 above the row and buses for the gate nets below it. A net found on
    both sides is joined by a met2 connector right of the row. Buses of the
    body net carry a pin of that net, which the ring ties to itself.
    """

    device: str
    w: float
    l: float
    columns: tuple[str, ...]
    gates: tuple[str, ...]

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        require(len(self.gates) >= 1, "a row needs one gate or more")
        require(len(self.columns) == len(self.gates) + 1,
                f"{len(self.columns)} columns do not fit {len(self.gates)} gates")

    @property
    def kind(self) -> tech.MosDevice:
        return tech.MOS_DEVICES[self.device]

    @property
    def pitch(self) -> int:
        return tech.nm(self.l) + SOURCE_DRAIN_NM

    def column_x(self, column: int) -> int:
        """Centre of a source/drain column."""
        return END_NM - tech.LICON_GATE_SPACE.nm - tech.LICON_SIZE.nm // 2 + column * self.pitch

    def gate_box(self, gate: int) -> Box:
        x0 = self.column_x(gate) + tech.LICON_SIZE.nm // 2 + tech.LICON_GATE_SPACE.nm
        return Box(x0, 0, x0 + tech.nm(self.l), tech.nm(self.w))

    def gate_x(self, gate: int) -> int:
        """Centre of a gate's contact, on the grid when L is an odd count of grid steps."""
        box = self.gate_box(gate)
        return snap_down((box.x0 + box.x1) // 2)

    def diff_box(self) -> Box:
        return Box(0, 0, self.column_x(len(self.columns) - 1) + self.column_x(0), tech.nm(self.w))

    def devices(self) -> list[tuple[str, str, str]]:
        """(one side, gate, other side) of every finger, left to right."""
        return [(self.columns[k], self.gates[k], self.columns[k + 1]) for k in range(len(self.gates))]

    # ------------------------------------------------------------------------------
    # Buses
    # ------------------------------------------------------------------------------

    def joined(self) -> list[str]:
        body = self.kind.body
        gate_nets = set(self.gates)
        return [net for net in dict.fromkeys(self.columns) if net in gate_nets and net != body]

    def bus_order(self, nets: tuple[str, ...]) -> list[str]:
        """Distinct nets from the row outwards; joined nets outermost, nested."""
        joined = self.joined()
        return [net for net in dict.fromkeys(nets) if net not in joined] + \
               [net for net in joined if net in nets]

    def top_bus(self, level: int) -> tuple[int, int]:
        y0 = tech.nm(self.w) + TOP_BUS_GAP_NM + level * BUS_PITCH_NM
        return y0, y0 + BUS_WIDTH_NM

    def bottom_bus(self, level: int) -> tuple[int, int]:
        y1 = BOTTOM_BUS_TOP_NM - level * BUS_PITCH_NM
        return y1 - BUS_WIDTH_NM, y1

    # ------------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------------

    def drawing(self) -> Drawing:
        drawing = Drawing()
        width = tech.nm(self.w)
        diff = self.diff_box()
        drawing.add(tech.DIFF, diff)

        half_licon = tech.LICON_SIZE.nm // 2
        half_strap = STRAP_WIDTH_NM // 2
        li_over = tech.LI_LICON_ENCLOSURE.nm
        mcon_over = tech.MET1_MCON_ENCLOSURE.nm

        # source/drain columns: licon, li strip, mcon, met1 strap up to the bus
        top_nets = self.bus_order(self.columns)
        column_taps: dict[str, list[int]] = {net: [] for net in top_nets}
        for column, net in enumerate(self.columns):
            x = self.column_x(column)
            ys = cut_positions(0, width, tech.LICON_SIZE.nm, tech.LICON_SPACE.nm,
                               tech.DIFF_LICON_ENCLOSURE_ONE_SIDE.nm)
            for y in ys:
                drawing.add(tech.LICON, Box(x - half_licon, y, x + half_licon, y + tech.LICON_SIZE.nm))
            strip = _least_area(Box(x - half_licon, ys[0] - li_over, x + half_licon,
                                    ys[-1] + tech.LICON_SIZE.nm + li_over))
            drawing.add(tech.LI, strip)
            mcons = cut_positions(strip.y0, strip.y1, tech.MCON_SIZE.nm, tech.MCON_SPACE.nm, 0)
            for y in mcons:
                drawing.add(tech.MCON, Box(x - half_licon, y, x + half_licon, y + tech.MCON_SIZE.nm))
            bus_y0, _ = self.top_bus(top_nets.index(net))
            via_top = bus_y0 + (BUS_WIDTH_NM + tech.VIA1_SIZE.nm) // 2
            drawing.add(tech.MET1, Box(x - half_strap, mcons[0] - mcon_over,
                                       x + half_strap, via_top + tech.MET1_VIA1_ENCLOSURE.nm))
            column_taps[net].append(x)

        # gates: poly from the contact to the endcap, licon, li pad, mcon, met1 stub
        bottom_nets = self.bus_order(self.gates)
        gate_taps: dict[str, list[int]] = {net: [] for net in bottom_nets}
        licon_y1 = -GATE_CONTACT_GAP_NM
        licon_y0 = licon_y1 - tech.LICON_SIZE.nm
        for gate, net in enumerate(self.gates):
            box = self.gate_box(gate)
            x = self.gate_x(gate)
            drawing.add(tech.POLY, Box(box.x0, licon_y0 - tech.POLY_LICON_ENCLOSURE_ONE_SIDE.nm,
                                       box.x1, width + tech.POLY_ENDCAP.nm))
            drawing.add(tech.LICON, Box(x - half_licon, licon_y0, x + half_licon, licon_y1))
            drawing.add(tech.LI, _least_area(Box(x - half_licon, licon_y0 - li_over,
                                                 x + half_licon, licon_y1 + li_over), grow_up=False))
            drawing.add(tech.MCON, Box(x - half_licon, licon_y0, x + half_licon, licon_y1))
            _, bus_y1 = self.bottom_bus(bottom_nets.index(net))
            via_bottom = bus_y1 - (BUS_WIDTH_NM + tech.VIA1_SIZE.nm) // 2
            drawing.add(tech.MET1, Box(x - half_strap, via_bottom - tech.MET1_VIA1_ENCLOSURE.nm,
                                       x + half_strap, licon_y1 + mcon_over))
            gate_taps[net].append(x)

        # npc over every gate contact
        npc = tech.NPC_POLY_LICON_ENCLOSURE.nm
        drawing.add(tech.NPC, Box(self.gate_x(0) - half_licon - npc, licon_y0 - npc,
                                  self.gate_x(len(self.gates) - 1) + half_licon + npc, licon_y1 + npc))

        self._markers(drawing, diff)
        self._buses(drawing, column_taps, gate_taps)
        return drawing

    def _markers(self, drawing: Drawing, diff: Box) -> None:
        kind = self.kind
        implant = tech.NSDM if kind.polarity == "n" else tech.PSDM
        drawing.add(implant, diff.grow(tech.IMPLANT_DIFF_ENCLOSURE.nm))

        # diffusion reaches past every gate, so its box grown covers lvtn.4b
        lvtn = diff.grow(tech.LVTN_GATE_ENCLOSURE.nm)
        drawing.add(tech.LVTN, lvtn)
        if kind.thick:
            poly = Box(diff.x0, -GATE_CONTACT_GAP_NM - tech.LICON_SIZE.nm - tech.POLY_LICON_ENCLOSURE_ONE_SIDE.nm,
                       diff.x1, diff.y1 + tech.POLY_ENDCAP.nm)
            drawing.add(tech.HVI, diff.union(poly).grow(tech.HVNTM_DIFF_ENCLOSURE.nm))
            drawing.add(tech.HVNTM, diff.grow(tech.HVNTM_DIFF_ENCLOSURE.nm))
            drawing.add(tech.NATIVE, lvtn)

    def _buses(self, drawing: Drawing, top: dict[str, list[int]], bottom: dict[str, list[int]]) -> None:
        reach = tech.VIA1_SIZE.nm // 2 + tech.MET2_VIA1_ENCLOSURE.nm
        half_via = tech.VIA1_SIZE.nm // 2
        joined = self.joined()
        right = max(self.diff_box().x1, max(max(xs) for xs in top.values()) + reach)
        connector_x = {net: right + CONNECTOR_GAP_NM + index * BUS_PITCH_NM for index, net in enumerate(joined)}

        for side, taps in (("top", top), ("bottom", bottom)):
            for level, (net, xs) in enumerate(taps.items()):
                y0, y1 = self.top_bus(level) if side == "top" else self.bottom_bus(level)
                x0, x1 = min(xs) - reach, max(xs) + reach
                if net in connector_x:
                    x1 = connector_x[net] + BUS_WIDTH_NM
                bus = Box(x0, y0, x1, y1)
                centre = (y0 + y1) // 2
                for x in xs:
                    drawing.add(tech.VIA1, Box(x - half_via, centre - half_via, x + half_via, centre + half_via))
                if side == "top" or net not in joined:
                    drawing.pin(net, tech.MET2, bus)
                else:
                    drawing.add(tech.MET2, bus)

        for net, x in connector_x.items():
            y0, _ = self.bottom_bus(list(bottom).index(net))
            _, y1 = self.top_bus(list(top).index(net))
            drawing.add(tech.MET2, Box(x, y0, x + BUS_WIDTH_NM, y1))


def _least_area(box: Box, grow_up: bool = True) -> Box:
    """Lengthens a 0.17 um wide li shape until it meets li.6."""
    least = snap_up(round(tech.LI_MIN_AREA_UM2.um * 1e6) // box.width + 1)
    short = least - box.height
    if short <= 0:
        return box
    if grow_up:
        below = snap_up(short // 2)
        return Box(box.x0, box.y0 - below, box.x1, box.y1 + snap_up(short - below))
    return Box(box.x0, box.y0 - snap_up(short), box.x1, box.y1)


# ------------------------------------------------------------------------------
# Ring around rows
# ------------------------------------------------------------------------------

def ring_kind(device: str) -> str:
    return "p" if tech.MOS_DEVICES[device].polarity == "n" else "n"


def enclose(content: Drawing, kind: str, width: float = 0.34) -> Drawing:
    """Content inside a guard ring; pins of the ring's net are tied to the ring."""
    box = content.bbox().grow(RING_CLEARANCE.nm)
    inner = Box(-snap_up(-box.x0), -snap_up(-box.y0), snap_up(box.x1), snap_up(box.y1))
    ring = GuardRing(inner=tuple(tech.um(value) for value in (inner.x0, inner.y0, inner.x1, inner.y1)),
                     width=width, kind=kind)
    drawing = Drawing()
    drawing.extend(ring.drawing(), with_pins=True)
    drawing.extend(content)
    outer = ring.outer_box
    for pin in content.pins:
        if pin.net != ring.net:
            drawing.add_pin(pin)
            continue

        # met2 out to the nearer side of the ring, via1 onto its met1
        bus = pin.box
        if bus.x0 - inner.x0 <= inner.x1 - bus.x1:
            drawing.add(tech.MET2, Box(outer.x0, bus.y0, bus.x0, bus.y1))
            side = Box(outer.x0, bus.y0, inner.x0, bus.y1)
        else:
            drawing.add(tech.MET2, Box(bus.x1, bus.y0, outer.x1, bus.y1))
            side = Box(inner.x1, bus.y0, outer.x1, bus.y1)
        placed = cut_array(drawing, tech.VIA1, side, tech.VIA1_SIZE, tech.VIA1_SPACE,
                           tech.MET1_VIA1_ENCLOSURE.nm, (bus.height - tech.VIA1_SIZE.nm) // 2)
        require(placed > 0, f"no via1 fits where the {ring.net} bus meets the ring")
    return drawing


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def device_lines(row: Row, prefix: str, dummy_gate: str | None = None) -> list[str]:
    """One kit device per finger; fingers whose gate is dummy_gate are named D."""
    kind = row.kind
    lines = []
    for number, (one, gate, other) in enumerate(row.devices()):
        letter = "D" if gate == dummy_gate else "M"
        lines.append(f"X{letter}{prefix}{number} {one} {gate} {other} {kind.body} "
                     f"{kind.model} w={row.w:g} l={row.l:g}")
    return lines


# ------------------------------------------------------------------------------
# Primitives drawn as one row
# ------------------------------------------------------------------------------

class RowPrimitive(Primitive):
    """Netlist and ring of a primitive that is one Row; subclasses give row() and summary()."""

    device: str
    dummies: int

    @property
    def body(self) -> str:
        return tech.MOS_DEVICES[self.device].body

    def row(self) -> Row:
        raise NotImplementedError

    def summary(self) -> str:
        raise NotImplementedError

    def spice(self) -> str:
        lines = [f"* {self.name}: {self.summary()}, {self.dummies} dummies per end",
                 f".subckt {self.name} {' '.join(self.ports())}"]
        lines += device_lines(self.row(), "", dummy_gate=self.body)
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)

    def drawing(self) -> Drawing:
        return enclose(self.row().drawing(), ring_kind(self.device))


@dataclass(frozen=True)
class MosRow(RowPrimitive):
    """One transistor of `fingers` fingers of W each, sources outermost.

    Dummy fingers at each end share the end column's net and have their gates
    on the body net (vss for NMOS, vdd for PMOS).
    """

    device: str = "nfet_01v8_lvt"
    w: float = 1.0
    l: float = 0.5
    fingers: int = 2
    dummies: int = 0
    name: str = "mos_row"
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_device(self.device, self.w, self.l)
        check_count("finger count", self.fingers)
        check_count("dummies per end", self.dummies, least=0)

    def row(self, suffix: str = "") -> Row:
        columns = [f"s{suffix}" if column % 2 == 0 else f"d{suffix}" for column in range(self.fingers + 1)]
        columns = [columns[0]] * self.dummies + columns + [columns[-1]] * self.dummies
        gates = [self.body] * self.dummies + [f"g{suffix}"] * self.fingers + [self.body] * self.dummies
        return Row(self.device, self.w, self.l, tuple(columns), tuple(gates))

    def ports(self) -> list[str]:
        return ["d", "g", "s", self.body]

    def summary(self) -> str:
        return f"{self.device} {self.fingers} fingers of {self.w:g} / {self.l:g} um"

    def core(self, suffix: str = "") -> Drawing:
        return self.row(suffix).drawing()
