# ==============================================================================
# test_resistance.py  one emitted Rd, closed form against ngspice
# ==============================================================================

import pytest

from conftest import printed, run_ngspice
from tulka.cells import RD_ARRAY
from tulka.sizing.sweep import corner_models

# res_xhigh_po at tt, from the kit's model: body 2000 ohm/sq on (l - 0.0592) by
# (w - 0.056), and two heads of 188.2 / (weff + 1.41) ohm
SHEET, DL, DW, HEAD, HEAD_W = 2000.0, 0.0592, 0.056, 188.2, 1.41
DRIVE = 0.01


def closed_form(array) -> float:
    weff = array.unit_w - DW
    unit = SHEET * (array.unit_l - DL) / weff + 2 * HEAD / (weff + HEAD_W)
    return unit * array.series / array.parallel


def test_rd_closed_form_against_ngspice(spiceinit):
    (spiceinit / "array.spice").write_text(RD_ARRAY.spice())
    ports = " ".join({"a0": "a", "b0": "0"}.get(port, "0") for port in RD_ARRAY.ports())
    deck = spiceinit / "deck.sp"
    deck.write_text(f"""rd by operating point
{corner_models("tt")}
.include array.spice
vdrive a 0 {DRIVE}
xdut {ports} resistor_array
.control
op
let r = -{DRIVE} / i(vdrive)
echo "r_ohm = $&r"
.endc
.end
""")
    simulated = printed(run_ngspice(deck), "r_ohm")
    assert simulated == pytest.approx(closed_form(RD_ARRAY), rel=0.01)
    assert 23_000 < simulated < 25_000
