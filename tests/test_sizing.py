# ==============================================================================
# test_sizing.py  design file, margins, worst corner and the sized netlists
# ==============================================================================

import re

import pytest

from conftest import ROOT
from tulka.blocks import Cmfb, Ota, OtaCore
from tulka.sizing.design import DESIGN, DesignError, load
from tulka.sizing.ota import Corner, Margin, Sizing, booster_choice, negative, worst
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
    assert ".subckt ota inp inn outp outn vocm ibias vdd vss" in Ota(sized).spice()
    cmfb = Cmfb(sized).spice()
    # only the diode and the source gates sit on cmfb_ctl's gate side
    gates = [line.split()[2] for line in cmfb.splitlines() if line.startswith("XM")]
    assert gates.count("cmfb_ctl") == len([line for line in cmfb.splitlines() if line.startswith("XMdiode")])


def test_every_width_inside_the_model_bin(sized):
    import json
    for cell in json.loads(sized)["cells"].values():
        for device in cell["devices"]:
            assert 1.0 <= device["w"] <= 3.0, device
