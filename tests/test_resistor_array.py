# ==============================================================================
# test_resistor_array.py  interleave, folding and gradient of resistor arrays
# ==============================================================================

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, Traced
from tulka import tech
from tulka.cells import RD_ARRAY, SMALL_ARRAY
from tulka.checks import check_file
from tulka.layout import write_gds
from tulka.primitives import ResistorArray

sys.path.insert(0, str(ROOT / "benches"))
import rd_gradient  # noqa: E402

THREE = ResistorArray(unit_w=1.41, unit_l=4.0, series=4, parallel=2, resistors=3, rows=2, name="three")


class OneSided(ResistorArray):
    """Test input: the groups of each resistor side by side in every row."""

    def order(self, row: int) -> str:
        return "".join(sorted(super().order(row)))


# ------------------------------------------------------------------------------
# Fingers of each resistor, traced through the GDS
# ------------------------------------------------------------------------------

def resistors_in_gds(tmp_path, array) -> dict[str, list[tuple[float, float]]]:
    """Centres in um of the fingers joined to each a<k> pin; dummies are left out."""
    traced = Traced(tmp_path, array)
    l2n, layer = traced.l2n, traced.layer
    poly, polyres = layer(tech.POLY), layer(tech.POLYRES)
    heads = poly - polyres
    l2n.register(heads, "heads")
    licon, li, mcon = layer(tech.LICON), layer(tech.LI), layer(tech.MCON)
    met1, via1, met2, tap = layer(tech.MET1), layer(tech.VIA1), layer(tech.MET2), layer(tech.TAP)
    labels = [layer(tech.MET1, tech.MET1.label_datatype, True), layer(tech.MET2, tech.MET2.label_datatype, True)]
    for conductor in (heads, tap, licon, li, mcon, met1, via1, met2):
        l2n.connect(conductor)
    for lower, upper in ((heads, licon), (tap, licon), (licon, li), (li, mcon), (mcon, met1),
                         (met1, via1), (via1, met2)):
        l2n.connect(lower, upper)
    l2n.connect(met1, labels[0])
    l2n.connect(met2, labels[1])
    l2n.extract_netlist()

    # each finger joins the nets of its two heads
    parent: dict[str, str] = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    unit = traced.layout.dbu
    fingers = []
    all_heads = traced.shapes(tech.POLY) - traced.shapes(tech.POLYRES)
    for finger in traced.shapes(tech.POLYRES).each():
        ends = all_heads.interacting(db.Region(finger))
        nets = [traced.net_at(heads, piece.bbox().center().x * unit, piece.bbox().center().y * unit)
                for piece in ends.each()]
        assert len(nets) == 2, f"a finger at {finger.bbox()} has {len(nets)} heads"
        fingers.append((nets, finger.bbox().center().x * unit, finger.bbox().center().y * unit))
        if "vss" not in nets:
            parent[root(nets[0])] = root(nets[1])

    groups: dict[str, list[tuple[float, float]]] = {}
    for nets, x, y in fingers:
        if "vss" in nets:
            continue
        groups.setdefault(root(nets[0]), []).append((x, y))
    named = {}
    for index in range(array.resistors):
        matches = [key for key in groups if root(f"a{index}") == key]
        assert matches, f"no fingers reach a{index}"
        named[f"a{index}"] = groups[matches[0]]
    return named


def centroid_misses(tmp_path, array) -> list[str]:
    """Resistors whose finger centroid lies half a pitch or more off the array's centre."""
    named = resistors_in_gds(tmp_path, array)
    points = [point for fingers in named.values() for point in fingers]
    centre_x = (min(x for x, _ in points) + max(x for x, _ in points)) / 2
    centre_y = (min(y for _, y in points) + max(y for _, y in points)) / 2
    half = tech.um(array.pitch) / 2
    misses = []
    for net, fingers in named.items():
        x = sum(x for x, _ in fingers) / len(fingers)
        y = sum(y for _, y in fingers) / len(fingers)
        if abs(x - centre_x) >= half or abs(y - centre_y) >= half:
            misses.append(f"{net}: centroid ({x:.3f}, {y:.3f}) against ({centre_x:.3f}, {centre_y:.3f})")
    return misses


@pytest.mark.parametrize("array", [SMALL_ARRAY, RD_ARRAY, THREE], ids=lambda array: array.name)
def test_every_resistor_centred(tmp_path, array):
    assert centroid_misses(tmp_path, array) == []
    named = resistors_in_gds(tmp_path, array)
    spice = array.spice()
    for index in range(array.resistors):
        assert len(named[f"a{index}"]) == spice.count(f"\nXR{index}_") == array.series * array.parallel


