# ==============================================================================
# test_blocks.py  composed blocks: placement, ports, netlists and rings
# ==============================================================================

import json
import re
from dataclasses import dataclass

import pytest

from conftest import ROOT
from tulka import tech
from tulka.blocks import DRAWN, Integrator, Network
from tulka.blocks.compose import Composed, Instance, Slot, oriented
from tulka.layout import write_gds
from tulka.primitives import DiffPair, MimArray, MosRow, ResistorArray

SIZING = (ROOT / "build" / "sizing" / "ota.json").read_text()
NETWORK = (ROOT / "build" / "sizing" / "network.json").read_text()


def drawn(name: str) -> Composed:
    if name == "integrator":
        return Integrator(SIZING, NETWORK)
    return Network(NETWORK) if name == "network" else DRAWN[name](SIZING)


@pytest.fixture(scope="module", params=sorted(DRAWN) + ["network", "integrator"])
def block(request):
    return drawn(request.param)


@pytest.fixture(scope="module", params=sorted(DRAWN))
def sized(request):
    return DRAWN[request.param](SIZING)


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

def test_every_port_is_a_labelled_shape_on_an_edge(block):
    drawing = block.drawing()
    box = drawing.bbox()
    assert sorted(pin.net for pin in drawing.pins) == sorted(block.ports())
    for pin in drawing.pins:
        if pin.net in block.side_ports():
            assert pin.layer == tech.MET4 and pin.box.x0 == box.x0, pin
        elif pin.net in block.supplies():
            assert pin.layer == tech.MET5 and pin.box.y0 == box.y0, pin
        else:
            edge = pin.box.y1 == box.y1 if pin.net in block.top_ports() else pin.box.y0 == box.y0
            assert pin.layer == tech.MET2 and edge, pin


def test_lef_pins_are_the_ports(block):
    pins = re.findall(r"^  PIN (\S+)$", block.lef(), re.M)
    assert sorted(pins) == sorted(block.ports())


def test_instances_do_not_overlap(block):
    boxes = [instance.bbox for instance in block.layout().instances]
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            assert first.x1 <= second.x0 or second.x1 <= first.x0 or first.y1 <= second.y0 or \
                second.y1 <= first.y0, (first, second)


def test_drawing_is_built_once(block):
    assert block.drawing() is block.drawing()


def test_netlist_instantiates_every_slot_with_its_nets(block):
    text = block.spice()
    assert f".subckt {block.name} {' '.join(block.ports())}" in text
    for slot in block.slots():
        line = f"X{slot.name} {' '.join(slot.nets[port] for port in slot.unit.ports())} {slot.unit.name}"
        assert line in text.splitlines()
        assert f".subckt {slot.unit.name} " in text


def test_merged_netlist_holds_every_sized_device_once(sized):
    block = sized
    cell = json.loads(SIZING)["cells"].get(block.name, {"devices": []})
    lines = [line.split() for line in block.merged().splitlines() if line.startswith(("XM", "XC"))]
    names = [line[0][2:] for line in lines]
    assert sorted(names) == sorted([device["name"] for device in cell["devices"]] +
                                   [capacitor["name"] for capacitor in cell.get("capacitors", [])])
    for device in cell["devices"]:
        line = next(line for line in lines if line[0] == f"XM{device['name']}")
        assert line[1:5] == [device["drain"], device["gate"], device["source"], device["body"]]
        assert f"w={device['w']:g}" in line and f"l={device['l']:g}" in line
        assert f"mult={device['fingers']}" in line and f"m={device['fingers']}" in line


def test_merged_netlist_instantiates_every_block_below(block):
    text = block.merged_all()
    for slot in block.slots():
        if isinstance(slot.unit, Composed):
            assert text.count(f".subckt {slot.unit.name} ") == 1
            assert f"X{slot.name} {' '.join(slot.nets[port] for port in slot.unit.ports())} {slot.unit.name}" \
                in block.merged().splitlines()


def count_rings(block) -> int:
    return sum(count_rings(instance.unit) if isinstance(instance.unit, Composed) else instance.body is not None
               for instance in block.layout().instances)


def test_rings_are_listed_with_their_nets(block):
    rings = block.rings()
    assert len(rings) == count_rings(block)
    # the well of S1 and S3 is the one ring tied to vrefp
    wells = {"network": 1, "integrator": 1}.get(block.name, 0)
    assert sum(ring["net"] == "vrefp" and ring["kind"] == "n" for ring in rings) == wells
    for ring in rings:
        assert ring["net"] in ({"p": "vss", "n": "vdd"}[ring["kind"]], "vrefp")
    assert json.loads(block.rings_json("test"))["rings"] == rings


