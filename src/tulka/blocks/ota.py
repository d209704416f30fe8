# ==============================================================================
# ota.py  OTA core and OTA netlists from the sizing
# ==============================================================================

import json
import pathlib
from dataclasses import dataclass

from .. import tech
from .booster import BoosterN, BoosterP
from .cmfb import Cmfb
from .compose import merged_capacitor, merged_transistor

SIZING = pathlib.Path("build/sizing/ota.json")

# ports of the blocks still written device by device, and the blocks each one instantiates
PORTS = {
    "ota_core": "inp inn outp outn cmfb_ctl xp xn yp yn ibias vdd vss",
    "ota": "inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias vdd vss",
}
INSTANCES = {
    "ota_core": [
        ("bnn", "booster_n", "xn gnn vdd vss ibias vbp"),
        ("bnp", "booster_n", "xp gnp vdd vss ibias vbp"),
        ("bpn", "booster_p", "yn vrefp gpn vdd vss ibias vbp vbc"),
        ("bpp", "booster_p", "yp vrefp gpp vdd vss ibias vbp vbc"),
    ],
    "ota": [
        ("core", "ota_core", "inp inn outp outn cmfb_ctl xp xn yp yn ibias vdd vss"),
        ("cmfb", "cmfb", "outp outn vocm cmfb_ctl ibias vdd vss"),
    ],
}


def load(path: pathlib.Path | str = SIZING) -> dict:
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sizing {path}; make sizing writes it")
    return json.loads(path.read_text())


@dataclass(frozen=True)
class Block:
    """One block's schematic, from the devices that the sizing gave it.

    Every transistor is one kit device whose finger count is its mult (the
    kit's mismatch scales with it) and its m (ngspice's multiplier, which also
    scales the MOS noise correctly). Merged this way the integrator's
    operating point takes about a third less time than finger by finger, and
    the extracted fingers of a layout compare as parallel devices. Resistors
    stay unit by unit, because with enable_noisy_r ngspice's m leaves the
    noise of the kit's res_xhigh_po at 0.41 of that of its parallel units.
    """

    sizing: str
    name: str

    def ports(self) -> list[str]:
        return PORTS[self.name].split()

    def cell(self) -> dict:
        return json.loads(self.sizing)["cells"].get(self.name, {})

    def lines(self) -> list[str]:
        cell = self.cell()
        lines = []
        for device in cell.get("devices", []):
            lines.append(merged_transistor(device["name"], device["drain"], device["gate"], device["source"],
                                           device["body"], device["device"], device["w"], device["l"],
                                           device["fingers"]))
        for capacitor in cell.get("capacitors", []):
            lines.append(merged_capacitor(capacitor["name"], capacitor["top"], capacitor["bottom"], capacitor["side"]))
        for resistor in cell.get("resistors", []):
            lines.append(f"XR{resistor['name']} {resistor['plus']} {resistor['minus']} vss {tech.RES_XHIGH_PO} "
                         f"w={resistor['w']:g} l={resistor['l']:g}")
        for instance, block, nets in INSTANCES.get(self.name, []):
            lines.append(f"X{instance} {nets} {block}")
        return lines

    def spice(self) -> str:
        return "\n".join([f"* {self.name}: sized by make sizing from sizing/design.toml",
                          f".subckt {self.name} {' '.join(self.ports())}", *self.lines(),
                          f".ends {self.name}", ""])


@dataclass(frozen=True)
class OtaCore(Block):
    name: str = "ota_core"


@dataclass(frozen=True)
class Ota(Block):
    """The OTA with every block it holds, as one netlist; the drawn blocks come merged."""

    name: str = "ota"

    def spice(self) -> str:
        return "\n".join([BoosterN(self.sizing).merged(), BoosterP(self.sizing).merged(),
                          Block(self.sizing, "ota_core").spice(), Cmfb(self.sizing).merged(), super().spice()])


def merged_ota(sizing: str) -> str:
    """The OTA and every block below it as merged subcircuits, for the benches."""
    return Ota(sizing).spice()


# the blocks drawn from primitives; ota_core and ota are schematics of merged devices
DRAWN = {"booster_n": BoosterN, "booster_p": BoosterP, "cmfb": Cmfb}
BLOCKS = DRAWN | {"ota_core": OtaCore, "ota": Ota}
