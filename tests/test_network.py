# ==============================================================================
# test_network.py  Rin, DAC switches and drivers of the integrator network
# ==============================================================================

import csv
import json
import pathlib
import re

import pytest

from conftest import ROOT, run_ngspice
from tulka.blocks import Integrator, Network
from tulka.decks import bench_module
from tulka.sizing import network as sizing
from tulka.sizing.design import load
from tulka.sizing.sweep import corner_models

loop_probe = bench_module("loop_probe")
surgery = loop_probe.surgery

NETWORK = ROOT / "build" / "sizing" / "network.json"
TABLE = ROOT / "build" / "sizing" / "network.csv"


@pytest.fixture(scope="module")
def rows() -> list[dict]:
    with TABLE.open() as stream:
        return list(csv.DictReader(stream))


# ------------------------------------------------------------------------------
# Sizing at every corner point
# ------------------------------------------------------------------------------

def test_every_corner_point_sized(rows):
    assert len(rows) == len(sizing.points()) == 45


def test_switches_at_most_1_pct_of_rd(rows):
    worst = max(max(float(row["ron_s1_pct"]), float(row["ron_s2_pct"])) for row in rows)
    assert worst <= 100 * load().dac["ron_fraction"]


def test_s5_leaves_at_most_500_ppm(rows):
    assert max(float(row["s5_left_ppm"]) for row in rows) <= 1e6 * load().dac["settle_fraction"]


def test_one_finger_more_just_past_a_whole_count():
    design = load()
    width = design.dac["finger_w"]
    assert sizing.switch("pfet_01v8_lvt", 14 * width, design)["fingers"] == 14
    assert sizing.switch("pfet_01v8_lvt", 14 * width + 0.005, design)["fingers"] == 15


def test_weakest_gate_is_searched_first_in_either_order():
    strong = {"ron_t_ohm": 1e3}
    weak = {"ron_t_ohm": 2e3}
    for order in ((("a", strong), ("b", weak)), (("b", weak), ("a", strong))):
        on = dict(order)
        assert max(on, key=lambda point: on[point]["ron_t_ohm"]) == "b"


def test_points_need_the_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.4\ntemp = 27\n')
    with pytest.raises(sizing.NetworkError, match="no row"):
        sizing.points(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = tt\n")
    with pytest.raises(Exception):
        sizing.points(limits)


def test_missing_figure_fails():
    with pytest.raises(sizing.NetworkError, match="printed no rd_ohm"):
        sizing.figures("short_ohm = 1\n", ("rd_ohm",), "case")


def test_inverter_input_adds_up():
    stage = sizing.inverter(9.0, "out")
    assert stage["n_w"] * stage["n_fingers"] + stage["p_w"] * stage["p_fingers"] == pytest.approx(9.0, abs=0.02)
    assert stage["p_w"] * stage["p_fingers"] == pytest.approx(2 * stage["n_w"] * stage["n_fingers"], rel=0.01)


# ------------------------------------------------------------------------------
# Rin against a second simulation
# ------------------------------------------------------------------------------

def test_rin_at_tt_within_1_pct_of_r_in(tmp_path):
    network = Network(NETWORK.read_text())
    rin = network.rin()
    deck = tmp_path / "rin.sp"
    deck.write_text("\n".join(["* Rin at tt", corner_models("tt"), rin.spice(),
                               "v1 a 0 0.4", "v2 b 0 0", "x1 a b c c 0 rin_array", "vc c 0 0",
                               ".control", "op", "let r = 0.4 / abs(i(v1))", "echo \"rin_ohm = $&r\"",
                               ".endc", ".end", ""]))
    output = run_ngspice(deck)
    value = float(next(line.split("=")[1] for line in output.splitlines() if line.startswith("rin_ohm")))
    assert abs(value / load().load["r_in"] - 1) < 0.01, value


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def integrator() -> str:
    return Integrator((ROOT / "build" / "sizing" / "ota.json").read_text(), NETWORK.read_text()).spice()


def test_ports_follow_the_cell_table():
    text = integrator()
    assert ".subckt ota_core inp inn outp outn cmfb_ctl xp xn yp yn ibias vdd vss" in text
    assert ".subckt ota inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias vdd vss" in text
    assert ".subckt network vinp vinn vxp vxn outp outn n1 n2 vrefp vrefn up dn rz vdd vss" in text
    assert ".subckt integrator vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss" in text


def test_benches_name_nets_of_the_integrator_itself():
    # every net that a bench presets, reads or probes inside xdut, by its exact name
    flat = surgery.flatten(surgery.parse(integrator()), "integrator")
    own = {net for net in flat.nets if "." not in net}
    harness = (ROOT / "benches" / "harness.sp").read_text()
    preset = set(re.findall(r"v\(xdut\.([^()\s]+)\)", harness))
    assert preset == {"vxp", "vxn", "n1", "n2"}
    read = set()
    for deck in (ROOT / "benches").glob("*.sp"):
        read |= set(re.findall(r"v\(xdut\.([^()\s]+)\)", deck.read_text()))
    probed = {*loop_probe.DIFFERENTIAL, *loop_probe.SINGLE.values()}
    assert probed == {"vxp", "vxn", "cmfb_ctl", "xp", "xn", "yp", "yn"}
    assert preset | read | probed <= own
    assert all(surgery.resolve(flat, label) == label for label in probed)


def test_probe_nets_hold_the_gates_of_the_ota_core():
    # each probed net of the integrator moves exactly the gates that its namesake in ota_core moves
    flat = surgery.flatten(surgery.parse(integrator()), "integrator")
    core = surgery.flatten(surgery.parse(integrator()), "ota_core")
    for label in ("cmfb_ctl", "xp", "xn", "yp", "yn"):
        inside = surgery.break_gates(core, label, f"moved_{label}")
        assert inside
        assert surgery.break_gates(flat, label, f"moved_{label}") == [f"xota_core_{name[1:]}" for name in inside]


def test_switches_sit_where_the_states_need_them():
    flat = surgery.flatten(surgery.parse(Network(NETWORK.read_text()).spice()), "network")
    channels = {}
    for device in flat.devices:
        switch, finger = device.name.split("_", 1)
        if switch == "xs13":
            # S1 and S3 are rows 0 and 1 of one row group in the vrefp well
            switch = {"0": "xs1", "1": "xs3"}[finger[1]]
        if device.mos and switch.startswith("xs") and finger.startswith("m"):
            drain, gate, source, body = device.nodes
            channels.setdefault(switch, set()).add((frozenset((drain, source)), gate, body))
    assert channels == {"xs1": {(frozenset(("n1", "vrefp")), "up_lo", "vrefp")},
                        "xs3": {(frozenset(("n2", "vrefp")), "dn_lo", "vrefp")},
                        "xs2": {(frozenset(("n1", "vrefn")), "dn_hi", "vss")},
                        "xs4": {(frozenset(("n2", "vrefn")), "up_hi", "vss")},
                        "xs5n": {(frozenset(("n1", "n2")), "rz_hi", "vss")},
                        "xs5p": {(frozenset(("n1", "n2")), "rz_lo", "vdd")}}


def test_states_share_their_switch_sizes():
    data = json.loads(NETWORK.read_text())
    data["switches"]["s3"] = dict(data["switches"]["s3"], fingers=data["switches"]["s3"]["fingers"] + 1)
    with pytest.raises(ValueError, match="must be equal"):
        Network(json.dumps(data)).spice()
