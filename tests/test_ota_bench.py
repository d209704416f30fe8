# ==============================================================================
# test_ota_bench.py  sizing predictions against the schematic bench
# ==============================================================================

import sys

import pytest

from conftest import ROOT
from tulka.sizing.design import load
from tulka.sizing.ota import Corner, Operating, Prediction, Sizing
from tulka.sizing.tables import Tables

sys.path.insert(0, str(ROOT / "benches"))
import ota_schematic  # noqa: E402


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    sizing = (ROOT / "build" / "sizing" / "ota.json").read_text()
    bench = ota_schematic.run("tt", "typical", 27, 1.4, tmp_path_factory.mktemp("bench"), sizing)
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
    assert min(bench["pm_diff_deg"], bench["pm_cm_deg"], bench["pm_booster_n_deg"],
               bench["pm_booster_p_deg"]) >= 55
    assert bench["vin_uvrms"] <= 60


def test_probe_core_keeps_the_ports_of_ota_core():
    sizing = (ROOT / "build" / "sizing" / "ota.json").read_text()
    text = ota_schematic.netlist(sizing)
    assert ".subckt ota_core_probe inp inn outp outn cmfb_ctl xp xn yp yn ibias vdd vss xpb ypb" in text
    assert "Xbnp xpb gnp" in text and "Xbpp ypb vrefp" in text
