# ==============================================================================
# test_integrator_benches.py  bench readings against planted cases
# ==============================================================================

import csv
import math
import os
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT, run_ngspice
from tulka.decks import Corner, bench_module, prepare, run
from tulka.sizing.design import load as load_design

run_deck = bench_module("run_deck")
loop_probe = bench_module("loop_probe")

short_forms = bench_module("short_forms")
NETLIST = ROOT / "build" / "spice" / "integrator.spice"
BOLTZMANN = 1.380649e-23
TT = Corner("tt", "typical", 27.0, 1.4)


def sized_at_tt() -> dict[str, str]:
    return short_forms.sized_at_tt()


def rd_at_tt() -> float:
    return float(sized_at_tt()["rd_ohm"])


def offset(netlist: str, millivolts: float) -> str:
    """A copy whose OTA sees its positive input millivolts above vxp."""
    line = "Xota vxp vxn voutp voutn vocm cmfb_ctl xp xn yp yn ibias vdd vss ota"
    assert netlist.count(line) == 1
    return netlist.replace(line, f"Xota vxp_off vxn voutp voutn vocm cmfb_ctl xp xn yp yn ibias vdd vss ota\n"
                                 f"Vplanted vxp_off vxp {millivolts:g}m")


def bench(name: str):
    """A bench's deck, and the nodes it presets from its first operating point under sign-off."""
    return (ROOT / "benches" / f"{name}.sp").read_text(), run_deck.WARM.get(name)


def cold(name: str):
    return (ROOT / "benches" / f"{name}.sp").read_text(), None


def long_form(name: str):
    """A bench as it was before its short form, kept for the comparison at tt."""
    return (CASES / "long_form" / f"{name}.sp").read_text(), None


@pytest.fixture(scope="module")
def folders(tmp_path_factory) -> dict[str, pathlib.Path]:
    # pytest's folders are not made safely from several threads
    names = ("dac", "dac_2mv", "dac_5mv", "dac_rd", "dac_tran_rd", "dac_both", "long_dac_both", "noise",
             "long_noise", "op", "op_2mv", "long_op_2mv", "supply", "long_supply", "dcgain", "loop", "long_loop")
    return {name: tmp_path_factory.mktemp(name) for name in names}


@pytest.fixture(scope="module")
def readings(folders) -> dict[str, dict[str, float]]:
    """The benches at tt on the integrator and on planted copies, run side by side."""
    netlist = NETLIST.read_text()
    rd = rd_at_tt()
    dac, op = bench("dac"), bench("op")
    raised = short_forms.raised_rd(netlist, 0.01 * rd)
    # one Rd raised by 1 % and 5 mV at the OTA's input, so that the mismatch,
    # the levels and the zero state's current all read well away from zero
    both = offset(raised, 5)
    cases = {"dac": (dac, netlist), "dac_2mv": (dac, offset(netlist, 2)), "dac_5mv": (dac, offset(netlist, 5)),
             "dac_rd": (dac, raised), "dac_tran_rd": (bench("dac_tran"), raised),
             "dac_both": (dac, both), "long_dac_both": (long_form("dac"), both),
             "noise": (bench("noise"), netlist), "long_noise": (cold("noise"), netlist),
             "op": (op, netlist), "op_2mv": (op, offset(netlist, 2)), "long_op_2mv": (cold("op"), offset(netlist, 2)),
             "supply": (bench("supply"), netlist), "long_supply": (long_form("supply"), netlist)}
    probes = ("dcgain", "loop", "long_loop")
    assert set(folders) == {*cases, *probes}

    def one(item):
        name, ((deck, warm), cells) = item
        return name, run(deck, cells, folders[name], TT, warm=warm)

    def probe(name):
        mode = name.removeprefix("long_")
        header, cells = prepare(netlist, folders[name], TT)
        if mode == name:
            return name, loop_probe.measure(mode, header, cells, folders[name])
        # the long form: every analysis from its own cold operating point
        flat, text = loop_probe.bench(mode, netlist)
        (folders[name] / "probe_cells.spice").write_text(flat)
        values = run_deck.simulate(text, header, folders[name] / "probe_cells.spice", folders[name],
                                   loop_probe.EXPECT[mode], name=mode)
        return name, loop_probe.finish(mode, values)

    # the longest runs first, so that they overlap the rest; one ngspice for
    # each core that the test may use (taskset -c 0,1 runs two at a time)
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        probed, ran = pool.map(probe, probes), pool.map(one, cases.items())
        results = [*probed, *ran]
    return dict(results)


