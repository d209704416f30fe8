# ==============================================================================
# supply.py  widths and exit counts of supply straps, from their current
# ==============================================================================

import math

from .. import tech
from ..checks.drops import LIMITS_MV

SUPPLIES = tuple(LIMITS_MV)

# share of a net's drop limit that one level of blocks may spend on each part
# of the path; three levels spend at most 0.36 of it, which leaves the rest to
# a device's own contacts (0.32 to 0.36 mV at the PMOS sources)
EXIT_SHARE  = 0.04
BAND_SHARE  = 0.03
SPINE_SHARE = 0.05

# the references get half of each share, because the contacts of S1 and S3 alone take about 0.17 mV of
# their 0.2 mV at the level current
SCALE = {"vrefp": 0.5, "vrefn": 0.5}


def even(value: float) -> int:
    """A width rounded up to two grid steps, so that a pin's label at its centre stays on the grid."""
    step = 2 * tech.GRID_NM
    return -(-math.ceil(value) // step) * step


# one met4 band holds a via4 with its enclosure on both sides
BAND_LEAST = even(tech.VIA4_SIZE.nm + 2 * tech.MET4_VIA4_ENCLOSURE.nm)
BAND_SPACE = tech.WIDE_MET4_SPACE

# an exit: via2 onto the jog, onto the riser and onto the band; one whose band is the channel's nearest slot
# runs its met3 jog into the band, over one via2
EXIT_CUTS = 3 * tech.CUT_OHMS[tech.VIA2]
DIRECT_CUTS = tech.CUT_OHMS[tech.VIA2]


def budget(net: str, share: float) -> float:
    """Volts that one part of a supply's path may drop."""
    if net not in LIMITS_MV:
        raise ValueError(f"net {net} is no supply ({', '.join(SUPPLIES)})")
    return LIMITS_MV[net] * 1e-3 * share * SCALE.get(net, 1.0)


def exit_count(net: str, current: float, ohms: float) -> int:
    """Exits of one pin that keep its share of the drop, each of the given resistance."""
    if current < 0 or ohms < 0:
        raise ValueError(f"exit of {net}: a current of {current} A through {ohms} ohm")
    return max(1, math.ceil(current * ohms / budget(net, EXIT_SHARE) - 1e-9))


def band_width(net: str, moment: float) -> int:
    """Height in nm of a met4 band whose exits on one side of the spine carry currents at their distances
    from it; moment is the larger side's sum of current times distance, in A nm."""
    if moment < 0:
        raise ValueError(f"band of {net}: a moment of {moment} A nm")
    width = tech.SHEET_OHMS[tech.MET4] * moment / budget(net, BAND_SHARE)
    return max(BAND_LEAST, even(width))


def band_moment(pins: list[tuple[float, int, int]], x0: int, x1: int) -> float:
    """The larger of a band's two moments about a spine from x0 to x1, in A nm, each pin's current
    (A, left end, right end) spread evenly along it."""
    left = right = 0.0
    for current, a, b in pins:
        if current < 0 or b < a:
            raise ValueError(f"a pin of {current} A from {a} to {b} nm")

        def share(low: int, high: int) -> float:
            return current * (high - low) / (b - a) if b > a else current

        if a < x0:
            high = min(b, x0)
            left += share(a, high) * (x0 - (a + high) / 2)
        if b > x1:
            low = max(a, x1)
            right += share(low, b) * ((low + b) / 2 - x1)
    return max(left, right)


def spine_width(net: str, moment: float) -> int:
    """Width in nm of a met5 spine whose bands feed it with currents at their heights above its pin;
    moment is the sum of current times height, in A nm."""
    if moment < 0:
        raise ValueError(f"spine of {net}: a moment of {moment} A nm")
    width = tech.SHEET_OHMS[tech.MET5] * moment / budget(net, SPINE_SHARE)
    return max(tech.MET5_WIDTH.nm, even(width))


def riser_ohms(length: int, width: int) -> float:
    """A met2 riser's resistance."""
    return tech.SHEET_OHMS[tech.MET2] * max(length, 0) / width


def jog_ohms(length: int, width: int) -> float:
    """A met3 jog's resistance."""
    return tech.SHEET_OHMS[tech.MET3] * max(length, 0) / width
