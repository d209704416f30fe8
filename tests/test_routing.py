# ==============================================================================
# test_routing.py  refused and accepted routes of the checking router
# ==============================================================================

import pytest

from tulka import tech
from tulka.blocks.compose import Instance
from tulka.layout import Box
from tulka.primitives import MosRow
from tulka.routing import Router, gap

TRACK = 400


def track(y: int, x0: int = 0, x1: int = 5000) -> Box:
    return Box(x0, y, x1, y + TRACK)


# ------------------------------------------------------------------------------
# Two nets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("inp", "inn"), ("inn", "inp")])
def test_two_nets_on_one_track_refused_in_either_order(first, second):
    router = Router()
    router.trunk(first, tech.MET3, track(0))
    with pytest.raises(ValueError) as refused:
        router.trunk(second, tech.MET3, track(0, 2000, 8000))
    assert f"net {second}" in str(refused.value) and f"net {first}" in str(refused.value)


@pytest.mark.parametrize("layer", [tech.MET2, tech.MET3])
def test_gap_just_under_the_spacing_refused_and_at_it_accepted(layer):
    space = {tech.MET2: tech.MET2_SPACE, tech.MET3: tech.MET3_SPACE}[layer]
    router = Router()
    router.trunk("a", layer, track(0))
    with pytest.raises(ValueError, match=rf"0\.{space.nm - 5:03d} um from net a at .*, under {space.name}") as refused:
        router.trunk("b", layer, track(TRACK + space.nm - 5))
    assert "net b" in str(refused.value)
    router.trunk("b", layer, track(TRACK + space.nm))


def test_corner_to_corner_gap_is_euclidean():
    # 0.25 um apart in x and in y is 0.354 um, above met3's 0.30 um
    router = Router()
    router.trunk("a", tech.MET3, Box(0, 0, 1000, 1000))
    router.trunk("b", tech.MET3, Box(1250, 1250, 2250, 2250))
    assert gap(Box(0, 0, 1000, 1000), Box(1250, 1250, 2250, 2250)) == pytest.approx(353.55, abs=0.01)
    with pytest.raises(ValueError, match="under m3.2"):
        router.trunk("c", tech.MET3, Box(1200, -1200, 2200, -200))


def test_touching_shapes_of_two_nets_refused():
    router = Router()
    router.trunk("a", tech.MET2, track(0))
    with pytest.raises(ValueError, match="overlaps net a"):
        router.trunk("b", tech.MET2, Box(5000, 0, 6000, TRACK))


def test_one_net_may_overlap_itself_and_other_layers():
    router = Router()
    router.trunk("a", tech.MET3, track(0))
    router.trunk("a", tech.MET3, Box(2000, -1000, 2400, 1000))
    router.trunk("b", tech.MET2, Box(1000, -1000, 1400, 1000))
    assert len(router.routes.shapes) == 3


# ------------------------------------------------------------------------------
# Registered shapes
# ------------------------------------------------------------------------------

def test_unnamed_shape_of_an_instance_is_refused_to_every_net():
    router = Router()
    router.keep(tech.MET2, Box(0, 0, 1000, 300), None, "a shape of instance m3")
    with pytest.raises(ValueError, match="0.135 um from a shape of instance m3"):
        router.trunk("vss", tech.MET2, Box(0, 435, 1000, 735))


def test_bottom_plate_keepout_just_under_refused_and_at_it_accepted():
    router = Router()
    router.keep(tech.MET3, Box(0, 0, 10000, 1000), "vss", "a shape of instance comp", tech.BOTTOM_PLATE_SPACE)
    with pytest.raises(ValueError, match="under capm.2b of 1.2 um"):
        router.trunk("d3", tech.MET3, track(1000 + 1195))
    router.trunk("d3", tech.MET3, track(1000 + 1200))
    router.trunk("vss", tech.MET3, track(1000 + 300))


def test_pin_of_the_same_net_takes_a_via():
    router = Router()
    router.keep(tech.MET2, Box(0, 0, 2000, 300), "out", "a shape of instance sink")
    router.via("out", tech.MET2, 1000, 150)
    with pytest.raises(ValueError, match="overlaps net out"):
        router.via("vdd", tech.MET2, 1500, 150)


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def test_via_stack_pads_meet_enclosure_and_least_area():
    router = Router()
    router.stack("top", tech.MET2, tech.MET5, 5000, 5000)
    by_layer = {}
    for layer, box in router.routes.shapes:
        by_layer.setdefault(layer, []).append(box)
    assert set(by_layer) == {tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.VIA4, tech.MET5}
    for metal, least in ((tech.MET3, tech.MET3_MIN_AREA_UM2), (tech.MET4, tech.MET4_MIN_AREA_UM2)):
        pad = by_layer[metal][0]
        assert pad.width * pad.height >= least.um * 1e6
    via4, met5 = by_layer[tech.VIA4][0], by_layer[tech.MET5][0]
    assert via4.x0 - met5.x0 >= tech.MET5_VIA4_ENCLOSURE.nm


def test_stack_must_run_up():
    with pytest.raises(ValueError, match="runs up"):
        Router().stack("a", tech.MET3, tech.MET2, 0, 0)


# ------------------------------------------------------------------------------
# Garbled routes
# ------------------------------------------------------------------------------

def test_missing_layer_refused():
    with pytest.raises(ValueError, match="needs a layer"):
        Router().trunk("a", None, track(0))


def test_unknown_layer_refused():
    with pytest.raises(ValueError, match="poly is not a routing layer"):
        Router().trunk("a", tech.POLY, track(0))


def test_off_grid_and_narrow_trunks_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Router().trunk("a", tech.MET3, Box(0, 0, 1002, 400))
    with pytest.raises(ValueError, match="under m3.1"):
        Router().trunk("a", tech.MET3, Box(0, 0, 1000, 250))


def test_route_to_a_pin_that_does_not_exist_refused():
    row = MosRow(w=1.0, l=0.5, fingers=2, name="row")
    instance = Instance("m1", row, (("d", "out"), ("g", "in"), ("s", "vss"), ("vss", "vss")))
    assert instance.pin("d").net == "out"
    with pytest.raises(ValueError, match="instance m1 .row. has no pin drain"):
        instance.pin("drain")
