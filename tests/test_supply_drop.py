# ==============================================================================
# test_supply_drop.py  an extracted spine's drop against its hand calculation
# ==============================================================================

import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT, printed, run_ngspice
from test_ota_extracted import extracted
from tulka import tech
from tulka.blocks import BoosterN, load
from tulka.blocks.compose import PORT_PIN
from tulka.checks import drops
from tulka.decks import Corner, header

# M3 off, so its load pulls the follower's gate to vdd, and the follower sources the current asked for
DECK = """* spine of booster_n carrying the follower's current
.include header.spice
.include booster_n.spice
vdd vdd 0 1.4
vss vss 0 0
vin in 0 0
vbp vbp 0 0.6
vbn vbn 0 0
iout out 0 {current}
xdut in out vdd vss vbn vbp booster_n
.control
op
wrnodev drop.ic
let idd = -i(vdd)
echo "idd = $&idd"
.endc
.end
"""


def neighbours(text: str, node: str) -> list[tuple[str, float]]:
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("r") and node in words[1:3]:
            other = words[2] if words[1] == node else words[1]
            found.append((other, float(words[3])))
    return found


def test_spine_drops_its_sheet_resistance_times_length_over_width_times_current(tmp_path):
    block = BoosterN(json.dumps(load()))
    layout = block.layout()
    spine = layout.spines["vdd"]
    lowest = min((band for (_, net), band in layout.bands.items() if net == "vdd"), key=lambda band: band.y0)
    length = (lowest.y0 + lowest.y1) / 2 - PORT_PIN / 2
    ohms = tech.SHEET_OHMS[tech.MET5] * length / spine.width

    # the label sits on the spine's foot, so every vdd current leaves the pin through one resistor
    text = extracted("booster_n")
    (piece, extracted_ohms), = neighbours(text, "vdd")
    assert extracted_ohms == pytest.approx(ohms, rel=0.05)

    (tmp_path / "header.spice").write_text(header(Corner()))
    (tmp_path / "booster_n.spice").write_text(text)
    deck = tmp_path / "spine.sp"
    deck.write_text(DECK.format(current="3m"))
    output = run_ngspice(deck)
    current = printed(output, "idd")
    assert current == pytest.approx(3e-3, rel=0.01)

    nodes = drops.read_nodes(tmp_path / "drop.ic")
    measured = 1000 * (nodes[f"xdut.{piece}"] - nodes["vdd"])
    assert measured == pytest.approx(-1000 * current * ohms, rel=0.03)
    assert drops.drop(nodes, "vdd", "vdd", "xdut.").size >= abs(measured)


def test_bench_that_loads_another_bench_while_it_loads_returns():
    # the drop bench's cold mode loads the OTA bench, which loads the loop probe as it runs
    code = "from tulka.decks import bench_module; print(bench_module('ota_schematic').loop_probe.__name__)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0 and result.stdout.strip() == "loop_probe", result.stderr


# ------------------------------------------------------------------------------
# States solved again from their own node voltages
# ------------------------------------------------------------------------------

DECK_TEXT = (ROOT / "benches" / "supply_drop.sp").read_text()
PRINTED = {"zero": "vos_mv = 0.03\nvoutcm_v = 0.79\nidd_ua = 229.1\n", "plus": "ivrefp_plus_ua = 16.5\n",
           "minus": "ivrefn_minus_ua = 16.5\n"}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    from tulka.decks import bench_module
    module = bench_module("supply_drop")
    for state in module.STATES:
        (tmp_path / f"{state}.ic").write_text(".ic v(xdut.vdd__label1xt1) = 1.3997\n.ic v(vdd) = 1.4\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return module, tmp_path


def fake_ngspice(outputs):
    def run(text, folder, name):
        state = name.removeprefix("refine_")
        assert ".nodeset v(xdut.vdd__label1xt1)=1.3997" in text and ".nodeset v(vdd)" not in text
        assert text.count(" op\n") + text.count("\nop\n") == 1
        return outputs[state]
    return run


def test_each_state_is_run_again_alone_and_its_figures_kept(bench, monkeypatch):
    module, folder = bench
    monkeypatch.setattr(module.bench_module("run_deck"), "ngspice", fake_ngspice(PRINTED))
    values = module.refine(DECK_TEXT, folder / "header.spice", folder / "cells.spice", folder)
    assert values["idd_ua"] == 229.1 and values["ivrefn_minus_ua"] == 16.5 and values["body_errors"] == 0


def test_state_that_needs_the_transient_op_again_fails(bench, monkeypatch):
    module, folder = bench
    outputs = dict(PRINTED, plus="Note: Transient op started\nNote: Transient op finished successfully\n"
                               "ivrefp_plus_ua = 16.5\n")
    monkeypatch.setattr(module.bench_module("run_deck"), "ngspice", fake_ngspice(outputs))
    with pytest.raises(drops.DropError, match="the plus state needed ngspice's transient op again"):
        module.refine(DECK_TEXT, folder / "header.spice", folder / "cells.spice", folder)


def test_deck_without_a_state_fails(bench):
    module, folder = bench
    deck = DECK_TEXT.replace("* minus state", "* minus")
    with pytest.raises(drops.DropError, match="no section for the minus state"):
        module.refine(deck, folder / "header.spice", folder / "cells.spice", folder)


def test_state_that_prints_no_figure_fails(bench, monkeypatch):
    module, folder = bench
    monkeypatch.setattr(module.bench_module("run_deck"), "ngspice", fake_ngspice(dict(PRINTED, zero="")))
    with pytest.raises(drops.DropError, match="printed no vos_mv, voutcm_v, idd_ua"):
        module.refine(DECK_TEXT, folder / "header.spice", folder / "cells.spice", folder)
