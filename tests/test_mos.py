# ==============================================================================
# test_mos.py  transistor rows, mirror and pair: fields, order and layout
# ==============================================================================

import klayout.db as db
import pytest

from conftest import Traced
from tulka import tech
from tulka.cells import MIRROR_N, NATIVE_ROWS, PAIR_N, PRIMITIVE_CELLS
from tulka.primitives import DiffPair, GuardRing, Mirror, MosRow
from tulka.primitives.mirror import interleave
from tulka.primitives.row_group import SPACINGS, diff_spacing, least_offset

# ------------------------------------------------------------------------------
# Field limits
# ------------------------------------------------------------------------------

LIMITS = [
    # device, legal L, illegal L, rule named
    ("nfet_03v3_nvt", 0.5, 0.45, "model bins"),
    ("nfet_03v3_nvt", 0.9, 0.95, "model bins"),
    ("nfet_01v8_lvt", 0.35, 0.34, "project lvt minimum"),
    ("pfet_01v8_lvt", 0.35, 0.34, "project lvt minimum"),
]


@pytest.mark.parametrize("device, legal, illegal, rule", LIMITS)
@pytest.mark.parametrize("build", [
    lambda device, l: MosRow(device=device, w=1.0, l=l),
    lambda device, l: Mirror(device=device, l=l, unit_w=1.0),
    lambda device, l: DiffPair(device=device, l=l, unit_w=1.0),
])
def test_length_just_past_each_limit(build, device, legal, illegal, rule):
    build(device, legal)
    with pytest.raises(ValueError, match=rule):
        build(device, illegal)


@pytest.mark.parametrize("device", sorted(tech.MOS_DEVICES))
def test_width_just_under_the_kit_minimum(device):
    MosRow(device=device, w=0.42, l=0.5)
    with pytest.raises(ValueError, match=r"difftap\.2"):
        MosRow(device=device, w=0.415, l=0.5)


def test_unknown_device_and_kit_fail():
    with pytest.raises(ValueError, match="nfet_01v8 is not one of"):
        MosRow(device="nfet_01v8", w=1.0, l=0.5)
    with pytest.raises(ValueError, match="nokit"):
        MosRow(kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        Mirror(kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        DiffPair(kit="nokit")


def test_off_grid_length_fails():
    with pytest.raises(ValueError, match=r"x\.1b"):
        MosRow(l=0.502)


def test_pair_needs_an_even_unit_count():
    DiffPair(units=2)
    with pytest.raises(ValueError, match="odd"):
        DiffPair(units=3)


@pytest.mark.parametrize("field", ["ratio", "reference_units", "dummies"])
def test_mirror_counts_of_zero(field):
    with pytest.raises(ValueError, match="under the least count"):
        Mirror(**{field: 0})


def test_rows_of_both_polarities_cannot_share_a_ring():
    from tulka.primitives import RowGroup
    with pytest.raises(ValueError, match="both polarities"):
        RowGroup((MosRow(device="nfet_01v8_lvt"), MosRow(device="pfet_01v8_lvt")))


# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference, output, expected", [
    (1, 2, "ORO"), (1, 4, "OOROO"), (2, 2, "ROOR"), (2, 4, "OROORO"), (3, 1, "RORR")])
def test_interleave(reference, output, expected):
    order = interleave(reference, output)
    assert order.count("R") == reference and order.count("O") == output
    if reference % 2 == 0 or output % 2 == 0:
        assert order == order[::-1]
    assert order == expected


# ------------------------------------------------------------------------------
# Gates and columns traced through the GDS
# ------------------------------------------------------------------------------

def trace(tmp_path, cell) -> tuple[list[tuple[str, float, float]], list[tuple[str, float]]]:
    """Net, centre x and centre y of every gate, and net and x of every source/drain column."""
    traced = Traced(tmp_path, cell)
    l2n, layer = traced.l2n, traced.layer
    diff, poly = layer(tech.DIFF), layer(tech.POLY)
    licon, li, mcon = layer(tech.LICON), layer(tech.LI), layer(tech.MCON)
    met1, via1, met2, tap = layer(tech.MET1), layer(tech.VIA1), layer(tech.MET2), layer(tech.TAP)
    texts = [layer(tech.MET1, tech.MET1.label_datatype, True), layer(tech.MET2, tech.MET2.label_datatype, True)]
    source_drain = diff - poly
    l2n.register(source_drain, "source_drain")
    chain = [source_drain, tap, poly]
    for conductor in chain + [licon, li, mcon, met1, via1, met2]:
        l2n.connect(conductor)
    for lower in chain:
        l2n.connect(lower, licon)
    for lower, upper in ((licon, li), (li, mcon), (mcon, met1), (met1, via1), (via1, met2)):
        l2n.connect(lower, upper)
    l2n.connect(met1, texts[0])
    l2n.connect(met2, texts[1])
    l2n.extract_netlist()

    unit = traced.layout.dbu
    gates = []
    for polygon in (traced.shapes(tech.POLY) & traced.shapes(tech.DIFF)).each():
        x, y = polygon.bbox().center().x * unit, polygon.bbox().center().y * unit
        gates.append((traced.net_at(poly, x, y), x, y))
    columns = []
    for polygon in (traced.shapes(tech.DIFF) - traced.shapes(tech.POLY)).each():
        x, y = polygon.bbox().center().x * unit, polygon.bbox().center().y * unit
        columns.append((traced.net_at(source_drain, x, y), x))
    return sorted(gates, key=lambda gate: gate[1]), sorted(columns, key=lambda column: column[1])