# ------------------------------------------------------------------------------
# Readings of the dac bench
# ------------------------------------------------------------------------------

def test_referred_mismatch_ignores_a_summing_node_moved_2_mv(readings):
    base, moved = readings["dac"], readings["dac_2mv"]
    assert abs(moved["raw_mismatch_pct"] - base["raw_mismatch_pct"]) > 0.3, "the planted 2 mV did not act"
    assert abs(moved["mismatch_pct"] - base["mismatch_pct"]) < 0.02


def test_zero_state_current_reads_a_planted_offset(readings):
    # vxp sits 5 mV under vxn, so the zero state's current flows into vxp
    # through both Rd, in the sense of the +1 state
    expected = 1e9 * 5e-3 / (2 * rd_at_tt())
    measured = readings["dac_5mv"]["zero_na"]
    assert measured > 0
    assert abs(measured / expected - 1) < 0.2, (measured, expected)


def test_level_current_against_the_sized_rd_and_switch(readings):
    # the +1 level in closed form from the sizing's own Rd and S1 readings at tt
    row = sized_at_tt()
    expected = 1e6 * 0.4 / (float(row["rd_ohm"]) * (1 + float(row["ron_s1_pct"]) / 100))
    assert abs(readings["dac"]["level_plus_ua"] / expected - 1) < 0.005, (readings["dac"]["level_plus_ua"], expected)


def test_held_states_read_one_rd_raised_by_1_pct(readings):
    # a weaker +1 level reads negative
    assert abs(readings["dac_rd"]["mismatch_pct"] + 1.0) < 0.05, readings["dac_rd"]["mismatch_pct"]


def test_transient_reads_one_rd_raised_by_1_pct(readings):
    assert abs(readings["dac_tran_rd"]["mismatch_pct"] + 1.0) < 0.05, readings["dac_tran_rd"]["mismatch_pct"]


# ------------------------------------------------------------------------------
# Short forms against the long forms they replace, at tt
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["op", "dac", "noise", "loop"])
def test_warm_analyses_need_no_gmin_stepping(readings, folders, name):
    # only the first run of a warm bench solves its operating point from the start
    assert readings[name]["op_aid"] == 0
    main = folders[name] / f"{'loop' if name == 'loop' else 'run'}_0.log"
    seed = main.with_name(main.stem + "_seed.log")
    assert "gmin stepping" in seed.read_text()
    assert "gmin stepping" not in main.read_text()


@pytest.mark.parametrize("figure", ["mismatch_pct", "level_plus_ua", "level_minus_ua", "zero_na"])
def test_held_states_alone_read_as_with_the_transient(readings, figure):
    # the long form took the zero state's servo input from the transient's first point
    short, long = readings["dac_both"][figure], readings["long_dac_both"][figure]
    assert abs(long) > 0.5, f"the planted case reads {figure} = {long}, too near zero to compare"
    assert abs(short / long - 1) < 0.01, (short, long)


def test_warm_offset_reads_as_the_cold_one(readings):
    short, long = readings["op_2mv"]["vos_mv"], readings["long_op_2mv"]["vos_mv"]
    assert abs(short / long - 1) < 0.01, (short, long)


