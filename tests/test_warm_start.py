# ==============================================================================
# test_warm_start.py  starting values taken from a bench's first operating point
# ==============================================================================

import pytest

from conftest import CASES
from tulka.decks import bench_module

run_deck = bench_module("run_deck")
WARM = CASES / "warm"


def test_only_the_otas_nodes_are_preset_for_a_deck_that_changes_state():
    # inside xota by their schematic and flat names, and the OTA's nets that are the integrator's own
    assert run_deck.nodesets(WARM / "mixed.ic", run_deck.STILL) == {
        "v(xdut.xota.xcore.tail)": "0.197101", "v(xdut.yn)": "1.08686", "v(xdut.cmfb_ctl)": "0.802693",
        "v(xdut.xp)": "0.375527", "v(xdut.xota_xcore_gnp)": "0.980418", "v(xdut.cmfb_ctl__2)": "0.802694"}


@pytest.mark.parametrize("node, preset", [
    ("v(xdut.xota.xcore.tail)", True),
    ("v(xdut.xota_xcore_tail)", True),
    ("v(xdut.cmfb_ctl)",        True),
    ("v(xdut.cmfb_ctl__1)",     True),
    ("v(xdut.xn)",              True),
    ("v(xdut.yp)",              True),
    ("v(xdut.xpb)",             False),
    ("v(xdut.cmfb_ctl2)",       False),
    ("v(xdut.xotax.n)",         False),
    ("v(xdut.n1)",              False),
    ("v(xdut.vxn)",             False),
    ("v(yn)",                   False),
])
def test_still_pattern_just_past_each_name(node, preset):
    assert bool(run_deck.STILL.match(node)) == preset


def test_every_node_is_preset_for_a_deck_in_one_state():
    assert len(run_deck.nodesets(WARM / "mixed.ic", run_deck.EVERY)) == 14


@pytest.mark.parametrize("name", ["garbled.ic", "not_finite.ic"])
def test_garbled_voltage_fails(name):
    with pytest.raises(run_deck.BenchError, match="no node voltage"):
        run_deck.nodesets(WARM / name, run_deck.EVERY)


def test_missing_file_fails(tmp_path):
    with pytest.raises(run_deck.BenchError, match="wrote no"):
        run_deck.nodesets(tmp_path / "warm.ic", run_deck.EVERY)


def test_no_ota_node_fails():
    with pytest.raises(run_deck.BenchError, match="none of the nodes"):
        run_deck.nodesets(WARM / "no_ota.ic", run_deck.STILL)


def test_seed_stops_at_the_first_operating_point():
    deck = "* title\nv1 a 0 1\n.control\nop\nalterparam su=1\nreset\nop\n.endc\n.end\n"
    seeded = run_deck.seed(deck)
    assert seeded.count("op\n") == 1 and "alterparam" not in seeded
    assert f"wrnodev {run_deck.STARTS}" in seeded


def test_deck_without_control_fails():
    with pytest.raises(run_deck.BenchError, match="no .control block"):
        run_deck.seed("* title\nv1 a 0 1\n.end\n")


def simulate_warm(deck: str, folder):
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return run_deck.simulate(deck, folder / "header.spice", folder / "cells.spice", folder, warm=run_deck.STILL)


def test_warm_run_whose_first_operating_point_fails_fails(tmp_path):
    # two sources across one node: the operating point cannot be solved in any aid
    deck = "* no solution\nv1 a 0 1\nv2 a 0 2\n.control\nop\necho \"x = 1\"\n.endc\n"
    with pytest.raises(run_deck.BenchError, match=r"ngspice exit 1; see .*run_0_seed.log"):
        simulate_warm(deck, tmp_path)


def test_warm_run_without_an_ota_fails(tmp_path):
    deck = "* no OTA\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"x = 1\"\n.endc\n"
    with pytest.raises(run_deck.BenchError, match="none of the nodes"):
        simulate_warm(deck, tmp_path)


def test_only_runs_without_starting_values_skip_the_direct_newton_attempt(tmp_path):
    deck = "* title\nv1 a 0 1\n.control\nop\n.endc\n"
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    cold = run_deck.compose(deck, header, cells)
    warm = run_deck.compose(deck, header, cells, starts={"v(xdut.xota.n)": "0.5"})
    assert run_deck.COLD in cold.splitlines()
    assert run_deck.COLD not in warm.splitlines()


def test_warm_start_replaces_the_decks_own_value_of_a_node_and_keeps_the_rest(tmp_path):
    deck = ("* title\nv1 a 0 1\n.nodeset v(servo)=0 v(voutp)={vocm}\n+ v(xdut.n1)={vcmi+0.4*su}\n"
            ".control\nop\n.endc\n")
    text = run_deck.compose(deck, tmp_path / "h", tmp_path / "c", starts={"v(voutp)": "0.78", "v(a)": "1"})
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(servo)=0", ".nodeset v(xdut.n1)={vcmi+0.4*su}",
                        ".nodeset v(voutp)=0.78", ".nodeset v(a)=1"]


def test_unread_nodeset_card_fails(tmp_path):
    deck = "* title\nv1 a 0 1\n.nodeset v(servo)=0 all=1\n.control\nop\n.endc\n"
    with pytest.raises(run_deck.BenchError, match="not read"):
        run_deck.compose(deck, tmp_path / "h", tmp_path / "c", starts={"v(a)": "1"})
