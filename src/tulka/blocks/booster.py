# ==============================================================================
# booster.py  NMOS-side and PMOS-side boosters drawn from the sizing
# ==============================================================================

import dataclasses
import json
from dataclasses import dataclass

from ..primitives import DiffPair, MimArray, Mirror, MosRow, ResistorArray, RowGroup
from ..primitives.base import require
from .compose import Composed, Slot

DUMMIES = 1


class Sized(Composed):
    """A composed block whose devices come from one cell of ota.json."""

    sizing: str
    name: str

    def cell(self) -> dict:
        cells = json.loads(self.sizing)["cells"]
        require(self.name in cells, f"the sizing has no cell {self.name}")
        return cells[self.name]

    def device(self, name: str) -> dict:
        for device in self.cell()["devices"]:
            if device["name"] == name:
                return device
        raise ValueError(f"the sizing of {self.name} has no device {name}")

    def net_current(self, net: str) -> float:
        """The sized current into one net from the drains and sources on it."""
        return sum(device["current"] for device in self.cell()["devices"]
                   if net in (device["drain"], device["source"]))

    def flows(self, slot: Slot, share: float) -> dict[str, float]:
        """The sized current through each port of a slot's primitive, a device drawn in n slots giving each
        its nth part."""
        def current(name: str) -> float:
            return self.device(name)["current"] * share

        unit, names = slot.unit, slot.devices
        if isinstance(unit, MosRow):
            return {"d": current(names[0]), "s": current(names[0])}
        if isinstance(unit, RowGroup):
            flows = {}
            for index, name in enumerate(names):
                flows |= {f"d{index}": current(name), f"s{index}": current(name)}
            return flows
        if isinstance(unit, DiffPair):
            by_drain = {self.device(name)["drain"]: current(name) for name in names}
            return {"da": by_drain[slot.nets["da"]], "db": by_drain[slot.nets["db"]],
                    "s": sum(current(name) for name in names)}
        if isinstance(unit, Mirror):
            return {"ref": current(names[0]), "out": current(names[1]), "s": current(names[0]) + current(names[1])}
        if isinstance(unit, ResistorArray):
            # the reference resistor carries what the devices on its lower end sink
            flow = self.net_current(slot.nets["b0"])
            return {"a0": flow, "b0": flow}
        return {}

    def powered(self, slots: list[Slot]) -> list[Slot]:
        counts: dict[str, int] = {}
        for slot in slots:
            for name in slot.devices:
                counts[name] = counts.get(name, 0) + 1
        result = []
        for slot in slots:
            if isinstance(slot.unit, Composed) or (not slot.devices and not isinstance(slot.unit, ResistorArray)):
                result.append(slot)
                continue
            share = 1 / max((counts[name] for name in slot.devices), default=1)
            result.append(dataclasses.replace(slot, currents=self.flows(slot, share)))
        return result

    def row(self, name: str) -> MosRow:
        device = self.device(name)
        return MosRow(device=device["device"], w=device["w"], l=device["l"], fingers=device["fingers"],
                      dummies=DUMMIES, name=f"{self.name}_{name}")

    def single(self, name: str, orientation: str = "R0") -> Slot:
        """One sized device as a row of its own."""
        device = self.device(name)
        row = self.row(name)
        return Slot(name, row, {"d": device["drain"], "g": device["gate"], "s": device["source"],
                                row.body: device["body"]}, orientation, (name,))

    def folded(self, name: str, rows: int) -> list[Slot]:
        """One sized device as rows of equal finger counts, each a slot of its own."""
        device = self.device(name)
        require(device["fingers"] % rows == 0, f"{name} of {self.name} has {device['fingers']} fingers, which "
                                               f"do not share out over {rows} rows")
        row = MosRow(device=device["device"], w=device["w"], l=device["l"], fingers=device["fingers"] // rows,
                     dummies=DUMMIES, name=f"{self.name}_{name}")
        nets = {"d": device["drain"], "g": device["gate"], "s": device["source"], row.body: device["body"]}
        return [Slot(f"{name}{index}", row, nets, "R0", (name,)) for index in range(rows)]

    def group(self, name: str, devices: list[str]) -> tuple[RowGroup, dict]:
        """Rows of several devices in one ring, with the nets of each row."""
        rows = tuple(self.row(device) for device in devices)
        group = RowGroup(rows, name=f"{self.name}_{name}")
        nets = {group.body: group.body}
        for index, device in enumerate(devices):
            sized = self.device(device)
            nets |= {f"d{index}": sized["drain"], f"g{index}": sized["gate"], f"s{index}": sized["source"]}
        return group, nets

    def capacitor(self, name: str) -> tuple[MimArray, dict]:
        found = [entry for entry in self.cell().get("capacitors", []) if entry["name"] == name]
        require(len(found) == 1, f"the sizing of {self.name} has no capacitor {name}")
        entry = found[0]
        # a compensation capacitor needs no matching, so it is drawn without a dummy ring
        array = MimArray(unit=entry["side"], units=1, capacitors=1, columns=1, dummy_ring=False,
                         name=f"{self.name}_{name}")
        return array, {"top0": entry["top"], "bot0": entry["bottom"]}

    def compensation(self, name: str, orientation: str) -> Slot:
        array, nets = self.capacitor(name)
        return Slot("comp", array, nets, orientation, (name,))

    def alike(self, first: str, second: str, what: str) -> tuple[dict, dict]:
        """Two sized devices that share one matched primitive, refused where they differ."""
        a, b = self.device(first), self.device(second)
        for key in ("device", "w", "l", "fingers", "source"):
            require(a[key] == b[key], f"{first} and {second} of {self.name} differ in {key}, "
                                      f"so they cannot share one {what}")
        return a, b

    def pair(self, name: str, first: str, second: str, rows: int = 1) -> tuple[DiffPair, list[dict]]:
        """Two sized devices as an ABBA pair of two-finger units, in one row or cross-coupled in two (the
        second row BAAB); the nets of each row."""
        a, b = self.alike(first, second, "pair")
        require(a["fingers"] % (4 * rows) == 0, f"{first} of {self.name} has {a['fingers']} fingers; an ABBA "
                                                f"pair of two-finger units in {rows} rows needs a multiple of "
                                                f"{4 * rows}")
        pair = DiffPair(device=a["device"], l=a["l"], unit_w=a["w"], units=a["fingers"] // (2 * rows),
                        dummies=DUMMIES, name=f"{self.name}_{name}")
        nets = {"da": a["drain"], "db": b["drain"], "ga": a["gate"], "gb": b["gate"], "s": a["source"],
                pair.body: pair.body}
        swapped = nets | {"da": b["drain"], "db": a["drain"], "ga": b["gate"], "gb": a["gate"]}
        return pair, [nets, swapped][:rows]

    def resistor(self, name: str) -> tuple[ResistorArray, dict]:
        found = [entry for entry in self.cell().get("resistors", []) if entry["name"] == name]
        require(len(found) == 1, f"the sizing of {self.name} has no resistor {name}")
        entry = found[0]
        array = ResistorArray(unit_w=entry["w"], unit_l=entry["l"], series=entry["units"], name=f"{self.name}_{name}")
        return array, {"a0": entry["plus"], "b0": entry["minus"], "vss": "vss"}

    def mirror(self, name: str, reference: str, output: str) -> tuple[Mirror, dict]:
        """A 1:1 mirror of two sized devices, the reference diode-connected."""
        ref, out = self.alike(reference, output, "mirror")
        require(ref["gate"] == ref["drain"] == out["gate"], f"{reference} of {self.name} is no diode of {output}")
        require(ref["fingers"] % 2 == 0, f"{reference} of {self.name} has {ref['fingers']} fingers; "
                                         "a mirror's units are two fingers each")
        mirror = Mirror(device=ref["device"], l=ref["l"], unit_w=ref["w"], ratio=1,
                        reference_units=ref["fingers"] // 2, dummies=DUMMIES, name=f"{self.name}_{name}")
        return mirror, {"ref": ref["drain"], "out": out["drain"], "s": ref["source"], mirror.body: mirror.body}


@dataclass(frozen=True)
class BoosterN(Sized):
    """M3 in a P+ ring; above it the follower M2 and its sink in another, M3's PMOS load and C at M3's drain."""

    sizing: str
    name: str = "booster_n"

    def ports(self) -> list[str]:
        return "in out vdd vss vbn vbp".split()

    def summary(self) -> str:
        return "NMOS-side booster, sized by make sizing"

    def tiers(self) -> list[list[Slot]]:
        follower, nets = self.group("follower", ["sink", "m2"])
        # C is turned over (MX) so that its top plate meets the load's drain in the channel below
        return [[self.single("m3")],
                [Slot("follower", follower, nets, "R0", ("sink", "m2")), self.single("load", "MX"),
                 self.compensation("comp", "MX")]]


@dataclass(frozen=True)
class BoosterP(Sized):
    """The mirror, then the input pair and tail beside C at the output, in P+ rings, and the PMOS sources and
    cascodes above."""

    sizing: str
    name: str = "booster_p"

    def ports(self) -> list[str]:
        return "in ref out vdd vss vbn vbp vbc".split()

    def summary(self) -> str:
        return "PMOS-side folded-cascode booster, sized by make sizing"

    def tiers(self) -> list[list[Slot]]:
        nmos, nmos_nets = self.group("nmos", ["in_ref", "in_sense", "tail"])
        mirror, mirror_nets = self.mirror("mirror", "mirror_in", "mirror_out")
        pmos, pmos_nets = self.group("pmos", ["src_ref", "src_sense", "casc_ref", "casc_out"])
        # the mirror takes a tier of its own, so no tier is much wider than the PMOS one
        return [[Slot("mirror", mirror, mirror_nets, "R0", ("mirror_in", "mirror_out"))],
                [Slot("nmos", nmos, nmos_nets, "R0", ("in_ref", "in_sense", "tail")), self.compensation("compp", "R0")],
                [Slot("pmos", pmos, pmos_nets, "MX", ("src_ref", "src_sense", "casc_ref", "casc_out"))]]
