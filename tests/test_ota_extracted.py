# ==============================================================================
# test_ota_extracted.py  gate fingers broken in extraction and schematic
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT
from tulka.blocks import BoosterN, BoosterP, Cmfb, merged_ota

sys.path.insert(0, str(ROOT / "benches"))
import ota_schematic  # noqa: E402

surgery = ota_schematic.surgery
SIZING = ROOT / "build" / "sizing" / "ota.json"
MERGED = {"booster_n": BoosterN, "booster_p": BoosterP, "cmfb": Cmfb}


class NoExtraction(AssertionError):
    pass


_extracted: dict[str, str | NoExtraction] = {}


def extracted(cell: str) -> str:
    """The cell as signoff extract writes it in this session; a failed extraction fails the caller."""
    if cell not in _extracted:
        result = subprocess.run(["signoff", "extract", "signoff/frontend.toml", cell], cwd=ROOT,
                                capture_output=True, text=True)
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if result.returncode != 0 or not path.is_file():
            output = (result.stdout + result.stderr).strip()
            _extracted[cell] = NoExtraction(f"signoff extract signoff/frontend.toml {cell} wrote no {path}: {output}")
        else:
            _extracted[cell] = path.read_text()
    if isinstance(_extracted[cell], NoExtraction):
        raise _extracted[cell]
    return _extracted[cell]


def fingers(text: str, cell: str, label: str) -> int:
    flat = surgery.flatten(surgery.parse(text), cell)
    return ota_schematic.moved_fingers(flat, label, "probe_gate")[1]


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, label", [
    ("booster_n", "in"), ("booster_n", "vbn"), ("booster_n", "vbp"), ("booster_n", "d3"),
    ("booster_p", "in"), ("booster_p", "ref"), ("booster_p", "vbn"), ("booster_p", "vbp"), ("booster_p", "vbc"),
    ("booster_p", "o1"),
    ("cmfb", "outp"), ("cmfb", "outn"), ("cmfb", "vocm"), ("cmfb", "ibias"),
])
def test_block_moves_the_same_gate_fingers(cell, label):
    schematic = MERGED[cell](SIZING.read_text()).merged()
    counts = (fingers(extracted(cell), cell, label), fingers(schematic, cell, label))
    assert counts[0] == counts[1] > 0, counts


@pytest.mark.parametrize("label", ["cmfb_ctl", "d1"])
def test_block_with_diodes_alone_is_refused_in_both(label):
    schematic = Cmfb(SIZING.read_text()).merged()
    for text in (extracted("cmfb"), schematic):
        with pytest.raises(surgery.SurgeryError, match=f"no gate to break on net {label}, only diode-connected"):
            fingers(text, "cmfb", label)


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

def test_ota_moves_the_same_gate_fingers_on_every_broken_net():
    schematic = ota_schematic.prepare(merged_ota(SIZING.read_text()))
    layout = ota_schematic.prepare(extracted("ota"))
    assert set(layout.fingers) == set(ota_schematic.BROKEN.values())
    assert layout.fingers == schematic.fingers
