# ==============================================================================
# diff_pair.py  common-centroid ABBA differential pair
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from .base import check_count, check_kit, require
from .mos import Row, RowPrimitive, check_device


@dataclass(frozen=True)
class DiffPair(RowPrimitive):
    """Two matched transistors A and B in one row, units in ABBA order.

    A unit is two fingers of unit W around one drain; each side has `units`
    units, so the count must be even. Sources meet on s. Dummy fingers at both
    ends sit on s with their gates on the body net.
    """

    device: str = "nfet_01v8_lvt"
    l: float = 0.5
    unit_w: float = 2.0
    units: int = 2
    dummies: int = 1
    name: str = "diff_pair"
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_device(self.device, self.unit_w, self.l)
        check_count("units per side", self.units, least=2)
        require(self.units % 2 == 0,
                f"units per side {self.units} is odd; an ABBA row needs an even count")
        check_count("dummies per end", self.dummies)

    def order(self) -> str:
        return "ABBA" * (self.units // 2)

    def row(self) -> Row:
        columns = ["s"]
        gates = []
        for unit in self.order():
            columns += [f"d{unit.lower()}", "s"]
            gates += [f"g{unit.lower()}"] * 2
        columns = ["s"] * self.dummies + columns + ["s"] * self.dummies
        gates = [self.body] * self.dummies + gates + [self.body] * self.dummies
        return Row(self.device, self.unit_w, self.l, tuple(columns), tuple(gates))

    def ports(self) -> list[str]:
        return ["da", "db", "ga", "gb", "s", self.body]

    def summary(self) -> str:
        return (f"{self.device} pair, {self.units} units of 2 x {self.unit_w:g} / {self.l:g} um per side, "
                f"order {self.order()}")
