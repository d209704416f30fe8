# ==============================================================================
# test_layout.py  grid, ring continuity and end dummies in the GDS
# ==============================================================================

import klayout.db as db
import pytest

from tulka import tech
from tulka.cells import PRIMITIVE_CELLS, SMALL_ARRAY
from tulka.layout import write_gds
from tulka.primitives import MosRow


def written(tmp_path, cell) -> db.Layout:
    path = tmp_path / f"{cell.name}.gds"
    write_gds([cell.gds()], str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout: db.Layout, layer: tech.Layer, datatype: int | None = None) -> db.Region:
    index = layout.find_layer(layer.gds, layer.datatype if datatype is None else datatype)
    assert index is not None, f"no {layer.name} in the layout"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# an L of an odd count of grid steps put the gate contacts 2.5 nm off the grid once
GRID_CASES = PRIMITIVE_CELLS | {"odd_length_row": MosRow(w=1.0, l=1.405, fingers=3, name="odd_length_row")}


@pytest.mark.parametrize("name", sorted(GRID_CASES))
def test_every_coordinate_on_grid(tmp_path, name):
    layout = written(tmp_path, GRID_CASES[name])
    assert layout.dbu == pytest.approx(0.001)
    off = []
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            off += [point for point in points if point.x % tech.GRID_NM or point.y % tech.GRID_NM]
    assert not off, f"{len(off)} points off the {tech.GRID_NM} nm grid, first {off[:3]}"


@pytest.mark.parametrize("name", ["guard_ring_p", "guard_ring_n"])
def test_ring_is_one_closed_net_with_its_pin(tmp_path, name):
    # stands in for lvs on the lone rings, which signoff does not judge (signoff/pending)
    ring = PRIMITIVE_CELLS[name]
    layout = written(tmp_path, ring)
    for layer in (tech.TAP, tech.LI, tech.MET1):
        shapes = list(region(layout, layer).each())
        assert len(shapes) == 1, f"{layer.name} is in {len(shapes)} pieces"
        assert shapes[0].holes() == 1, f"{layer.name} has {shapes[0].holes()} holes"

    # every side joins tap to li and li to met1
    origin = ring.drawing().bbox()
    for side in ring.sides():
        side = side.shift(-origin.x0, -origin.y0)
        box = db.Region(db.Box(side.x0, side.y0, side.x1, side.y1))
        assert not (region(layout, tech.LICON) & box).is_empty()
        assert not (region(layout, tech.MCON) & box).is_empty()

    labels = [shape.text for shape in layout.top_cell().shapes(
        layout.find_layer(tech.MET1.gds, tech.MET1.label_datatype)).each() if shape.is_text()]
    assert [label.string for label in labels] == [ring.net]
    assert region(layout, tech.MET1).interacting(db.Region(db.Box(labels[0].trans.disp, labels[0].trans.disp).enlarged(1)))


def test_array_has_a_dummy_at_both_ends(tmp_path):
    layout = written(tmp_path, SMALL_ARRAY)
    fingers = sorted(region(layout, tech.POLYRES).each(), key=lambda polygon: polygon.bbox().left)
    assert len(fingers) == SMALL_ARRAY.fingers
    met1 = region(layout, tech.MET1)
    ring_metal = met1.interacting(region(layout, tech.TAP))
    for dummy in (fingers[0], fingers[-1]):
        heads = region(layout, tech.POLY).interacting(db.Region(dummy)) - db.Region(dummy)
        assert heads.count() == 2
        assert (ring_metal & heads).count() == 2, "a dummy head is not on the ring's met1"


def test_resistor_heads_stay_off_the_ring(tmp_path):
    layout = written(tmp_path, SMALL_ARRAY)
    ring_metal = region(layout, tech.MET1).interacting(region(layout, tech.TAP))
    fingers = sorted(region(layout, tech.POLYRES).each(), key=lambda polygon: polygon.bbox().left)
    for finger in fingers[1:-1]:
        heads = region(layout, tech.POLY).interacting(db.Region(finger)) - db.Region(finger)
        assert (ring_metal & heads).is_empty()


def tile_regions(tiled, step_x, step_y, layer) -> tuple[db.Region, db.Region, db.Region]:
    unit = tiled.unit.drawing().to_origin()
    boxes = [box for shape_layer, box in unit.shapes if shape_layer == layer]
    base = db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in boxes]).merged()
    return base, base.moved(step_x, 0), base.moved(0, step_y)


TILED = sorted(name for name in PRIMITIVE_CELLS if name.endswith("_tiled"))


@pytest.mark.parametrize("name", TILED)
def test_tile_pitch_is_the_least_legal_one(name):
    tiled = PRIMITIVE_CELLS[name]
    size = tiled.unit.drawing().bbox()
    gap_x, gap_y = tiled.gaps()
    step_x, step_y = size.width + gap_x, size.height + gap_y
    from tulka.primitives.tiled import SPACING

    def violations(step_x, step_y):
        found = []
        for layer, rule in SPACING.items():
            base, right, above = tile_regions(tiled, step_x, step_y, layer)
            for other in (right, above):
                if not base.separation_check(other, rule.nm).is_empty() or not (base & other).is_empty():
                    found.append(layer.name)
        return found

    assert violations(step_x, step_y) == []

    # one grid step closer either breaks a rule or overlaps the bounding boxes
    assert gap_x == 0 or violations(step_x - tech.GRID_NM, step_y)
    assert gap_y == 0 or violations(step_x, step_y - tech.GRID_NM)
    if name == "resistor_array_tiled":
        # the terminals leave left and right on met2, past the ring's implant
        assert gap_x > 0 and violations(step_x - tech.GRID_NM, step_y) == ["met2"]


def test_n_ring_tiles_are_closed_and_apart(tmp_path):
    # stands in for lvs on guard_ring_n_tiled (signoff/pending)
    tiled = PRIMITIVE_CELLS["guard_ring_n_tiled"]
    layout = written(tmp_path, tiled)
    for layer in (tech.TAP, tech.LI, tech.MET1, tech.NWELL):
        pieces = list(region(layout, layer).each())
        assert len(pieces) == 4, f"{layer.name} is in {len(pieces)} pieces"
        assert all(piece.holes() == (0 if layer == tech.NWELL else 1) for piece in pieces)
    labels = sorted(shape.text.string for shape in layout.top_cell().shapes(
        layout.find_layer(tech.MET1.gds, tech.MET1.label_datatype)).each() if shape.is_text())
    assert labels == ["vdd_00", "vdd_01", "vdd_10", "vdd_11"]


def test_tiles_keep_their_nets_apart():
    tiled = PRIMITIVE_CELLS["resistor_array_tiled"]
    nets = [pin.net for pin in tiled.drawing().pins]
    assert nets.count("vss") == 4
    assert len(set(nets)) == 4 * 4 + 1
