# ==============================================================================
# test_mim.py  MiM array: fields, netlist, centroid and dummy ring
# ==============================================================================

from collections import Counter

import pytest

from conftest import Traced, printed, run_ngspice
from tulka import tech
from tulka.cells import C_ARRAY, SMALL_MIM
from tulka.primitives import MimArray
from tulka.sizing.sweep import corner_models

# a compensation capacitor of booster_n, and a column of three units, without dummies
LONE = MimArray(unit=8.51, units=1, capacitors=1, columns=1, dummy_ring=False, name="mim_lone")
COLUMN = MimArray(unit=4.0, units=3, capacitors=1, columns=1, dummy_ring=False, name="mim_column")

# ------------------------------------------------------------------------------
# Fields
# ------------------------------------------------------------------------------

def test_unit_just_under_the_least():
    least = MimArray.least_unit()
    MimArray(unit=least, units=2)
    with pytest.raises(ValueError, match="least unit"):
        MimArray(unit=round(least - 0.005, 3), units=2)


def test_counts_that_do_not_fit():
    with pytest.raises(ValueError, match="do not fill"):
        MimArray(unit=4.0, units=3, columns=2)
    with pytest.raises(ValueError, match="is odd"):
        MimArray(unit=4.0, units=3, columns=3, capacitors=2)
    with pytest.raises(ValueError, match="not 1 or 2"):
        MimArray(unit=4.0, units=2, capacitors=3)
    with pytest.raises(ValueError, match="nokit"):
        MimArray(kit="nokit")


def test_matched_pair_keeps_its_ring():
    with pytest.raises(ValueError, match="matched pair keeps its ring"):
        MimArray(unit=4.0, units=2, capacitors=2, columns=2, dummy_ring=False)


@pytest.mark.parametrize("value", [None, 0, "no"])
def test_dummy_ring_that_is_no_flag_refused(value):
    with pytest.raises(ValueError, match="not True or False"):
        MimArray(unit=4.0, units=1, capacitors=1, columns=1, dummy_ring=value)


def test_least_unit_without_ring():
    least = MimArray.least_unit()
    MimArray(unit=least, units=1, capacitors=1, columns=1, dummy_ring=False)
    with pytest.raises(ValueError, match="least unit"):
        MimArray(unit=round(least - 0.005, 3), units=1, capacitors=1, columns=1, dummy_ring=False)


def test_column_order_is_mirrored():
    assert C_ARRAY.order() == "DABBAD"
    assert MimArray(unit=4.0, units=8, columns=4).order() == "DABABBABAD"
    assert MimArray(unit=4.0, units=3, columns=3, capacitors=1).order() == "DAAAD"
    assert MimArray(unit=4.0, units=3, columns=3, capacitors=1, dummy_ring=False).order() == "AAA"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_units_top_plate_first():
    rows = [line.split() for line in C_ARRAY.spice().splitlines() if line.startswith("X")]
    active = Counter((row[1], row[2]) for row in rows if row[0].startswith("XC"))
    assert active == {("top0", "bot0"): 20, ("top1", "bot1"): 20}
    dummies = [row for row in rows if row[0].startswith("XD")]
    assert len(dummies) == 6 * 12 - 40
    assert all(row[1] == row[2] for row in dummies)
    assert all(row[3:] == [tech.CAP_MIM, "w=9.85", "l=9.85"] for row in rows)


@pytest.mark.parametrize("array", [LONE, COLUMN], ids=lambda array: array.name)
def test_no_dummy_devices_without_ring(array):
    rows = [line.split() for line in array.spice().splitlines() if line.startswith("X")]
    assert len(rows) == array.units
    assert all(row[0].startswith("XC") and row[1:3] == ["top0", "bot0"] for row in rows)


def test_capacitance_against_the_model(spiceinit):
    # cap_mim_m3_1 at tt: 2 fF/um2 over the unit grown by dw = 0.15 um
    side = C_ARRAY.unit + 0.15
    expected = 2e-15 * side * side * C_ARRAY.units
    (spiceinit / "array.spice").write_text(C_ARRAY.spice())
    deck = spiceinit / "deck.sp"
    deck.write_text(f"""mim array capacitance by ac
{corner_models("tt")}
.include array.spice
vdrive top 0 dc 0 ac 1
xdut top 0 0 0 mim_array
.control
ac lin 1 1meg 1meg
let cpf = mag(i(vdrive)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&cpf"
.endc
.end
""")
    measured = printed(run_ngspice(deck), "c_pf")
    assert measured * 1e-12 == pytest.approx(expected, rel=0.01)
    assert 3.9 < measured < 4.1


# ------------------------------------------------------------------------------
# Layout traced through the GDS
# ------------------------------------------------------------------------------

