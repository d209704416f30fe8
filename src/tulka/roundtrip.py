# ==============================================================================
# roundtrip.py  random parameter sets of every primitive with devices
# ==============================================================================

import numpy as np

from . import tech
from .primitives import DiffPair, MimArray, Mirror, MosRow, ResistorArray, Sheet

SEED = 2026
SETS = 20

# Upper ends of the draw. The kit sets every lower end; these keep a sheet of
# 20 sets small enough for sign-off in CI.
MAX_W = 4.0
MAX_UNIT_W = 3.0
MAX_LVT_L = 2.0
MAX_FINGERS = 6
MAX_RESISTOR_L = 10.0
MAX_MIM_UNIT = 8.0


def on_grid(value: float) -> float:
    return round(value * 1000 / tech.GRID_NM) * tech.GRID_NM / 1000


def uniform(rng: np.random.Generator, low: float, high: float) -> float:
    return on_grid(rng.uniform(low, high))


def device_and_length(rng: np.random.Generator) -> tuple[str, float]:
    device = str(rng.choice(sorted(tech.MOS_DEVICES)))
    kind = tech.MOS_DEVICES[device]
    high = kind.l_max.um if kind.l_max is not None else MAX_LVT_L
    return device, uniform(rng, kind.l_min.um, high)


def mos_row(rng, name):
    device, l = device_and_length(rng)
    return MosRow(device=device, w=uniform(rng, tech.GATE_MIN_WIDTH.um, MAX_W), l=l,
                  fingers=int(rng.integers(1, MAX_FINGERS + 1)), dummies=int(rng.integers(0, 3)), name=name)


def mirror(rng, name):
    device, l = device_and_length(rng)
    return Mirror(device=device, l=l, unit_w=uniform(rng, tech.GATE_MIN_WIDTH.um, MAX_UNIT_W),
                  ratio=int(rng.integers(1, 5)), reference_units=int(rng.integers(1, 3)),
                  dummies=int(rng.integers(1, 3)), name=name)


def diff_pair(rng, name):
    device, l = device_and_length(rng)
    return DiffPair(device=device, l=l, unit_w=uniform(rng, tech.GATE_MIN_WIDTH.um, MAX_UNIT_W),
                    units=int(rng.choice([2, 4])), dummies=int(rng.integers(1, 3)), name=name)


def resistor_array(rng, name):
    fields = dict(unit_w=float(rng.choice(tech.RES_XHIGH_PO_WIDTHS)),
                  unit_l=uniform(rng, tech.PRES_MIN_LENGTH.um, MAX_RESISTOR_L),
                  series=int(rng.integers(1, 5)), parallel=int(rng.integers(1, 4)),
                  resistors=int(rng.integers(1, 4)), dummies=int(rng.integers(1, 3)))
    rows = [count for count in range(1, fields["series"] + 1) if fields["series"] % count == 0]
    return ResistorArray(**fields, rows=int(rng.choice(rows)), name=name)


def mim_array(rng, name):
    capacitors = int(rng.integers(1, 3))
    columns = int(rng.choice([2, 4])) if capacitors == 2 else int(rng.integers(1, 4))
    rows = int(rng.integers(1, 4))
    least = MimArray().least_unit()
    return MimArray(unit=uniform(rng, least, MAX_MIM_UNIT), units=columns * rows, capacitors=capacitors,
                    columns=columns, name=name)


DRAWS = {
    "mos_row": mos_row,
    "mirror": mirror,
    "diff_pair": diff_pair,
    "resistor_array": resistor_array,
    "mim_array": mim_array,
}


def sets(kind: str) -> list:
    """The round-trip sets of one primitive, the same on every run."""
    rng = np.random.default_rng(SEED)
    draw = DRAWS[kind]
    return [draw(rng, f"{kind}_rt{index:02d}") for index in range(SETS)]


def sheet(kind: str) -> Sheet:
    return Sheet(tuple(sets(kind)), name=f"sheet_{kind}")
