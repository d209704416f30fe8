# ==============================================================================
# picture.py  PNG picture of a GDS cell's layout
# ==============================================================================

import argparse
import os
import pathlib
import struct
import sys
import zlib
from typing import NamedTuple

import klayout.db as db
import klayout.lay as lay
import numpy as np

from .. import tech
from ..checks import Unreadable, read

# ------------------------------------------------------------------------------
# Style
# ------------------------------------------------------------------------------

LAYER_PROPERTIES = pathlib.Path("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

DRAWN = (tech.NWELL, tech.DIFF, tech.TAP, tech.POLY, tech.POLYRES, tech.LICON, tech.LI, tech.MCON,
         tech.MET1, tech.VIA1, tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.VIA4, tech.MET5,
         tech.CAPM)

# implants and markers as bare outlines, so that the diffusion and poly under them stay visible
OUTLINED = (tech.NSDM, tech.PSDM, tech.LVTN, tech.NPC, tech.HVI, tech.HVNTM, tech.NATIVE, tech.URPM)


class Font(NamedTuple):
    least_width: int
    size: int
    pitch: int
    height: int


# KLayout's bitmap fonts as measured on klayout 0.30.12: the picture width from which each is
# used, its default-font-size, and its character pitch and line height in px
FONTS = (Font(1200, 16, 23, 33),
         Font(800,   4, 16, 25),
         Font(0,     0,  8, 12))

# share of a label's extent that lies left of or below its anchor
LEFT  = {db.HAlign.HAlignCenter: 0.5, db.HAlign.HAlignRight: 1.0}
BELOW = {db.VAlign.VAlignCenter: 0.5, db.VAlign.VAlignTop: 1.0}

# the kit's colours for li1, licon, mcon and the labels are pale and vanish on white
BACKGROUND   = "#000000"
HOLLOW       = 1
LABEL_PAD    = 8
LABEL_PASSES = 4
MARGIN       = 0.02
WIDTH        = 1600
WIDTH_RANGE  = (64, 8000)
HEIGHT_LIMIT = 16000
PALETTE_SIZE = 256


class PictureError(Exception):
    pass


def layer_properties() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's KLayout layer properties can't be found")
    path = pathlib.Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"no KLayout layer properties at {path}")
    return path


def styled_layers() -> tuple[dict[tuple[int, int], str], set[tuple[int, int]]]:
    """Names of every shown (layer, datatype), and the set of those drawn as outlines."""
    names = {}
    for layer in DRAWN + OUTLINED:
        names[(layer.gds, layer.datatype)] = layer.name
    for layer in DRAWN:
        if layer.pin_datatype is not None:
            names[(layer.gds, layer.pin_datatype)] = f"{layer.name} pin"
        if layer.label_datatype is not None:
            names[(layer.gds, layer.label_datatype)] = f"{layer.name} label"
    return names, {(layer.gds, layer.datatype) for layer in OUTLINED}


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def font_for(width: int) -> Font:
    return next(font for font in FONTS if width >= font.least_width)


def label_box(text: db.Text, dbu: float, scale: float, font: Font) -> db.DBox:
    """Extent in um of a horizontal label drawn at a scale in px per um."""
    span = (len(text.string) * font.pitch + 2 * LABEL_PAD) / scale
    tall = (font.height + 2 * LABEL_PAD) / scale
    left = text.x * dbu - span * LEFT.get(text.halign, 0.0)
    bottom = text.y * dbu - tall * BELOW.get(text.valign, 0.0)
    return db.DBox(left, bottom, left + span, bottom + tall)


def frame_of(layout: db.Layout, cell: db.Cell, width: int) -> db.DBox:
    """The cell with its margin, grown where a label at the edge would be cut."""
    box = cell.dbbox()
    if box.empty():
        raise PictureError(f"top cell {cell.name} is empty")
    margin = MARGIN * max(box.width(), box.height())
    drawn = box.enlarged(margin, margin)

    names, _ = styled_layers()
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in names:
            texts += list(db.Texts(cell.begin_shapes_rec(index)).each())

    # labels keep their size in px while the scale falls as the frame grows, so a few passes settle it
    font = font_for(width)
    frame = drawn
    for _ in range(LABEL_PASSES):
        scale = width / frame.width()
        frame = drawn
        for text in texts:
            frame = frame + label_box(text, layout.dbu, scale, font)
    return frame


def height_for(frame: db.DBox, width: int) -> int:
    return max(1, round(width * frame.height() / frame.width()))


def used_layers(layout: db.Layout, cell: db.Cell) -> set[tuple[int, int]]:
    used = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            used.add((info.layer, info.datatype))
    return used


