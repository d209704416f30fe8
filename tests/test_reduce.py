# ==============================================================================
# test_reduce.py  reduction of extracted netlists on hand cases
# ==============================================================================

import json

import numpy as np
import pytest

from conftest import CASES
from tulka.netlist import reduce as reduction
from tulka.netlist.__main__ import main

REDUCE = CASES / "reduce"


def circuit(case: str, cell: str | None = None) -> reduction.Circuit:
    return reduction.read((REDUCE / f"{case}.spice").read_text(), cell or case)


def currents(circuit: reduction.Circuit, flows: dict[str, list[float]]) -> dict[str, list[list[float]]]:
    """One state; devices not named carry nothing."""
    return {device.name: [flows.get(device.name, [0.0] * len(device.nodes))] for device in circuit.devices}


def resistance(wires: dict[tuple[str, str], float], first: str, second: str) -> float:
    """Effective resistance between two nodes of a wiring."""
    nodes = sorted({node for pair in wires for node in pair})
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for (a, b), conductance in wires.items():
        i, j = index[a], index[b]
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
    inverse = np.linalg.pinv(laplacian)
    i, j = index[first], index[second]
    return inverse[i, i] + inverse[j, j] - 2 * inverse[i, j]


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def star() -> dict[str, dict[str, float]]:
    graph = {"s": {"a": 1.0, "b": 0.5, "c": 0.25}, "a": {"s": 1.0}, "b": {"s": 0.5}, "c": {"s": 0.25}}
    return graph


def test_a_star_of_three_becomes_its_mesh_exactly():
    graph = star()
    assert reduction.eliminate(graph, {"s"}, 3) == 1
    # 1, 2 and 4 Ohm: R_ab = 1 + 2 + 1 * 2 / 4, R_bc = 2 + 4 + 2 * 4 / 1, R_ac = 1 + 4 + 1 * 4 / 2
    assert 1 / graph["a"]["b"] == pytest.approx(3.5, rel=1e-12)
    assert 1 / graph["b"]["c"] == pytest.approx(14.0, rel=1e-12)
    assert 1 / graph["a"]["c"] == pytest.approx(7.0, rel=1e-12)
    assert "s" not in graph and all("s" not in row for row in graph.values())


def test_a_star_just_past_the_degree_limit_stays():
    graph = star()
    assert reduction.eliminate(graph, {"s"}, 2) == 0
    assert graph == star()


def test_a_series_chain_becomes_one_resistor():
    chain = circuit("chain")
    result = reduction.reduce(chain, currents(chain, {}), rho=10)
    assert result.circuit.wires == {("a", "a__t"): pytest.approx(1 / 60, rel=1e-12)}
    assert result.steps[0][1:3] == (6, 3) and result.steps[1][1:3] == (4, 1)


@pytest.mark.parametrize("rho, kept", [(9.99, False), (10.0, False), (10.01, True)])
def test_a_resistor_is_dropped_only_where_two_others_bridge_it_within_one_over_rho(rho, kept):
    # 1 kOhm bridged by 40 + 60 Ohm: dropped while 100 <= 1000 / rho
    bridge = circuit("bridge")
    result = reduction.reduce(bridge, currents(bridge, {}), rho=rho)
    assert (("vss", "vss__s") in result.circuit.wires) == kept
    assert result.circuit.wires[("vss", "vss__k")] == pytest.approx(1 / 40)
    assert result.circuit.wires[("vss__k", "vss__s")] == pytest.approx(1 / 60)


def test_a_bulk_only_piece_goes_and_every_other_resistance_stays_exact():
    bulk = circuit("bulk")
    result = reduction.reduce(bulk, currents(bulk, {}), rho=1e9)
    kept = ["vss", "vss__a", "vss__b", "vss__c"]
    for position, first in enumerate(kept):
        for second in kept[position + 1:]:
            assert resistance(result.circuit.wires, first, second) == pytest.approx(
                resistance(bulk.wires, first, second), rel=1e-12)
    assert all("vss__p" not in pair for pair in result.circuit.wires)

    # the bulk terminal goes to the neighbour of 1 Ohm, the strongest
    device = next(device for device in result.circuit.devices if device.name == "x1")
    assert device.nodes == ["d", "g", "vss__a", "vss__a"]


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

FINGERS = {"xm1": [1e-5, 0, -1e-5, 0], "xm2": [-1e-5, 0, 1e-5, 0], "xm3": [1e-5, 0, -1e-5, 0],
           "xm4": [1e-5, 0, -1e-5, 0]}


