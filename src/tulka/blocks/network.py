# ==============================================================================
# network.py  integrator network, DAC switches and the integrator
# ==============================================================================

import dataclasses
import json
import pathlib
from dataclasses import dataclass

from ..cells import C_ARRAY, RD_ARRAY
from ..primitives import MosRow, ResistorArray, RowGroup
from .compose import Composed, Slot
from .ota import Ota, merged_ota

NETWORK_SIZING = pathlib.Path("build/sizing/network.json")

NETWORK_PORTS = "vinp vinn vxp vxn outp outn n1 n2 vrefp vrefn up dn rz vdd vss"
INTEGRATOR_PORTS = "vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss"
DRIVER_PORTS = "in hi lo vdd vss"
OTA_NETS = "vxp vxn voutp voutn vocm cmfb_ctl xp xn yp yn ibias vdd vss"
NETWORK_NETS = "vinp vinn vxp vxn voutp voutn n1 n2 vrefp vrefn up dn rz vdd vss"

# driver stages: gate net, output net
STAGES = {"first": ("in", "mid"), "n_out": ("mid", "hi"), "p_mid": ("mid", "back"), "p_out": ("back", "lo")}


def load_network(path: pathlib.Path | str = NETWORK_SIZING) -> str:
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no network sizing {path}; make sizing writes it")
    return path.read_text()


def row(entry: dict, name: str) -> MosRow:
    return MosRow(device=entry["device"], w=entry["w"], l=entry["l"], fingers=entry["fingers"], dummies=1,
                  name=name)


@dataclass(frozen=True)
class Driver(Composed):
    """Buffers of one control: hi follows the control and drives NMOS gates, lo drives PMOS gates.

    The NMOS halves of the four inverters share one P+ ring, the PMOS halves
    one N-well ring above it.
    """

    sizing: dict
    name: str
    l: float

    def ports(self) -> list[str]:
        return DRIVER_PORTS.split()

    def summary(self) -> str:
        return "inverter chain of one DAC control, sized by make sizing"

    def rows(self) -> list[tuple[str, MosRow, MosRow, str, str]]:
        # a row of one finger has its source and drain buses 0.63 um apart, under the router's jog pitch,
        # so every row gets a dummy finger at each end
        rows = []
        for stage in self.sizing["stages"]:
            gate, out = STAGES[stage["name"]]
            n = MosRow(device="nfet_01v8_lvt", w=stage["n_w"], l=self.l, fingers=stage["n_fingers"],
                       dummies=1, name=f"{self.name}_{stage['name']}_n")
            p = MosRow(device="pfet_01v8_lvt", w=stage["p_w"], l=self.l, fingers=stage["p_fingers"],
                       dummies=1, name=f"{self.name}_{stage['name']}_p")
            rows.append((stage["name"], n, p, gate, out))
        return rows

    def half(self, kind: str) -> Slot:
        stages = self.rows()
        index = 1 if kind == "n" else 2
        group = RowGroup(tuple(stage[index] for stage in stages), name=f"{self.name}_{kind}mos")
        rail = group.body
        nets = {rail: rail}
        for number, (_, _, _, gate, out) in enumerate(stages):
            nets |= {f"d{number}": out, f"g{number}": gate, f"s{number}": rail}
        return Slot(f"{kind}mos", group, nets, "R0" if kind == "n" else "R180")

    def tiers(self) -> list[list[Slot]]:
        return [[self.half("n")], [self.half("p")]]


