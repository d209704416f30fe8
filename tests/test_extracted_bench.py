# ==============================================================================
# test_extracted_bench.py  full-against-reduced runner outside sign-off
# ==============================================================================

import pytest

from conftest import CASES
from tulka.decks import Corner, bench_module

bench = bench_module("extracted_bench")
run_deck = bench.run_deck
FLAT = CASES / "extracted" / "flat.spice"


def fake(outputs):
    calls = []

    def run(text, folder, name):
        calls.append(text)
        result = outputs[min(len(calls), len(outputs)) - 1]
        if isinstance(result, Exception):
            raise result
        return result
    return run, calls


def test_each_aid_in_turn_until_one_runs_clean(tmp_path, monkeypatch):
    run, calls = fake([run_deck.ExitError("ngspice exit 1"), "Error: timestep too small\n",
                       "Error: -1e9 out of range for sqrt\nin line b.xdut.x1.x0.brbody_1\nvos_mv = 0.03\n"])
    monkeypatch.setattr(run_deck, "ngspice", run)
    name, values = bench.one(("op", FLAT, Corner(), tmp_path / "op", False))
    assert name == "op tt_typical_27_1.4"
    assert values["vos_mv"] == 0.03 and values["op_aid"] == 2 and values["body_errors"] == 1
    assert all(".option klu" in text and run_deck.COLD not in text for text in calls)


def test_a_run_without_a_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_deck, "ngspice", fake(["no figure here\n"])[0])
    with pytest.raises(bench.BenchError, match="printed no figure"):
        bench.one(("op", FLAT, Corner(), tmp_path / "op", False))


def test_every_aid_failing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_deck, "ngspice", fake(["Note: Transient op started\nvos_mv = 1\n"])[0])
    with pytest.raises(bench.BenchError, match="every aid left an error"):
        bench.one(("op", FLAT, Corner(), tmp_path / "op", False))


def test_noise_keeps_the_default_solver(tmp_path, monkeypatch):
    run, calls = fake(["vin_uvrms = 35\n"])
    monkeypatch.setattr(run_deck, "ngspice", run)
    bench.one(("noise", FLAT, Corner(), tmp_path / "noise", False))
    assert ".option klu" not in calls[0]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        bench.one(("op", tmp_path / "none.spice", Corner(), tmp_path / "op", False))


def test_every_piece_of_an_inner_net_starts_at_its_schematic_voltage():
    lines = bench.seeded(FLAT.read_text(), {"vxn": 0.7, "tail": 0.2, "vss": 0.0, "nokit": 1.0})
    assert ".nodeset v(xdut.vxn__a_1_2t1)=0.7" in lines and ".nodeset v(xdut.tail)=0.2" in lines
    assert not any("xdut.vss" in line or "nokit" in line for line in lines)


def test_a_netlist_on_no_net_of_the_schematic_fails():
    with pytest.raises(bench.BenchError, match="no piece of the netlist"):
        bench.seeded(FLAT.read_text(), {"nokit": 1.0})