def test_fingers_join_only_when_their_pieces_lie_close_and_their_nets_agree():
    fingers = circuit("fingers")
    result = reduction.reduce(fingers, currents(fingers, FINGERS), rho=1e9)
    devices = {device.name: device for device in result.circuit.devices}

    # m1 and m2 (m2 drawn with drain and source swapped) become one instance, their pieces one node
    assert devices["xm1"].count == 2 and "xm2" not in devices
    assert devices["xm1"].nodes == ["out__1", "in", "vss__1", "vss"]
    assert [devices["xm1"].param(key) for key in ("ad", "as", "pd", "ps")] == ["1.5", "2.5", "3.5", "4.5"]
    assert "mult=2 m=2" in devices["xm1"].line()

    # m3 and m4 have drains 10 Ohm x 10 uA = 0.1 mV apart, past the 0.05 mV span
    assert devices["xm3"].count == 1 and devices["xm4"].count == 1
    assert devices["xm4"].nodes[0] == "far__2"

    # m5 and m6 differ in their gate's net
    assert devices["xm5"].count == 1 and devices["xm6"].count == 1

    # the dummies merge, their pieces left apart
    assert devices["xd1"].count == 2 and devices["xd1"].nodes == ["vss__1", "vss", "vss__1", "vss"]
    assert result.joined == 2 and result.dummies == 2
    assert len(result.circuit.capacitors) == 1 and result.circuit.capacitors[0].nodes == ["out__1", "in"]


def test_joined_pieces_move_the_second_drain_by_its_own_wire():
    # out__2 sat at -30 uV (20 uA through 1 Ohm and 10 uA through the next), joined it sits at -20 uV
    fingers = circuit("fingers")
    result = reduction.reduce(fingers, currents(fingers, FINGERS), rho=1e9)
    error, terminal, _ = result.errors["out"]
    assert error == pytest.approx(0.01, rel=1e-6) and terminal == "xm2.s"


def test_a_span_too_small_joins_nothing():
    fingers = circuit("fingers")
    result = reduction.reduce(fingers, currents(fingers, FINGERS), rho=1e9, span_mv=0.001)
    assert result.joined == 0
    assert max(error for error, _, _ in result.errors.values()) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Error report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amperes, refused", [(10.9e-6, False), (11.1e-6, True)])
def test_a_terminal_just_past_the_limit_is_refused(amperes, refused):
    # the dropped 1 kOhm takes the source's resistance from 1000 || 100 = 90.909 to 100 Ohm
    bridge = circuit("bridge")
    result = reduction.reduce(bridge, currents(bridge, {"x1": [amperes, 0, -amperes, 0]}), rho=10)
    net, error, terminal, _ = result.worst
    assert (net, terminal) == ("vss", "x1.s")
    assert error == pytest.approx(9.0909e-3 * amperes * 1e6, rel=1e-4)
    if refused:
        with pytest.raises(reduction.ReductionError, match=r"net vss: terminal x1\.s moves by 0\.1009 mV"):
            reduction.refuse(result)
    else:
        reduction.refuse(result)


@pytest.mark.parametrize("case", ["two_nets", "two_nets_reversed"])
def test_the_report_names_the_worse_of_two_nets_in_either_order(case):
    nets = circuit(case, "two_nets")
    flows = {"x1": [5e-6, 0, -5e-6, 0], "x3": [8e-6, 0, -8e-6, 0]}
    result = reduction.reduce(nets, currents(nets, flows), rho=10)
    net, error, terminal, _ = result.worst
    assert (net, terminal) == ("vrefn", "x3.s")
    assert error == pytest.approx(0.0727, rel=1e-3)
    assert result.errors["vss"][0] == pytest.approx(0.0455, rel=1e-3)
    lines = reduction.report(result)
    assert lines.index(next(line for line in lines if line.startswith("vrefn"))) < \
        lines.index(next(line for line in lines if line.startswith("vss ")))


# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

def test_a_garbled_wire_fails():
    with pytest.raises(reduction.ReductionError, match="r1 has no value that is read"):
        circuit("garbled")


def test_a_missing_cell_fails():
    with pytest.raises(reduction.ReductionError, match="subcircuit nokit is missing"):
        circuit("chain", "nokit")


def test_a_changed_capacitor_count_fails():
    bulk = circuit("bulk")
    changed = reduction.Circuit(bulk.cell, bulk.ports, bulk.devices, bulk.wires, [], bulk.grounded)
    with pytest.raises(reduction.ReductionError, match="capacitor count changed from 1 to 0"):
        reduction.check(bulk, changed)


