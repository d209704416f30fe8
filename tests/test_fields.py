# ==============================================================================
# test_fields.py  field limits of the primitives
# ==============================================================================

import pytest

from tulka.primitives import GuardRing, ResistorArray

RING = dict(inner=(0.0, 0.0, 10.0, 5.0), width=0.34)
ARRAY = dict(unit_w=2.85, unit_l=5.0, series=2, parallel=2, resistors=2, dummies=1)


def test_legal_fields_build():
    GuardRing(**RING)
    ResistorArray(**ARRAY)


def test_length_just_under_minimum():
    ResistorArray(**ARRAY | {"unit_l": 0.5})
    with pytest.raises(ValueError, match="res_xhigh_po lmin"):
        ResistorArray(**ARRAY | {"unit_l": 0.495})


def test_width_off_grid():
    with pytest.raises(ValueError, match=r"x\.1b"):
        ResistorArray(**ARRAY | {"unit_w": 2.852})


def test_width_not_a_kit_width():
    with pytest.raises(ValueError, match=r"rpm\.1b to rpm\.1f"):
        ResistorArray(**ARRAY | {"unit_w": 2.80})


@pytest.mark.parametrize("field, words", [("series", "series count"), ("parallel", "parallel count"),
                                          ("resistors", "resistor count"), ("dummies", "dummies per end")])
def test_count_of_zero(field, words):
    ResistorArray(**ARRAY | {field: 1})
    with pytest.raises(ValueError, match=words):
        ResistorArray(**ARRAY | {field: 0})


def test_ring_inner_box_too_small():
    GuardRing(**RING | {"inner": (0.0, 0.0, 0.63, 0.63)})
    with pytest.raises(ValueError, match=r"psdm\.1"):
        GuardRing(**RING | {"inner": (0.0, 0.0, 0.625, 5.0)})
    with pytest.raises(ValueError, match=r"psdm\.1"):
        GuardRing(**RING | {"inner": (0.0, 0.0, 5.0, 0.625)})


def test_ring_width_under_minimum():
    GuardRing(**RING | {"width": 0.33})
    with pytest.raises(ValueError, match=r"li\.5"):
        GuardRing(**RING | {"width": 0.325})


def test_ring_off_grid():
    with pytest.raises(ValueError, match=r"x\.1b"):
        GuardRing(**RING | {"inner": (0.0, 0.0, 10.002, 5.0)})


def test_wrong_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        GuardRing(**RING, kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        ResistorArray(**ARRAY, kit="nokit")