def test_via2_cuts_keep_their_spacing(block):
    # the router spaces only shapes of different nets; two risers of one net could still crowd their vias
    from tulka.routing import gap
    cuts = sorted({shape.box for shape in block.layout().shapes if shape.layer == tech.VIA2},
                  key=lambda box: (box.x0, box.y0))
    for index, first in enumerate(cuts):
        for second in cuts[index + 1:]:
            if second.x0 - first.x1 >= tech.VIA2_SPACE.nm:
                break
            distance = gap(first, second)
            assert distance is None and first == second or distance >= tech.VIA2_SPACE.nm, (first, second)


def test_every_coordinate_on_grid(tmp_path, block):
    import klayout.db as db
    path = tmp_path / f"{block.name}.gds"
    write_gds([block.gds()], str(path))
    layout = db.Layout()
    layout.read(str(path))
    off = []
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            off += [point for point in points if point.x % tech.GRID_NM or point.y % tech.GRID_NM]
    assert not off


def test_native_follower_sits_in_its_own_thick_oxide_region():
    drawing = DRAWN["booster_n"](SIZING).drawing()
    hvi, native = drawing.boxes(tech.HVI), drawing.boxes(tech.NATIVE)
    assert len(hvi) == 1 and len(native) == 1
    assert hvi[0].x0 <= native[0].x0 and native[0].x1 <= hvi[0].x1


# ------------------------------------------------------------------------------
# Composition on small cases
# ------------------------------------------------------------------------------

ROW = MosRow(w=1.0, l=0.5, fingers=2, dummies=1, name="small_row")
NETS = {"d": "out", "g": "in", "s": "vss", "vss": "vss"}


@dataclass(frozen=True)
class Pair(Composed):
    """Two rows in one tier, driven by the nets given."""

    first: tuple
    second: tuple
    port_list: str = "in out vss"
    name: str = "pair_block"

    def ports(self):
        return self.port_list.split()

    def tiers(self):
        return [[Slot("a", ROW, dict(self.first)), Slot("b", ROW, dict(self.second))]]


def test_two_rows_share_their_nets():
    block = Pair(tuple(NETS.items()), tuple(NETS.items()))
    assert [instance.origin[1] for instance in block.layout().instances] == \
        [block.layout().instances[0].origin[1]] * 2
    assert [line for line in block.spice().splitlines() if line.startswith(("Xa", "Xb"))] == \
        ["Xa out in vss vss small_row", "Xb out in vss vss small_row"]


def test_port_that_reaches_no_instance_refused():
    block = Pair(tuple(NETS.items()), tuple(NETS.items()), port_list="in out vss bias")
    with pytest.raises(ValueError, match="ports bias of pair_block reach no instance"):
        block.drawing()


def test_net_with_one_pin_refused():
    lonely = dict(NETS) | {"d": "lonely"}
    block = Pair(tuple(NETS.items()), tuple(lonely.items()))
    with pytest.raises(ValueError, match="nets lonely of pair_block reach one pin only"):
        block.drawing()


@dataclass(frozen=True)
class ProbedPair(Pair):
    """A pair whose net lonely is read by a bench."""

    def probed(self):
        return {"lonely"}


def test_probed_net_with_one_pin_is_left_unrouted():
    lonely = dict(NETS) | {"d": "lonely"}
    block = ProbedPair(tuple(NETS.items()), tuple(lonely.items()))
    assert not any(shape.net == "lonely" for shape in block.layout().shapes if shape.layer == tech.MET3)


def test_probed_net_with_two_pins_is_routed():
    both = dict(NETS) | {"d": "lonely"}
    block = ProbedPair(tuple(both.items()), tuple(both.items()), port_list="in vss")
    assert any(shape.net == "lonely" for shape in block.layout().shapes if shape.layer == tech.MET3)


def test_slot_that_leaves_a_port_open_refused():
    with pytest.raises(ValueError, match="has the ports d, g, s, vss"):
        Instance("a", ROW, (("d", "out"), ("g", "in"), ("s", "vss")))


def test_unknown_orientation_refused():
    with pytest.raises(ValueError, match="orientation R90"):
        Instance("a", ROW, tuple(NETS.items()), "R90")