@pytest.mark.parametrize("figure", ["vin_zero_uvrms", "vin_plus_uvrms", "unit_nv"])
def test_warm_noise_reads_as_the_cold_one(readings, figure):
    short, long = readings["noise"][figure], readings["long_noise"][figure]
    assert abs(short / long - 1) < 0.01, (short, long)


def test_busy_pattern_alone_draws_the_supply_current_of_the_long_pattern(readings):
    short, long = readings["supply"]["idd_ua"], readings["long_supply"]["idd_ua"]
    assert abs(short / long - 1) < 0.01, (short, long)


def test_warm_loop_reads_the_ugbw_of_the_cold_one(readings):
    short, long = readings["loop"]["ugbw_mhz"], readings["long_loop"]["ugbw_mhz"]
    assert abs(short / long - 1) < 0.01, (short, long)


@pytest.mark.parametrize("margin", ["pm_diff_deg", "pm_cm_deg", "pm_booster_xp_deg", "pm_booster_xn_deg",
                                    "pm_booster_yp_deg", "pm_booster_yn_deg"])
def test_warm_loop_reads_the_margins_of_the_cold_one(readings, margin):
    short, long = readings["loop"][margin], readings["long_loop"][margin]
    assert abs(short - long) < 1, (short, long)


# ------------------------------------------------------------------------------
# Noise, gain
# ------------------------------------------------------------------------------

def test_lone_unit_noise_is_4ktr(readings):
    noise = readings["noise"]
    expected = 1e9 * math.sqrt(4 * BOLTZMANN * (27 + 273.15) * noise["unit_ohm"])
    assert abs(noise["unit_nv"] / expected - 1) < 0.02, (noise["unit_nv"], expected)


def predicted_at_tt() -> dict[str, str]:
    with (ROOT / "build" / "sizing" / "predictions.csv").open() as stream:
        return next(row for row in csv.DictReader(stream)
                    if row["process"] == "tt" and float(row["temp"]) == 27 and float(row["vdd"]) == 1.4)


@pytest.mark.parametrize("zero, plus", [(35.2, 35.4), (35.4, 35.2)])
def test_noise_bench_takes_the_worse_state_in_either_order(tmp_path, zero, plus):
    # the bench's own line, run on two given figures
    line = next(line for line in (ROOT / "benches" / "noise.sp").read_text().splitlines()
                if line.startswith("let worst"))
    deck = tmp_path / "worst.sp"
    deck.write_text("\n".join(["* worse of two states", ".control", f"set zero = {zero}", f"set plus = {plus}",
                               line, "echo \"worst = $&worst\"", ".endc", ".end", ""]))
    assert run_deck.figures(run_ngspice(deck))["worst"] == pytest.approx(35.4, abs=1e-9)


def test_dcgain_against_the_sizing_prediction_at_1_khz(readings):
    assert abs(readings["dcgain"]["gain_db"] - float(predicted_at_tt()["gain_1khz_db"])) < 3


def test_ugbw_against_the_sizing_prediction(readings):
    predicted = float(predicted_at_tt()["ugbw_mhz"])
    assert abs(readings["loop"]["ugbw_mhz"] / predicted - 1) < 0.3, (readings["loop"]["ugbw_mhz"], predicted)


# ------------------------------------------------------------------------------
# Offset, supply
# ------------------------------------------------------------------------------

def test_offset_reads_a_planted_offset_through_the_divider(readings):
    # in the zero state vxp - vxn is the input difference divided by Rin and
    # the two Rd in series (S5 left out, a few per cent of 2 Rd)
    rin = load_design().load["r_in"]
    rd = rd_at_tt()
    expected = -2 * (rin + rd) / rd
    moved = readings["op_2mv"]["vos_mv"] - readings["op"]["vos_mv"]
    assert abs(moved / expected - 1) < 0.03, (moved, expected)


def test_offset_of_the_symmetric_schematic_is_zero(readings):
    assert abs(readings["op"]["vos_mv"]) < 0.01, readings["op"]["vos_mv"]


