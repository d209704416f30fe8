# ==============================================================================
# test_drawing.py  layer index and drawings built once
# ==============================================================================

import copy
import functools
from collections import Counter

import pytest

from tulka import roundtrip, tech
from tulka.layout import Box, Drawing
from tulka.primitives import (DiffPair, GuardRing, MimArray, Mirror, MosRow, ResistorArray, RowGroup, Sheet,
                              Tiled)
from tulka.primitives.base import built_once
from tulka.primitives.row_group import least_offset

# ------------------------------------------------------------------------------
# Layer index
# ------------------------------------------------------------------------------

def test_boxes_follow_every_kind_of_addition():
    drawing = Drawing()
    assert drawing.boxes(tech.MET1) == []
    drawing.add(tech.MET1, Box(0, 0, 100, 100))
    assert drawing.boxes(tech.MET1) == [Box(0, 0, 100, 100)]

    drawing.pin("a", tech.MET1, Box(200, 0, 300, 100))
    other = Drawing()
    other.add(tech.MET2, Box(0, 0, 50, 50))
    other.add(tech.MET1, Box(400, 0, 500, 100))
    drawing.extend(other)
    drawing.shapes.append((tech.MET1, Box(600, 0, 700, 100)))
    drawing.shapes.extend([(tech.LI, Box(0, 0, 10, 10))])

    assert drawing.boxes(tech.MET1) == [Box(0, 0, 100, 100), Box(200, 0, 300, 100),
                                        Box(400, 0, 500, 100), Box(600, 0, 700, 100)]
    assert drawing.boxes(tech.MET2) == [Box(0, 0, 50, 50)]
    assert drawing.boxes(tech.LI) == [Box(0, 0, 10, 10)]
    assert drawing.boxes(tech.MET3) == []
    assert other.boxes(tech.MET1) == [Box(400, 0, 500, 100)]


def test_boxes_are_indexed_again_after_the_list_loses_an_entry():
    drawing = Drawing()
    drawing.add(tech.MET1, Box(0, 0, 100, 100))
    drawing.add(tech.MET1, Box(200, 0, 300, 100))
    assert len(drawing.boxes(tech.MET1)) == 2

    del drawing.shapes[-1]
    assert drawing.boxes(tech.MET1) == [Box(0, 0, 100, 100)]
    assert drawing.bbox() == Box(0, 0, 100, 100)

    drawing.shapes[-1] = (tech.LI, Box(0, 0, 50, 50))
    assert drawing.boxes(tech.MET1) == [] and drawing.boxes(tech.LI) == [Box(0, 0, 50, 50)]

    drawing.shapes.pop()
    drawing.shapes.append((tech.MET1, Box(0, 0, 20, 20)))
    assert drawing.boxes(tech.MET1) == [Box(0, 0, 20, 20)]
    assert drawing.bbox() == Box(0, 0, 20, 20)

    drawing.shapes = [(tech.MET2, Box(5, 5, 10, 10))]
    assert drawing.boxes(tech.MET1) == []
    assert drawing.bbox() == Box(5, 5, 10, 10)


def test_a_shape_without_its_layer_fails():
    drawing = Drawing()
    drawing.shapes.append(Box(0, 0, 100, 100))
    with pytest.raises(TypeError):
        drawing.boxes(tech.MET1)


def test_a_changed_answer_leaves_the_index_alone():
    drawing = Drawing()
    drawing.add(tech.MET1, Box(0, 0, 100, 100))
    drawing.boxes(tech.MET1).append(Box(500, 500, 600, 600))
    assert drawing.boxes(tech.MET1) == [Box(0, 0, 100, 100)]


@pytest.mark.parametrize("order", [1, -1])
def test_bbox_takes_the_extremes_in_either_order(order):
    boxes = [Box(-100, 50, 0, 60), Box(300, -20, 400, 10), Box(0, 0, 10, 900)][::order]
    drawing = Drawing()
    drawing.add(tech.MET1, boxes[0])
    assert drawing.bbox() == boxes[0]
    for box in boxes[1:]:
        drawing.add(tech.LI, box)
    assert drawing.bbox() == Box(-100, -20, 400, 900)