@dataclass(frozen=True)
class Network(Composed):
    """Rin and Rd arrays, the integrating capacitors, the DAC switches S1 to S5 and their drivers.

    C runs from each summing node to the opposite output. S1 and S3 connect
    n1 and n2 to vrefp, S2 and S4 to vrefn, and the transmission gate S5
    joins n1 and n2: +1 is S1 and S4, -1 is S3 and S2, zero is S5.

    S1 and S3 sit in an N-well of their own tied to vrefp. With the well at
    vdd, the kit's model (rbodymod = 1) sends a decaying current of about
    twice the level current from vrefp into the well for ten nanoseconds
    after each turn-on, and the vrefp current would no longer be the state's.

    The switches, the drivers and the Rin array sit in the lower tier, the
    switches below the n1 and n2 ends of the Rd array; above them stand the Rd
    and C arrays side by side.
    """

    sizing: str
    name: str = "network"

    def ports(self) -> list[str]:
        return NETWORK_PORTS.split()

    def summary(self) -> str:
        return "Rin, Rd and C arrays, DAC switches and drivers, sized by make sizing"

    def data(self) -> dict:
        return json.loads(self.sizing)

    def level(self) -> float:
        """A state's current from vrefp, as the network's sizing found it."""
        data = self.data()
        if "level_current" not in data:
            raise ValueError("the network sizing gives no level current; make sizing writes it")
        return data["level_current"]

    def rin(self) -> ResistorArray:
        rin = self.data()["rin"]
        return ResistorArray(unit_w=rin["unit_w"], unit_l=rin["unit_l"], series=rin["series"],
                             parallel=rin["parallel"], resistors=2, dummies=rin["dummies"], rows=rin["rows"],
                             name="rin_array")

    def switches(self) -> dict[str, MosRow]:
        switches = self.data()["switches"]
        return {"p": row(switches["s1"], "switch_p"), "n": row(switches["s2"], "switch_n"),
                "tn": row(switches["s5n"], "tgate_n"), "tp": row(switches["s5p"], "tgate_p")}

    def drivers(self) -> dict[str, Driver]:
        data = self.data()
        if data["switches"]["s1"] != data["switches"]["s3"] or data["switches"]["s2"] != data["switches"]["s4"]:
            raise ValueError("S1 and S3, and S2 and S4, must be equal for both states to match")
        length = data["switches"]["s1"]["l"]
        return {name: Driver(entry, name, length) for name, entry in data["drivers"].items()}

    def powered(self, slots: list[Slot]) -> list[Slot]:
        # a state's current flows from vrefp through S1 or S3 and into vrefn through S4 or S2
        level = self.level()
        flows = {"s13": {"s0": level, "d0": level, "s1": level, "d1": level},
                 "s2": {"s": level, "d": level}, "s4": {"s": level, "d": level}}
        return [dataclasses.replace(slot, currents=flows[slot.name]) if slot.name in flows else slot
                for slot in slots]

    def port_currents(self) -> dict[str, float]:
        # one state at a time: S1 or S3 from vrefp, S4 or S2 into vrefn
        level = self.level()
        return Composed.port_currents(self) | {"vrefp": level, "vrefn": level}

    def tiers(self) -> list[list[Slot]]:
        switches = self.switches()
        drivers = self.drivers()

        # S1 and S3 in one ring, its well on vrefp
        pmos = RowGroup((switches["p"], switches["p"]), name="switch_p_pair")
        to_vrefp = Slot("s13", pmos, {"d0": "n1", "g0": "up_lo", "s0": "vrefp",
                                      "d1": "n2", "g1": "dn_lo", "s1": "vrefp", pmos.body: "vrefp"})

        def switch(name: str, unit: MosRow, drain: str, gate: str, source: str) -> Slot:
            return Slot(name, unit, {"d": drain, "g": gate, "s": source, unit.body: unit.body})

        def driver(name: str, unit: Driver, control: str) -> Slot:
            return Slot(f"drive_{control}", unit, {"in": control, "hi": f"{control}_hi", "lo": f"{control}_lo",
                                                   "vdd": "vdd", "vss": "vss"})

        return [
            [to_vrefp,
             switch("s2", switches["n"], "n1", "dn_hi", "vrefn"),
             switch("s4", switches["n"], "n2", "up_hi", "vrefn"),
             switch("s5n", switches["tn"], "n1", "rz_hi", "n2"),
             switch("s5p", switches["tp"], "n1", "rz_lo", "n2"),
             driver("up", drivers["dac_driver"], "up"),
             driver("dn", drivers["dac_driver"], "dn"),
             driver("rz", drivers["rz_driver"], "rz"),
             Slot("rin", self.rin(), {"a0": "vinp", "b0": "vxp", "a1": "vinn", "b1": "vxn", "vss": "vss"})],
            [Slot("rd", RD_ARRAY, {"a0": "n1", "b0": "vxp", "a1": "n2", "b1": "vxn", "vss": "vss"}),
             Slot("c", C_ARRAY, {"top0": "vxp", "bot0": "outn", "top1": "vxn", "bot1": "outp"})],
        ]


@dataclass(frozen=True)
class Integrator(Composed):
    """The OTA and the network; the summing nodes vxp and vxn are the OTA's inputs.

    n1, n2, cmfb_ctl and the booster inputs xp, xn, yp and yn are brought up as
    nets of the integrator, because the benches preset and probe them, and the
    extracted netlist names an inner net by its path (xota_cmfb_ctl) where the
    schematic names it xota.cmfb_ctl.

    The schematic keeps the OTA merged (one line per device, its fingers as
    mult and m), as the benches run it; the layout draws the OTA and the
    network blocks one above the other.
    """

    ota_sizing: str
    network_sizing: str
    name: str = "integrator"

    def ports(self) -> list[str]:
        return INTEGRATOR_PORTS.split()

    def summary(self) -> str:
        return "the OTA and its network"

    def probed(self) -> set[str]:
        return {"n1", "n2", "cmfb_ctl", "xp", "xn", "yp", "yn"}

    def side_ports(self) -> set[str]:
        # the references enter at the height of the network's switches, not past the OTA
        return {"vrefp", "vrefn"}

    def tiers(self) -> list[list[Slot]]:
        ota = Ota(self.ota_sizing)
        network = Network(self.network_sizing)
        return [[Slot("ota", ota, dict(zip(ota.ports(), OTA_NETS.split())))],
                [Slot("network", network, dict(zip(network.ports(), NETWORK_NETS.split())))]]

    def drawn_spice(self) -> str:
        """The hierarchy as drawn, dummies included, which lvs compares with the layout."""
        return Composed.spice(self)

    def spice(self) -> str:
        return "\n".join([merged_ota(self.ota_sizing), Network(self.network_sizing).spice(),
                          "* integrator: the OTA and its network",
                          f".subckt {self.name} {INTEGRATOR_PORTS}",
                          f"Xota {OTA_NETS} ota",
                          f"Xnetwork {NETWORK_NETS} network",
                          f".ends {self.name}", ""])
