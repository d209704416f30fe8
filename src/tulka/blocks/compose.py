# ==============================================================================
# compose.py  blocks of placed primitives and their routes
# ==============================================================================

import functools
import json
from dataclasses import dataclass, field

from .. import tech
from ..layout import Box, Drawing, Pin, cut_positions, snap_down, snap_up
from ..primitives import DiffPair, MimArray, Mirror, MosRow, ResistorArray, RowGroup
from ..primitives.base import Primitive, require
from ..primitives.row_group import least_offset
from ..primitives.sheet import SPACINGS
from ..routing import Router
from ..tech import Layer, Rule
from . import supply
from .supply import SUPPLIES

ORIENTATIONS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}

# ------------------------------------------------------------------------------
# Track grid in nm
# ------------------------------------------------------------------------------

TRACK_WIDTH = 400             # met3, a via2 with via2.5 on both sides and more
TRACK_PITCH = TRACK_WIDTH + tech.MET3_SPACE.nm
RISER_WIDTH = tech.VIA2_SIZE.nm + 2 * tech.MET2_VIA2_ENCLOSURE.nm
JOG_PITCH = 700               # met3 jogs out of one side of an instance
ENTRY = 250                   # instance edge to the via row of its jogs
PORT_PIN = 500                # met2 of a port at the block's bottom or top edge
EDGE_MARGIN = 300             # last track to the block's edge
JOG_PAD = tech.VIA2_SIZE.nm // 2 + tech.MET3_VIA2_ENCLOSURE.nm
FIRST_TRACK = ENTRY + JOG_PAD + tech.MET3_SPACE.nm
LEFT_GAP = JOG_PITCH          # last trunk to the first instance
SIDE_GAP = tech.BOTTOM_PLATE_SPACE.nm + JOG_PITCH


def oriented(drawing: Drawing, orientation: str) -> Drawing:
    """A drawing flipped as an instance orientation asks, moved to the origin."""
    require(orientation in ORIENTATIONS,
            f"orientation {orientation} is not one of {', '.join(ORIENTATIONS)}")
    sx, sy = ORIENTATIONS[orientation]

    def flip(box: Box) -> Box:
        xs = sorted((sx * box.x0, sx * box.x1))
        ys = sorted((sy * box.y0, sy * box.y1))
        return Box(xs[0], ys[0], xs[1], ys[1])

    flipped = Drawing()
    for layer, box in drawing.shapes:
        flipped.add(layer, flip(box))
    flipped.pins = [Pin(pin.net, pin.layer, flip(pin.box), pin.use) for pin in drawing.pins]
    return flipped.to_origin()


def placement(unit: Primitive, orientation: str, origin: tuple[int, int]):
    """The move of a box of unit's own drawing to its place as an instance."""
    sx, sy = ORIENTATIONS[orientation]
    raw = unit.drawing().bbox()
    fx0, fy0 = min(sx * raw.x0, sx * raw.x1), min(sy * raw.y0, sy * raw.y1)

    def move(box: Box) -> Box:
        xs = sorted((sx * box.x0, sx * box.x1))
        ys = sorted((sy * box.y0, sy * box.y1))
        return Box(xs[0] - fx0 + origin[0], ys[0] - fy0 + origin[1], xs[1] - fx0 + origin[0],
                   ys[1] - fy0 + origin[1])

    return move


def least_rise(lower: Drawing, upper: Drawing, spacings) -> int:
    """Least gap from lower's top edge to upper's bottom edge that keeps every spacing between them."""
    top, bottom = lower.bbox().y1, upper.bbox().y0
    need = 0
    for first, second, rule in spacings:
        for a, b in ((first, second), (second, first)):
            for box in lower.boxes(a):
                for other in upper.boxes(b):
                    if box.x1 + rule.nm <= other.x0 or other.x1 + rule.nm <= box.x0:
                        continue
                    need = max(need, rule.nm + (box.y1 - top) - (other.y0 - bottom))
    return snap_up(need)


# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    """A primitive placed in a block: its nets, lower-left corner and orientation."""

    name: str
    unit: Primitive
    nets: tuple[tuple[str, str], ...]
    orientation: str = "R0"
    origin: tuple[int, int] = (0, 0)
    currents: tuple[tuple[str, float], ...] = ()   # A through each port of a primitive

    def __post_init__(self):
        ports = self.unit.ports()
        given = [port for port, _ in self.nets]
        require(sorted(given) == sorted(ports) and len(set(given)) == len(given),
                f"instance {self.name} connects {', '.join(given)}, but {self.unit.name} has the ports "
                f"{', '.join(ports)}")
        require(self.orientation in ORIENTATIONS,
                f"orientation {self.orientation} of {self.name} is not one of {', '.join(ORIENTATIONS)}")

    def net(self, port: str) -> str:
        for name, net in self.nets:
            if name == port:
                return net
        raise ValueError(f"instance {self.name} ({self.unit.name}) has no port {port}")

    def current(self, port: str) -> float:
        """The current through one port: a block's from its own instances, a primitive's as given."""
        if isinstance(self.unit, Composed):
            return self.unit.port_currents().get(port, 0.0)
        return dict(self.currents).get(port, 0.0)

    def moved(self, origin: tuple[int, int]) -> "Instance":
        placed = Instance(self.name, self.unit, self.nets, self.orientation, origin, self.currents)
        if "shape" in self.__dict__:
            placed.__dict__["shape"] = self.shape
        return placed

    @functools.cached_property
    def shape(self) -> Drawing:
        """The unit's drawing in its orientation, lower-left corner at the origin."""
        return oriented(self.unit.drawing(), self.orientation)

    @functools.cached_property
    def drawing(self) -> Drawing:
        return self.shape.shifted(*self.origin)

    @property
    def bbox(self) -> Box:
        return self.drawing.bbox()

    def pin(self, port: str) -> Pin:
        """The unit's pin of a port, placed, on the block's net."""
        found = [pin for pin in self.drawing.pins if pin.net == port]
        if not found:
            raise ValueError(f"instance {self.name} ({self.unit.name}) has no pin {port}")
        return Pin(self.net(port), found[0].layer, found[0].box, found[0].use)

    @property
    def body(self) -> str | None:
        """The unit's port of its ring, if it has one; a block's rings are its own instances'."""
        if isinstance(self.unit, Composed):
            return None
        for port in self.unit.ports():
            if port in ("vss", "vdd") and self.shape.boxes(tech.TAP):
                return port
        return None

    def ring(self) -> Box | None:
        taps = self.drawing.boxes(tech.TAP)
        if not taps:
            return None
        box = taps[0]
        for other in taps[1:]:
            box = box.union(other)
        return box


