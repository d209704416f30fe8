# ==============================================================================
# test_ota_bench.py  OTA bench against the sizing and hand netlists
# ==============================================================================

import sys

import pytest

from conftest import CASES, ROOT
from tulka.blocks import merged_ota
from tulka.sizing.design import load
from tulka.sizing.ota import Corner, Operating, Prediction, Sizing
from tulka.sizing.tables import Tables

sys.path.insert(0, str(ROOT / "benches"))
import ota_schematic  # noqa: E402

BENCH = CASES / "ota_bench"
BOOSTERS = ("pm_booster_xp_deg", "pm_booster_xn_deg", "pm_booster_yp_deg", "pm_booster_yn_deg")


def schematic() -> str:
    return merged_ota((ROOT / "build" / "sizing" / "ota.json").read_text())


def case(name: str) -> str:
    return (BENCH / f"{name}.spice").read_text()


# ------------------------------------------------------------------------------
# Schematic against the sizing's predictions
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    dut = ota_schematic.prepare(schematic())
    bench = ota_schematic.run(dut, "tt", "typical", 27, 1.4, tmp_path_factory.mktemp("bench"))
    prediction = Prediction(Operating(Sizing(load(), Tables(ROOT / "build" / "tables")), Corner("tt", 27, 1.4)))
    return bench, prediction.row()


def test_gain_at_1khz_within_3_db(compared):
    # both at 1 kHz with the same 4.25 pF and more on each output (design review A3)
    bench, predicted = compared
    assert bench["gain_1khz_db"] == pytest.approx(predicted["gain_1khz_db"], abs=3)


def test_unity_gain_frequency_within_20_percent(compared):
    bench, predicted = compared
    assert bench["ugbw_mhz"] == pytest.approx(predicted["ugbw_mhz"], rel=0.2)


def test_noise_within_20_percent(compared):
    # the bench sets enable_noisy_r, so the resistor arrays' noise is in its figure
    bench, predicted = compared
    assert bench["vin_uvrms"] == pytest.approx(predicted["noise_uvrms"], rel=0.2)


def test_bench_meets_the_rows_at_tt(compared):
    bench, _ = compared
    assert bench["gain_1khz_db"] >= 66 and bench["ugbw_mhz"] >= 60 and bench["idd_ua"] <= 500
    assert min(bench["pm_diff_deg"], bench["pm_cm_deg"], *(bench[name] for name in BOOSTERS)) >= 55
    assert bench["vin_uvrms"] <= 60


def test_every_reading_and_time_is_reported(compared):
    bench, _ = compared
    assert set(ota_schematic.COLUMNS) <= set(bench)
    assert bench["wall_s"] > 0 and bench["cpu_s"] > 0


# ------------------------------------------------------------------------------
# Surgery of the schematic
# ------------------------------------------------------------------------------

def test_schematic_breaks_every_probed_net():
    dut = ota_schematic.prepare(schematic())
    assert dut.netlist.splitlines()[0] == (".subckt ota_probe inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias "
                                           "vdd vss probe_gate_cmfb_ctl probe_gate_xp probe_gate_xn probe_gate_yp "
                                           "probe_gate_yn")
    assert dut.fingers["xp"] == dut.fingers["xn"] > 0
    assert dut.fingers["yp"] == dut.fingers["yn"] > 0
    assert dut.fingers["cmfb_ctl"] > 0


def test_schematic_reads_every_inner_net():
    dut = ota_schematic.prepare(schematic())
    assert dut.unread == {}
    assert dut.nodes["drain_m3_v"] == "xdut.xcore.xbnp.d3"
    assert dut.nodes["x_v"] == "d_xp" and dut.nodes["cmfb_ctl_v"] == "d_cmfb_ctl"


# ------------------------------------------------------------------------------
# Surgery of a flat netlist
# ------------------------------------------------------------------------------

def test_flat_netlist_moves_gates_on_every_piece():
    dut = ota_schematic.prepare(case("flat_ota"))
    assert dut.fingers == {"cmfb_ctl": 3, "xp": 3, "xn": 3, "yp": 1, "yn": 1}
    assert dut.moved["cmfb_ctl"] == ["x2", "x3"]
    assert dut.moved["xn"] == ["x8", "x9", "x10"]


def test_flat_netlist_reads_extracted_names_and_says_what_it_cannot_read():
    dut = ota_schematic.prepare(case("flat_ota"))
    assert dut.nodes["gate_m1_v"] == "xdut.xcore_gnp" and dut.nodes["tail_v"] == "xdut.xcore_tail"
    assert dut.unread == {"drain_m3_v": "no net xcore.xbnp.d3 or xcore_xbnp_d3 in ota",
                          "gate_m5_v": "no net xcore.gpp or xcore_gpp in ota"}
    assert "# drain_m3_v not read: no net xcore.xbnp.d3 or xcore_xbnp_d3 in ota" in ota_schematic.header(dut, "x")

    values = {name: 1.0 for name in ota_schematic.COLUMNS if name not in dut.unread}
    cells = ota_schematic.row(("tt", "typical", 27.0, 1.4), values).split(",")
    columns = ["process", "rescap", "temp", "vdd", *ota_schematic.COLUMNS]
    assert cells[columns.index("drain_m3_v")] == cells[columns.index("gate_m5_v")] == "not read"
    assert cells[columns.index("tail_v")] == "1"


