# ==============================================================================
# test_network_extracted.py  extracted network spliced into the integrator
# ==============================================================================

import math

import pytest

from conftest import ROOT, printed, run_ngspice
from test_ota_extracted import extracted
from tulka.blocks import Network, load_network
from tulka.decks import Corner, bench_module, header

bench = bench_module("network_extracted")
CASES = ROOT / "tests" / "cases" / "splice"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Splice
# ------------------------------------------------------------------------------

def test_instance_follows_the_extracted_port_order():
    # the parser writes names in lower case, as ngspice reads them
    text = bench.splice(case("schematic.spice"), case("reordered.spice"))
    assert "xnetwork inner p q network" in text.splitlines()
    assert "xfirst in mid leaf" not in text
    assert "r0 in in__1 0.5" in text.splitlines()
    assert text.count(".subckt network") == 1


def test_schematic_leaf_stays_unless_the_extraction_brings_its_own():
    kept = bench.splice(case("schematic.spice"), case("reordered.spice"))
    assert "r1 a b 1k" in kept.splitlines()
    replaced = bench.splice(case("schematic.spice"), case("with_leaf.spice"))
    assert "r1 a b 1k" not in replaced and "r1 a b 2k" in replaced.splitlines()
    assert replaced.count(".subckt leaf") == 1


def test_other_ports_fail():
    with pytest.raises(bench.SpliceError, match="ports"):
        bench.splice(case("schematic.spice"), case("other_ports.spice"))


def test_missing_network_fails():
    with pytest.raises(bench.SpliceError, match="extracted netlist has no subcircuit network"):
        bench.splice(case("schematic.spice"), case("no_network.spice"))
    with pytest.raises(bench.SpliceError, match="schematic has no subcircuit network"):
        bench.splice(case("no_network.spice"), case("reordered.spice"))


def test_garbled_extraction_fails():
    with pytest.raises(bench.SpliceError, match="the extracted netlist: line"):
        bench.splice(case("schematic.spice"), case("garbled.spice"))


def test_instance_with_a_net_too_few_fails():
    schematic = case("schematic.spice").replace("Xnetwork p q inner network", "Xnetwork p q network")
    with pytest.raises(bench.SpliceError, match="2 nets for 3 ports"):
        bench.splice(schematic, case("reordered.spice"))


def test_missing_extraction_file_fails(tmp_path, capsys):
    assert bench.main(["--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def test_three_sigma_is_the_sample_deviation():
    # mean 0, sample deviation sqrt(2)
    assert bench.three_sigma([1.0, -1.0]) == pytest.approx(3 * math.sqrt(2))
    assert bench.three_sigma([5.0, 5.0, 5.0]) == 0.0


def test_worst_is_farthest_from_zero_in_either_order():
    assert bench.worst([0.1, -0.3]) == -0.3
    assert bench.worst([-0.3, 0.1]) == -0.3
    assert bench.worst([0.3, -0.1]) == 0.3


# ------------------------------------------------------------------------------
# Rd of the extracted network
# ------------------------------------------------------------------------------

RD_DECK = """* Rd of each side with every switch open
.include header.spice
.include network.spice
vdd vdd 0 1.4
vss vss 0 0
vrp vrefp 0 1.2
vrn vrefn 0 0.2
vup up 0 0
vdn dn 0 0
vrz rz 0 0
vn1 n1 0 1.0
vn2 n2 0 1.0
vxp vxp 0 0.7
vxn vxn 0 0.7
vip vinp 0 0.7
vin vinn 0 0.7
x1 vinp vinn vxp vxn outp outn n1 n2 vrefp vrefn up dn rz vdd vss network
rop outp 0 1g
ron outn 0 1g
.control
op
let rd_p = -0.3 / i(vn1)
let rd_n = -0.3 / i(vn2)
echo "rd_p = $&rd_p"
echo "rd_n = $&rd_n"
.endc
.end
"""


def rd_sides(folder, netlist: str) -> tuple[float, float]:
    folder.mkdir()
    (folder / "header.spice").write_text(header(Corner()))
    (folder / "network.spice").write_text(netlist)
    (folder / "rd.sp").write_text(RD_DECK)
    output = run_ngspice(folder / "rd.sp")
    return printed(output, "rd_p"), printed(output, "rd_n")


def test_extracted_rd_sides_alike_and_wiring_under_1_pct(tmp_path):
    # a second reading of the level currents' fall in Table 10: the Rd array's own wiring
    schematic = rd_sides(tmp_path / "schematic", Network(load_network(ROOT / "build" / "sizing" /
                                                                      "network.json")).spice())
    layout = rd_sides(tmp_path / "extracted", extracted("network"))
    assert schematic[0] == pytest.approx(schematic[1], rel=1e-6)
    assert layout[0] == pytest.approx(layout[1], rel=1e-4)
    rise = layout[0] / schematic[0] - 1
    assert 0.001 < rise < 0.01
