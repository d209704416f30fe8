# ==============================================================================
# network.py  integrator network, DAC switches and the integrator
# ==============================================================================

import json
import pathlib
from dataclasses import dataclass

from ..cells import C_ARRAY, RD_ARRAY
from ..primitives import MosRow, ResistorArray
from .ota import merged_ota

NETWORK_SIZING = pathlib.Path("build/sizing/network.json")

NETWORK_PORTS = "vinp vinn vxp vxn outp outn n1 n2 vrefp vrefn up dn rz vdd vss"
INTEGRATOR_PORTS = "vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss"
DRIVER_PORTS = "in hi lo vdd vss"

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
class Driver:
    """Buffers of one control: hi follows the control and drives NMOS gates, lo drives PMOS gates."""

    sizing: dict
    name: str
    l: float

    def rows(self) -> list[tuple[str, MosRow, MosRow, str, str]]:
        rows = []
        for stage in self.sizing["stages"]:
            gate, out = STAGES[stage["name"]]
            n = MosRow(device="nfet_01v8_lvt", w=stage["n_w"], l=self.l, fingers=stage["n_fingers"],
                       name=f"{self.name}_{stage['name']}_n")
            p = MosRow(device="pfet_01v8_lvt", w=stage["p_w"], l=self.l, fingers=stage["p_fingers"],
                       name=f"{self.name}_{stage['name']}_p")
            rows.append((stage["name"], n, p, gate, out))
        return rows

    def spice(self) -> str:
        lines, body = [], [f".subckt {self.name} {DRIVER_PORTS}"]
        for stage, n, p, gate, out in self.rows():
            lines += [n.spice(), p.spice()]
            body.append(f"X{stage}_n {out} {gate} vss vss {n.name}")
            body.append(f"X{stage}_p {out} {gate} vdd vdd {p.name}")
        return "\n".join(lines + body + [f".ends {self.name}", ""])


@dataclass(frozen=True)
class Network:
    """Rin and Rd arrays, the integrating capacitors, the DAC switches S1 to S5 and their drivers.

    C runs from each summing node to the opposite output. S1 and S3 connect
    n1 and n2 to vrefp, S2 and S4 to vrefn, and the transmission gate S5
    joins n1 and n2: +1 is S1 and S4, -1 is S3 and S2, zero is S5.

    S1 and S3 sit in an N-well of their own tied to vrefp. With the well at
    vdd, the kit's model (rbodymod = 1) sends a decaying current of about
    twice the level current from vrefp into the well for ten nanoseconds
    after each turn-on, and the vrefp current would no longer be the state's.
    """

    sizing: str
    name: str = "network"

    def data(self) -> dict:
        return json.loads(self.sizing)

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

    def spice(self) -> str:
        switches = self.switches()
        drivers = self.drivers()
        parts = [self.rin().spice(), RD_ARRAY.spice(), C_ARRAY.spice()]
        parts += [switch.spice() for switch in switches.values()]
        parts += [driver.spice() for driver in drivers.values()]
        parts += ["* network: sized by make sizing from sizing/design.toml",
                  f".subckt {self.name} {NETWORK_PORTS}",
                  "Xrin vinp vxp vinn vxn vss rin_array",
                  f"Xrd n1 vxp n2 vxn vss {RD_ARRAY.name}",
                  f"Xc vxp outn vxn outp {C_ARRAY.name}",
                  f"Xs1 n1 up_lo vrefp vrefp {switches['p'].name}",
                  f"Xs3 n2 dn_lo vrefp vrefp {switches['p'].name}",
                  f"Xs2 n1 dn_hi vrefn vss {switches['n'].name}",
                  f"Xs4 n2 up_hi vrefn vss {switches['n'].name}",
                  f"Xs5n n1 rz_hi n2 vss {switches['tn'].name}",
                  f"Xs5p n1 rz_lo n2 vdd {switches['tp'].name}",
                  "Xdrive_up up up_hi up_lo vdd vss dac_driver",
                  "Xdrive_dn dn dn_hi dn_lo vdd vss dac_driver",
                  "Xdrive_rz rz rz_hi rz_lo vdd vss rz_driver",
                  f".ends {self.name}", ""]
        return "\n".join(parts)


@dataclass(frozen=True)
class Integrator:
    """The OTA and the network; the summing nodes vxp and vxn are the OTA's inputs.

    n1, n2, cmfb_ctl and the booster inputs xp, xn, yp and yn are brought up as
    nets of the integrator, because the benches preset and probe them, and the
    extracted netlist names an inner net by its path (xota_cmfb_ctl) where the
    schematic names it xota.cmfb_ctl.
    """

    ota_sizing: str
    network_sizing: str
    name: str = "integrator"

    def spice(self) -> str:
        return "\n".join([merged_ota(self.ota_sizing), Network(self.network_sizing).spice(),
                          "* integrator: the OTA and its network",
                          f".subckt {self.name} {INTEGRATOR_PORTS}",
                          "Xota vxp vxn voutp voutn vocm cmfb_ctl xp xn yp yn ibias vdd vss ota",
                          "Xnetwork vinp vinn vxp vxn voutp voutn n1 n2 vrefp vrefn up dn rz vdd vss network",
                          f".ends {self.name}", ""])
