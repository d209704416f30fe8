# ==============================================================================
# mirror.py  interleaved current mirror with end dummies
# ==============================================================================

from dataclasses import dataclass

from .. import tech
from .base import check_count, check_kit
from .mos import Row, RowPrimitive, check_device


def spread(first: str, first_count: int, second: str, second_count: int) -> str:
    """Two letters mixed as evenly as the counts allow, first letters centred."""
    total = first_count + second_count
    places = {round((index + 0.5) * total / first_count - 0.5) for index in range(first_count)} \
        if first_count else set()
    return "".join(first if slot in places else second for slot in range(total))


def interleave(reference: int, output: int) -> str:
    """Unit order of R and O, mirror-symmetric wherever the counts allow it."""
    if reference % 2 and output % 2:
        return spread("R", reference, "O", output)
    half = spread("R", reference // 2, "O", output // 2)
    middle = "R" if reference % 2 else ("O" if output % 2 else "")
    return half + middle + half[::-1]


@dataclass(frozen=True)
class Mirror(RowPrimitive):
    """Reference and output units in one row inside the body's guard ring.

    A unit is two fingers of unit W around one drain. The reference has
    `reference_units` units and the output `ratio` times as many. Every gate
    is on the reference drain; sources meet on s. Dummy fingers at both ends
    sit on s with their gates on the body net.
    """

    device: str = "nfet_01v8_lvt"
    l: float = 1.0
    unit_w: float = 1.0
    ratio: int = 2
    reference_units: int = 1
    dummies: int = 1
    name: str = "mirror"
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_device(self.device, self.unit_w, self.l)
        check_count("ratio", self.ratio)
        check_count("reference units", self.reference_units)
        check_count("dummies per end", self.dummies)

    def order(self) -> str:
        return interleave(self.reference_units, self.ratio * self.reference_units)

    def row(self) -> Row:
        drains = {"R": "ref", "O": "out"}
        columns = ["s"]
        for unit in self.order():
            columns += [drains[unit], "s"]
        columns = ["s"] * self.dummies + columns + ["s"] * self.dummies
        fingers = 2 * len(self.order())
        gates = [self.body] * self.dummies + ["ref"] * fingers + [self.body] * self.dummies
        return Row(self.device, self.unit_w, self.l, tuple(columns), tuple(gates))

    def ports(self) -> list[str]:
        return ["ref", "out", "s", self.body]

    def summary(self) -> str:
        return (f"{self.device} mirror 1:{self.ratio}, units of 2 x {self.unit_w:g} / {self.l:g} um, "
                f"order {self.order()}")
