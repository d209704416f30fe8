# ==============================================================================
# test_terminal_currents.py  schematic terminal currents for the reduction
# ==============================================================================

import pytest

from conftest import ROOT
from tulka.decks import bench_module
from tulka.netlist import surgery

currents = bench_module("terminal_currents")
SCHEMATIC = ROOT / "build" / "spice" / "integrator_drawn.spice"


@pytest.fixture(scope="module")
def drawn():
    schematic = surgery.parse(SCHEMATIC.read_text())
    return schematic, surgery.flatten(schematic, "integrator")


@pytest.fixture(scope="module")
def simulated(drawn, tmp_path_factory):
    return currents.simulate(drawn[1], tmp_path_factory.mktemp("currents"))


def supplied(flat, flows, state: str, net: str) -> float:
    """The current that every device terminal on net draws."""
    return sum(flows[device.name][state][index] for device in flat.devices
               for index, node in enumerate(device.nodes) if node == net)


@pytest.mark.parametrize("state", ["zero", "plus", "minus"])
def test_the_fingers_draw_what_vdd_gives_but_the_bias_source(drawn, simulated, state):
    # second reading: the device models' currents against the supply source's, less the 10 uA of iref
    flows, sources = simulated
    assert supplied(drawn[1], flows, state, "vdd") + 10e-6 == pytest.approx(sources[state]["idd"], rel=1e-4)
    assert sources[state]["idd"] == pytest.approx(229.4e-6, rel=0.02)


@pytest.mark.parametrize("state, level", [("zero", 0.0), ("plus", 16.5e-6), ("minus", 16.5e-6)])
def test_the_fingers_draw_what_vrefp_gives(drawn, simulated, state, level):
    flows, sources = simulated
    assert supplied(drawn[1], flows, state, "vrefp") == pytest.approx(sources[state]["irefp"], rel=1e-3, abs=1e-9)
    assert sources[state]["irefp"] == pytest.approx(level, rel=0.02, abs=5e-9)


def test_every_finger_conserves_its_current(simulated):
    flows, _ = simulated
    assert all(abs(sum(values)) < 1e-15 for device in flows.values() for values in device.values())


def test_a_cells_nets_take_the_extractions_names(drawn, simulated):
    schematic, flat = drawn
    devices = currents.cell_currents(flat, schematic, "ota", simulated[0])
    assert len(devices) == 745
    nets = {net for device in devices for net in device["nets"]}
    assert {"inp", "inn", "xcore_tail", "xcmfb_t1", "vss", "vdd"} <= nets
    assert not any("." in net or net in ("vxp", "vxn", "voutp") for net in nets)


def test_a_cell_that_is_not_placed_once_fails(drawn, simulated):
    schematic, flat = drawn
    with pytest.raises(currents.CurrentError, match="holds 0 instances of nokit"):
        currents.cell_currents(flat, schematic, "nokit", simulated[0])


def test_a_device_without_a_current_reading_fails():
    device = surgery.Element(1, "xq1", ["c", "b", "e"], ["sky130_fd_pr__npn_05v5_w1u00l1u00"])
    with pytest.raises(currents.CurrentError, match="no current reading for xq1"):
        currents.probe(device)
