# ==============================================================================
# conftest.py  shared helpers of the tests
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from tulka.sizing.sweep import SPICEINIT

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_ngspice(deck: pathlib.Path) -> str:
    """Runs one deck in batch mode on one thread and returns what it printed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # res_xhigh_po is noiseless in ngspice without enable_noisy_r, so every deck sets it
    init = deck.parent / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.stdout + result.stderr


def printed(output: str, name: str) -> float:
    """Value of the line 'name = value' that a deck printed; fails when there is none."""
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"the deck printed no {name}:\n{output[-2000:]}")


@pytest.fixture
def spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    return tmp_path


class Traced:
    """A cell written to GDS, ready for KLayout's net extraction."""

    def __init__(self, directory: pathlib.Path, cell):
        from tulka.layout import write_gds
        path = directory / f"{cell.name}.gds"
        write_gds([cell.gds()], str(path))
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

    def layer(self, layer, datatype=None, text=False):
        index = self.layout.layer(layer.gds, layer.datatype if datatype is None else datatype)
        if text:
            return self.l2n.make_text_layer(index, f"{layer.name}_{datatype}")
        return self.l2n.make_layer(index, layer.name)

    def shapes(self, layer) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(layer.gds, layer.datatype)))

    def net_at(self, region, x: float, y: float) -> str:
        """Name of the net under a point given in um."""
        net = self.l2n.probe_net(region, db.DPoint(x, y))
        assert net is not None, f"nothing at ({x}, {y})"
        return net.expanded_name()

