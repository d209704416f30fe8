# ==============================================================================
# test_sizing.py  design file, margins, matched counts and the sized netlists
# ==============================================================================

import re

import pytest

from conftest import ROOT
from tulka import tech
from tulka.blocks import Cmfb, Ota, OtaCore
from tulka.sizing.design import DESIGN, DesignError, Role, load
from tulka.sizing.ota import (Corner, Device, Margin, Sizing, booster_choice, matched, negative, refingered,
                              rounded_count, worst)
from tulka.sizing.tables import TableError, Tables

TABLES = ROOT / "build" / "tables"


def edited(tmp_path, old: str, new: str):
    text = DESIGN.read_text()
    assert old in text, old
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

def test_design_file_loads():
    design = load()
    assert design.currents["input"] == pytest.approx(35e-6)
    assert design.roles["follower"].device == "nfet_03v3_nvt"


@pytest.mark.parametrize("old, new, words", [
    ("vocm          = 0.80", "", "no operating.vocm"),
    ("vocm          = 0.80", 'vocm          = "0.8V"', r"operating.vocm = '0.8V' is not a number"),
    ("booster_n     = 1e-6", "booster_n     = -1e-6", "currents.booster_n = -1e-06 is not positive"),
    ("gm_id  = 23", "gm_id  = 23\nid_w   = 1e-6", "exactly one of gm_id and id_w"),
    ('device = "nfet_03v3_nvt"', 'device = "nokit_nfet"', "'nokit_nfet' is not one of"),
    ("vdd_range     = [1.3, 1.5]", "vdd_range     = [1.3]", "not a pair of supplies"),
    ("[currents]", "[currents]\nwidth = 3.0", "unknown keys width"),
])
def test_missing_or_garbled_design_entries(tmp_path, old, new, words):
    with pytest.raises(DesignError, match=words):
        load(edited(tmp_path, old, new))