def test_mirrored_instance_turns_its_pins_upside_down():
    plain, flipped = oriented(ROW.drawing(), "R0"), oriented(ROW.drawing(), "MX")
    height = plain.bbox().height
    for before, after in zip(plain.pins, flipped.pins):
        assert after.box.y0 == height - before.box.y1 and after.box.x0 == before.box.x0


# ------------------------------------------------------------------------------
# Blocks inside blocks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack(Composed):
    """Two copies of a block, one above the other, or side by side."""

    inner: Composed
    mirrored: bool = False
    beside: bool = False
    name: str = "stack_block"

    def ports(self):
        return ["in", "out", "other", "vss"]

    def tiers(self):
        lower = Slot("lower", self.inner, {"in": "in", "out": "out", "vss": "vss"})
        upper = Slot("upper", self.inner, {"in": "in", "out": "other", "vss": "vss"},
                     "MX" if self.mirrored else "R0")
        return [[lower, upper]] if self.beside else [[lower], [upper]]


PAIR = DiffPair(unit_w=1.0, l=0.5, units=2, dummies=1, name="small_pair")


@dataclass(frozen=True)
class Facing(Composed):
    """A pair cross-coupled in two rows that face each other across one channel."""

    name: str = "facing_block"

    def ports(self):
        return ["inp", "inn", "outp", "outn", "vss"]

    def tiers(self):
        nets = {"da": "outn", "db": "outp", "ga": "inp", "gb": "inn", "s": "vss", "vss": "vss"}
        swapped = nets | {"da": "outp", "db": "outn", "ga": "inn", "gb": "inp"}
        return [[Slot("a", PAIR, nets)], [Slot("b", PAIR, swapped, "MX")]]


def test_block_below_keeps_its_inner_nets_and_rings():
    inner = Pair(tuple(NETS.items()), tuple(NETS.items()))
    block = Stack(inner)
    assert ".subckt pair_block in out vss" in block.spice()
    assert block.spice().count(".subckt small_row ") == 1
    assert [line for line in block.spice().splitlines() if line.startswith("X")][-2:] == \
        ["Xlower in out vss pair_block", "Xupper in other vss pair_block"]
    assert len(block.rings()) == 2 * len(inner.rings()) == 4
    assert {ring["net"] for ring in block.rings()} == {"vss"}


def test_block_below_is_reached_by_straight_risers_from_its_edge_pins():
    inner = Pair(tuple(NETS.items()), tuple(NETS.items()))
    for mirrored in (False, True):
        block = Stack(inner, mirrored=mirrored)
        drawing = block.drawing()
        assert sorted(pin.net for pin in drawing.pins) == sorted(block.ports())
        assert all(pin.layer == (tech.MET5 if pin.net == "vss" else tech.MET2) and pin.box.y0 == drawing.bbox().y0
                   for pin in drawing.pins)


def test_blocks_side_by_side_keep_the_bottom_plate_gap():
    from tulka.blocks.compose import SIDE_GAP
    block = Stack(Pair(tuple(NETS.items()), tuple(NETS.items())), beside=True)
    lower, upper = block.layout().instances
    assert upper.bbox.x0 - lower.bbox.x1 >= SIDE_GAP


def test_facing_rows_never_share_a_riser_column():
    from tulka.blocks.compose import JOG_PITCH
    block = Facing()
    shapes = block.layout().shapes
    risers = [(shape.box, shape.net) for shape in shapes if shape.layer == tech.MET2 and shape.net is not None
              and shape.box.height > shape.box.width]
    for index, (first, net) in enumerate(risers):
        for second, other in risers[index + 1:]:
            if net != other and first.y0 < second.y1 and second.y0 < first.y1:
                assert abs((first.x0 + first.x1) - (second.x0 + second.x1)) // 2 >= JOG_PITCH, (net, other)


@dataclass(frozen=True)
class Split(Composed):
    """One device drawn as two rows, with the nets of each row given."""

    second: tuple
    name: str = "split_block"

    def ports(self):
        return ["in", "out", "vss"]

    def tiers(self):
        return [[Slot("a", ROW, dict(NETS), "R0", ("m1",))], [Slot("b", ROW, dict(self.second), "R0", ("m1",))]]


def test_device_in_two_rows_is_one_merged_line_of_all_its_fingers():
    lines = [line for line in Split(tuple(NETS.items())).merged().splitlines() if line.startswith("XM")]
    assert len(lines) == 1 and "mult=4 m=4" in lines[0]


def test_device_in_two_rows_on_other_nets_refused():
    other = dict(NETS) | {"g": "vss"}
    with pytest.raises(ValueError, match="device m1 of split_block is drawn twice with other nets"):
        Split(tuple(other.items())).merged()