def test_empty_drawing_has_no_bbox():
    with pytest.raises(ValueError, match="empty drawing"):
        Drawing().bbox()
    with pytest.raises(ValueError, match="empty drawing"):
        Drawing().to_origin()


def test_shifted_copies_are_new_drawings():
    drawing = Drawing()
    drawing.pin("a", tech.MET1, Box(100, 100, 200, 200))
    for moved in (drawing.shifted(0, 0), drawing.shifted(-100, -100), drawing.to_origin()):
        assert moved is not drawing and moved.shapes is not drawing.shapes and moved.pins is not drawing.pins
    assert drawing.to_origin().boxes(tech.MET1) == [Box(0, 0, 100, 100)]
    assert drawing.to_origin().pins[0].box == Box(0, 0, 100, 100)
    assert drawing.bbox() == Box(100, 100, 200, 200)


def one_box(layer, box) -> Drawing:
    drawing = Drawing()
    drawing.add(layer, box)
    return drawing


@pytest.mark.parametrize("order", [1, -1])
def test_least_offset_keeps_the_larger_spacing_in_either_order(order):
    left = one_box(tech.LI, Box(0, 0, 1000, 1000))
    left.add(tech.MET1, Box(0, 0, 900, 1000))
    right = one_box(tech.LI, Box(0, 0, 1000, 1000))
    right.add(tech.MET1, Box(0, 0, 1000, 1000))
    spacings = [(tech.LI, tech.LI, tech.LI_SPACE), (tech.MET1, tech.MET1, tech.MET1_SPACE)][::order]
    expected = max(1000 + tech.LI_SPACE.nm, 900 + tech.MET1_SPACE.nm)
    assert least_offset(left, right, spacings) == expected


def test_least_offset_checks_both_layers_of_a_rule_each_way():
    rule = (tech.NWELL, tech.TAP, tech.PTAP_NWELL_SPACE)
    well = one_box(tech.NWELL, Box(0, 0, 1000, 1000))
    tap = one_box(tech.TAP, Box(0, 0, 1000, 1000))
    assert least_offset(well, tap, [rule]) == 1000 + tech.PTAP_NWELL_SPACE.nm
    assert least_offset(tap, well, [rule]) == 1000 + tech.PTAP_NWELL_SPACE.nm


# ------------------------------------------------------------------------------
# Drawings built once
# ------------------------------------------------------------------------------

def rows() -> tuple[MosRow, MosRow]:
    return (MosRow(device="nfet_03v3_nvt", w=1.0, l=0.5, fingers=2, dummies=1, name="native"),
            MosRow(device="nfet_01v8_lvt", w=1.0, l=0.5, fingers=2, dummies=1, name="lvt"))


KINDS = {
    "mos_row": lambda: MosRow(w=1.0, l=0.5, fingers=2, name="row"),
    "mirror": lambda: Mirror(name="mirror"),
    "diff_pair": lambda: DiffPair(name="pair"),
    "row_group": lambda: RowGroup(rows(), name="group"),
    "guard_ring": lambda: GuardRing(inner=(0.0, 0.0, 4.0, 3.0), kind="n", name="ring"),
    "resistor_array": lambda: ResistorArray(unit_l=5.0, series=2, parallel=2, resistors=2, name="array"),
    "mim_array": lambda: MimArray(unit=4.0, units=2, capacitors=2, columns=2, name="mim"),
    "tiled": lambda: Tiled(Mirror(name="mirror"), name="tiled"),
    "sheet": lambda: Sheet((Mirror(name="mirror"), DiffPair(name="pair")), name="sheet"),
}


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_drawing_is_one_object(kind):
    primitive = KINDS[kind]()
    drawing = primitive.drawing()
    assert primitive.drawing() is drawing
    primitive.gds()
    primitive.lef()
    assert primitive.drawing() is drawing

    # an equal object draws its own, with the same shapes
    again = KINDS[kind]()
    assert again.drawing() is not drawing
    assert again.drawing() == drawing