def test_a_changed_device_count_fails():
    bulk = circuit("bulk")
    fewer = reduction.Circuit(bulk.cell, bulk.ports, bulk.devices[1:], bulk.wires, bulk.capacitors, bulk.grounded)
    with pytest.raises(reduction.ReductionError, match="device count changed"):
        reduction.check(bulk, fewer)


def test_schematic_currents_take_the_extracted_orientation():
    chain = circuit("chain")
    found, states = reduction.match_currents(chain, json.loads((REDUCE / "chain.currents.json").read_text()))
    assert states == ["zero"]
    assert found == {"x1": [[1e-5, 0.0, -1e-5, 0.0]]}


def test_garbled_currents_fail():
    chain = circuit("chain")
    with pytest.raises(reduction.ReductionError, match="the currents are not read"):
        reduction.match_currents(chain, json.loads((REDUCE / "garbled.currents.json").read_text()))


def test_currents_of_another_design_fail():
    bulk = circuit("bulk")
    with pytest.raises(reduction.ReductionError, match="differ in their devices"):
        reduction.match_currents(bulk, json.loads((REDUCE / "chain.currents.json").read_text()))


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = main(["chain", "--extracted", str(tmp_path / "none.spice"), "--currents",
                 str(REDUCE / "chain.currents.json"), "--out", str(tmp_path / "chain.spice")])
    assert code == 1 and "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "chain.spice").exists()


def test_the_written_netlist_says_it_is_generated_and_reads_back(tmp_path):
    out = tmp_path / "chain.spice"
    assert main(["chain", "--extracted", str(REDUCE / "chain.spice"), "--currents",
                 str(REDUCE / "chain.currents.json"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* chain, reduced from ") and "generated by python -m tulka.netlist" in text
    again = reduction.read(text, "chain")
    assert again.wires == {("a", "a__t"): pytest.approx(1 / 60, rel=1e-5)}
    assert "every net within it" in out.with_suffix(".report").read_text()


def test_joined_pieces_keep_the_labelled_name_that_benches_read():
    labelled = circuit("labelled")
    flows = {"xm1": [1e-6, 0, -1e-6, 0], "xm2": [1e-6, 0, -1e-6, 0]}
    result = reduction.reduce(labelled, currents(labelled, flows), rho=1e9)
    assert [(device.name, device.count, device.nodes[0]) for device in result.circuit.devices] == [("xm1", 2, "out")]


@pytest.mark.parametrize("order", [1, -1])
def test_a_unit_on_unnamed_nets_takes_the_larger_current_in_either_order(order):
    def unit(name, first, second, amperes):
        return {"name": name, "model": "sky130_fd_pr__res_xhigh_po", "w": 0.69, "l": 7.72,
                "nets": [first, second, "vss"], "currents": {"zero": [amperes, -amperes, 0]}}

    units = [unit("xr1", "a", "xr_r0_1", 1e-6), unit("xr2", "xr_r0_1", "xr_r0_2", 2e-6),
             unit("xr3", "xr_r0_2", "xr_r0_3", 3e-6), unit("xr4", "xr_r0_3", "b", 4e-6)]
    found, _ = reduction.match_currents(circuit("string"), {"states": ["zero"], "devices": units[::order]})

    # the end units match by their named ends, the inner two take the larger of xr2 and xr3
    assert found["x1"] == [[1e-6, -1e-6, 0.0]] and found["x4"] == [[4e-6, -4e-6, 0.0]]
    assert found["x2"] == [[3e-6, -3e-6, 0.0]] and found["x3"] == [[3e-6, -3e-6, 0.0]]


def test_a_device_without_a_current_fails():
    chain = circuit("chain")
    with pytest.raises(reduction.ReductionError, match="no DC current for 1 devices, x1"):
        reduction.reduce(chain, {})


@pytest.mark.parametrize("text, value", [("10", 10.0), ("1.5k", 1500.0), ("2meg", 2e6), ("1e3", 1000.0),
                                         ("4.7f", 4.7e-15)])
def test_values_with_a_scale_are_read(text, value):
    element = reduction.surgery.Element(1, "r1", ["a", "b"], [text])
    assert reduction._number(element) == pytest.approx(value)


@pytest.mark.parametrize("text", ["ten", "1.5kohm", "1..5", "-3", "0"])
def test_values_that_are_no_positive_number_fail(text):
    with pytest.raises(reduction.ReductionError):
        reduction._number(reduction.surgery.Element(1, "r1", ["a", "b"], [text]))