def test_deck_reads_only_the_nets_found():
    text = ota_schematic.deck(ota_schematic.prepare(case("flat_ota")))
    assert 'echo "tail_v = $&v(xdut.xcore_tail)"' in text
    assert "drain_m3_v" not in text
    assert not [line for line in text.splitlines() if "@" in line and not line.startswith("*")]


@pytest.mark.parametrize("name, message", [
    ("no_ota",        "subcircuit ota is missing, the netlist defines ota_core"),
    ("garbled",       "line 12: cannot split, unclosed quote or bracket"),
    ("missing_port",  "subcircuit ota has the ports inp inn outp outn vocm cmfb_ctl xp xn yp ibias vdd vss, "
                      "the bench needs"),
    ("swapped_ports", "subcircuit ota has the ports inp inn outp outn vocm cmfb_ctl xn xp yp"),
    ("no_gate",       "no gate to break on net yn"),
    ("bad_fingers",   "device x7 has a finger count that is not read: m=three"),
])
def test_netlist_refused(name, message):
    errors = (ota_schematic.BenchError, ota_schematic.surgery.SurgeryError)
    with pytest.raises(errors, match=message):
        ota_schematic.prepare(case(name))


def test_missing_netlist_fails_the_bench(tmp_path, capsys):
    assert ota_schematic.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_refused_netlist_fails_the_bench(tmp_path, capsys):
    assert ota_schematic.main(["--netlist", str(BENCH / "no_gate.spice"), "--out", str(tmp_path)]) == 1
    assert "no gate to break on net yn" in capsys.readouterr().err


def test_failed_corner_fails_the_bench(tmp_path, capsys):
    arguments = ["--netlist", str(BENCH / "flat_ota.spice"), "--corner", "xx", "typical", "27", "1.4",
                 "--out", str(tmp_path), "--workers", "1"]
    assert ota_schematic.main(arguments) == 1
    captured = capsys.readouterr()
    assert "xx typical 27 1.4: ngspice exit 1" in captured.err
    assert "\nxx," not in captured.out


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(61.0, 60.5), (60.5, 61.0)])
def test_worst_booster_margin_in_both_orders(first, second):
    values = {"pm_booster_xp_deg": first, "pm_booster_xn_deg": second,
              "pm_booster_yp_deg": second + 5, "pm_booster_yn_deg": first + 5}
    assert ota_schematic.worst(values) == {"pm_booster_n_deg": 60.5, "pm_booster_p_deg": 65.5}


SQRT_ERROR = "Error: -137699 out of range for sqrt\n    in line b.xrd.xr1_9_5.brbody_1\n"


def test_resistor_body_errors_are_counted():
    output = "Note: Starting dynamic gmin stepping\n" + SQRT_ERROR * 2 + "Note: Dynamic gmin stepping completed\n"
    assert ota_schematic.seed_errors(output) == 2
    assert ota_schematic.seed_errors("Note: Simulation executed from .control section\n") == 0


@pytest.mark.parametrize("output", [
    "Error: -137699 out of range for sqrt\n    in line b.xdut.bsrc\n",
    "Error: -137699 out of range for sqrt\n",
    SQRT_ERROR + "Error: no convergence in gmin stepping\n",
])
def test_other_errors_fail_the_first_operating_point(output):
    with pytest.raises(ota_schematic.BenchError, match="on the way to the first operating point"):
        ota_schematic.seed_errors(output)


def test_cold_deck_keeps_the_direct_newton_attempt_and_presets_nothing(tmp_path):
    # on the extracted OTA every aid failed once the direct attempt was dropped
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    sizing = (ROOT / "build" / "sizing" / "ota.json").read_text()
    deck = ota_schematic.cold_deck(ota_schematic.deck(ota_schematic.prepare(merged_ota(sizing))), header, netlist)
    assert ota_schematic.run_deck.COLD not in deck and ".nodeset" not in deck.lower()
    assert f".include {netlist}" in deck


def test_cold_deck_with_a_preset_of_its_own_refused(tmp_path):
    text = "* bench\n.nodeset v(outp)=0.8\n.control\nop\n.endc\n"
    with pytest.raises(ota_schematic.BenchError, match="cold deck still holds"):
        ota_schematic.cold_deck(text, tmp_path / "header.spice", tmp_path / "cells.spice")