# ------------------------------------------------------------------------------
# Vertical spacing of tiers
# ------------------------------------------------------------------------------

def drawing_of(*shapes):
    from tulka.layout import Box, Drawing
    drawing = Drawing()
    for layer, box in shapes:
        drawing.add(layer, Box(*box))
    return drawing


@pytest.mark.parametrize("lower_layer, upper_layer", [(tech.NWELL, tech.TAP), (tech.TAP, tech.NWELL)])
def test_least_rise_takes_the_rule_of_a_pair_in_either_order(lower_layer, upper_layer):
    from tulka.blocks.compose import least_rise
    spacings = [(tech.NWELL, tech.TAP, tech.PTAP_NWELL_SPACE)]
    # lower's shape ends 20 nm under its top edge, upper's starts 30 nm over its bottom edge
    lower = drawing_of((tech.MET1, (0, 0, 1000, 1000)), (lower_layer, (0, 0, 1000, 980)))
    upper = drawing_of((tech.MET1, (0, 0, 1000, 1000)), (upper_layer, (0, 30, 1000, 1000)))
    assert least_rise(lower, upper, spacings) == tech.PTAP_NWELL_SPACE.nm - 20 - 30


def test_least_rise_takes_the_wider_of_two_rules():
    from tulka.blocks.compose import least_rise
    spacings = [(tech.NWELL, tech.NWELL, tech.NWELL_SPACE), (tech.MET1, tech.MET1, tech.MET1_SPACE)]
    lower = drawing_of((tech.NWELL, (0, 0, 1000, 1000)), (tech.MET1, (0, 0, 1000, 1000)))
    upper = drawing_of((tech.NWELL, (0, 0, 1000, 1000)), (tech.MET1, (0, 0, 1000, 1000)))
    assert least_rise(lower, upper, spacings) == tech.NWELL_SPACE.nm
    assert least_rise(lower, upper, list(reversed(spacings))) == tech.NWELL_SPACE.nm


def test_least_rise_ignores_shapes_apart_in_x():
    from tulka.blocks.compose import least_rise
    spacings = [(tech.NWELL, tech.NWELL, tech.NWELL_SPACE)]
    lower = drawing_of((tech.NWELL, (0, 0, 1000, 1000)))
    upper = drawing_of((tech.NWELL, (1000 + tech.NWELL_SPACE.nm, 0, 3000, 1000)))
    assert least_rise(lower, upper, spacings) == 0
    closer = drawing_of((tech.NWELL, (1000 + tech.NWELL_SPACE.nm - 5, 0, 3000, 1000)))
    assert least_rise(lower, closer, spacings) == tech.NWELL_SPACE.nm


# ------------------------------------------------------------------------------
# Devices of the OTA core drawn in more than one row
# ------------------------------------------------------------------------------

def test_cross_coupled_pair_swaps_its_sides_in_the_second_row():
    core = DRAWN["ota_core"](SIZING)
    pair, (upper, lower) = core.pair("inputs", "inp", "inn", rows=2)
    assert pair.units * 2 * 2 == core.device("inp")["fingers"]
    assert (upper["da"], upper["ga"], lower["da"], lower["ga"]) == ("yn", "inp", "yp", "inn")


def test_pair_whose_fingers_do_not_fill_its_rows_refused():
    core = DRAWN["ota_core"](SIZING)
    with pytest.raises(ValueError, match="in 3 rows needs a multiple of 12"):
        core.pair("inputs", "inp", "inn", rows=3)