def test_clocked_supply_above_the_zero_state_operating_point(readings):
    # the drivers and the switches' gate charge add to the quiescent current
    quiescent = readings["op"]["idd_op_ua"]
    assert quiescent < readings["supply"]["idd_ua"] < 1.2 * quiescent, (readings["supply"]["idd_ua"], quiescent)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_garbled_figure_fails():
    with pytest.raises(run_deck.BenchError):
        run_deck.figures("vin_uvrms = nan\n")
    with pytest.raises(run_deck.BenchError):
        run_deck.figures("vin_uvrms = 3.1.4\n")


def test_missing_figure_fails(tmp_path):
    deck = "* prints nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho done\n.endc\n"
    with pytest.raises(run_deck.BenchError, match="printed no vin_uvrms"):
        run(deck, "* no cells\n", tmp_path, TT, expect=("vin_uvrms",))


def test_error_in_every_aid_fails(tmp_path):
    deck = "* reports an error\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"Error: planted\"\necho \"vin_uvrms = 1\"\n.endc\n"
    with pytest.raises(run_deck.BenchError, match="every aid"):
        run(deck, "* no cells\n", tmp_path, TT)


def test_missing_include_fails(tmp_path):
    deck = "* include\n.include $ROOT/benches/nothing_here.sp\n"
    with pytest.raises(run_deck.BenchError, match="does not exist"):
        run(deck, "* no cells\n", tmp_path, TT)


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(run_deck.BenchError, match="title"):
        run("", "* no cells\n", tmp_path, TT)


# ------------------------------------------------------------------------------
# Presets on missing nodes
# ------------------------------------------------------------------------------

def preset_deck(presets: str) -> str:
    return (f"* presets\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n{presets}\n"
            ".control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\ntran 1n 10n\n.endc\n")


@pytest.mark.parametrize("presets, node", [
    (".nodeset v(b)=0.5 v(nosuch)=0.3", "nosuch"),
    (".nodeset v(xdut.xnetwork.n1)=0.7", "xdut.xnetwork.n1"),
    (".ic v(b)=0.5 v(nosuch)=0.3",      "nosuch"),
])
def test_preset_on_a_missing_node_stops_the_bench(tmp_path, presets, node):
    with pytest.raises(run_deck.BenchError, match=rf"ignored the preset of {re.escape(node)}, no such node"):
        run(preset_deck(presets), "* no cells\n", tmp_path, TT)
    # no aid is tried after the first run
    assert (tmp_path / "run_0.log").is_file()
    assert not (tmp_path / "run_1.log").exists()


def test_preset_on_a_missing_node_stops_a_warm_bench_at_its_first_run(tmp_path):
    with pytest.raises(run_deck.BenchError, match="ignored the preset of nosuch"):
        run(preset_deck(".nodeset v(nosuch)=0.3"), "* no cells\n", tmp_path, TT, warm=run_deck.EVERY)
    assert not (tmp_path / "run_0.log").exists()


def test_presets_on_existing_nodes_pass(tmp_path):
    values = run(preset_deck(".nodeset v(b)=0.5\n.ic v(a)=1 v(b)=0.5"), "* no cells\n", tmp_path, TT)
    assert values["vb"] == pytest.approx(0.5) and values["op_aid"] == 0


@pytest.mark.parametrize("output, found", [
    ("Warning : Nodeset on non-existent node - xdut.n1, ignored\n", ["xdut.n1"]),
    ("Warning : IC on non-existent node - x1.q, ignored\n   Please check line .ic v(x1.q)=0.3\n", ["x1.q"]),
    ("warning: nodeset on node n3 ignored\n", ["warning: nodeset on node n3 ignored"]),
    ("Warning: Command wrnodev is ignored!\nWarning : Nodeset on node ok\n", []),
])
def test_ignored_presets_read_from_the_log(output, found):
    assert run_deck.ignored(output) == found
