# ==============================================================================
# test_drops.py  supply drops read from node voltages
# ==============================================================================

import pytest

from conftest import ROOT
from tulka.checks import drops
from tulka.checks.drops import Drop, DropError

CASES = ROOT / "tests" / "cases" / "drops"


@pytest.fixture
def nodes():
    return drops.read_nodes(CASES / "two_nets.ic")


def test_node_voltages_are_read_with_lower_case_names(nodes):
    assert nodes["vdd"] == 1.4 and nodes["xdut.vdd__label1xn2"] == 1.3995
    assert len(nodes) == 11


def test_worst_piece_is_found_whichever_order_the_file_gives(nodes):
    for read in (nodes, drops.read_nodes(CASES / "reversed.ic")):
        found = drops.drop(read, "vdd", "vdd", "xdut.")
        assert found.piece == "xdut.vdd__label1xn2"
        assert found.mv == pytest.approx(-0.5)
        assert found.pieces == 3


def test_piece_above_the_pin_counts_by_its_size(nodes):
    found = drops.drop(nodes, "vss", "vss", "xdut.")
    assert found.piece == "xdut.vss__label2xt1" and found.mv == pytest.approx(0.4)


def test_nets_of_the_same_stem_and_inner_instances_are_not_pieces(nodes):
    pieces = drops.pieces(nodes, "vdd", "xdut.")
    assert sorted(pieces) == ["xdut.vdd__label1xn2", "xdut.vdd__label1xt1", "xdut.vdd__label1xt3"]
    assert drops.pieces(nodes, "vdd", "xdut.xinner.") == {"xdut.xinner.vdd__label3xt1": 1.3}


def test_top_level_scope_takes_the_pin_itself(nodes):
    assert sorted(drops.pieces(nodes, "vdd", "")) == ["vdd", "vdd__top"]


def test_drop_just_over_the_limit_is_reported():
    assert drops.over({"vdd": Drop("vdd", "p", -1.0001, 1)}) == ["vdd: -1.0001 mV at p, over 1 mV"]
    assert drops.over({"vss": Drop("vss", "p", 1.0001, 1, "plus")}) == ["vss: +1.0001 mV at p in plus, over 1 mV"]
    assert drops.over({"vrefp": Drop("vrefp", "p", 0.2001, 1)})


def test_drop_just_under_the_limit_passes():
    found = {"vdd": Drop("vdd", "p", -0.9999, 1), "vss": Drop("vss", "p", 0.9999, 1),
             "vrefp": Drop("vrefp", "p", -0.1999, 1), "vrefn": Drop("vrefn", "p", 0.1999, 1)}
    assert drops.over(found) == []


def test_worst_state_is_taken_in_either_order():
    small, large = Drop("vdd", "a", -0.3, 4, "zero"), Drop("vdd", "b", 0.5, 4, "plus")
    other = Drop("vss", "c", 0.1, 2, "zero")
    for order in ([small, large, other], [other, large, small]):
        worst = drops.worst(order)
        assert worst["vdd"] is large and worst["vss"] is other


def test_missing_net_fails(nodes):
    with pytest.raises(DropError, match="net vrefp has no piece under xdut."):
        drops.drop(nodes, "vrefp", "vdd", "xdut.")


def test_missing_pin_fails(nodes):
    with pytest.raises(DropError, match="pin vrefp of net vrefp has no voltage"):
        drops.drop(nodes, "vrefp", "vrefp", "xdut.")


def test_net_without_a_limit_fails():
    with pytest.raises(DropError, match="net ibias has no drop limit"):
        drops.over({"ibias": Drop("ibias", "p", 0.0, 1)})


def test_missing_file_fails(tmp_path):
    with pytest.raises(DropError, match="no node voltages"):
        drops.read_nodes(tmp_path / "zero.ic")


def test_garbled_voltage_fails_naming_its_line():
    with pytest.raises(DropError, match=r"garbled.ic:3 is no node voltage"):
        drops.read_nodes(CASES / "garbled.ic")


def test_line_that_is_no_node_voltage_fails():
    with pytest.raises(DropError, match=r"stray.ic:3 is no node voltage: Note"):
        drops.read_nodes(CASES / "stray.ic")


def test_file_without_voltages_fails():
    with pytest.raises(DropError, match="holds no node voltage"):
        drops.read_nodes(CASES / "empty.ic")


def test_table_names_each_net_with_its_limit(nodes):
    found = drops.worst([drops.drop(nodes, net, net, "xdut.", "zero") for net in ("vdd", "vss")])
    lines = drops.table(found)
    assert lines[2] == "| vdd | -0.5000 | 1 | xdut.vdd__label1xn2 | zero | 3 |  |"
    assert lines[3] == "| vss | +0.4000 | 1 | xdut.vss__label2xt1 | zero | 2 |  |"
    assert drops.table(found, {"vss": 0.25})[3].endswith("| 2 | +0.2500 |")


# ------------------------------------------------------------------------------
# Drop in a device's own contacts
# ------------------------------------------------------------------------------

@pytest.fixture
def netlist():
    return drops.links((CASES / "links.spice").read_text())


def test_terminal_drop_is_taken_to_its_strongest_wire(netlist, nodes):
    # xt1 is joined to the wire xn2 by 50 ohm and to the terminal xt3 by 10 ohm
    assert drops.own_drop(netlist, nodes, "xdut.", "xdut.vdd__label1xt1") == pytest.approx(0.2)


def test_wire_piece_has_no_own_drop(netlist, nodes):
    assert drops.own_drop(netlist, nodes, "xdut.", "xdut.vdd__label1xn2") is None


def test_terminal_joined_to_the_port_takes_the_top_node(netlist, nodes):
    # the port vss is a bulk terminal only, which counts as wire
    assert drops.own_drop(netlist, nodes, "xdut.", "xdut.vss__label2xt1") == pytest.approx(0.4)


def test_terminal_whose_wire_has_no_voltage_fails(nodes):
    netlist = drops.links("X1 a vdd__label1xt3 b c sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nR1 vdd__label1xt3 lost 5\n")
    with pytest.raises(DropError, match="wire xdut.lost next to xdut.vdd__label1xt3 has no voltage"):
        drops.own_drop(netlist, nodes, "xdut.", "xdut.vdd__label1xt3")


def test_garbled_resistor_fails():
    with pytest.raises(DropError, match="line 2 is no resistor: R1 a b"):
        drops.links("* case\nR1 a b\n")


def test_strongest_wire_is_found_in_either_order(nodes):
    device = "X1 vdd__label1xt1 g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n"
    near, far = "R1 vdd__label1xt1 vdd__label1xn2 5\n", "R2 vdd__label1xt1 vdd__label1xt3 50\n"
    for text in (device + near + far, device + far + near):
        assert drops.own_drop(drops.links(text), nodes, "xdut.", "xdut.vdd__label1xt1") == pytest.approx(0.2)
