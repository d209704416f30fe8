# ==============================================================================
# test_picture.py  PNG pictures of drawn cells
# ==============================================================================

import os
import struct
import subprocess
import sys
import zlib

import gdstk
import klayout.db as db
import numpy as np

from conftest import ROOT
from tulka import tech
from tulka.cells import MIRROR_N
from tulka.layout import write_gds
from tulka.views import picture

SIGNATURE = b"\x89PNG\r\n\x1a\n"

# met1.label and prBoundary in the kit's layer properties; prBoundary is left out of the picture
LABEL_COLOUR    = (0x96, 0xC8, 0xFF)
BOUNDARY        = (235, 4)
BOUNDARY_COLOUR = (0xCC, 0xCC, 0xD9)
EDGE_LABEL      = "a_long_label"


def run(*arguments) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "tulka.views.picture", *map(str, arguments)], env=environment,
                          capture_output=True, text=True, timeout=300)


def drawn(capsys, *arguments) -> str:
    """The same command in this process, for the cases that need no fresh interpreter."""
    status = picture.main(list(map(str, arguments)))
    output = capsys.readouterr()
    assert status == 0, output.out + output.err
    return output.out


def mirror_gds(tmp_path) -> str:
    path = tmp_path / "mirror_n.gds"
    write_gds([MIRROR_N.gds()], str(path))
    return str(path)


def box_gds(tmp_path, width_nm: int, height_nm: int) -> str:
    cell = gdstk.Cell("box")
    cell.add(gdstk.rectangle((0, 0), (tech.um(width_nm), tech.um(height_nm)),
                             layer=tech.MET1.gds, datatype=tech.MET1.datatype))
    path = tmp_path / "box.gds"
    write_gds([cell], str(path))
    return str(path)


def expected_height(width_px: int, width_um: float, height_um: float) -> int:
    margin = picture.MARGIN * max(width_um, height_um)
    return round(width_px * (height_um + 2 * margin) / (width_um + 2 * margin))


# ------------------------------------------------------------------------------
# PNG reading, every filter type, for small pictures
# ------------------------------------------------------------------------------

def paeth(left: int, up: int, corner: int) -> int:
    estimate = left + up - corner
    distances = (abs(estimate - left), abs(estimate - up), abs(estimate - corner))
    return (left, up, corner)[distances.index(min(distances))]


