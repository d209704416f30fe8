# ==============================================================================
# cmfb.py  common-mode feedback drawn from the sizing
# ==============================================================================

from dataclasses import dataclass

from .booster import Sized
from .compose import Slot


@dataclass(frozen=True)
class Cmfb(Sized):
    """The pairs' tails and the extra sink below, the sensing pairs as ABBA pairs either side of the PMOS diodes
    above."""

    sizing: str
    name: str = "cmfb"

    def ports(self) -> list[str]:
        return "outp outn vocm cmfb_ctl ibias vdd vss".split()

    def summary(self) -> str:
        return "continuous-time CMFB, sized by make sizing"

    def tiers(self) -> list[list[Slot]]:
        plus, (plus_nets,) = self.pair("pair_p", "senp", "refp")
        minus, (minus_nets,) = self.pair("pair_n", "senn", "refn")
        loads, load_nets = self.group("loads", ["load", "diode"])
        return [[self.single("tailp"), self.single("extra"), self.single("tailn")],
                [Slot("pair_p", plus, plus_nets, "MX", ("senp", "refp")),
                 Slot("loads", loads, load_nets, "MX", ("load", "diode")),
                 Slot("pair_n", minus, minus_nets, "MX", ("senn", "refn"))]]
