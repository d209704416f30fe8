# ==============================================================================
# test_tables.py  gm/ID table reader on tables drawn by the test
# ==============================================================================

import math

import numpy as np
import pytest

from tulka.sizing.sweep import COLUMNS, header
from tulka.sizing.tables import TableError, Tables

LENGTHS = (0.5, 1.0)
TEMPS = (27, 125)
VSB = (0.0, 0.5)
VDS = (0.2, 0.6)
VGS = tuple(round(0.1 + 0.05 * index, 3) for index in range(15))


def row(l, temp, vsb, vds, vgs) -> list[float]:
    """A smooth device: EKV-like current, every other column a plain function."""
    threshold = 0.4 + 0.2 * vsb + 0.001 * (temp - 27) - 0.02 * l
    slope = 2 * 1.3 * 0.0259
    inversion = math.log1p(math.exp((vgs - threshold) / slope))
    id_w = 1e-6 * inversion ** 2 * (1 + 0.1 * vds)
    gm_id = 2 / slope * (1 - math.exp(-inversion)) / inversion
    return [l, temp, vsb, vds, vgs, id_w, gm_id, 50 * l, 1e9 * gm_id, 2e-15 * l, 3e-16, 0.05 + vgs / 4,
            1e-24, 1e-24, 1e-22 / l, 1e-24 / l]


def write(folder, device="nfet_01v8_lvt", corner="tt", rows=None, head=None):
    rows = rows if rows is not None else [row(*point) for point in
                                          np.array(np.meshgrid(LENGTHS, TEMPS, VSB, VDS, VGS,
                                                               indexing="ij")).reshape(5, -1).T]
    text = head if head is not None else header(device, corner)
    text += "".join(",".join(f"{value:.9g}" for value in values) + "\n" for values in rows)
    (folder / f"{device}_{corner}.csv").write_text(text)
    return Tables(folder)


BIAS = dict(device="nfet_01v8_lvt", corner="tt", l=1.0, temp=27, vsb=0.5, vds=0.2)

# ------------------------------------------------------------------------------
# Exact points and interpolation
# ------------------------------------------------------------------------------

def test_grid_point_reads_exactly(tmp_path):
    tables = write(tmp_path)
    expected = row(1.0, 27, 0.5, 0.2, 0.5)
    assert tables.at(**BIAS, column="id_w", vgs=0.5) == pytest.approx(expected[5], rel=1e-9)
    assert tables.at(**BIAS, column="vgs", gm_id=expected[6]) == pytest.approx(0.5, abs=1e-9)
    assert tables.at(**BIAS, column="vgs", id_w=expected[5]) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("axis, middle, column", [("vsb", 0.25, "vgs"), ("temp", 76, "vgs"),
                                                  ("vds", 0.4, "id_w"), ("l", 0.7, "gm_gds")])
def test_interpolation_lies_between_neighbours(tmp_path, axis, middle, column):
    tables = write(tmp_path)
    low, high = {"vsb": VSB, "temp": TEMPS, "vds": VDS, "l": LENGTHS}[axis]
    values = [tables.at(**(BIAS | {axis: point}), column=column, gm_id=10) for point in (low, middle, high)]
    assert min(values[0], values[2]) < values[1] < max(values[0], values[2])


def test_interpolation_along_the_gate_sweep(tmp_path):
    tables = write(tmp_path)
    first, second = row(1.0, 27, 0.5, 0.2, 0.5), row(1.0, 27, 0.5, 0.2, 0.55)
    target = (first[6] + second[6]) / 2
    vgs = tables.at(**BIAS, column="vgs", gm_id=target)
    assert 0.5 < vgs < 0.55
    assert min(first[5], second[5]) < tables.at(**BIAS, column="id_w", gm_id=target) < max(first[5], second[5])


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, words", [
    ({"l": 0.495}, "l 0.495 um is outside the swept range 0.5 to 1"),
    ({"l": 1.005}, "l 1.005 um is outside"),
    ({"temp": 26}, "temp 26 C is outside the swept range 27 to 125"),
    ({"temp": 126}, "temp 126 C is outside"),
    ({"vsb": -0.01}, "vsb -0.01 V is outside the swept range 0 to 0.5"),
    ({"vsb": 0.51}, "vsb 0.51 V is outside"),
    ({"vds": 0.19}, "vds 0.19 V is outside the swept range 0.2 to 0.6"),
    ({"vds": 0.61}, "vds 0.61 V is outside"),
])
def test_query_just_outside_each_axis(tmp_path, change, words):
    tables = write(tmp_path)
    tables.at(**BIAS, column="id_w", gm_id=10)
    with pytest.raises(TableError, match=words):
        tables.at(**(BIAS | change), column="id_w", gm_id=10)


def test_gate_targets_just_outside_the_sweep(tmp_path):
    tables = write(tmp_path)
    top, bottom = row(1.0, 27, 0.5, 0.2, VGS[-1]), row(1.0, 27, 0.5, 0.2, VGS[0])
    tables.at(**BIAS, column="vgs", id_w=top[5])
    with pytest.raises(TableError, match="id_w .* is outside the swept range"):
        tables.at(**BIAS, column="vgs", id_w=top[5] * 1.01)
    with pytest.raises(TableError, match="id_w .* is outside the swept range"):
        tables.at(**BIAS, column="vgs", id_w=bottom[5] * 0.99)
    with pytest.raises(TableError, match="gm_id .* is outside the swept range"):
        tables.at(**BIAS, column="vgs", gm_id=top[6] * 0.99)
    with pytest.raises(TableError, match="vgs 0.85 V is outside"):
        tables.at(**BIAS, column="id_w", vgs=0.85)


def test_other_refusals(tmp_path):
    tables = write(tmp_path)
    with pytest.raises(TableError, match="exactly one"):
        tables.at(**BIAS, column="vgs", gm_id=10, id_w=1e-6)
    with pytest.raises(TableError, match="no column"):
        tables.at(**BIAS, column="gmid", gm_id=10)
    with pytest.raises(TableError, match="no table"):
        tables.at(**(BIAS | {"corner": "ss"}), column="vgs", gm_id=10)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Tables(tmp_path / "none").at(**BIAS, column="vgs", gm_id=10)


def test_garbled_row_fails(tmp_path):
    rows = [row(*point) for point in np.array(np.meshgrid(LENGTHS, TEMPS, VSB, VDS, VGS,
                                                          indexing="ij")).reshape(5, -1).T]
    tables = write(tmp_path, rows=rows)
    path = tmp_path / "nfet_01v8_lvt_tt.csv"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(",", ";", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"nfet_01v8_lvt_tt.csv:11: "):
        tables.at(**BIAS, column="vgs", gm_id=10)
    lines[10] = lines[10].replace(";", ",").replace(lines[10].split(",")[7], "x7", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r":11: could not convert"):
        Tables(tmp_path).at(**BIAS, column="vgs", gm_id=10)


def test_incomplete_grid_and_bad_header_fail(tmp_path):
    rows = [row(*point) for point in np.array(np.meshgrid(LENGTHS, TEMPS, VSB, VDS, VGS,
                                                          indexing="ij")).reshape(5, -1).T]
    with pytest.raises(TableError, match="full grid"):
        write(tmp_path, rows=rows[:-1]).at(**BIAS, column="vgs", gm_id=10)
    with pytest.raises(TableError, match="column line"):
        write(tmp_path, rows=rows, head="# table\n" + ",".join(reversed(COLUMNS)) + "\n").at(
            **BIAS, column="vgs", gm_id=10)
