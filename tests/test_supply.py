# ==============================================================================
# test_supply.py  supply straps: sizes from current, and never on signal tracks
# ==============================================================================

import json
from dataclasses import dataclass

import pytest

from test_blocks import NETWORK, SIZING, drawn
from tulka import tech
from tulka.blocks import DRAWN, BoosterN, Network, OtaCore, supply
from tulka.blocks.compose import JOG_PAD, Composed, Planner, Slot
from tulka.primitives import MosRow


@pytest.fixture(scope="module", params=sorted(DRAWN) + ["network", "integrator"])
def block(request):
    return drawn(request.param)


# ------------------------------------------------------------------------------
# Sizes from current
# ------------------------------------------------------------------------------

def test_exit_count_steps_just_past_the_share():
    budget = supply.budget("vdd", supply.EXIT_SHARE)
    assert supply.exit_count("vdd", 1.0001 * budget / 10, 10) == 2
    assert supply.exit_count("vdd", 0.9999 * budget / 10, 10) == 1
    assert supply.exit_count("vdd", 0.0, 10) == 1
    assert supply.exit_count("vrefp", 0.9999 * budget / 10, 10) == 10


def test_exit_count_refuses_a_negative_current_and_an_unknown_net():
    with pytest.raises(ValueError, match="a current of -1e-06 A"):
        supply.exit_count("vdd", -1e-6, 10)
    with pytest.raises(ValueError, match="net ibias is no supply"):
        supply.exit_count("ibias", 1e-6, 10)


def test_band_width_is_its_moment_over_the_share_and_never_under_a_via4():
    budget = supply.budget("vss", supply.BAND_SHARE)
    moment = 3000 * budget / tech.SHEET_OHMS[tech.MET4]
    assert supply.band_width("vss", moment) == 3000
    assert supply.band_width("vss", 1.002 * moment) == 3010
    assert supply.band_width("vss", 0.0) == supply.BAND_LEAST == 1180
    with pytest.raises(ValueError, match="a moment of -1"):
        supply.band_width("vss", -1)


def test_spine_width_is_its_moment_over_the_share_and_never_under_m5_1():
    budget = supply.budget("vdd", supply.SPINE_SHARE)
    moment = 5000 * budget / tech.SHEET_OHMS[tech.MET5]
    assert supply.spine_width("vdd", moment) == 5000
    assert supply.spine_width("vdd", 0.999 * moment) == 5000
    assert supply.spine_width("vdd", 1.0) == tech.MET5_WIDTH.nm
    with pytest.raises(ValueError, match="a moment of -5"):
        supply.spine_width("vdd", -5)


def test_band_moment_takes_the_larger_side_in_either_order():
    left = (2e-6, 0, 1000)          # centre 500 nm left of the spine at 1000 to 2000
    right = (1e-6, 4000, 6000)      # centre 3000 nm right of it
    for pins in ([left, right], [right, left]):
        assert supply.band_moment(pins, 1000, 2000) == pytest.approx(3e-3)
    assert supply.band_moment([(1e-6, 0, 3000)], 1000, 2000) == pytest.approx(max(1e-6 / 3 * 500, 1e-6 / 3 * 500))
    assert supply.band_moment([(4e-6, 1200, 1800)], 1000, 2000) == 0.0


def test_band_moment_refuses_a_garbled_pin():
    with pytest.raises(ValueError, match="a pin of 1e-06 A from 10 to 5 nm"):
        supply.band_moment([(1e-6, 10, 5)], 0, 0)
    with pytest.raises(ValueError, match="a pin of -1e-06 A"):
        supply.band_moment([(-1e-6, 0, 5)], 0, 0)


def test_spine_goes_to_the_weighted_median_of_its_current():
    pins = [(1e-6, 0, 2000), (5e-6, 20000, 22000), (1e-6, 40000, 42000)]
    assert Planner.spine_place("vdd", pins, 1600, []) == (20200, 21800)


