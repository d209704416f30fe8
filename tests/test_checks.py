# ==============================================================================
# test_checks.py  guard ring and end dummy checks on drawn cases
# ==============================================================================

import json
import math
import os
import random
import shutil
import subprocess
import sys

import gdstk
import pytest

from conftest import CASES, ROOT
from tulka import tech
from tulka.cells import CONFIGURATIONS
from tulka.checks import check_file
from tulka.layout import Box, Drawing, write_gds
from tulka.primitives import GuardRing, MimArray

WIDTH = 340
INNER = (0, 0, 10000, 5000)


def rectangle(cell: gdstk.Cell, layer: tech.Layer, x0: int, y0: int, x1: int, y1: int) -> None:
    cell.add(gdstk.rectangle((tech.um(x0), tech.um(y0)), (tech.um(x1), tech.um(y1)),
                             layer=layer.gds, datatype=layer.datatype))


def label(cell: gdstk.Cell, text: str, x: int, y: int) -> None:
    cell.add(gdstk.Label(text, (tech.um(x), tech.um(y)), layer=tech.MET1.gds, texttype=tech.MET1.label_datatype))


def ring(cell: gdstk.Cell, dx: int = 0, dy: int = 0, inner=INNER, gap: int = 0, net: str | None = "vss",
         top: bool = True, well: bool = False) -> None:
    """Tap, li and met1 ring; a gap cuts the top side of all three, top=False leaves it out."""
    x0, y0, x1, y1 = inner[0] + dx, inner[1] + dy, inner[2] + dx, inner[3] + dy
    sides = [(x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0),
             (x0 - WIDTH, y0, x0, y1),
             (x1, y0, x1 + WIDTH, y1)]
    middle = (x0 + x1) // 2
    if top and gap:
        sides += [(x0 - WIDTH, y1, middle - gap // 2, y1 + WIDTH),
                  (middle - gap // 2 + gap, y1, x1 + WIDTH, y1 + WIDTH)]
    elif top:
        sides.append((x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH))
    for layer in (tech.TAP, tech.LI, tech.MET1):
        for side in sides:
            rectangle(cell, layer, *side)
    if net is not None:
        label(cell, net, x0 - WIDTH // 2, (y0 + y1) // 2)
    if well:
        rectangle(cell, tech.NWELL, x0 - WIDTH - 180, y0 - WIDTH - 180, x1 + WIDTH + 180, y1 + WIDTH + 180)


def array(cell: gdstk.Cell, fingers: int = 5, left: bool = True, right: bool = True) -> None:
    """res_xhigh_po fingers in a P+ ring; only the dummies' head bars reach the ring's met1."""
    width, length, head, space, margin = 350, 2000, 500, 210, 480
    span = fingers * width + (fingers - 1) * space
    inner = (0, 0, span + 2 * margin, length + 2 * head + 2 * margin)
    ring(cell, inner=inner)
    bottom = margin + head
    for finger in range(fingers):
        x = margin + finger * (width + space)
        rectangle(cell, tech.POLY, x, bottom - head, x + width, bottom + length + head)
        rectangle(cell, tech.POLYRES, x, bottom, x + width, bottom + length)
        tied = (finger == 0 and left) or (finger == fingers - 1 and right)
        bar_x0 = inner[0] if finger == 0 and tied else x
        bar_x1 = inner[2] if finger == fingers - 1 and tied else x + width
        for y0 in (bottom - head, bottom + length):
            rectangle(cell, tech.MET1, bar_x0, y0, bar_x1, y0 + head)


def written(tmp_path, draw, name: str = "case") -> str:
    cell = gdstk.Cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    write_gds([cell], str(path))
    return str(path)


def failed(report) -> str:
    return "\n".join(report.lines + [report.summary()])


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    report = check_file(written(tmp_path, ring))
    assert report.passed, failed(report)
    assert report.rings == 1
    assert report.lines == ["ring 1 (P+, vss) at (-0.340, -0.340): closed, tied (vss)"]


@pytest.mark.parametrize("gap", [5, 35, 1000, 3000])
def test_open_ring_fails_with_its_gap(tmp_path, gap):
    report = check_file(written(tmp_path, lambda cell: ring(cell, gap=gap)))
    assert not report.passed
    assert "not closed" in report.lines[0]
    assert f"tap gap {tech.um(gap):.3f} um" in report.lines[0]
    assert report.largest_gap == pytest.approx(tech.um(gap), abs=0.0005)
    assert f"largest gap {tech.um(gap):.3f} um" in report.summary()


def test_ring_without_a_side_fails_with_the_inner_width(tmp_path):
    report = check_file(written(tmp_path, lambda cell: ring(cell, top=False)))
    assert not report.passed
    assert "not closed, tap gap 10.000 um" in report.lines[0]


@pytest.mark.parametrize("gaps", [(100, 500), (500, 100)])
def test_summary_names_the_largest_gap(tmp_path, gaps):
    def draw(cell):
        for number, gap in enumerate(gaps):
            ring(cell, dx=number * 12000, gap=gap)

    report = check_file(written(tmp_path, draw))
    assert report.rings == 2
    assert all("not closed" in line for line in report.lines)
    assert "largest gap 0.500 um" in report.summary()


@pytest.mark.parametrize("net", [None, "vdd", "vssa", "vss_"])
def test_untied_p_ring_fails(tmp_path, net):
    report = check_file(written(tmp_path, lambda cell: ring(cell, net=net)))
    assert not report.passed
    assert "not tied" in report.lines[0]


@pytest.mark.parametrize("net", ["vdd", "vdd_01"])
def test_n_well_ring_passes(tmp_path, net):
    report = check_file(written(tmp_path, lambda cell: ring(cell, net=net, well=True)))
    assert report.passed, failed(report)
    assert report.lines[0].startswith("ring 1 (N-well, vdd)")


def test_n_well_ring_labelled_vss_fails(tmp_path):
    report = check_file(written(tmp_path, lambda cell: ring(cell, net="vss", well=True)))
    assert "not tied" in report.lines[0]


# ------------------------------------------------------------------------------
# Content that needs a ring
# ------------------------------------------------------------------------------

def test_diff_inside_the_ring_passes(tmp_path):
    def draw(cell):
        ring(cell)
        rectangle(cell, tech.DIFF, 1000, 1000, 3000, 2000)

    report = check_file(written(tmp_path, draw))
    assert report.passed, failed(report)


def test_diff_outside_the_ring_fails(tmp_path):
    def draw(cell):
        ring(cell)
        rectangle(cell, tech.DIFF, 12000, 1000, 14000, 2000)

    report = check_file(written(tmp_path, draw))
    assert not report.passed
    assert "no ring around 1 diff shape, first at (12.000, 1.000)" in report.lines


def test_diff_without_any_ring_fails(tmp_path):
    report = check_file(written(tmp_path, lambda cell: rectangle(cell, tech.DIFF, 0, 0, 2000, 1000)))
    assert not report.passed
    assert report.rings == 0
    assert any(line.startswith("no ring around 1 diff shape") for line in report.lines)


# ------------------------------------------------------------------------------
# End dummies
# ------------------------------------------------------------------------------

def test_array_with_both_dummies_passes(tmp_path):
    report = check_file(written(tmp_path, array))
    assert report.passed, failed(report)
    assert report.arrays == 1
    assert report.lines[-1].endswith("1 row of 5 fingers, dummies at both ends")


@pytest.mark.parametrize("side", ["left", "right"])
def test_array_without_one_dummy_fails(tmp_path, side):
    report = check_file(written(tmp_path, lambda cell: array(cell, **{side: False})))
    assert not report.passed
    assert report.lines[-1].endswith(f"{side} dummy missing")


# ------------------------------------------------------------------------------
# Blocks: ties through the metal stack and the rings file
# ------------------------------------------------------------------------------

# Straps are as wide as a via1 with its met1 enclosure, and every cut takes
# the via1 size; only the connectivity of these drawings is checked.
STRAP = tech.VIA1_SIZE.nm + 2 * tech.MET1_VIA1_ENCLOSURE.nm
CUT = tech.VIA1_SIZE.nm
CUT_BELOW = {tech.MET2: tech.VIA1, tech.MET3: tech.VIA2, tech.MET4: tech.VIA3, tech.MET5: tech.VIA4}
REACH = 4000


def square(x: int, y: int, size: int) -> Box:
    return Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def guard_ring(drawing: Drawing, kind: str, x: float = 0.0, y: float = 0.0) -> GuardRing:
    """A 10 x 5 um ring drawn without its own pin, as a block places it."""
    ring = GuardRing(inner=(x, y, x + 10.0, y + 5.0), kind=kind, name=f"guard_ring_{kind}")
    drawing.extend(ring.drawing().shifted(0, 0))
    return ring


def route(drawing: Drawing, start: tuple[int, int], end_x: int, top: tech.Layer = tech.MET2,
          via: bool = True) -> Box:
    """met2 strap from a point on met1 to end_x, with a stack up to top at its end; returns the end pad."""
    x, y = start
    half = STRAP // 2
    if via:
        drawing.add(tech.VIA1, square(x, y, CUT))
    strap = Box(min(x, end_x) - half, y - half, max(x, end_x) + half, y + half)
    drawing.add(tech.MET2, strap)
    pad = square(end_x, y, STRAP)
    for metal in tech.METALS[tech.METALS.index(tech.MET3):tech.METALS.index(top) + 1]:
        drawing.add(CUT_BELOW[metal], square(end_x, y, CUT))
        drawing.add(metal, pad)
    return pad


def left_side(ring: GuardRing) -> tuple[int, int]:
    outer, inner = ring.outer_box, ring.inner_box
    return (outer.x0 + inner.x0) // 2, (inner.y0 + inner.y1) // 2


def tied_ring(drawing: Drawing, kind: str, net: str, top: tech.Layer = tech.MET2, via: bool = True,
              x: float = 0.0) -> GuardRing:
    """A ring whose left side leaves through via1 and met2 to a labelled pin on top."""
    ring = guard_ring(drawing, kind, x)
    start = left_side(ring)
    pad = route(drawing, start, start[0] - REACH, top, via)
    drawing.pin(net, top, pad)
    return ring


def built(tmp_path, drawing: Drawing, name: str = "block"):
    """Writes the drawing moved to the origin, as a block's build does; returns the path and the move."""
    box = drawing.bbox()
    path = tmp_path / f"{name}.gds"
    write_gds([drawing.to_origin().cell(name)], str(path))
    return path, (-box.x0, -box.y0)


def entry(ring: GuardRing, net: str, move: tuple[int, int], kind: str | None = None) -> dict:
    outer = ring.outer_box.shift(*move)
    return {"kind": kind or ring.kind, "net": net,
            "outer": [tech.um(value) for value in (outer.x0, outer.y0, outer.x1, outer.y1)]}


def listing(path, entries: list[dict]) -> dict:
    return {"generator": "tests/test_checks.py", "cell": path.stem, "rings": entries}


def write_listing(path, data) -> None:
    path.with_name(path.stem + ".rings.json").write_text(json.dumps(data))


@pytest.mark.parametrize("listed, passes", [("vrefp", True), ("vdd", False), (None, False)])
def test_n_well_ring_on_vrefp_takes_its_net_from_the_rings_file(tmp_path, listed, passes):
    drawing = Drawing()
    ring = tied_ring(drawing, "n", "vrefp")
    path, move = built(tmp_path, drawing)
    if listed is not None:
        write_listing(path, listing(path, [entry(ring, listed, move)]))

    report = check_file(path)
    assert report.passed == passes, failed(report)
    expected = listed or "vdd"
    assert report.lines[0].startswith(f"ring 1 (N-well, {expected}) at ")
    if passes:
        assert report.lines[0].endswith("closed, tied (vrefp)")
    else:
        assert report.lines[0].endswith("closed, not tied (reaches vrefp, not vdd)")


@pytest.mark.parametrize("via", [True, False])
def test_p_ring_tied_through_met3(tmp_path, via):
    drawing = Drawing()
    ring = tied_ring(drawing, "p", "vss", top=tech.MET3, via=via)
    path, move = built(tmp_path, drawing)
    write_listing(path, listing(path, [entry(ring, "vss", move)]))

    report = check_file(path)
    assert report.passed == via, failed(report)
    assert report.lines[0].endswith("closed, tied (vss)" if via else "closed, not tied (reaches no label)")


def test_p_ring_tied_through_met3_without_a_rings_file(tmp_path):
    drawing = Drawing()
    tied_ring(drawing, "p", "vss", top=tech.MET3)
    report = check_file(built(tmp_path, drawing)[0])
    assert report.passed, failed(report)
    assert report.lines[0].startswith("ring 1 (P+, vss) at ")
    assert report.lines[0].endswith("closed, tied (vss)")


def test_ring_reaching_vdd_too_is_shorted(tmp_path):
    drawing = Drawing()
    ring = tied_ring(drawing, "p", "vss", top=tech.MET3)
    x, y = left_side(ring)
    drawing.pin("vdd", tech.MET2, square(x - REACH // 2, y, STRAP))
    path, move = built(tmp_path, drawing)
    write_listing(path, listing(path, [entry(ring, "vss", move)]))

    report = check_file(path)
    assert not report.passed
    assert report.lines[0].endswith("closed, tied (vss) but shorted to vdd")


def test_mim_array_beside_a_ring_keeps_its_plates_apart(tmp_path):
    """The ring's vss reaches the bottom plate and the top plate carries vdd."""
    drawing = Drawing()
    ring = tied_ring(drawing, "p", "vss")
    mim = MimArray(unit=5.0, units=1, capacitors=1, columns=1, name="mim")
    pins = {pin.net: pin for pin in mim.drawing().pins}
    bus = pins["bot0"].box
    right = ((ring.inner_box.x1 + ring.outer_box.x1) // 2, left_side(ring)[1])
    dx, dy = ring.outer_box.x1 + REACH - bus.x0, right[1] - bus.center[1]
    drawing.extend(mim.drawing().shifted(dx, dy))
    drawing.pin("vdd", tech.MET5, pins["top0"].box.shift(dx, dy))
    route(drawing, right, bus.shift(dx, dy).x0 + STRAP, top=tech.MET3)
    path, move = built(tmp_path, drawing)
    write_listing(path, listing(path, [entry(ring, "vss", move)]))

    report = check_file(path)
    assert report.passed, failed(report)
    assert report.lines[0].endswith("closed, tied (vss)")


def test_listed_ring_with_its_own_label_passes(tmp_path):
    ring = GuardRing(inner=(0.0, 0.0, 10.0, 5.0), kind="n", name="guard_ring_n")
    drawing = Drawing()
    drawing.extend(ring.drawing().shifted(0, 0), with_pins=True)
    path, move = built(tmp_path, drawing)
    write_listing(path, listing(path, [entry(ring, "vdd", move)]))

    report = check_file(path)
    assert report.passed, failed(report)
    assert report.lines == ["ring 1 (N-well, vdd) at (0.180, 0.180): closed, tied (vdd)"]


def pair(tmp_path, nets=("vss", "vrefp")):
    """A P+ ring on vss and an N-well ring on vrefp side by side."""
    drawing = Drawing()
    rings = [tied_ring(drawing, "p", nets[0]), tied_ring(drawing, "n", nets[1], x=20.0)]
    path, move = built(tmp_path, drawing)
    return path, move, rings


def test_two_listed_rings_pass(tmp_path):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    write_listing(path, listing(path, [entry(n_ring, "vrefp", move), entry(p_ring, "vss", move)]))
    report = check_file(path)
    assert report.passed, failed(report)
    assert [line.split(" at ")[0] for line in report.lines] == ["ring 1 (P+, vss)", "ring 2 (N-well, vrefp)"]


@pytest.mark.parametrize("offset, passes", [(0.001, True), (0.002, False)])
def test_listed_box_matches_to_1_nm(tmp_path, offset, passes):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    shifted = entry(n_ring, "vrefp", move)
    shifted["outer"][2] += offset
    write_listing(path, listing(path, [entry(p_ring, "vss", move), shifted]))
    report = check_file(path)
    assert report.passed == passes, failed(report)


def test_ring_missing_from_the_rings_file_fails(tmp_path):
    path, move, (p_ring, _) = pair(tmp_path)
    write_listing(path, listing(path, [entry(p_ring, "vss", move)]))
    report = check_file(path)
    assert not report.passed
    assert report.misses == 1
    assert report.lines[1].startswith("ring 2 (N-well, no net) at ")
    assert report.lines[1].endswith("closed, not listed in block.rings.json")


def test_listed_ring_not_in_the_gds_fails(tmp_path):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    extra = entry(n_ring, "vdd", move)
    extra["outer"] = [value + 40.0 for value in extra["outer"]]
    write_listing(path, listing(path, [entry(p_ring, "vss", move), entry(n_ring, "vrefp", move), extra]))
    report = check_file(path)
    assert not report.passed
    assert report.misses == 1
    x0, y0 = extra["outer"][:2]
    assert report.lines[-1] == f"listed ring 3 (N-well, vdd) at ({x0:.3f}, {y0:.3f}): not found"


def test_ring_listed_with_the_other_kind_fails(tmp_path):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    write_listing(path, listing(path, [entry(p_ring, "vss", move), entry(n_ring, "vrefp", move, kind="p")]))
    report = check_file(path)
    assert report.error == "rings file block.rings.json: entry 2 is a P+ ring on vrefp, " \
                           "but every P+ ring ties the substrate to vss"

    write_listing(path, listing(path, [entry(p_ring, "vss", move, kind="n"), entry(n_ring, "vrefp", move)]))
    report = check_file(path)
    assert not report.passed
    assert report.misses == 2
    assert report.lines[0].endswith("not listed in block.rings.json (its box is listed as N-well)")
    assert report.lines[-1].startswith("listed ring 1 (N-well, vss) at ")


def test_ring_listed_twice_fails(tmp_path):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    write_listing(path, listing(path, [entry(p_ring, "vss", move), entry(n_ring, "vrefp", move),
                                       entry(n_ring, "vrefp", move)]))
    report = check_file(path)
    assert not report.passed
    assert report.lines[1].endswith("listed 2 times in block.rings.json (entries 2, 3)")


@pytest.mark.parametrize("reverse", [False, True])
def test_two_rings_failing_differently_are_both_reported(tmp_path, reverse):
    """An N-well ring listed on vdd but tied to vrefp, and a P+ ring left out of the file."""
    drawing = Drawing()
    kinds = [("n", "vrefp"), ("p", "vss")]
    rings = [tied_ring(drawing, kind, net, x=20.0 * number)
             for number, (kind, net) in enumerate(reversed(kinds) if reverse else kinds)]
    path, move = built(tmp_path, drawing)
    n_ring = next(ring for ring in rings if ring.kind == "n")
    write_listing(path, listing(path, [entry(n_ring, "vdd", move)]))

    report = check_file(path)
    assert not report.passed
    assert report.misses == 2
    lines = {line.split(" (")[1].split(",")[0]: line for line in report.lines}
    assert lines["N-well"].endswith("closed, not tied (reaches vrefp, not vdd)")
    assert lines["P+"].endswith("closed, not listed in block.rings.json")


def test_truncated_rings_file_fails(tmp_path):
    path, _, _ = pair(tmp_path)
    shutil.copy(CASES / "rings" / "truncated.json", path.with_name("block.rings.json"))
    report = check_file(path)
    assert not report.passed
    assert report.error.startswith("rings file block.rings.json: not JSON (")


def test_garbled_rings_file_fails(tmp_path):
    path, _, _ = pair(tmp_path)
    path.with_name("block.rings.json").write_bytes(random.Random(0).randbytes(4096))
    report = check_file(path)
    assert not report.passed
    assert report.error.startswith("rings file block.rings.json: unreadable (")


def test_rings_file_that_is_a_folder_fails(tmp_path):
    path, _, _ = pair(tmp_path)
    path.with_name("block.rings.json").mkdir()
    report = check_file(path)
    assert not report.passed
    assert report.error.startswith("rings file block.rings.json: unreadable (")


DROP = object()


def edit(key: str, value):
    def change(data):
        if value is DROP:
            del data[key]
        else:
            data[key] = value
    return change


def edit_entry(key: str, value):
    def change(data):
        if value is DROP:
            del data["rings"][1][key]
        else:
            data["rings"][1][key] = value
    return change


def outer(index: int, value):
    def change(data):
        data["rings"][1]["outer"][index] = value
    return change


WRONG_SHAPES = {
    "a list":             (lambda data: [data], "the file is not a JSON object"),
    "no rings":           (edit("rings", DROP), "the file has no rings"),
    "no generator":       (edit("generator", DROP), "the file has no generator"),
    "empty generator":    (edit("generator", ""), "the file names no generator"),
    "unknown field":      (edit("nets", []), "the file has unknown fields nets"),
    "other cell":         (edit("cell", "nocell"), "the file lists cell 'nocell', the GDS holds block"),
    "rings an object":    (edit("rings", {}), "rings is not a list"),
    "entry a list":       (lambda data: data["rings"].append([]), "entry 3 is not a JSON object"),
    "no outer":           (edit_entry("outer", DROP), "entry 2 has no outer"),
    "entry field":        (edit_entry("well", "vrefp"), "entry 2 has unknown fields well"),
    "net a number":       (edit_entry("net", 5), "entry 2 has no net name"),
    "empty net":          (edit_entry("net", ""), "entry 2 has no net name"),
    "three numbers":      (edit_entry("outer", [0, 0, 1]), "entry 2 has an outer box that is not four numbers"),
    "outer text":         (outer(0, "0.18"), "entry 2 has an outer box that is not four numbers"),
    "outer true":         (outer(0, True), "entry 2 has an outer box that is not four numbers"),
    "outer nan":          (outer(0, math.nan), "entry 2 has an outer box that is not four numbers"),
    "outer inverted":     (outer(2, 0.0), "entry 2 has an inverted or empty outer box"),
}


@pytest.mark.parametrize("case", sorted(WRONG_SHAPES))
def test_wrongly_shaped_rings_file_fails(tmp_path, case):
    change, message = WRONG_SHAPES[case]
    path, move, (p_ring, n_ring) = pair(tmp_path)
    data = listing(path, [entry(p_ring, "vss", move), entry(n_ring, "vrefp", move)])
    data = change(data) or data
    write_listing(path, data)
    report = check_file(path)
    assert not report.passed
    assert report.error.startswith(f"rings file block.rings.json: {message}"), report.error


@pytest.mark.parametrize("kind", ["q", "N", "P+", "", None, ["n"]])
def test_unknown_ring_kind_fails(tmp_path, kind):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    write_listing(path, listing(path, [entry(p_ring, "vss", move), dict(entry(n_ring, "vrefp", move), kind=kind)]))
    report = check_file(path)
    assert not report.passed
    assert report.error == f"rings file block.rings.json: entry 2 has kind {kind!r}, not one of p, n"


@pytest.mark.parametrize("net", ["vdd", "vss_01", "vrefp"])
def test_p_ring_listed_on_another_net_fails(tmp_path, net):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    write_listing(path, listing(path, [entry(p_ring, net, move), entry(n_ring, "vrefp", move)]))
    report = check_file(path)
    assert not report.passed
    assert report.error.startswith(f"rings file block.rings.json: entry 1 is a P+ ring on {net}")


# ------------------------------------------------------------------------------
# Files that can't be checked
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    report = check_file(tmp_path / "absent.gds")
    assert not report.passed
    assert report.summary() == f"{tmp_path / 'absent.gds'}: ERROR, no such file"


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "x.gds"
    path.write_bytes(random.Random(0).randbytes(4096))
    report = check_file(path)
    assert not report.passed
    assert report.error


def test_truncated_file_fails(tmp_path):
    path = written(tmp_path, ring)
    data = open(path, "rb").read()
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    report = check_file(path)
    assert not report.passed
    assert report.error


def test_file_without_a_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(path))
    report = check_file(path)
    assert not report.passed
    assert report.error == "no top cell"


# ------------------------------------------------------------------------------
# Command line and the signed-off cells
# ------------------------------------------------------------------------------

def run(*paths) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "tulka.checks", *map(str, paths)], env=environment,
                          capture_output=True, text=True, timeout=300)


def test_command_passes_a_closed_ring(tmp_path):
    result = run(written(tmp_path, ring))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout


def test_command_fails_on_unreadable_files(tmp_path):
    good = written(tmp_path, ring)
    garbled = tmp_path / "x.gds"
    garbled.write_bytes(random.Random(0).randbytes(4096))
    result = run(good, tmp_path / "absent.gds", garbled)
    assert result.returncode != 0
    assert f"{tmp_path / 'absent.gds'}: ERROR, no such file" in result.stdout
    assert f"{garbled}: ERROR, not a GDS file" in result.stdout


def test_command_fails_on_an_open_ring(tmp_path):
    result = run(written(tmp_path, lambda cell: ring(cell, gap=1000)))
    assert result.returncode != 0
    assert "ring 1 (P+, vss) at (-0.340, -0.340): not closed, tap gap 1.000 um" in result.stdout


def test_command_names_the_listed_net(tmp_path):
    path, move, (p_ring, n_ring) = pair(tmp_path)
    write_listing(path, listing(path, [entry(p_ring, "vss", move), entry(n_ring, "vrefp", move)]))
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    x0, y0 = entry(n_ring, "vrefp", move)["outer"][:2]
    assert f"{path}: ring 2 (N-well, vrefp) at ({x0:.3f}, {y0:.3f}): closed, tied (vrefp)" in result.stdout


def test_command_fails_on_a_truncated_rings_file(tmp_path):
    path, _, _ = pair(tmp_path)
    shutil.copy(CASES / "rings" / "truncated.json", path.with_name("block.rings.json"))
    result = run(path)
    assert result.returncode != 0
    assert f"{path}: ERROR, rings file block.rings.json: not JSON" in result.stdout


@pytest.mark.parametrize("name", sorted(CONFIGURATIONS["primitives"]))
def test_primitive_cell_passes(tmp_path, name):
    cell = CONFIGURATIONS["primitives"][name]
    path = tmp_path / f"{name}.gds"
    write_gds([cell.gds()], str(path))
    report = check_file(path)
    assert report.passed, failed(report)