# ------------------------------------------------------------------------------
# Devices of each primitive, for the merged netlist
# ------------------------------------------------------------------------------

def merged_transistor(name: str, drain: str, gate: str, source: str, body: str, device: str, w: float, l: float,
                      fingers: int) -> str:
    """One transistor line of a merged netlist: its fingers as mult, for the mismatch, and as m."""
    model = tech.MOS_DEVICES[device].model
    return f"XM{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} mult={fingers} m={fingers}"


def merged_capacitor(name: str, top: str, bottom: str, side: float, count: int = 1) -> str:
    multiple = f" m={count}" if count > 1 else ""
    return f"XC{name} {top} {bottom} {tech.CAP_MIM} w={side:g} l={side:g}{multiple}"


def transistors(unit: Primitive) -> list[tuple[str, str, str, str, str, float, float, int]]:
    """(suffix, drain port, gate port, source port, device, W, L, fingers) of every transistor."""
    if isinstance(unit, MosRow):
        return [("", "d", "g", "s", unit.device, unit.w, unit.l, unit.fingers)]
    if isinstance(unit, RowGroup):
        return [(f"_{index}", f"d{index}", f"g{index}", f"s{index}", row.device, row.w, row.l, row.fingers)
                for index, row in enumerate(unit.rows)]
    if isinstance(unit, DiffPair):
        return [("_a", "da", "ga", "s", unit.device, unit.unit_w, unit.l, 2 * unit.units),
                ("_b", "db", "gb", "s", unit.device, unit.unit_w, unit.l, 2 * unit.units)]
    if isinstance(unit, Mirror):
        return [("_ref", "ref", "ref", "s", unit.device, unit.unit_w, unit.l, 2 * unit.reference_units),
                ("_out", "out", "ref", "s", unit.device, unit.unit_w, unit.l,
                 2 * unit.ratio * unit.reference_units)]
    return []


def capacitors(unit: Primitive) -> list[tuple[str, str, str, float, int]]:
    """(suffix, top port, bottom port, unit side, units) of every active capacitor."""
    if isinstance(unit, MimArray):
        return [(f"_{index}", f"top{index}", f"bot{index}", unit.unit, unit.units)
                for index in range(unit.capacitors)]
    return []


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Slot:
    """One instance of a floorplan before it is placed."""

    name: str
    unit: Primitive
    nets: dict
    orientation: str = "R0"
    devices: tuple[str, ...] = ()      # names of its devices in the merged netlist
    currents: dict | None = None       # A through each port of a primitive, where known

    def device(self, index: int, suffix: str) -> str:
        return self.devices[index] if index < len(self.devices) else f"{self.name}{suffix}"

    def instance(self) -> Instance:
        return Instance(self.name, self.unit, tuple(self.nets.items()), self.orientation,
                        currents=tuple((self.currents or {}).items()))



@dataclass(frozen=True)
class Connection:
    """One pin (or ring) of an instance and the side of the instance it leaves by."""

    instance: int
    net: str
    side: str                 # "top" or "bottom"
    kind: str                 # "jog" (met2 bus), "met3" or "met5" (a plate's bus), "ring" (ring met1),
                              # "edge" (a block's met2 pin on its edge), "spine" (a block's met5 supply pin)
    box: Box                  # the pin, or the ring's outer tap box, in the instance's own place
    width: int = 0            # a ring's width
    current: float = 0.0      # A through the pin


@dataclass
class Layout:
    instances: list[Instance]
    drawing: Drawing
    rings: list[tuple[str, str, Box]] = field(default_factory=list)
    shapes: list = field(default_factory=list)     # the router's shapes, with their nets where known
    tracks: list[tuple[int, str]] = field(default_factory=list)      # channel and net of every met3 track
    trunks: list[str] = field(default_factory=list)                  # nets of the met2 trunks
    bands: dict[tuple[int, str], Box] = field(default_factory=dict)  # met4 supply band of a channel and net
    spines: dict[str, Box] = field(default_factory=dict)             # met5 spine of each supply


