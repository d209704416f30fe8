# ==============================================================================
# test_mirror_current.py  emitted mirrors in ngspice against their ratio
# ==============================================================================

import pytest

from conftest import printed, run_ngspice
from tulka.cells import MIRROR_N, MIRROR_P
from tulka.sizing.sweep import corner_models

REFERENCE_UA = 10.0
SUPPLY = 1.4


def output_current(directory, mirror) -> tuple[float, float]:
    """Reference and output current at tt, 27 C, output drain held at the reference drain."""
    (directory / "mirror.spice").write_text(mirror.spice())
    if mirror.body == "vss":
        rails = f"vs s 0 0\nvb vss 0 0\niref rail ref {REFERENCE_UA}u\nvrail rail 0 {SUPPLY}"
    else:
        rails = f"vs s 0 {SUPPLY}\nvb vdd 0 {SUPPLY}\niref ref 0 {REFERENCE_UA}u"
    deck = directory / "deck.sp"
    deck.write_text(f"""mirror ratio at one bias
{corner_models("tt")}
.include mirror.spice
.temp 27
{rails}
eout hold 0 ref 0 1
vmeas hold out 0
xdut ref out s {mirror.body} {mirror.name}
.control
op
let iout = abs(i(vmeas)) * 1e6
echo "iout_ua = $&iout"
.endc
.end
""")
    return REFERENCE_UA, printed(run_ngspice(deck), "iout_ua")


@pytest.mark.parametrize("mirror", [MIRROR_N, MIRROR_P], ids=lambda mirror: mirror.name)
def test_output_is_ratio_times_reference(spiceinit, mirror):
    reference, output = output_current(spiceinit, mirror)
    assert output == pytest.approx(mirror.ratio * reference, rel=0.02)
