# ==============================================================================
# ota.py  OTA core and OTA drawn from the sizing
# ==============================================================================

import json
import pathlib
from dataclasses import dataclass

from .booster import BoosterN, BoosterP, Sized
from .cmfb import Cmfb
from .compose import Slot

SIZING = pathlib.Path("build/sizing/ota.json")


def load(path: pathlib.Path | str = SIZING) -> dict:
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sizing {path}; make sizing writes it")
    return json.loads(path.read_text())


@dataclass(frozen=True)
class OtaCore(Sized):
    """Folded cascode symmetric about the input pair.

    From the bottom: the bias rows and the reference resistor, the sinks
    cross-coupled in two rows, the NMOS cascodes with the NMOS-side boosters
    beside them, the input pair cross-coupled in two rows with the tail's four
    rows beside them, the PMOS cascodes
    with the PMOS-side boosters beside them, and the folding sources as one
    ABBA pair. The right half of each tier is the mirror of its left half.
    """

    sizing: str
    name: str = "ota_core"
    CENTRED = True

    def ports(self) -> list[str]:
        return "inp inn outp outn cmfb_ctl xp xn yp yn ibias vdd vss".split()

    def summary(self) -> str:
        return "folded-cascode OTA core with four boosters, sized by make sizing"

    def top_ports(self) -> set[str]:
        # the folding nodes' tracks lie in the upper channels, so their trunks end at the top edge
        return {"yp", "yn"}

    def tiers(self) -> list[list[Slot]]:
        bias_n, bias_n_nets = self.group("bias_n", ["bias", "pbias_sink", "ref_sink", "cascode_bias_sink"])
        bias_p, bias_p_nets = self.group("bias_p", ["pbias", "cascode_bias"])
        reference, reference_nets = self.resistor("ref")
        sinks, (sink_upper, sink_lower) = self.pair("sinks", "sinkn", "sinkp", rows=2)
        tails = self.folded("tail", 4)
        inputs, (upper, lower) = self.pair("inputs", "inp", "inn", rows=2)
        sources, (source_nets,) = self.pair("sources", "srcn", "srcp")
        booster_n, booster_p = BoosterN(self.sizing), BoosterP(self.sizing)

        def nmos_side(x: str, gate: str) -> dict:
            return {"in": x, "out": gate, "vdd": "vdd", "vss": "vss", "vbn": "ibias", "vbp": "vbp"}

        def pmos_side(y: str, gate: str) -> dict:
            return {"in": y, "ref": "vrefp", "out": gate, "vdd": "vdd", "vss": "vss", "vbn": "ibias",
                    "vbp": "vbp", "vbc": "vbc"}

        return [
            [Slot("bias_n", bias_n, bias_n_nets, "R0", ("bias", "pbias_sink", "ref_sink", "cascode_bias_sink")),
             Slot("rref", reference, reference_nets),
             Slot("bias_p", bias_p, bias_p_nets, "MX", ("pbias", "cascode_bias"))],
            [Slot("sinks_lower", sinks, sink_lower, "R0", ("sinkp", "sinkn"))],
            [Slot("sinks_upper", sinks, sink_upper, "MX", ("sinkn", "sinkp"))],
            [Slot("bnn", booster_n, nmos_side("xn", "gnn")), self.single("cascnn"),
             self.single("cascnp", "MY"), Slot("bnp", booster_n, nmos_side("xp", "gnp"), "MY")],
            [tails[0], Slot("inputs_lower", inputs, lower, "R0", ("inn", "inp")), tails[1]],
            [tails[2], Slot("inputs_upper", inputs, upper, "MX", ("inp", "inn")), tails[3]],
            [Slot("bpn", booster_p, pmos_side("yn", "gpn")), self.single("cascpn", "MX"),
             self.single("cascpp", "R180"), Slot("bpp", booster_p, pmos_side("yp", "gpp"), "MY")],
            [Slot("sources", sources, source_nets, "MX", ("srcn", "srcp"))],
        ]


@dataclass(frozen=True)
class Ota(Sized):
    """The CMFB below the OTA core."""

    sizing: str
    name: str = "ota"

    def ports(self) -> list[str]:
        return "inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias vdd vss".split()

    def summary(self) -> str:
        return "OTA core and CMFB, sized by make sizing"

    def top_ports(self) -> set[str]:
        # the core is the top tier, so its top-edge pins are nearest the top edge here too
        return OtaCore(self.sizing).top_ports()

    def tiers(self) -> list[list[Slot]]:
        core = OtaCore(self.sizing)
        cmfb = Cmfb(self.sizing)
        return [[Slot("cmfb", cmfb, {port: port for port in cmfb.ports()})],
                [Slot("core", core, {port: port for port in core.ports()})]]


def merged_ota(sizing: str) -> str:
    """The OTA and every block below it as merged subcircuits, for the benches."""
    return Ota(sizing).merged_all()


# every block is drawn from primitives and smaller blocks
DRAWN = {"booster_n": BoosterN, "booster_p": BoosterP, "cmfb": Cmfb, "ota_core": OtaCore, "ota": Ota}
BLOCKS = DRAWN
