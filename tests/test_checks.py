# ==============================================================================
# test_checks.py  guard ring and end dummy checks on drawn cases
# ==============================================================================

import os
import random
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT
from tulka import tech
from tulka.cells import CONFIGURATIONS
from tulka.checks import check_file
from tulka.layout import write_gds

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


@pytest.mark.parametrize("name", sorted(CONFIGURATIONS["primitives"]))
def test_primitive_cell_passes(tmp_path, name):
    cell = CONFIGURATIONS["primitives"][name]
    path = tmp_path / f"{name}.gds"
    write_gds([cell.gds()], str(path))
    report = check_file(path)
    assert report.passed, failed(report)