def centroids(gates, nets) -> list[tuple[float, float]]:
    result = []
    for net in nets:
        points = [(x, y) for name, x, y in gates if name == net]
        assert points, f"no gate on {net}"
        result.append((sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)))
    return result


def test_pair_gate_centroids_coincide(tmp_path):
    gates, _ = trace(tmp_path, PAIR_N)
    assert sum(net == "ga" for net, _, _ in gates) == 2 * PAIR_N.units
    assert sum(net == "gb" for net, _, _ in gates) == 2 * PAIR_N.units
    (ax, ay), (bx, by) = centroids(gates, ["ga", "gb"])
    assert abs(ax - bx) <= 0.005 and abs(ay - by) <= 0.005


class OneSidedPair(DiffPair):
    """Test input: the same pair with its units in AABB order."""

    def order(self) -> str:
        return "AABB" * (self.units // 2)


def test_one_sided_pair_fails_the_centroid_check(tmp_path):
    gates, _ = trace(tmp_path, OneSidedPair(name="one_sided"))
    (ax, _), (bx, _) = centroids(gates, ["ga", "gb"])
    assert abs(ax - bx) > 0.005


@pytest.mark.parametrize("cell", [MIRROR_N, PAIR_N, PRIMITIVE_CELLS["mirror_p"]], ids=lambda cell: cell.name)
def test_dummies_at_both_ends(tmp_path, cell):
    gates, columns = trace(tmp_path, cell)
    body = cell.body
    count = cell.dummies
    assert [net for net, _, _ in gates[:count]] == [body] * count
    assert [net for net, _, _ in gates[-count:]] == [body] * count
    assert body not in [net for net, _, _ in gates[count:-count]]
    assert [net for net, _ in columns[:count + 1]] == ["s"] * (count + 1)
    assert [net for net, _ in columns[-count - 1:]] == ["s"] * (count + 1)


def test_mirror_drains_follow_the_order(tmp_path):
    _, columns = trace(tmp_path, MIRROR_N)
    drains = [net for net, _ in columns if net != "s"]
    assert "".join({"ref": "R", "out": "O"}[net] for net in drains) == MIRROR_N.order() == "ORO"
    gates, _ = trace(tmp_path, MIRROR_N)
    inner = gates[MIRROR_N.dummies:-MIRROR_N.dummies]
    assert {net for net, _, _ in inner} == {"ref"}


# ------------------------------------------------------------------------------
# Markers and spacing
# ------------------------------------------------------------------------------

def shapes(drawing, layer) -> db.Region:
    return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1)
                      for shape_layer, box in drawing.shapes if shape_layer == layer]).merged()


@pytest.mark.parametrize("device", sorted(tech.MOS_DEVICES))
def test_markers_cover_every_gate(device):
    row = MosRow(device=device, w=1.0, l=0.5, fingers=3, dummies=1)
    drawing = row.drawing()
    gates = shapes(drawing, tech.POLY) & shapes(drawing, tech.DIFF)
    lvtn = shapes(drawing, tech.LVTN)
    assert (gates - lvtn.sized(-tech.LVTN_GATE_ENCLOSURE.nm)).is_empty()
    thick = tech.MOS_DEVICES[device].thick
    for layer in (tech.HVI, tech.HVNTM, tech.NATIVE):
        assert (gates - shapes(drawing, layer)).is_empty() if thick else shapes(drawing, layer).is_empty()
    if device.startswith("pfet"):
        well = shapes(drawing, tech.NWELL)
        assert (lvtn - well.sized(-tech.NWELL_LVTN_ENCLOSURE.nm)).is_empty()


def test_native_row_sits_at_the_least_legal_distance():
    native, thin = NATIVE_ROWS.rows
    left, right = native.core("0"), thin.core("1")
    spacings = SPACINGS + [(tech.DIFF, tech.DIFF, diff_spacing(native, thin))]
    offset = least_offset(left, right, spacings)

    def broken(shift):
        found = []
        for first, second, rule in spacings:
            for a, b in ((first, second), (second, first)):
                here, there = shapes(left, a), shapes(right, b).moved(shift, 0)
                if not here.separation_check(there, rule.nm).is_empty() or not (here & there).is_empty():
                    found.append(rule.name)
        return found

    assert broken(offset) == []
    assert broken(offset - tech.GRID_NM) != []
    assert diff_spacing(native, thin) == tech.LV_MV_DIFF_SPACE


def test_n_ring_well_covers_ring_and_content():
    ring = GuardRing(inner=(0.0, 0.0, 4.0, 3.0), kind="n", name="ring")
    drawing = ring.drawing()
    well = shapes(drawing, tech.NWELL)
    assert well.count() == 1
    assert (shapes(drawing, tech.TAP).sized(tech.NWELL_TAP_ENCLOSURE.nm) - well).is_empty()
    assert [pin.net for pin in drawing.pins] == ["vdd"]
    assert shapes(drawing, tech.PSDM).is_empty() and not shapes(drawing, tech.NSDM).is_empty()