@pytest.mark.parametrize("kind", ["tiled", "sheet"])
def test_placement_is_one_object(kind):
    composite = KINDS[kind]()
    assert composite.placed() is composite.placed()


def test_cores_and_content_are_one_object_for_each_suffix():
    row = rows()[1]
    assert row.core("0") is row.core("0")
    assert row.core("0") is not row.core("1")
    assert {pin.net for pin in row.core("1").pins} >= {"d1", "g1", "s1"}
    group = RowGroup(rows(), name="group")
    assert group.content() is group.content()


def counted(monkeypatch, cls, name: str) -> list:
    """Objects that the builder `name` of cls ran for, one entry for each run."""
    owner = next(klass for klass in cls.__mro__ if name in vars(klass))
    builder = vars(owner)[name].__wrapped__
    runs = []

    @functools.wraps(builder)
    def counting(self, *args, **kwargs):
        runs.append(id(self))
        return builder(self, *args, **kwargs)

    monkeypatch.setattr(owner, name, built_once(counting))
    return runs


@pytest.mark.parametrize("kind", sorted(roundtrip.DRAWS))
def test_sheet_views_build_each_drawing_once(monkeypatch, kind):
    sheet = roundtrip.sheet(kind)
    drawings = counted(monkeypatch, type(sheet.units[0]), "drawing")
    placements = counted(monkeypatch, Sheet, "placed")
    sheet_drawings = counted(monkeypatch, Sheet, "drawing")

    sheet.spice()
    sheet.gds()
    sheet.lef()
    sheet.ports()

    assert Counter(drawings) == Counter(id(unit) for unit in sheet.units)
    assert placements == [id(sheet)]
    assert sheet_drawings == [id(sheet)]


def test_tiled_views_build_the_unit_once(monkeypatch):
    tiled = Tiled(ResistorArray(unit_l=5.0, series=2, parallel=2, resistors=2, name="array"), name="tiled")
    drawings = counted(monkeypatch, ResistorArray, "drawing")
    placements = counted(monkeypatch, Tiled, "placed")

    tiled.spice()
    tiled.gds()
    tiled.lef()
    tiled.gaps()

    assert drawings == [id(tiled.unit)]
    assert placements == [id(tiled)]


def test_row_group_leaves_the_row_drawings_unchanged():
    group = RowGroup(rows(), name="group")
    cores = [row.core(str(index)) for index, row in enumerate(group.rows)]
    drawings = [row.drawing() for row in group.rows]
    before = copy.deepcopy((cores, drawings))

    group.drawing()
    assert (cores, drawings) == before
    assert group.content() is not cores[0]


@pytest.mark.parametrize("kind", ["tiled", "sheet"])
def test_composite_leaves_the_unit_drawings_unchanged(kind):
    composite = KINDS[kind]()
    units = [composite.unit] if kind == "tiled" else list(composite.units)
    drawings = [unit.drawing() for unit in units]
    before = copy.deepcopy(drawings)

    composite.spice()
    composite.gds()
    composite.lef()
    assert drawings == before
    assert all(unit.drawing() is drawing for unit, drawing in zip(units, drawings))


def test_sheet_of_row_groups_leaves_every_drawing_unchanged():
    groups = (RowGroup(rows(), name="group_a"), RowGroup(rows()[::-1], name="group_b"))
    sheet = Sheet(groups, name="sheet")
    kept = [group.drawing() for group in groups] + [row.core(str(index)) for group in groups
                                                    for index, row in enumerate(group.rows)]
    before = copy.deepcopy(kept)

    sheet.gds()
    sheet.lef()
    assert kept == before