def decoded(data: bytes) -> tuple[int, int, list[tuple[int, ...]], dict[bytes, bytes]]:
    """Width, height, pixels and text chunks of an 8-bit indexed or RGB PNG."""
    assert data[:8] == SIGNATURE
    position, chunks, stream, texts = 8, [], b"", {}
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        (crc,) = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body), f"bad CRC of {kind}"
        chunks.append(kind)
        if kind == b"IHDR":
            width, height, depth, colour, _, _, interlace = struct.unpack(">IIBBBBB", body)
            assert depth == 8 and colour in (2, 3) and interlace == 0
        elif kind == b"PLTE":
            palette = [tuple(body[index:index + 3]) for index in range(0, len(body), 3)]
        elif kind == b"IDAT":
            stream += body
        elif kind == b"tEXt":
            keyword, text = body.split(b"\x00", 1)
            texts[keyword] = text
        position += 12 + length
    assert chunks[0] == b"IHDR" and chunks[-1] == b"IEND"

    step = 1 if colour == 3 else 3
    stride = width * step
    raw = zlib.decompress(stream)
    assert len(raw) == height * (stride + 1)
    previous, pixels = bytearray(stride), []
    for row in range(height):
        kind = raw[row * (stride + 1)]
        line = bytearray(raw[row * (stride + 1) + 1:(row + 1) * (stride + 1)])
        for index in range(stride):
            left = line[index - step] if index >= step else 0
            corner = previous[index - step] if index >= step else 0
            up = previous[index]
            predictor = (0, left, up, (left + up) // 2, paeth(left, up, corner))[kind]
            line[index] = (line[index] + predictor) & 0xFF
        if colour == 3:
            pixels += [palette[value] for value in line]
        else:
            pixels += [tuple(line[index:index + 3]) for index in range(0, stride, 3)]
        previous = line
    return width, height, pixels, texts


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

def test_mirror_renders_at_the_asked_width(tmp_path):
    path = mirror_gds(tmp_path)
    out = tmp_path / "mirror_n.png"
    result = run(path, out, "--width", 320)
    assert result.returncode == 0, result.stdout + result.stderr

    layout = db.Layout()
    layout.read(path)
    frame = picture.frame_of(layout, layout.top_cell(), 320)
    width, height, pixels, texts = decoded(out.read_bytes())
    assert (width, height) == (320, round(320 * frame.height() / frame.width()))
    assert len(set(pixels)) > 1
    assert texts[b"Comment"].startswith(b"generated by python -m tulka.views.picture from mirror_n.gds")


def test_unlabelled_cell_keeps_its_margin(tmp_path, capsys):
    out = tmp_path / "box.png"
    low = picture.WIDTH_RANGE[0]
    drawn(capsys, box_gds(tmp_path, 4000, 2000), out, "--width", low)
    assert decoded(out.read_bytes())[:2] == (low, expected_height(low, 4, 2))


def test_label_at_the_edge_is_not_cut(tmp_path, capsys):
    cell = gdstk.Cell("edge")
    cell.add(gdstk.rectangle((0, 0), (10, 2), layer=tech.MET1.gds, datatype=tech.MET1.datatype))
    cell.add(gdstk.Label(EDGE_LABEL, (0, 1), layer=tech.MET1.gds, texttype=tech.MET1.label_datatype))
    path = tmp_path / "edge.gds"
    write_gds([cell], str(path))
    out = tmp_path / "edge.png"
    drawn(capsys, path, out, "--width", 1200)

    width, height, pixels, _ = decoded(out.read_bytes())
    rows = [pixels[row * width:(row + 1) * width] for row in range(height)]
    border = set(rows[0] + rows[-1] + [row[0] for row in rows] + [row[-1] for row in rows])
    assert border == {(0, 0, 0)}
    columns = [column for column in range(width) if any(row[column] == LABEL_COLOUR for row in rows)]
    assert columns[-1] - columns[0] >= (len(EDGE_LABEL) - 1) * picture.font_for(1200).pitch


def test_hierarchy_renders_as_one_top_cell(tmp_path, capsys):
    top = gdstk.Cell("top")
    child = MIRROR_N.gds()
    top.add(gdstk.Reference(child, (0, 0)), gdstk.Reference(child, (20, 0)))
    path = tmp_path / "top.gds"
    write_gds([top, child], str(path))
    out = tmp_path / "top.png"
    drawn(capsys, path, out, "--width", 200)
    assert len(set(decoded(out.read_bytes())[2])) > 1


def test_other_layers_are_left_out_and_named(tmp_path, capsys):
    cell = gdstk.Cell("bounded")
    cell.add(gdstk.rectangle((0, 0), (4, 2), layer=tech.MET1.gds, datatype=tech.MET1.datatype))
    cell.add(gdstk.rectangle((-1, -1), (5, 3), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    path = tmp_path / "bounded.gds"
    write_gds([cell], str(path))
    out = tmp_path / "bounded.png"
    output = drawn(capsys, path, out, "--width", 200)
    assert f"layers with shapes not shown: {BOUNDARY[0]}/{BOUNDARY[1]}" in output
    pixels = set(decoded(out.read_bytes())[2])
    assert BOUNDARY_COLOUR not in pixels and len(pixels) > 1


def test_palette_and_rgb_streams_keep_every_pixel():
    rng = np.random.default_rng(2026)
    for count in (picture.PALETTE_SIZE, picture.PALETTE_SIZE + 1):
        colours = 0xFF000000 | rng.choice(1 << 24, size=count, replace=False).astype(np.uint32)
        argb = colours[np.arange(12 * 30) % count].reshape(12, 30)
        rng.shuffle(argb.reshape(-1))
        width, height, pixels, _ = decoded(picture.png(argb, "case"))
        expected = [((value >> 16) & 0xFF, (value >> 8) & 0xFF, value & 0xFF) for value in argb.reshape(-1).tolist()]
        assert (width, height) == (30, 12)
        assert pixels == expected


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def failed(result: subprocess.CompletedProcess, message: str) -> None:
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr


def refused(capsys, arguments: list, message: str) -> None:
    assert picture.main(list(map(str, arguments))) != 0
    error = capsys.readouterr().err
    assert message in error, error


def test_missing_gds_fails(tmp_path):
    failed(run(tmp_path / "absent.gds", tmp_path / "absent.png"), "no such file")
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is a text file, not a GDS stream\n")
    failed(run(path, tmp_path / "garbled.png"), "not a GDS file")


def test_two_top_cells_fail(tmp_path):
    other = gdstk.Cell("other")
    other.add(gdstk.rectangle((0, 0), (1, 1), layer=tech.MET1.gds, datatype=tech.MET1.datatype))
    path = tmp_path / "two.gds"
    write_gds([MIRROR_N.gds(), other], str(path))
    failed(run(path, tmp_path / "two.png"), "2 top cells")


def test_empty_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    write_gds([gdstk.Cell("empty")], str(path))
    refused(capsys, [path, tmp_path / "empty.png"], "top cell empty is empty")


def test_widths_past_the_limits_fail(tmp_path, capsys):
    path = box_gds(tmp_path, 4000, 2000)
    low, high = picture.WIDTH_RANGE
    refused(capsys, [path, tmp_path / "low.png", "--width", low - 1], f"width {low - 1} px is outside")
    refused(capsys, [path, tmp_path / "high.png", "--width", high + 1], f"width {high + 1} px is outside")


def test_height_past_the_limit_fails(tmp_path, capsys):
    # a 10 x 100 um cell is 104 / 14 times as high as wide with its margin, 16001 px at 2154 px
    assert expected_height(2154, 10, 100) == picture.HEIGHT_LIMIT + 1
    refused(capsys, [box_gds(tmp_path, 10000, 100000), tmp_path / "tall.png", "--width", 2154],
            f"more than {picture.HEIGHT_LIMIT}")


def test_missing_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    refused(capsys, [mirror_gds(tmp_path), tmp_path / "out.png"], "PDK_ROOT is not set")


def test_missing_layer_properties_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    refused(capsys, [mirror_gds(tmp_path), tmp_path / "out.png"], "no KLayout layer properties at")


def kit_with(tmp_path, monkeypatch, text: str) -> None:
    properties = tmp_path / "nokit" / picture.LAYER_PROPERTIES
    properties.parent.mkdir(parents=True)
    properties.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))


def test_garbled_layer_properties_fail(tmp_path, capsys, monkeypatch):
    kit_with(tmp_path, monkeypatch, "not a layer properties file\n")
    refused(capsys, [mirror_gds(tmp_path), tmp_path / "out.png"], "unreadable layer properties")


def test_layer_properties_without_a_shown_layer_fail(tmp_path, capsys, monkeypatch):
    kit_with(tmp_path, monkeypatch, "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n"
             f" <properties>\n  <source>{tech.MET1.gds}/{tech.MET1.datatype}@1</source>\n </properties>\n"
             "</layer-properties>\n")
    refused(capsys, [mirror_gds(tmp_path), tmp_path / "out.png"],
            f"has no entry for diff ({tech.DIFF.gds}/{tech.DIFF.datatype})")