def test_design_file_that_is_not_toml(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[operating\nvdd = 1.4\n")
    with pytest.raises(DesignError, match="not valid TOML"):
        load(path)
    with pytest.raises(DesignError, match="no design file"):
        load(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Margins and the worst corner
# ------------------------------------------------------------------------------

CORNER = Corner("ss", -40, 1.3)


def test_margin_just_under_and_over_zero():
    short = Margin("ota_core.srcn", CORNER, 0.0, 0.199, 0.200)
    enough = Margin("ota_core.srcn", CORNER, 0.0, 0.201, 0.200)
    assert negative([enough]) == []
    failures = negative([short, enough])
    assert len(failures) == 1
    assert "ota_core.srcn at ss, -40 C, 1.3 V" in failures[0] and "-1.0 mV" in failures[0]


def test_worst_margin_in_both_orders():
    small = Margin("booster_n.load", CORNER, 0.0, 0.16, 0.14)
    large = Margin("ota_core.tail", Corner("ff", 125, 1.5), 0.0, 0.30, 0.10)
    assert worst([small, large]) is small
    assert worst([large, small]) is small
    with pytest.raises(DesignError, match="no margins"):
        worst([])


def test_booster_choice_in_both_orders():
    high = {"gain_db": 80.0, "process": "tt", "temp": 27, "vdd": 1.4}
    low = {"gain_db": 71.9, "process": "ff", "temp": 125, "vdd": 1.3}
    assert booster_choice([high, low]) == ("folded", low)
    assert booster_choice([low, high]) == ("folded", low)
    assert booster_choice([high, dict(low, gain_db=72.0)])[0] == "single"


def test_role_outside_the_tables_is_refused(tmp_path):
    path = edited(tmp_path, '[roles.cascode_n]\ndevice = "nfet_01v8_lvt"\nl      = 0.5',
                  '[roles.cascode_n]\ndevice = "nfet_01v8_lvt"\nl      = 5.0')
    with pytest.raises(TableError, match="l 5 um is outside the swept range 0.35 to 4"):
        Sizing(load(path), Tables(TABLES))


def test_width_under_the_model_bin_is_refused(tmp_path):
    path = edited(tmp_path, "cascode_bias  = 2e-6", "cascode_bias  = 0.2e-6")
    with pytest.raises(DesignError, match=r"cascode_bias\w* \(\w+\) needs .* under the 1 um finger"):
        Sizing(load(path), Tables(TABLES))


# ------------------------------------------------------------------------------
# Matched finger counts
# ------------------------------------------------------------------------------

PAIR = Role("cmfb_input", "nfet_01v8_lvt", 0.5, gm_id=16)


def transistor(name: str, w: float, fingers: int) -> Device:
    return Device(name, PAIR, 7.5e-6, w, fingers, "d", "g", "t", "vss")


@pytest.mark.parametrize("sized, pattern, rounded", [
    (5, 4, 8), (4, 4, 4), (1, 4, 4), (3, 4, 4), (3, 2, 4), (2, 2, 2), (7, 1, 7),
])
def test_counts_round_up_to_the_pattern(sized, pattern, rounded):
    assert rounded_count(sized, pattern) == rounded


def test_width_spread_keeps_the_total_on_the_grid():
    # 3 x 2.655 = 7.965 um over 4 fingers is 1.99125 um, 1.990 on the 5 nm grid
    device = refingered(transistor("mirror_in", 2.655, 3), 4)
    assert (device.fingers, device.w) == (4, pytest.approx(1.990, abs=1e-9))
    assert round(device.w * 1000) % 5 == 0
    # 5 x 2.96 = 14.8 um over 8 fingers is exactly 1.85 um
    device = refingered(transistor("inp", 2.96, 5), 8)
    assert device.w == pytest.approx(1.85, abs=1e-9) and device.width == pytest.approx(14.8)


def test_finger_floor_grows_the_total():
    # 2.855 / 4 would be 0.715 um, under the model bin's 1 um
    device = refingered(transistor("senp", 2.855, 1), 4)
    assert (device.fingers, device.w) == (4, 1.0)
    assert device.width == pytest.approx(4.0)
    # one grid step either side of the floor
    assert refingered(transistor("senp", 2.01, 2), 4).w == pytest.approx(1.005)
    assert refingered(transistor("senp", 1.99, 2), 4).w == pytest.approx(1.0)
    assert refingered(transistor("senp", 1.99, 2), 4).width == pytest.approx(4.0)


def test_unequal_counts_in_both_orders_take_the_larger():
    small = transistor("refp", 2.4, 3)
    large = transistor("senp", 2.4, 5)
    for order in ([small, large], [large, small]):
        rounded = {device.name: device for device in matched(order, 4)}
        assert rounded["senp"].fingers == rounded["refp"].fingers == 8
        # each keeps its own total, 12.0 / 8 = 1.5 um and 7.2 / 8 = 0.9 um floored at 1 um
        assert rounded["senp"].w == pytest.approx(1.5)
        assert rounded["refp"].w == pytest.approx(1.0)
    with pytest.raises(DesignError, match="cannot be matched"):
        matched([small], 0)


def test_sizing_rounds_the_named_groups():
    sizing = Sizing(load(), Tables(TABLES))
    groups = {rounding.group.name: rounding for rounding in sizing.roundings}
    assert set(groups) == {"input_pair", "folding_sources", "sinks", "tail", "cmfb_pairs", "booster_p_mirror"}
    for rounding in groups.values():
        counts = {device.fingers for device in rounding.rounded}
        assert len(counts) == 1 and counts.pop() % rounding.group.pattern == 0
        for sized, rounded in zip(rounding.sized, rounding.rounded):
            spread = max(sized.width / rounded.fingers, 1.0)
            assert rounded.w == pytest.approx(spread, abs=tech.GRID_NM / 2000 + 1e-9)
            assert rounded.w <= 3.0
    cmfb = sizing.devices["cmfb"]
    assert cmfb["senp"] is groups["cmfb_pairs"].rounded[0] and cmfb["refn"].fingers % 4 == 0


MATCHED_PAIRS = 'devices = ["cmfb.senp", "cmfb.refp", "cmfb.senn", "cmfb.refn"]'


@pytest.mark.parametrize("old, new, words", [
    (MATCHED_PAIRS, 'devices = ["cmfb.senp", "cmfb.refp", "cmfb.senn", "cmfb.refn", "booster_p.mirror_in"]',
     r"booster_p.mirror_in is in both matched.cmfb_pairs and matched.booster_p_mirror"),
    (MATCHED_PAIRS, 'devices = ["cmfb.senp", "cmfb.refp", "cmfb.senp"]', r"cmfb.senp is twice in matched.cmfb_pairs"),
    ("pattern = 4", "pattern = 0", r"matched.cmfb_pairs.pattern = 0 is under 1"),
    ("pattern = 4", "pattern = 4.0", r"matched.cmfb_pairs.pattern = 4.0 is not a whole number"),
    ("pattern = 4", "", r"matched.cmfb_pairs.pattern = None is not a whole number"),
    (MATCHED_PAIRS, 'devices = "cmfb.senp"', r"matched.cmfb_pairs.devices = 'cmfb.senp' is not a list"),
    (MATCHED_PAIRS, 'devices = ["senp", "refp"]', r"matched.cmfb_pairs.devices = .* is not a list of cell.device"),
    (MATCHED_PAIRS, "devices = []", r"matched.cmfb_pairs.devices = \[\] is not a list"),
    ("pattern = 4", "pattern = 4\nratio = 1", r"matched.cmfb_pairs has unknown keys ratio"),
    ("[matched.cmfb_pairs]", "[matched]\ncmfb_pairs = 4", r"matched.cmfb_pairs is not a table"),
])
def test_garbled_matched_groups(tmp_path, old, new, words):
    with pytest.raises(DesignError, match=words):
        load(edited(tmp_path, old, new))


def test_missing_matched_tables(tmp_path):
    text = DESIGN.read_text()
    start, end = text.index("[matched.cmfb_pairs]"), text.index("[compensation]")
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(DesignError, match=r"has no \[matched\] tables"):
        load(path)


@pytest.mark.parametrize("new, words", [
    ('devices = ["cmfb.senp", "cmfb.refp", "cmfb.senn", "cmfb.refx"]', r"names cmfb.refx, but cmfb has no device refx"),
    ('devices = ["cmfb.senp", "nocell.refp"]', r"names nocell.refp, but there is no cell nocell"),
])
def test_unknown_device_in_a_group(tmp_path, new, words):
    path = edited(tmp_path, MATCHED_PAIRS, new)
    with pytest.raises(DesignError, match=rf"matched.cmfb_pairs {words}"):
        Sizing(load(path), Tables(TABLES))


# ------------------------------------------------------------------------------
# Sized netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sized():
    import json
    return json.dumps(Sizing(load(), Tables(TABLES)).to_json())


def test_labelled_nets_and_ports(sized):
    core = OtaCore(sized).spice()
    for net in ("xp", "xn", "yp", "yn", "cmfb_ctl", "inp", "inn"):
        assert re.search(rf"\s{net}\s", core), net
    assert ".subckt ota inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias vdd vss" in Ota(sized).spice()
    cmfb = Cmfb(sized).merged()
    # only the diode and the source gates sit on cmfb_ctl's gate side
    gates = [line.split()[2] for line in cmfb.splitlines() if line.startswith("XM")]
    assert gates.count("cmfb_ctl") == len([line for line in cmfb.splitlines() if line.startswith("XMdiode")])


def test_every_width_inside_the_model_bin(sized):
    import json
    for cell in json.loads(sized)["cells"].values():
        for device in cell["devices"]:
            assert 1.0 <= device["w"] <= 3.0, device


def test_reference_resistor_units_add_up_to_its_value():
    from tulka.sizing.ota import RES_SHEET, RES_WIDTH, Resistor
    whole, folded = Resistor("ref", 145e3, "vdd", "vrefp", units=1), Resistor("ref", 145e3, "vdd", "vrefp", units=4)
    body = (whole.length - 0.06) / (RES_WIDTH - 0.056) * RES_SHEET
    assert body == pytest.approx(145e3, rel=0.001)
    assert 4 * (folded.length - 0.06) == pytest.approx(whole.length - 0.06, abs=4 * 0.005)