class Composed(Primitive):
    """A block of instances in tiers, each tier a row, with routing channels between them.

    Every pin leaves its instance by the nearer of the instance's top and
    bottom edges, into the channel there. A channel holds one met3 track for
    each of its nets, and every pin reaches its track by a met3 jog out of the
    instance and a met2 riser. Nets in more than one channel, and every port,
    have a met2 trunk at the block's left side; a port's trunk runs on to the
    block's bottom (or top) edge, where its pin is, so that a block placed in
    a bigger one is reached by a straight riser. Side instances stand right of
    the tiers and reach only the bottom and the top channel.

    Supplies keep off the tracks. Each channel that a supply's pins reach
    holds a met3 and met4 band of it, and a met5 spine joins the bands from
    the block's bottom edge, where the supply's pin is at the spine's foot. A
    supply pin leaves by as many exits as its current needs, and a smaller
    block's supply pin reaches its band on met5. Bands, spines and exits are
    sized from the currents, each for its share of the supply's drop limit.
    """

    name: str
    CENTRED = False           # each tier centred on the widest, for a block symmetric about its axis

    def ports(self) -> list[str]:
        raise NotImplementedError

    def tiers(self) -> list[list[Slot]]:
        raise NotImplementedError

    def side(self) -> list[Slot]:
        return []

    def top_ports(self) -> set[str]:
        """Ports whose pins sit on the top edge; every other port's pin sits on the bottom edge."""
        return set()

    def side_ports(self) -> set[str]:
        """Supply ports whose pins sit on the left edge, at the end of their one band, with no spine."""
        return set()

    def summary(self) -> str:
        return ""

    def probed(self) -> set[str]:
        """Nets that benches read or preset, which may reach one pin of an instance below."""
        return set()

    # ------------------------------------------------------------------------------
    # Netlists
    # ------------------------------------------------------------------------------

    def powered(self, slots: list[Slot]) -> list[Slot]:
        """The slots with the current through each port of their primitives, where the block knows it."""
        return slots

    def placed_tiers(self) -> list[list[Slot]]:
        """The tiers as the planner places them, with their currents."""
        tiers = self.tiers()
        flat = self.powered([slot for tier in tiers for slot in tier] + self.side())
        result, start = [], 0
        for tier in tiers:
            result.append(flat[start:start + len(tier)])
            start += len(tier)
        return result + [flat[start:]]

    def slots(self) -> list[Slot]:
        return [slot for tier in self.placed_tiers() for slot in tier]

    def supplies(self) -> list[str]:
        """Ports on supply straps instead of signal tracks."""
        return [port for port in self.ports() if port in SUPPLIES]

    def port_currents(self) -> dict[str, float]:
        """Current through each port, summed over the instances' pins on its net."""
        cached = self.__dict__.get("_port_currents")
        if cached is None:
            cached = {port: 0.0 for port in self.ports()}
            for slot in self.slots():
                instance = slot.instance()
                for port, net in slot.nets.items():
                    if net in cached:
                        cached[net] += instance.current(port)
            object.__setattr__(self, "_port_currents", cached)
        return cached

    def spice_parts(self) -> dict[str, str]:
        """Subcircuit of this block and of every unit below it, lowest first, each once."""
        parts: dict[str, str] = {}
        lines = [f"* {self.name}: {self.summary()}", f".subckt {self.name} {' '.join(self.ports())}"]
        for slot in self.slots():
            if isinstance(slot.unit, Composed):
                for name, text in slot.unit.spice_parts().items():
                    parts.setdefault(name, text)
            else:
                parts.setdefault(slot.unit.name, slot.unit.spice())
            nets = " ".join(slot.nets[port] for port in slot.unit.ports())
            lines.append(f"X{slot.name} {nets} {slot.unit.name}")
        lines += [f".ends {self.name}", ""]
        parts[self.name] = "\n".join(lines)
        return parts

    def spice(self) -> str:
        return "\n".join(self.spice_parts().values())

    def merged_lines(self) -> list[str]:
        """One line for each transistor, its fingers as mult and m, one for each capacitor, and one for each
        block or resistor array below. A device drawn as several rows is one line, its fingers added up."""
        found: dict[str, list] = {}
        capacitor_lines, instance_lines = [], []
        for slot in self.slots():
            if isinstance(slot.unit, (Composed, ResistorArray)):
                nets = " ".join(slot.nets[port] for port in slot.unit.ports())
                instance_lines.append(f"X{slot.name} {nets} {slot.unit.name}")
                continue
            for index, (suffix, drain, gate, source, device, w, l, fingers) in enumerate(transistors(slot.unit)):
                name = slot.device(index, suffix)
                body = slot.nets[tech.MOS_DEVICES[device].body]
                terms = (slot.nets[drain], slot.nets[gate], slot.nets[source], body, device, w, l)
                if name in found:
                    require(found[name][0] == terms, f"device {name} of {self.name} is drawn twice with other "
                                                     f"nets or sizes")
                    found[name][1] += fingers
                else:
                    found[name] = [terms, fingers]
            for index, (suffix, top, bottom, side, count) in enumerate(capacitors(slot.unit)):
                capacitor_lines.append(merged_capacitor(slot.device(index, suffix), slot.nets[top],
                                                        slot.nets[bottom], side, count))
        lines = [merged_transistor(name, *terms, fingers) for name, (terms, fingers) in found.items()]
        return lines + capacitor_lines + instance_lines

    def merged(self) -> str:
        """The block as one subcircuit of merged devices, without dummies, for the benches."""
        return "\n".join([f"* {self.name}: {self.summary()}, merged", f".subckt {self.name} {' '.join(self.ports())}",
                          *self.merged_lines(), f".ends {self.name}", ""])

    def merged_parts(self) -> dict[str, str]:
        """Merged subcircuit of this block and of every block and resistor array below it, lowest first."""
        parts: dict[str, str] = {}
        for slot in self.slots():
            if isinstance(slot.unit, Composed):
                for name, text in slot.unit.merged_parts().items():
                    parts.setdefault(name, text)
            elif isinstance(slot.unit, ResistorArray):
                parts.setdefault(slot.unit.name, slot.unit.spice())
        parts[self.name] = self.merged()
        return parts

    def merged_all(self) -> str:
        return "\n".join(self.merged_parts().values())

    # ------------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------------

    def layout(self) -> Layout:
        cached = self.__dict__.get("_layout")
        if cached is None:
            cached = Planner(self).plan()
            object.__setattr__(self, "_layout", cached)
        return cached

    def drawing(self) -> Drawing:
        return self.layout().drawing

    def rings(self) -> list[dict]:
        """Kind, net and outer tap box in um of every ring, in the block's GDS coordinates."""
        layout = self.layout()
        origin = layout.drawing.bbox()
        rings = []
        for kind, net, box in layout.rings:
            moved = box.shift(-origin.x0, -origin.y0)
            rings.append({"kind": kind, "net": net,
                          "outer": [tech.um(value) for value in (moved.x0, moved.y0, moved.x1, moved.y1)]})
        return rings

    def rings_json(self, generator: str) -> str:
        return json.dumps({"generator": generator, "cell": self.name, "rings": self.rings()}, indent=1) + "\n"


# ------------------------------------------------------------------------------
# Planner
# ------------------------------------------------------------------------------

ROUTED = (tech.MET1, tech.MET2, tech.MET3, tech.MET4, tech.MET5, tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4)
KINDS = {tech.MET2: "jog", tech.MET3: "met3", tech.MET5: "met5"}

