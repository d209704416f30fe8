# ==============================================================================
# test_tables_ngspice.py  built gm/ID tables against direct operating points
# ==============================================================================

import re

import pytest

from conftest import ROOT, printed, run_ngspice
from tulka import tech
from tulka.sizing.sweep import W_FINGER, corner_models, model_library
from tulka.sizing.tables import Tables

TABLES = ROOT / "build" / "tables"

# one bias per device kind, off the table's 25 mV gate grid, at a non-zero Vsb
BIASES = [
    ("nfet_01v8_lvt", 1.0, 0.5125, 0.3, 0.5),
    ("pfet_01v8_lvt", 1.0, 0.5125, 0.3, 0.5),
    ("nfet_03v3_nvt", 0.5, 0.1125, 1.1, 0.5),
]


def kit_section(process: str) -> list[str]:
    """The lines of the kit's own .lib section of a process, its includes made absolute."""
    library = model_library()
    match = re.search(rf"(?ms)^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", library.read_text())
    assert match, f"{library} has no section {process}"
    lines = []
    for line in match.group(1).splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            line = f'.include "{library.parent / include.group(1)}"'
        if line.startswith((".param", ".include")):
            lines.append(line)
    return lines


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_corner_files_are_those_of_the_kits_section(process):
    # the sweep and the operating points below both include corner_models,
    # so it is held to the kit's own definition of the corner
    assert corner_models(process).splitlines() == kit_section(process)


def operating_point(directory, device, l, vgs, vsb, vds) -> tuple[float, float]:
    """ID/W and gm/ID of one device at tt and 27 C, voltages as magnitudes."""
    kind = tech.MOS_DEVICES[device]
    sign = 1 if kind.polarity == "n" else -1
    name = f"m.xm.m{kind.model}"
    deck = directory / "op.sp"
    deck.write_text(f"""direct operating point
{corner_models("tt")}
.temp 27
vg g 0 {sign * vgs}
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
xm d g 0 b {kind.model} w={W_FINGER:g} l={l:g}
.control
op
let idw = abs(@{name}[id]) / {W_FINGER:g}
let gmid = @{name}[gm] / abs(@{name}[id])
echo "id_w = $&idw"
echo "gm_id = $&gmid"
.endc
.end
""")
    output = run_ngspice(deck)
    return printed(output, "id_w"), printed(output, "gm_id")


@pytest.mark.parametrize("device, l, vgs, vsb, vds", BIASES, ids=[bias[0] for bias in BIASES])
def test_table_against_operating_point(spiceinit, device, l, vgs, vsb, vds):
    id_w, gm_id = operating_point(spiceinit, device, l, vgs, vsb, vds)
    tables = Tables(TABLES)
    where = dict(device=device, corner="tt", l=l, temp=27, vsb=vsb, vds=vds)
    assert tables.at(**where, column="vgs", id_w=id_w) == pytest.approx(vgs, rel=0.01)
    assert tables.at(**where, column="gm_id", id_w=id_w) == pytest.approx(gm_id, rel=0.01)
    assert tables.at(**where, column="id_w", gm_id=gm_id) == pytest.approx(id_w, rel=0.01)


NATIVE_FOLLOWER = dict(device="nfet_03v3_nvt", corner="ss", l=0.5, temp=-40, vds=0.2)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: at 0.1 uA/um, ss, -40 C, L = 0.5 um and Vds = 0.2 V the native Vgs rises from about "
    "-0.10 V at Vsb = 0 to about 0.00 V at the follower's 1.17 V, but does not turn positive as design "
    "review R1 expects; it does at 1 uA/um"))
def test_native_gate_voltage_changes_sign_under_body_bias():
    # the follower's source sits about 1.17 V above the substrate, its drain about 0.2 V higher (R1)
    tables = Tables(TABLES)
    unbiased = tables.at(**NATIVE_FOLLOWER, vsb=0.0, column="vgs", id_w=0.1e-6)
    biased = tables.at(**NATIVE_FOLLOWER, vsb=1.17, column="vgs", id_w=0.1e-6)
    assert unbiased < 0 < biased


def test_native_body_effect_at_the_follower():
    tables = Tables(TABLES)
    low = [tables.at(**NATIVE_FOLLOWER, vsb=vsb, column="vgs", id_w=0.1e-6) for vsb in (0.0, 1.17)]
    high = [tables.at(**NATIVE_FOLLOWER, vsb=vsb, column="vgs", id_w=1e-6) for vsb in (0.0, 1.17)]
    assert low[1] - low[0] > 0.09
    assert high[0] < 0 < high[1]