def test_one_sided_order_fails_the_helper(tmp_path):
    array = OneSided(unit_w=1.41, unit_l=4.0, series=2, parallel=2, resistors=2, name="one_sided")
    assert array.order(0) == "AABB"
    assert len(centroid_misses(tmp_path, array)) == 2


@pytest.mark.parametrize("array", [RD_ARRAY, THREE], ids=lambda array: array.name)
def test_placement_matches_the_drawn_fingers(tmp_path, array):
    named = resistors_in_gds(tmp_path, array)
    origin = array.drawing().bbox()
    for index in range(array.resistors):
        placed = [array.unit_centre(row, finger) for name, (row, finger) in array.placement().items()
                  if name.startswith(f"XR{index}_")]
        drawn = named[f"a{index}"]
        assert sorted((round(x, 3), round(y, 3)) for x, y in drawn) == \
            sorted((round(tech.um(x - origin.x0), 3), round(tech.um(y - origin.y0), 3)) for x, y in placed)


def test_every_row_has_dummies_at_both_ends(tmp_path):
    path = tmp_path / "rd.gds"
    write_gds([RD_ARRAY.gds()], str(path))
    report = check_file(path)
    assert report.passed, report.lines
    rows = [line for line in report.lines if "array in ring" in line]
    assert len(rows) == 1 and f"{RD_ARRAY.rows} rows" in rows[0] and "dummies at both ends" in rows[0]


def test_rd_outline_within_four_to_one():
    box = RD_ARRAY.drawing().bbox()
    assert max(box.width, box.height) <= 4 * min(box.width, box.height)


def test_rows_must_share_the_series_groups():
    with pytest.raises(ValueError, match="do not share out"):
        ResistorArray(series=10, rows=4)
    with pytest.raises(ValueError, match="row count"):
        ResistorArray(series=2, rows=0)


# ------------------------------------------------------------------------------
# Gradient bench against a hand calculation
# ------------------------------------------------------------------------------

def hand_mismatch(array, direction: str) -> float:
    """First order: 100 g (mean position of the n side - mean position of the p side)."""
    axis = 0 if direction == "x" else 1
    where = rd_gradient.positions(array)
    means = []
    for index in range(2):
        values = [position[axis] for name, position in where.items() if name.startswith(f"XR{index}_")]
        means.append(sum(values) / len(values))
    return 100 * rd_gradient.GRADIENT_PER_MM * (means[1] - means[0])


@pytest.mark.parametrize("direction", ["x", "y"])
def test_gradient_bench_against_hand(direction):
    interleaved = rd_gradient.mismatch(RD_ARRAY, direction)
    side = rd_gradient.mismatch(rd_gradient.side_by_side(), direction)
    assert interleaved == pytest.approx(hand_mismatch(RD_ARRAY, direction), abs=1e-4)
    assert side == pytest.approx(hand_mismatch(rd_gradient.side_by_side(), direction), rel=0.02, abs=1e-4)
    assert abs(interleaved) < 0.001
    if direction == "x":
        assert 0.15 < side < 0.22


def test_gradient_bench_runs_as_a_script():
    result = subprocess.run([sys.executable, "benches/rd_gradient.py"], cwd=ROOT, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT / "src"), "PATH": __import__("os").environ["PATH"]})
    assert result.returncode == 0, result.stderr
    assert "resistor_array_side_by_side_mismatch_pct" in result.stdout


# ------------------------------------------------------------------------------
# Terminal pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("array", [RD_ARRAY, THREE, SMALL_ARRAY])
def test_terminals_on_one_side_end_a_stagger_apart(array):
    from tulka.primitives.resistor_array import PIN_STAGGER_NM
    drawing = array.drawing()
    box = drawing.bbox()
    for side, edge in (("left", lambda pin: pin.box.x0), ("right", lambda pin: pin.box.x1)):
        pins = sorted((pin for pin in drawing.pins if pin.layer == tech.MET2
                       and pin.net[0] == ("a" if side == "left" else "b")), key=lambda pin: pin.box.y0)
        assert len(pins) == array.resistors
        outer = [abs(edge(pin) - (box.x0 if side == "left" else box.x1)) for pin in pins]
        # the lowest track ends innermost; each track above ends one stagger further out
        assert outer == [(len(pins) - 1 - index) * PIN_STAGGER_NM for index in range(len(pins))], side


def test_lone_terminal_is_not_staggered():
    from tulka.primitives.resistor_array import PIN_LENGTH_NM
    lone = ResistorArray(unit_w=2.85, unit_l=5.0, series=2, name="lone")
    pins = [pin for pin in lone.drawing().pins if pin.layer == tech.MET2]
    assert all(pin.box.width == PIN_LENGTH_NM for pin in pins)