def test_folded_device_shares_its_fingers_out_over_its_rows():
    core = DRAWN["ota_core"](SIZING)
    fingers = core.device("tail")["fingers"]
    slots = core.folded("tail", 2)
    assert [slot.unit.fingers for slot in slots] == [fingers // 2] * 2
    assert {slot.devices for slot in slots} == {("tail",)}
    with pytest.raises(ValueError, match=f"has {fingers} fingers, which do not share out over 3 rows"):
        core.folded("tail", 3)


def test_differential_partners_never_have_neighbouring_trunks():
    from tulka.blocks.compose import JOG_PITCH
    block = DRAWN["ota_core"](SIZING)
    left = block.drawing().bbox().x0 + 25000
    trunks = {}
    for shape in block.layout().shapes:
        if shape.layer == tech.MET2 and shape.net and shape.box.x1 < left and shape.box.height > 20000:
            trunks.setdefault(shape.net, shape.box.x0)
    for first, second in (("xp", "xn"), ("yp", "yn"), ("inp", "inn"), ("outp", "outn")):
        assert abs(trunks[first] - trunks[second]) > JOG_PITCH, (first, second)


# ------------------------------------------------------------------------------
# MiM arrays beside pins on an edge
# ------------------------------------------------------------------------------

SMALL_RESISTORS = ResistorArray(unit_w=2.85, unit_l=5.0, series=2, parallel=1, resistors=2, name="small_resistors")
SMALL_CAPS = MimArray(unit=4.0, units=2, capacitors=2, columns=2, name="small_caps")


@dataclass(frozen=True)
class Beside(Composed):
    """A MiM array and another unit side by side, in the order given."""

    other: object
    nets: tuple
    mim_first: bool
    name: str = "beside_block"

    def ports(self):
        return ["a", "b", "c", "d", "vss"]

    def tiers(self):
        caps = Slot("caps", SMALL_CAPS, {"top0": "a", "bot0": "b", "top1": "c", "bot1": "d"})
        other = Slot("other", self.other, dict(self.nets))
        return [[caps, other] if self.mim_first else [other, caps]]


RESISTOR_NETS = (("a0", "a"), ("b0", "b"), ("a1", "c"), ("b1", "d"), ("vss", "vss"))
ROW_NETS = (("d", "a"), ("g", "b"), ("s", "c"), ("vss", "vss"))


@pytest.mark.parametrize("mim_first", [True, False])
def test_mim_array_beside_edge_pins_keeps_the_bottom_plate_gap(mim_first):
    from tulka.blocks.compose import SIDE_GAP
    block = Beside(SMALL_RESISTORS, RESISTOR_NETS, mim_first)
    first, second = block.layout().instances
    assert second.bbox.x0 - first.bbox.x1 >= SIDE_GAP


def test_mim_array_gap_beside_a_ringed_row_follows_its_first_exits():
    # exits take the leftmost place on each pin: a MiM array on the row's left faces them, on its right not
    from tulka.blocks.compose import SIDE_GAP
    row = MosRow(device="nfet_01v8_lvt", w=1.0, l=0.5, fingers=2, dummies=1, name="small_row")
    first, second = Beside(row, ROW_NETS, mim_first=True).layout().instances
    assert second.bbox.x0 - first.bbox.x1 >= SIDE_GAP
    first, second = Beside(row, ROW_NETS, mim_first=False).layout().instances
    assert second.bbox.x0 - first.bbox.x1 < SIDE_GAP


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def test_s1_and_s3_share_one_well_on_vrefp():
    network = Network(NETWORK)
    layout = network.layout()
    pair = next(instance for instance in layout.instances if instance.name == "s13")
    wells = [box for kind, net, box in layout.rings if net == "vrefp"]
    assert len(wells) == 1 and wells[0] == pair.ring()
    assert [row.name for row in pair.unit.rows] == ["switch_p", "switch_p"]
    assert dict(pair.nets)[pair.unit.body] == "vrefp"


def test_network_ports_include_the_dac_ends():
    network = Network(NETWORK)
    pins = {pin.net for pin in network.drawing().pins}
    assert {"n1", "n2", "vxp", "vxn"} <= pins


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

def test_probed_nets_on_one_pin_stay_inside_their_block():
    # the integrator adds no shape to a probed net of one pin, and routes the nets its blocks share
    integrator = Integrator(SIZING, NETWORK)
    ota, network = (instance.unit for instance in integrator.layout().instances)

    def count(block, net):
        return sum(shape.net == net for shape in block.layout().shapes)

    for net in ("cmfb_ctl", "xp", "yn"):
        assert count(integrator, net) == count(ota, net) > 0
    for net in ("n1", "n2"):
        assert count(integrator, net) == count(network, net) > 0
    assert count(integrator, "vxp") > count(ota, "vxp") + count(network, "vxp")


def test_integrator_lvs_netlist_holds_the_drawn_hierarchy_and_the_benches_the_merged_one():
    integrator = Integrator(SIZING, NETWORK)
    drawn = integrator.drawn_spice()
    assert ".subckt ota_core " in drawn and ".subckt booster_n_m3 " in drawn
    assert "Xota vxp vxn voutp voutn vocm cmfb_ctl xp xn yp yn ibias vdd vss ota" in drawn.splitlines()
    merged = integrator.spice()
    assert "mult=" in merged and ".subckt booster_n_m3 " not in merged