def test_spine_keeps_clear_of_another_nets_met5_in_either_order():
    pins = [(1e-6, 20000, 22000)]
    walls = [(19000, 23000, "vss"), (30000, 32000, None)]
    for blocked in (walls, walls[::-1]):
        x0, x1 = Planner.spine_place("vdd", pins, 1600, blocked)
        assert x1 + tech.MET5_SPACE.nm <= 19000 or x0 >= 23000 + tech.MET5_SPACE.nm
        assert (x0, x1) == (15800, 17400)


def test_spine_may_lie_over_its_own_nets_met5():
    assert Planner.spine_place("vdd", [(1e-6, 20000, 22000)], 1600, [(19000, 23000, "vdd")]) == (20200, 21800)


def test_spine_of_a_net_without_pins_is_refused():
    with pytest.raises(ValueError, match="supply vdd has no pin"):
        Planner.spine_place("vdd", [], 1600, [])


# ------------------------------------------------------------------------------
# Currents of the drawn blocks
# ------------------------------------------------------------------------------

def test_block_currents_add_up_the_sized_devices():
    sizing = json.loads(SIZING)["cells"]["booster_n"]["devices"]
    currents = BoosterN(SIZING).port_currents()
    assert currents["vdd"] == pytest.approx(sum(d["current"] for d in sizing if "vdd" in (d["drain"], d["source"])))
    assert currents["vss"] == pytest.approx(sum(d["current"] for d in sizing if d["source"] == "vss"))
    assert currents["vdd"] == pytest.approx(3e-6)


def test_core_draws_the_folding_sources_from_vdd():
    # two folding sources, two PMOS-side boosters and the bias
    assert OtaCore(SIZING).port_currents()["vdd"] > 2 * 70e-6


def test_network_draws_one_level_from_each_reference():
    level = json.loads(NETWORK)["level_current"]
    assert 15e-6 < level < 18e-6
    currents = Network(NETWORK).port_currents()
    assert currents["vrefp"] == currents["vrefn"] == level


# ------------------------------------------------------------------------------
# Straps of the drawn blocks
# ------------------------------------------------------------------------------

def test_no_supply_is_drawn_on_a_signal_track_or_trunk(block):
    layout = block.layout()
    supplies = set(block.supplies())
    assert supplies and not supplies & {net for _, net in layout.tracks}
    assert not supplies & set(layout.trunks)
    for shape in layout.shapes:
        if shape.net not in supplies or not shape.owner.startswith("net"):
            continue
        inside = any(band.x0 <= shape.box.x0 and shape.box.x1 <= band.x1 and band.y0 <= shape.box.y0
                     and shape.box.y1 <= band.y1 for (_, net), band in layout.bands.items() if net == shape.net)
        if shape.layer == tech.MET3 and not inside:
            # jogs only: a track is a horizontal strip of the track width
            assert shape.box.width <= 2 * JOG_PAD + 2 * tech.MET3_VIA2_ENCLOSURE.nm, shape
        if shape.layer == tech.MET2:
            assert shape.box.width <= max(2 * JOG_PAD, shape.box.height), shape


def test_every_supply_has_its_band_and_spine(block):
    layout = block.layout()
    for net in block.supplies():
        bands = [band for (_, other), band in layout.bands.items() if other == net]
        assert bands and all(band.height >= supply.BAND_LEAST for band in bands)
        if net in block.side_ports():
            assert net not in layout.spines
            continue
        spine = layout.spines[net]
        assert spine.width >= tech.MET5_WIDTH.nm and spine.y0 == 0
        assert spine.y1 >= max(band.y1 for band in bands)
        assert all(band.x0 <= spine.x0 and spine.x1 <= band.x1 for band in bands)


def test_supply_pin_is_the_foot_of_its_spine(block):
    layout = block.layout()
    for pin in layout.drawing.pins:
        if pin.net in block.supplies() and pin.net not in block.side_ports():
            spine = layout.spines[pin.net]
            assert (pin.layer, pin.box.x0, pin.box.x1, pin.box.y0) == (tech.MET5, spine.x0, spine.x1, 0)


