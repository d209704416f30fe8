# ==============================================================================
# __init__.py  own layout checks of guard rings and dummies
# ==============================================================================

import argparse
import pathlib
from collections.abc import Callable
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from .dummies import find_arrays
from .rings import BadListing, Nets, assign, corner, find_rings, outside, read_listing, tie

# first record of every GDS stream: length 6, HEADER, two-byte integer
GDS_HEADER = b"\x00\x06\x00\x02"

# the build writes a block's ring nets beside its GDS
LISTING_SUFFIX = ".rings.json"


class Unreadable(Exception):
    pass


def plural(count: int, word: str) -> str:
    return f"{count} {word}" if count == 1 else f"{count} {word}{'es' if word.endswith('s') else 's'}"


@dataclass
class Report:
    path: str
    cell: str = ""
    lines: list[str] = field(default_factory=list)
    misses: int = 0
    rings: int = 0
    arrays: int = 0
    gaps: list[tuple[float, str]] = field(default_factory=list)
    unmeasured: int = 0
    error: str | None = None

    @property
    def passed(self) -> bool:
        return self.error is None and self.misses == 0

    @property
    def largest_gap(self) -> float | None:
        return self._widest()[0] if self.gaps else None

    def _widest(self) -> tuple[float, str]:
        return max(self.gaps, key=lambda item: item[0])

    def summary(self) -> str:
        if self.error is not None:
            return f"{self.path}: ERROR, {self.error}"
        found = f"cell {self.cell}, {plural(self.rings, 'ring')}, {plural(self.arrays, 'array')}"
        if self.passed:
            return f"{self.path}: PASS, {found}"
        text = f"{self.path}: FAIL, {found}, {plural(self.misses, 'miss')}"
        if self.gaps:
            gap, where = self._widest()
            text += f", largest gap {gap:.3f} um ({where})"
        if self.unmeasured:
            text += f", {plural(self.unmeasured, 'gap')} not measured"
        return text


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path: pathlib.Path) -> tuple[db.Layout, db.Cell]:
    if not path.exists():
        raise Unreadable("no such file")
    if not path.is_file():
        raise Unreadable("not a regular file")

    # KLayout also reads OASIS, CIF and DXF, so the stream is checked to be GDS first
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Unreadable("not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"unreadable GDS ({str(error).strip()})") from error

    tops = layout.top_cells()
    if not tops:
        raise Unreadable("no top cell")
    if len(tops) > 1:
        raise Unreadable(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    return layout, tops[0]


def flat(layout: db.Layout, cell: db.Cell, layer: tech.Layer) -> db.Region:
    index = layout.find_layer(layer.gds, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Checks of one file
# ------------------------------------------------------------------------------

def listing_of(path: pathlib.Path) -> pathlib.Path:
    return path.with_name(path.stem + LISTING_SUFFIX)


def _check(report: Report, layout: db.Layout, cell: db.Cell, listing_path: pathlib.Path) -> None:
    dbu = layout.dbu
    report.cell = cell.name
    cell.flatten(True)
    try:
        listing = read_listing(listing_path, cell.name)
    except BadListing as error:
        raise Unreadable(f"rings file {listing_path.name}: {error}") from error

    rings = find_rings(flat(layout, cell, tech.TAP), flat(layout, cell, tech.LI), flat(layout, cell, tech.MET1),
                       flat(layout, cell, tech.NWELL))
    report.rings = len(rings)
    unfound = assign(rings, listing, dbu, listing_path.name) if listing is not None else []

    # ties, through the whole metal stack
    nets = Nets(layout, cell) if rings else None
    for ring in rings:
        if ring.net is not None:
            tie(ring, nets.labels(ring.metal["met1"]))

    for ring in rings:
        report.lines.append(ring.line(dbu))
        report.misses += not ring.passed
        for layer, gap in ring.gaps.items():
            if gap is None:
                report.unmeasured += 1
            else:
                report.gaps.append((gap * dbu, f"ring {ring.number} {layer}"))
    report.lines += unfound
    report.misses += len(unfound)

    # content that needs a ring
    needs = False
    for name, layer, what in (("diff", tech.DIFF, "shape"), ("polyres", tech.POLYRES, "finger")):
        shapes = flat(layout, cell, layer)
        needs = needs or not shapes.is_empty()
        stray = outside(shapes, rings)
        if stray:
            report.lines.append(f"no ring around {plural(len(stray), name + ' ' + what)}, "
                                f"first at {corner(stray[0].bbox(), dbu)}")
            report.misses += 1
    if not rings and not needs:
        report.lines.append("no rings, and no diff or polyres that needs one")

    arrays = find_arrays(rings, flat(layout, cell, tech.POLYRES), flat(layout, cell, tech.POLY))
    report.arrays = len(arrays)
    for array in arrays:
        report.lines.append(array.line(dbu))
        report.misses += not array.passed


def check_file(path: str | pathlib.Path) -> Report:
    """Checks the top cell of one GDS file against its rings file, if any; every failure to check is an error."""
    report = Report(str(path))
    path = pathlib.Path(path)
    try:
        layout, cell = read(path)
        _check(report, layout, cell, listing_of(path))
    except Unreadable as error:
        report.error = str(error)
    except Exception as error:
        report.error = f"check failed ({type(error).__name__}: {error})"
    return report


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def check_files(paths: list[str], echo: Callable[[str], None] = print) -> int:
    """Prints every finding and a summary per file; returns the exit status."""
    reports = []
    for path in paths:
        report = check_file(path)
        for line in report.lines:
            echo(f"{report.path}: {line}")
        echo(report.summary())
        reports.append(report)

    passed = sum(report.passed for report in reports)
    echo(f"layout checks: {passed} of {plural(len(reports), 'file')} pass")
    return 0 if reports and passed == len(reports) else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tulka.checks",
                                     description="check the guard rings and resistor dummies of GDS files")
    parser.add_argument("files", nargs="+",
                        help="GDS files, each read from its one top cell, with NAME.rings.json beside a block's")
    return check_files(parser.parse_args(argv).files)