def style(view: lay.LayoutView, properties: pathlib.Path, used: set[tuple[int, int]]) -> list[str]:
    """Shows the reviewer's layers in the kit's style; returns the layers left hidden that hold shapes."""
    try:
        view.load_layer_props(str(properties), 0, False)
    except RuntimeError as error:
        raise PictureError(f"unreadable layer properties {properties} ({str(error).strip()})") from error

    names, outlined = styled_layers()
    styled = set()
    for node in view.each_layer():
        if node.has_children():
            continue
        key = (node.source_layer, node.source_datatype)
        node.visible = key in names
        if key in outlined:
            node.dither_pattern = HOLLOW
        styled.add(key)

    # a shown layer that the file does not style would silently drop out of the picture
    unstyled = sorted(key for key in used if key in names and key not in styled)
    if unstyled:
        listed = ", ".join(f"{names[key]} ({key[0]}/{key[1]})" for key in unstyled)
        raise PictureError(f"{properties} has no entry for {listed}")
    return [f"{layer}/{datatype}" for layer, datatype in sorted(used - set(names))]


def render(gds: pathlib.Path, width: int) -> tuple[np.ndarray, str, list[str]]:
    """ARGB pixels of the top cell, its name, and the layers with shapes that are not shown."""
    properties = layer_properties()
    try:
        layout, cell = read(gds)
    except Unreadable as error:
        raise PictureError(str(error)) from error
    frame = frame_of(layout, cell, width)
    height = height_for(frame, width)
    if height > HEIGHT_LIMIT:
        raise PictureError(f"a picture {width} px wide would be {height} px high, more than {HEIGHT_LIMIT}")

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-font-size", str(font_for(width).size))
    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    hidden = style(view, properties, used_layers(layout, cell))
    view.max_hier()

    pixels = view.get_pixels_with_options(width, height, 1, 1, 1.0, frame)
    argb = np.frombuffer(pixels.to_bytes(), dtype="<u4", offset=8).reshape(height, width)
    return argb, cell.name, hidden


# ------------------------------------------------------------------------------
# PNG stream
# ------------------------------------------------------------------------------

def chunk(kind: bytes, data: bytes) -> bytes:
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def png(argb: np.ndarray, comment: str) -> bytes:
    """Indexed PNG when the picture has at most 256 colours, as a flat drawing does, else RGB."""
    height, width = argb.shape
    colours, indices = np.unique(argb, return_inverse=True)
    rgb = np.stack([(colours >> 16) & 0xFF, (colours >> 8) & 0xFF, colours & 0xFF], axis=1).astype(np.uint8)
    indices = indices.reshape(height, width)

    if len(colours) <= PALETTE_SIZE:
        header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
        rows = indices.astype(np.uint8)
        palette = [chunk(b"PLTE", rgb.tobytes())]
    else:
        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        rows = rgb[indices].reshape(height, width * 3)
        palette = []

    # filter type 0 on every row
    raw = np.hstack([np.zeros((height, 1), np.uint8), rows]).tobytes()
    return b"".join([b"\x89PNG\r\n\x1a\n", chunk(b"IHDR", header),
                     chunk(b"tEXt", b"Comment\x00" + comment.encode("latin-1")),
                     *palette, chunk(b"IDAT", zlib.compress(raw, 9)), chunk(b"IEND", b"")])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tulka.views.picture",
                                     description="draw the one top cell of a GDS file into a PNG picture")
    parser.add_argument("gds", type=pathlib.Path, help="GDS file with exactly one top cell")
    parser.add_argument("png", type=pathlib.Path, help="PNG file to write")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"picture width in pixels (default {WIDTH})")
    args = parser.parse_args(argv)

    try:
        low, high = WIDTH_RANGE
        if not low <= args.width <= high:
            raise PictureError(f"width {args.width} px is outside {low} to {high} px")
        argb, name, hidden = render(args.gds, args.width)
        comment = f"generated by python -m tulka.views.picture from {args.gds.name}, cell {name}"
        stream = png(argb, comment)
        args.png.parent.mkdir(parents=True, exist_ok=True)
        args.png.write_bytes(stream)
    except (PictureError, OSError) as error:
        print(f"picture: {args.gds}: {error}", file=sys.stderr)
        return 1

    height, width = argb.shape
    print(f"wrote {args.png}: cell {name}, {width} x {height} px, {len(stream) / 1000:.0f} kB")
    if hidden:
        print(f"{args.png}: layers with shapes not shown: {', '.join(hidden)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