def unit_nets(tmp_path, array) -> list[tuple[str, float, float]]:
    """Net of the met4 over every capm, with the capm centre in um."""
    traced = Traced(tmp_path, array)
    l2n, layer = traced.l2n, traced.layer
    capm, met3, via3, met4, via4, met5 = (layer(each) for each in
                                          (tech.CAPM, tech.MET3, tech.VIA3, tech.MET4, tech.VIA4, tech.MET5))
    labels3, labels5 = layer(tech.MET3, 5, True), layer(tech.MET5, 5, True)
    # via3 over capm lands on the top plate, not on the met3 under it
    tie = via3 - capm
    l2n.register(tie, "tie")
    for conductor in (met3, tie, met4, via4, met5):
        l2n.connect(conductor)
    for lower, upper in ((met3, tie), (tie, met4), (met4, via4), (via4, met5)):
        l2n.connect(lower, upper)
    l2n.connect(met3, labels3)
    l2n.connect(met5, labels5)
    l2n.extract_netlist()

    units = []
    for polygon in traced.shapes(tech.CAPM).each():
        x, y = polygon.bbox().center().x * traced.layout.dbu, polygon.bbox().center().y * traced.layout.dbu
        units.append((traced.net_at(met4, x, y), x, y))
    return units


@pytest.mark.parametrize("array", [C_ARRAY, SMALL_MIM], ids=lambda array: array.name)
def test_capacitors_share_one_centroid(tmp_path, array):
    units = unit_nets(tmp_path, array)
    centres = []
    for net in ("top0", "top1"):
        points = [(x, y) for name, x, y in units if name == net]
        assert len(points) == array.units
        centres.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    (ax, ay), (bx, by) = centres
    assert abs(ax - bx) <= 0.005 and abs(ay - by) <= 0.005


@pytest.mark.parametrize("array", [LONE, COLUMN], ids=lambda array: array.name)
def test_every_unit_on_the_top_plate_without_ring(tmp_path, array):
    units = unit_nets(tmp_path, array)
    assert len(units) == array.units
    assert all(net == "top0" for net, _, _ in units)


@pytest.mark.parametrize("array", [LONE, COLUMN], ids=lambda array: array.name)
def test_bottom_plate_without_ring(tmp_path, array):
    # the plate encloses its capm by capm.3 on three sides and runs to its bus
    traced = Traced(tmp_path, array)
    capm = traced.shapes(tech.CAPM).merged()
    plates = traced.shapes(tech.MET3).merged()
    assert plates.count() == 1
    plate, units = plates.bbox(), capm.bbox()
    enclosure = tech.MET3_CAPM_ENCLOSURE.nm
    assert units.left - plate.left == plate.right - units.right == plate.top - units.top == enclosure
    assert (traced.shapes(tech.VIA3) - capm).is_empty(), "a via3 lies off the capm"


def test_smaller_without_ring():
    ringed = MimArray(unit=LONE.unit, units=1, capacitors=1, columns=1)
    with_ring, without = ringed.drawing().bbox(), LONE.drawing().bbox()
    assert without.width * without.height < with_ring.width * with_ring.height / 5
    assert without.width == tech.nm(LONE.unit) + 2 * tech.MET3_CAPM_ENCLOSURE.nm


@pytest.mark.parametrize("array", [C_ARRAY, SMALL_MIM], ids=lambda array: array.name)
def test_outer_units_are_dummies_on_bottom_plates(tmp_path, array):
    units = unit_nets(tmp_path, array)
    xs = sorted({round(x, 3) for _, x, _ in units})
    ys = sorted({round(y, 3) for _, _, y in units})
    assert len(xs) == len(array.order()) and len(ys) == array.rows + 2
    for net, x, y in units:
        outer = round(x, 3) in (xs[0], xs[-1]) or round(y, 3) in (ys[0], ys[-1])
        assert net.startswith("bot") if outer else net.startswith("top")


# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

def test_stack_onto_a_met5_bus_clears_the_other_bottom_plate():
    # a via stack at the met5 bus's centre line has a met3 pad that must keep capm.2b from the met3 bus
    from tulka.primitives.mim_array import STACK_PAD_NM
    for array in (C_ARRAY, SMALL_MIM):
        drawing = array.drawing()
        plates = {pin.net: pin.box for pin in drawing.pins}
        for top, bottom in (("top1", "bot0"), ("top0", "bot1")):
            bus, plate = plates[top], plates[bottom]
            centre = (bus.y0 + bus.y1) // 2
            gap = plate.y0 - (centre + STACK_PAD_NM) if plate.y0 > centre else (centre - STACK_PAD_NM) - plate.y1
            assert gap >= tech.BOTTOM_PLATE_SPACE.nm, (array.name, top)
            assert gap < tech.BOTTOM_PLATE_SPACE.nm + tech.GRID_NM * 20, (array.name, top)


def test_single_capacitor_keeps_its_met5_gap():
    from tulka.primitives.mim_array import MET5_BUS_GAP_NM
    assert LONE.met5_gap() == MET5_BUS_GAP_NM
    assert C_ARRAY.met5_gap() > MET5_BUS_GAP_NM