# how far an exit must stay inside its pin's ends, by kind
REACH = {"jog": tech.VIA2_SIZE.nm // 2 + tech.MET2_VIA2_ENCLOSURE.nm,
         "met3": tech.VIA2_SIZE.nm // 2 + tech.MET3_VIA2_ENCLOSURE.nm,
         "met5": tech.VIA4_SIZE.nm // 2 + tech.MET5_VIA4_ENCLOSURE.nm,
         "ring": JOG_PITCH,
         "edge": RISER_WIDTH // 2}


class Planner:
    """Places a Composed block's instances in tiers and routes every net between them."""

    def __init__(self, block: Composed):
        self.block = block
        *tiers, sides = block.placed_tiers()
        self.tiers = [[slot.instance() for slot in tier] for tier in tiers]
        self.sides = [slot.instance() for slot in sides]
        self.top = len(self.tiers)
        require(self.top >= 1 and all(self.tiers), f"{block.name} needs one tier or more, none of them empty")
        self.rises: dict[int, int] = {}       # least gap between the tiers about each channel

    # ------------------------------------------------------------------------------
    # Connections
    # ------------------------------------------------------------------------------

    @staticmethod
    def connections(number: int, instance: Instance) -> list[Connection]:
        """Every pin of an instance, and its ring, with the side each leaves by."""
        shape = instance.shape
        box = shape.bbox()
        body = instance.body
        found = []
        if isinstance(instance.unit, Composed):
            for pin in shape.pins:
                require(pin.box.y0 == box.y0 or pin.box.y1 == box.y1,
                        f"pin {pin.net} of block {instance.name} is on neither its bottom nor its top edge")
                side = "bottom" if pin.box.y0 == box.y0 else "top"
                kind = "spine" if pin.layer == tech.MET5 else "edge"
                found.append(Connection(number, instance.net(pin.net), side, kind, pin.box,
                                        current=instance.current(pin.net)))
            return found
        for pin in shape.pins:
            if body is not None and pin.net == body and pin.layer == tech.MET1:
                continue
            kind = KINDS.get(pin.layer)
            require(kind is not None, f"pin {pin.net} of {instance.name} is on {pin.layer.name}, "
                                      f"which no exit leaves from")
            centre = (pin.box.y0 + pin.box.y1) // 2
            side = "top" if box.y1 - centre < centre - box.y0 else "bottom"
            found.append(Connection(number, instance.net(pin.net), side, kind, pin.box,
                                    current=instance.current(pin.net)))
        if body is not None:
            net = instance.net(body)
            top_only = any(c.net == net and c.side == "top" for c in found) and \
                not any(c.net == net and c.side == "bottom" for c in found)
            taps = shape.boxes(tech.TAP)
            ring = taps[0]
            for other in taps[1:]:
                ring = ring.union(other)
            sides = [tap for tap in taps if tap.y0 == ring.y0 and tap.x0 == ring.x0 and tap.x1 == ring.x1]
            require(len(sides) == 1, f"the ring of {instance.name} has no bottom side of its whole width")
            found.append(Connection(number, net, "top" if top_only else "bottom", "ring", ring, sides[0].height))
        return found

    def channel(self, tier: int | None, side: str) -> int:
        """The channel below (side bottom) or above a tier; side instances reach the outer channels."""
        if tier is None:
            return 0 if side == "bottom" else self.top
        return tier if side == "bottom" else tier + 1

    # ------------------------------------------------------------------------------
    # Plan
    # ------------------------------------------------------------------------------

    def plan(self) -> Layout:
        block = self.block

        # each tier a row at the least legal distance, x relative to the tiers' left edge
        rows = []
        for tier in self.tiers:
            row, previous = [], None
            for instance in tier:
                x = 0 if previous is None else least_offset(previous.drawing, instance.shape, SPACINGS)
                if previous is not None and plate_beside(previous, instance):
                    # a block's edge may be a MiM bottom plate, whose keep-out the neighbour's jogs must clear
                    x = snap_up(max(x, previous.bbox.x1 + SIDE_GAP))
                row.append(instance.moved((x, 0)))
                previous = row[-1]
            rows.append(row)
        if block.CENTRED:
            widest = max(row[-1].bbox.x1 for row in rows)
            rows = [[instance.moved((instance.origin[0] + snap_up((widest - row[-1].bbox.x1) // 2), 0))
                     for instance in row] for row in rows]
        sides, previous = [], None
        for instance in self.sides:
            if previous is None:
                x = max(least_offset(row[-1].drawing, instance.shape, SPACINGS) for row in rows)
                x = snap_up(max(x, max(row[-1].bbox.x1 for row in rows) + SIDE_GAP))
            else:
                x = least_offset(previous, instance.shape, SPACINGS)
            sides.append(instance.moved((x, 0)))
            previous = sides[-1].drawing

        # connections and the nets of every channel; supplies go on bands instead of tracks
        placed = [(tier, instance) for tier, row in enumerate(rows) for instance in row] + \
            [(None, instance) for instance in sides]
        connections = []
        for number, (tier, instance) in enumerate(placed):
            for connection in self.connections(number, instance):
                connections.append((self.channel(tier, connection.side), connection))
        supplies = block.supplies()
        power = [(channel, c) for channel, c in connections if c.net in supplies]
        connections = [(channel, c) for channel, c in connections if c.net not in supplies]

        # a probed net on one pin stays inside its instance, unrouted here
        ports = block.ports()
        counts: dict[str, int] = {}
        for _, connection in connections:
            counts[connection.net] = counts.get(connection.net, 0) + 1
        lone = {net for net, count in counts.items() if count < 2 and net not in ports}
        connections = [(channel, c) for channel, c in connections if c.net not in lone & block.probed()]
        nets = [list(dict.fromkeys(c.net for channel, c in connections if channel == index))
                for index in range(self.top + 1)]

        reached = {net for channel_nets in nets for net in channel_nets} | {c.net for _, c in power}
        missing = [port for port in ports if port not in reached]
        require(not missing, f"ports {', '.join(missing)} of {block.name} reach no instance")
        stray = sorted(lone - block.probed())
        require(not stray, f"nets {', '.join(stray)} of {block.name} reach one pin only")

        # left margin: a met2 trunk for each port and each net of more than one channel
        through = [net for net in dict.fromkeys(net for channel_nets in nets for net in channel_nets)
                   if sum(net in channel_nets for channel_nets in nets) > 1 or net in ports]
        # the two halves of a symmetric block name their nets in pairs (xp, xn), so every other trunk goes
        # to the far half of the margin, and no differential pair runs side by side along the block
        through = through[0::2] + through[1::2]
        trunk_x = {net: EDGE_MARGIN + RISER_WIDTH // 2 + index * JOG_PITCH for index, net in enumerate(through)}
        left = snap_up(EDGE_MARGIN + len(through) * JOG_PITCH + LEFT_GAP)

        # a band in each channel that a supply's pins reach, beside the tier that draws more of its current,
        # weighed by count where no current is known; a band's members are its pins' currents and x spans
        bands: list[list[tuple[str, list, bool]]] = []
        for index in range(self.top + 1):
            found = []
            for net in supplies:
                pins = [c for channel, c in power if channel == index and c.net == net]
                if not pins:
                    continue
                members = [(c.current, placed[c.instance][1].origin[0] + c.box.x0,
                            placed[c.instance][1].origin[0] + c.box.x1) for c in pins]
                below = (sum(c.current for c in pins if c.side == "top"), sum(c.side == "top" for c in pins))
                above = (sum(c.current for c in pins if c.side == "bottom"), sum(c.side == "bottom" for c in pins))
                found.append((net, members, below >= above))
            bands.append(found)

        # each spine runs up from the bottom edge near the middle of its net's current, clear of other nets'
        # met5; a spine's width follows from its bands' heights, and a band's from its reach on both sides of
        # the spine
        widths = {net: tech.MET5_WIDTH.nm for net in supplies}
        heights: dict[tuple[int, str], int] = {}
        blocked = self.met5(placed)
        sided = block.side_ports()
        for net in sided:
            channels = [index for index, found in enumerate(bands) if any(other == net for other, _, _ in found)]
            require(len(channels) == 1, f"side port {net} of {block.name} reaches {len(channels)} channels, "
                                        f"not one")
        spine_x: dict[str, tuple[int, int]] = {}
        for _ in range(3):
            spine_x = {}
            for net in supplies:
                if net in sided:
                    # no spine: the band runs to the left edge of the block, where its pin is
                    spine_x[net] = (-left, -left)
                    continue
                members = [member for found in bands for other, group, _ in found if other == net
                           for member in group]
                # a spine crosses the tiers below its highest band, and only their met5 stands in its way
                highest = max(index for index, found in enumerate(bands) for other, _, _ in found if other == net)
                taken = [(x0, x1, other) for other, (x0, x1) in spine_x.items() if other not in sided]
                walls = [(x0, x1, other) for x0, x1, other, tier in blocked if tier is None or tier < highest]
                spine_x[net] = self.spine_place(net, members, widths[net], walls + taken)
            for index, found in enumerate(bands):
                for net, members, _ in found:
                    heights[(index, net)] = supply.band_width(net, supply.band_moment(members, *spine_x[net]))
            track_base, tier_base, band_y, y = self.heights(rows, sides, nets, bands, heights)
            moments = {net: 0.0 for net in supplies}
            for index, found in enumerate(bands):
                for net, members, _ in found:
                    y0, y1 = band_y[(index, net)]
                    moments[net] += sum(member[0] for member in members) * (y0 + y1) / 2
            widths = {net: 0 if net in sided else max(widths[net], supply.spine_width(net, moments[net]))
                      for net in supplies}
        spine_x = {net: (x0 + left, x1 + left) for net, (x0, x1) in spine_x.items()}

        instances = []
        for tier, row in enumerate(rows):
            instances += [instance.moved((instance.origin[0] + left, tier_base[tier])) for instance in row]
        instances += [instance.moved((instance.origin[0] + left, tier_base[0])) for instance in sides]
        straps = Straps(power, band_y, spine_x)
        return Wiring(self.block, instances, connections, nets, track_base, trunk_x, ports, y, straps).route()

    @staticmethod
    def met5(placed: list[tuple[int | None, Instance]]) -> list[tuple[int, int, str | None, int | None]]:
        """x spans of the instances' met5 in tier coordinates, with their nets where known and their tiers
        (None beside the tiers)."""
        found = []
        for tier, instance in placed:
            if isinstance(instance.unit, Composed):
                move = placement(instance.unit, instance.orientation, (instance.origin[0], 0))
                for shape in instance.unit.layout().shapes:
                    if shape.layer == tech.MET5:
                        box = move(shape.box)
                        found.append((box.x0, box.x1, Wiring.inner(instance, shape.net), tier))
                continue
            pins = {(pin.layer, pin.box): instance.net(pin.net) for pin in instance.shape.pins}
            for box in instance.shape.boxes(tech.MET5):
                found.append((box.x0 + instance.origin[0], box.x1 + instance.origin[0],
                              pins.get((tech.MET5, box)), tier))
        return found

    @staticmethod
    def spine_place(net: str, members: list[tuple[float, int, int]], width: int,
                    blocked: list[tuple[int, int, str | None]]) -> tuple[int, int]:
        """The x span of a spine: centred as near the weighted median of its pins' currents as the met5 of
        other nets allows, in tier coordinates and never left of them."""
        require(members, f"supply {net} has no pin")
        total = sum(current for current, _, _ in members)
        centres = sorted(((a + b) // 2, current) for current, a, b in members)
        if total > 0:
            running, middle = 0.0, centres[-1][0]
            for x, current in centres:
                running += current
                if 2 * running >= total:
                    middle = x
                    break
        else:
            middle = centres[0][0]
        space = tech.MET5_SPACE.nm
        walls = [(x0 - space - width, x1 + space) for x0, x1, other in blocked if other != net]
        wanted = max(snap_down(middle - width // 2), 0)
        candidates = {wanted} | {snap_up(high) for _, high in walls} | {snap_down(low) for low, _ in walls}
        for x in sorted((x for x in candidates if x >= 0), key=lambda x: (abs(x - wanted), x)):
            if all(x <= low or x >= high for low, high in walls):
                return (x, x + width)
        raise ValueError(f"no column is free of other nets' met5 for the {net} spine")

    def heights(self, rows, sides, nets, bands, widths):
        """Tracks' bases, tiers' bases, bands' spans and the block's height: a channel holds its bands and
        tracks between the via rows of its jogs, and tiers keep their rules."""
        y = 0
        track_base, tier_base, band_y = [], [], {}
        wide = supply.BAND_SPACE.nm - tech.MET3_SPACE.nm
        for index in range(self.top + 1):
            lower = rows[index - 1] if index > 0 else []
            upper = rows[index] if index < self.top else []
            below = FIRST_TRACK if lower or (index == self.top and sides) else EDGE_MARGIN
            above = FIRST_TRACK if upper else EDGE_MARGIN
            if index == 0 and sides:
                above = max(above, tech.BOTTOM_PLATE_SPACE.nm)
            low = [net for net, _, near_below in bands[index] if near_below]
            high = [net for net, _, near_below in bands[index] if not near_below]
            tracks = len(nets[index]) if nets[index] or low or high else 1

            # a band may be wider than 3 um, which m3.3cd and m4.5ab keep 0.4 um from other metal
            cursor = y + below + (wide if low else 0)
            for net in low:
                band_y[(index, net)] = (cursor, cursor + widths[(index, net)])
                cursor += widths[(index, net)] + supply.BAND_SPACE.nm
            track_base.append(cursor)
            cursor += tracks * TRACK_PITCH + (wide if high and tracks else 0)
            for net in high:
                band_y[(index, net)] = (cursor, cursor + widths[(index, net)])
                cursor += widths[(index, net)] + supply.BAND_SPACE.nm
            trailing = supply.BAND_SPACE.nm - wide if high else tech.MET3_SPACE.nm
            height = cursor - trailing + above - y
            if lower and upper:
                if index not in self.rises:
                    self.rises[index] = least_rise(merge(lower), merge(upper), SPACINGS)
                height = max(height, self.rises[index])
            y += height
            if index < self.top:
                tier_base.append(y)
                tier_top = y + max(instance.bbox.height for instance in rows[index])
                if index == self.top - 1 and sides:
                    side_top = tier_base[0] + max(instance.bbox.height for instance in sides)
                    if side_top > tier_top:
                        tier_top = side_top
                y = tier_top
        return track_base, tier_base, band_y, y


@dataclass
class Straps:
    """The supplies' pins, and the places of their bands and spines."""

    power: list                                    # (channel, connection) of every supply pin
    band_y: dict[tuple[int, str], tuple[int, int]]
    spine_x: dict[str, tuple[int, int]]


def plate_beside(left: Instance, right: Instance) -> bool:
    """A MiM bottom plate may face the other's jogs: beside a block, or a MiM array within capm.2b of the
    first exit that the other's pins would take (the leftmost place on each pin)."""
    if isinstance(left.unit, Composed) or isinstance(right.unit, Composed):
        return True
    for mim, other, facing in ((left, right, "left"), (right, left, "right")):
        if not isinstance(mim.unit, MimArray):
            continue
        box = other.shape.bbox()
        for pin in other.shape.pins:
            kind = KINDS.get(pin.layer)
            if kind is None:
                continue
            x = Wiring.place(pin.box, REACH[kind], [])
            if x is None:
                # no exit fits the pin, which the router refuses later; keep the gap meanwhile
                return True
            distance = x - JOG_PAD - box.x0 if facing == "left" else box.x1 - (x + JOG_PAD)
            if distance < tech.BOTTOM_PLATE_SPACE.nm:
                return True
    return False


def merge(instances: list[Instance]) -> Drawing:
    """One tier's instances side by side, bottoms at zero."""
    merged = Drawing()
    for instance in instances:
        merged.extend(instance.shape.shifted(instance.origin[0], 0))
    return merged


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

class Wiring:
    """Exits, tracks, trunks and ports of placed instances, drawn through the checking router."""

    def __init__(self, block: Composed, instances: list[Instance], connections, nets, track_base, trunk_x, ports,
                 height, straps: Straps | None = None):
        self.block, self.instances, self.connections = block, instances, connections
        self.nets, self.track_base, self.trunk_x, self.ports = nets, track_base, trunk_x, ports
        self.height = height
        self.straps = straps or Straps([], {}, {})
        self.router = Router()

    @staticmethod
    def inner(instance: Instance, net: str | None) -> str | None:
        """A block instance's net in this block: a port's net, or the inner net under the instance's name."""
        if net is None:
            return None
        if net in instance.unit.ports():
            return instance.net(net)
        return f"{instance.name}/{net}"

    def track_y(self, channel: int, net: str) -> int:
        return self.track_base[channel] + self.nets[channel].index(net) * TRACK_PITCH + TRACK_WIDTH // 2

    def register(self) -> None:
        for instance in self.instances:
            if isinstance(instance.unit, Composed):
                move = placement(instance.unit, instance.orientation, instance.origin)
                for shape in instance.unit.layout().shapes:
                    self.router.keep(shape.layer, move(shape.box), self.inner(instance, shape.net),
                                     f"a shape of block {instance.name}", shape.keepout)
                continue
            drawing = instance.drawing
            pins = {(pin.layer, pin.box): instance.net(pin.net) for pin in drawing.pins}
            plate = tech.BOTTOM_PLATE_SPACE if isinstance(instance.unit, MimArray) else None
            for layer, box in drawing.shapes:
                if layer not in ROUTED:
                    continue
                keepout = plate if layer == tech.MET3 else None
                net = pins.get((layer, box))
                if net is None:
                    # a pin drawn as the end of a longer shape names the whole shape
                    inside = {instance.net(pin.net) for pin in drawing.pins
                              if pin.layer == layer and box.x0 <= pin.box.x0 and pin.box.x1 <= box.x1
                              and box.y0 <= pin.box.y0 and pin.box.y1 <= box.y1}
                    net = inside.pop() if len(inside) == 1 else None
                self.router.keep(layer, box, net, f"a shape of instance {instance.name}", keepout)

    def band_centre(self, channel: int, net: str) -> int:
        y0, y1 = self.straps.band_y[(channel, net)]
        return snap_down((y0 + y1) // 2)

    def exits(self) -> dict[tuple[int, str], list[int]]:
        """Draws every exit up to its track or band; returns the riser xs of each channel and net."""
        risers: dict[tuple[int, str], list[int]] = {}
        spans: dict[int, list[tuple[int, int, int, str]]] = {}

        def span(item):
            pin = item[1].box
            return (pin.x1 - pin.x0, pin.x0)

        # the narrowest pins first; a supply's exits spread along its pin in the room that is left
        power = [(channel, c) for channel, c in self.straps.power if c.kind != "spine"]
        groups: dict[tuple[int, str], list[tuple[int, Connection]]] = {}
        for channel, connection in self.connections + power:
            groups.setdefault((connection.instance, connection.side), []).append((channel, connection))
        for (number, side), group in groups.items():
            instance = self.instances[number]
            dx, dy = instance.origin
            box = instance.bbox
            used: list[int] = []
            for channel, connection in sorted(group, key=span):
                pin = connection.box.shift(dx, dy)
                net = connection.net
                start = self.start(connection, pin, box)
                direct = False
                if (channel, net) in self.straps.band_y:
                    end = self.band_centre(channel, net)
                    # a bus whose band is the nearest slot of the channel reaches it on its met3 jog alone
                    direct = connection.kind == "jog" and self.nearest(channel, net, side)
                    if direct:
                        start = (pin.y0 + pin.y1) // 2
                    targets = self.targets(connection, pin, start, end, direct)
                else:
                    end, targets = self.track_y(channel, net), [None]
                low, high = min(start, end) - JOG_PITCH, max(start, end) + JOG_PITCH
                count = 0
                for target in targets:
                    # risers in this channel whose spans meet this one's, from either side: another net's
                    # would short, and the same net's via2 on the track would come under via2.2
                    crossing = [x for x, bottom, top, other in spans.get(channel, [])
                                if bottom < high and low < top]
                    x = self.place(pin, REACH[connection.kind], used + crossing, target)
                    if x is None and count:
                        # a supply pin keeps the exits that found room
                        break
                    require(x is not None, f"no room for the exit of net {connection.net} from instance "
                                           f"{instance.name} on its {side} side")
                    used.append(x)
                    risers.setdefault((channel, net), []).append(x)
                    count += 1
                    if direct:
                        self.router.via(net, tech.MET2, x, start)
                        self.router.trunk(net, tech.MET3, Box(x - JOG_PAD, min(start, end) - JOG_PAD,
                                                              x + JOG_PAD, max(start, end) + JOG_PAD))
                        continue
                    spans.setdefault(channel, []).append((x, min(start, end), max(start, end), net))
                    self.leave(net, connection, x, pin, box)
                    self.riser(net, x, start, end)
                    self.router.via(net, tech.MET2, x, end, pads=(False, False))
        return risers

    def nearest(self, channel: int, net: str, side: str) -> bool:
        """Whether a band is the channel's first slot seen from the side that a pin leaves by, with no
        track or other band between."""
        y0, y1 = self.straps.band_y[(channel, net)]
        others = [span for (where, other), span in self.straps.band_y.items() if where == channel and other != net]
        if self.nets[channel]:
            tracks = self.track_base[channel]
            others.append((tracks, tracks + len(self.nets[channel]) * TRACK_PITCH))
        if side == "top":
            return all(low >= y1 for low, _ in others)
        return all(high <= y0 for _, high in others)

    @staticmethod
    def targets(connection: Connection, pin: Box, start: int, end: int, direct: bool = False) -> list[int]:
        """Where the exits of a supply pin should go: as many as keep its share of the drop, spread evenly."""
        reach = REACH[connection.kind]
        room = max(pin.width - 2 * reach, 0)
        if direct:
            ohms = supply.DIRECT_CUTS + supply.jog_ohms(abs(end - start), 2 * JOG_PAD)
        else:
            ohms = supply.EXIT_CUTS + supply.riser_ohms(abs(end - start), RISER_WIDTH)
        count = min(supply.exit_count(connection.net, connection.current, ohms), room // JOG_PITCH + 1)
        return [pin.x0 + reach + room * (2 * index + 1) // (2 * count) for index in range(count)]

    @staticmethod
    def start(connection: Connection, pin: Box, box: Box) -> int:
        """The y where a connection's riser starts, as leave() draws it."""
        kind, side = connection.kind, connection.side
        if kind == "jog":
            return box.y1 + ENTRY if side == "top" else box.y0 - ENTRY
        if kind in ("met3", "met5"):
            return (pin.y0 + pin.y1) // 2
        if kind == "edge":
            return pin.y0 if side == "bottom" else pin.y1
        half = connection.width // 2
        return pin.y0 + half if side == "bottom" else pin.y1 - half

    @staticmethod
    def place(pin: Box, reach: int, taken: list[int], target: int | None = None) -> int | None:
        """The leftmost x on a pin (the nearest to target, if given), inside its ends by reach (its middle if
        it is too short), a jog pitch from every exit already placed on the same side."""
        low, high = pin.x0 + reach, pin.x1 - reach
        if high < low:
            low = high = (pin.x0 + pin.x1) // 2
        low, high = snap_up(low), high - high % tech.GRID_NM
        candidates = sorted({low} | {snap_up(x + JOG_PITCH) for x in taken})
        if target is not None:
            candidates = sorted(set(candidates) | {high, snap_down(min(max(target, low), high))} |
                                {snap_down(x - JOG_PITCH) for x in taken},
                                key=lambda x: (abs(x - target), x))
        for x in candidates:
            if low <= x <= high and all(abs(x - other) >= JOG_PITCH for other in taken):
                return x
        return None

    def leave(self, net: str, connection: Connection, x: int, pin: Box, box: Box) -> int:
        """The vias from a pin to met2 at x; returns the y where its riser starts."""
        kind, side = connection.kind, connection.side
        centre = (pin.y0 + pin.y1) // 2
        if kind == "jog":
            edge = box.y1 + ENTRY if side == "top" else box.y0 - ENTRY
            self.router.via(net, tech.MET2, x, centre)
            self.router.trunk(net, tech.MET3, Box(x - JOG_PAD, min(centre, edge) - JOG_PAD,
                                                  x + JOG_PAD, max(centre, edge) + JOG_PAD))
            self.router.via(net, tech.MET2, x, edge, pads=(True, False))
            return edge
        if kind == "met3":
            self.router.via(net, tech.MET2, x, centre, pads=(True, False))
            return centre
        if kind == "met5":
            self.router.stack(net, tech.MET2, tech.MET5, x, centre, ends=(True, False))
            return centre
        if kind == "edge":
            return pin.y0 if side == "bottom" else pin.y1
        half = connection.width // 2
        y = pin.y0 + half if side == "bottom" else pin.y1 - half
        self.router.via(net, tech.MET1, x, y, pads=(False, True))
        return y

    def riser(self, net: str, x: int, start: int, end: int) -> None:
        half = RISER_WIDTH // 2
        self.router.trunk(net, tech.MET2, Box(x - half, min(start, end) - half, x + half, max(start, end) + half))

    def route(self) -> Layout:
        self.register()
        risers = self.exits()
        half = RISER_WIDTH // 2

        # tracks
        drawing = Drawing()
        for channel, nets in enumerate(self.nets):
            for net in nets:
                xs = list(risers.get((channel, net), []))
                if net in self.trunk_x:
                    xs.append(self.trunk_x[net])
                y = self.track_y(channel, net)
                self.router.trunk(net, tech.MET3, Box(min(xs) - half, y - TRACK_WIDTH // 2, max(xs) + half,
                                                      y + TRACK_WIDTH // 2))

        # trunks between channels, a port's on to its edge and its pin there
        top_ports = self.block.top_ports()
        for net, x in self.trunk_x.items():
            ys = [self.track_y(channel, net) for channel, nets in enumerate(self.nets) if net in nets]
            low, high = min(ys) - half, max(ys) + half
            if net in self.ports:
                if net in top_ports:
                    high = self.height
                    pin = Box(x - half, high - PORT_PIN, x + half, high)
                else:
                    low = 0
                    pin = Box(x - half, 0, x + half, PORT_PIN)
                use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
                drawing.add_pin(Pin(net, tech.MET2, pin, use))
            self.router.trunk(net, tech.MET2, Box(x - half, low, x + half, high))
            for y in ys:
                self.router.via(net, tech.MET2, x, y, pads=(False, False))

        self.supplies(drawing, risers)

        # instances without their own labels, then the routes
        for instance in self.instances:
            drawing.extend(instance.drawing)
        drawing.extend(self.router.routes)
        rings = []
        for instance in self.instances:
            if isinstance(instance.unit, Composed):
                move = placement(instance.unit, instance.orientation, instance.origin)
                for kind, net, box in instance.unit.layout().rings:
                    rings.append((kind, self.inner(instance, net), move(box)))
                continue
            body = instance.body
            if body is None:
                continue
            kind = "n" if instance.drawing.boxes(tech.NWELL) else "p"
            rings.append((kind, instance.net(body), instance.ring()))
        tracks = [(channel, net) for channel, nets in enumerate(self.nets) for net in nets]
        return Layout(self.instances, drawing, rings, self.router.shapes, tracks, list(self.trunk_x),
                      self.bands, self.spines)

    # ------------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------------

    def cuts(self, net: str, cut: Layer, size: Rule, space: Rule, area: Box, enclosure_x: int,
             enclosure_y: int) -> int:
        """An array of cuts of one net filling an area inside the enclosures; returns how many."""
        xs = cut_positions(area.x0, area.x1, size.nm, space.nm, enclosure_x)
        ys = cut_positions(area.y0, area.y1, size.nm, space.nm, enclosure_y)
        for x in xs:
            for y in ys:
                self.router.trunk(net, cut, Box(x, y, x + size.nm, y + size.nm))
        return len(xs) * len(ys)

    def band_cuts(self, net: str, band: Box, wanted: list[tuple[int, int]]) -> None:
        """via3 between a band's met3 and met4, on one grid from the band's left end, wherever wanted."""
        size, pitch = tech.VIA3_SIZE.nm, tech.VIA3_SIZE.nm + tech.VIA3_SPACE.nm
        enclosure = max(tech.MET3_VIA3_ENCLOSURE.nm, tech.MET4_VIA3_ENCLOSURE.nm)
        ys = cut_positions(band.y0, band.y1, size, tech.VIA3_SPACE.nm, enclosure)
        first, last = band.x0 + enclosure, band.x1 - enclosure - size
        columns = set()
        for low, high in wanted:
            start = max(first, first + -(-(low - first) // pitch) * pitch)
            for x in range(start, min(high, last) + 1, pitch):
                if x + size <= high or x == start:
                    columns.add(x)
        for x in sorted(columns):
            if x > last:
                continue
            for y in ys:
                self.router.trunk(net, tech.VIA3, Box(x, y, x + size, y + size))

    def supplies(self, drawing: Drawing, risers: dict[tuple[int, str], list[int]]) -> None:
        """Bands, spines and pins of the supplies, and the met5 down from every block's supply pin."""
        straps = self.straps
        via4 = (tech.VIA4, tech.VIA4_SIZE, tech.VIA4_SPACE)
        spans: dict[tuple[int, str], tuple[int, int]] = {key: (min(xs) - JOG_PAD, max(xs) + JOG_PAD)
                                                         for key, xs in risers.items() if key in straps.band_y}

        # met5 stands past a band's edge so that it keeps m5.3 around the via4s, which keep via4.4 inside it
        past = tech.MET5_VIA4_ENCLOSURE.nm - tech.MET4_VIA4_ENCLOSURE.nm

        # a block's supply pin reaches its band on met5
        drops = []
        for channel, connection in straps.power:
            if connection.kind != "spine":
                continue
            instance = self.instances[connection.instance]
            pin = connection.box.shift(*instance.origin)
            y0, y1 = straps.band_y[(channel, connection.net)]
            if connection.side == "bottom":
                down = Box(pin.x0, y0 - past, pin.x1, pin.y1)
            else:
                down = Box(pin.x0, pin.y0, pin.x1, y1 + past)
            self.router.trunk(connection.net, tech.MET5, down)
            drops.append(((channel, connection.net), Box(pin.x0, y0, pin.x1, y1)))
            key = (channel, connection.net)
            low, high = spans.get(key, (pin.x0, pin.x1))
            spans[key] = (min(low, pin.x0), max(high, pin.x1))

        # bands: met3 and met4 across the spine and every exit, via3 beside each exit
        self.bands = {}
        for (channel, net), (y0, y1) in straps.band_y.items():
            spine = straps.spine_x[net]
            low, high = spans.get((channel, net), spine)
            x0, x1 = snap_down(min(low, spine[0])), snap_up(max(high, spine[1]))
            band = Box(x0, y0, x1, y1)
            self.router.trunk(net, tech.MET3, band)
            self.router.trunk(net, tech.MET4, band)
            self.bands[(channel, net)] = band
            # via3 on one grid along the band, beside each exit and across the spine
            wanted = [(x - JOG_PITCH // 2, x + JOG_PITCH // 2) for x in risers.get((channel, net), [])]
            if net in straps.spine_x:
                wanted.append(straps.spine_x[net])
            self.band_cuts(net, band, wanted)

        # via4 under each met5 that meets a band, the met5 spans of one net merged first
        met5: dict[tuple[int, str], list[tuple[int, int]]] = {}
        for (channel, net), band in self.bands.items():
            if net in straps.spine_x and net not in self.block.side_ports():
                met5.setdefault((channel, net), []).append(straps.spine_x[net])
        for (channel, net), meet in drops:
            met5.setdefault((channel, net), []).append((meet.x0, meet.x1))
        for (channel, net), spans_x in met5.items():
            band = self.bands[(channel, net)]
            merged: list[list[int]] = []
            for low, high in sorted(spans_x):
                if merged and low <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], high)
                else:
                    merged.append([low, high])
            for low, high in merged:
                placed = self.cuts(net, *via4, Box(low, band.y0, high, band.y1), tech.MET5_VIA4_ENCLOSURE.nm,
                                   tech.MET4_VIA4_ENCLOSURE.nm)
                require(placed > 0, f"no via4 fits where {net}'s met5 meets its band in {self.block.name}")

        # spines: met5 from the bottom edge to the highest band, via3 and via4 where each band meets it
        self.spines = {}
        for net, (x0, x1) in straps.spine_x.items():
            own = [band for (_, other), band in self.bands.items() if other == net]
            require(own, f"supply {net} of {self.block.name} reaches no band")
            if net in self.block.side_ports():
                band = own[0]
                use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
                drawing.add_pin(Pin(net, tech.MET4, Box(band.x0, band.y0, band.x0 + PORT_PIN, band.y1), use))
                continue
            spine = Box(x0, 0, x1, max(band.y1 for band in own) + past)
            self.router.trunk(net, tech.MET5, spine)
            self.spines[net] = spine
            use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
            drawing.add_pin(Pin(net, tech.MET5, Box(x0, 0, x1, PORT_PIN), use))