def test_every_band_meets_its_spine_through_via4():
    layout = OtaCore(SIZING).layout()
    via4 = [shape.box for shape in layout.shapes if shape.layer == tech.VIA4]
    for (_, net), band in layout.bands.items():
        spine = layout.spines[net]
        assert any(spine.x0 <= box.x0 and box.x1 <= spine.x1 and band.y0 <= box.y0 and box.y1 <= band.y1
                   for box in via4), net


def jogs(layout, net: str, box=None) -> int:
    """The met3 jogs of a net, each exit's one, inside an x span where given."""
    return sum(1 for shape in layout.shapes if shape.layer == tech.MET3 and shape.net == net
               and shape.owner.startswith("net") and shape.box.width == 2 * JOG_PAD
               and shape.box.height > shape.box.width and (box is None or box.x0 <= shape.box.x0 <= box.x1))


def test_folding_sources_leave_by_as_many_exits_as_their_current_needs():
    layout = OtaCore(SIZING).layout()
    sources = next(instance for instance in layout.instances if instance.name == "sources")
    assert jogs(layout, "vdd", sources.bbox) >= 10


def test_bus_beside_its_band_reaches_it_on_met3_alone():
    # the switches' vrefp buses face the vrefp band across no track, so their exits need no met2 riser
    layout = Network(NETWORK).layout()
    s13 = next(instance for instance in layout.instances if instance.name == "s13")
    risers = [shape for shape in layout.shapes if shape.layer == tech.MET2 and shape.net == "vrefp"
              and shape.owner.startswith("net") and s13.bbox.x0 <= shape.box.x0 <= s13.bbox.x1
              and shape.box.height > shape.box.width]
    # the N-well ring's tie alone takes a riser
    assert jogs(layout, "vrefp", s13.bbox) >= 10 and len(risers) == 1


# ------------------------------------------------------------------------------
# Small blocks
# ------------------------------------------------------------------------------

ROW = MosRow(w=2.0, l=0.5, fingers=16, dummies=1, name="supply_row")


@dataclass(frozen=True)
class Loaded(Composed):
    """One row whose source carries the current given."""

    current: float
    name: str = "loaded_block"

    def ports(self):
        return ["in", "out", "vss"]

    def tiers(self):
        nets = {"d": "out", "g": "in", "s": "vss", "vss": "vss"}
        return [[Slot("a", ROW, nets, currents={"s": self.current, "d": self.current}),
                  Slot("b", ROW, dict(nets), currents={"s": self.current, "d": self.current})]]


def test_straps_widen_with_the_current():
    light, heavy = Loaded(1e-6).layout(), Loaded(200e-6).layout()
    assert light.spines["vss"].width == tech.MET5_WIDTH.nm
    assert heavy.spines["vss"].width > light.spines["vss"].width
    assert max(band.height for band in heavy.bands.values()) > max(band.height for band in light.bands.values())


def test_more_current_takes_more_exits():
    assert jogs(Loaded(200e-6).layout(), "vss") > jogs(Loaded(1e-6).layout(), "vss")


def test_block_without_supply_draws_no_straps():
    @dataclass(frozen=True)
    class Bare(Composed):
        name: str = "bare_block"

        def ports(self):
            return ["in", "out", "gnd"]

        def tiers(self):
            return [[Slot("a", ROW, {"d": "out", "g": "in", "s": "gnd", "vss": "gnd"})]]

    layout = Bare().layout()
    assert layout.spines == {} and layout.bands == {}
    assert {pin.layer for pin in layout.drawing.pins} == {tech.MET2}


def test_side_port_of_two_channels_is_refused():
    @dataclass(frozen=True)
    class Split(Loaded):
        def side_ports(self):
            return {"vss"}

        def tiers(self):
            first, second = Loaded.tiers(self)[0]
            return [[first], [second]]

    with pytest.raises(ValueError, match="side port vss of loaded_block reaches 2 channels"):
        Split(1e-6).layout()
