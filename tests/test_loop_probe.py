# ==============================================================================
# test_loop_probe.py  Tian probe against two-pole loops known in closed form
# ==============================================================================

import math
import pathlib

import pytest

from tulka.decks import bench_module

loop_probe = bench_module("loop_probe")
run_deck = bench_module("run_deck")

# loop gain A / ((1 + s/p1)(1 + s/p2)) of each macromodel loop, gate loads
# and driving resistances included in A
LOOPS = {"diff": (1000.0, 1e5, 200e6), "cm": (300.0, 1e5, 30e6), "booster_xp": (100.0, 1e6, 50e6)}
R_LOAD = 10e3
R_DRIVE = 1e3


def margin(gain: float, first: float, second: float) -> float:
    """Phase margin of A / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    a = 1 / (first * second) ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def two_pole(name: str, gate: str, gain: float, first: float, second: float) -> list[str]:
    """Two poles from a gate voltage expression to node p2_NAME."""
    divider = R_LOAD / (R_LOAD + R_DRIVE)
    return [f"b1_{name} 0 p1_{name} i = ({gain / divider:.9g}) * ({gate}) * 1e-3",
            f"r1_{name} p1_{name} 0 1k",
            f"c1_{name} p1_{name} 0 {1 / (2 * math.pi * first * 1e3):.9g}",
            f"g2_{name} 0 p2_{name} p1_{name} 0 1e-3",
            f"r2_{name} p2_{name} 0 1k",
            f"c2_{name} p2_{name} 0 {1 / (2 * math.pi * second * 1e3):.9g}"]


def macromodel() -> str:
    """Linear loops on the nets of the probe deck, with finite impedance on
    both sides of every break so that both injections matter."""
    lines = ["* two-pole macromodel of the probed loops", ".param vd=0 id=0 v_cm=0 i_cm=0 v_booster_xp=0 i_booster_xp=0"]
    parameters, probes = loop_probe.differential_probe()
    lines += probes
    for name, label in (("cm", "cmfb_ctl"), ("booster_xp", "xp")):
        lines += loop_probe.single_probe(name, label)[1]

    # differential loop, output difference = -v(p2_diff)
    lines += two_pole("diff", "v(g_vxp) - v(g_vxn)", *LOOPS["diff"])
    lines += ["e_outp voutp 0 p2_diff 0 -0.5", "e_outn voutn 0 p2_diff 0 0.5",
              "e_dp sp 0 p2_diff 0 -0.5", "e_dn sn 0 p2_diff 0 0.5",
              f"r_dp sp d_vxp {R_DRIVE:g}", f"r_dn sn d_vxn {R_DRIVE:g}",
              f"r_gp g_vxp 0 {R_LOAD:g}", f"r_gn g_vxn 0 {R_LOAD:g}"]
    for name, label in (("cm", "cmfb_ctl"), ("booster_xp", "xp")):
        lines += two_pole(name, f"v(g_{label})", *LOOPS[name])
        lines += [f"e_d{name} s{name} 0 p2_{name} 0 -1", f"r_d{name} s{name} d_{label} {R_DRIVE:g}",
                  f"r_g{name} g_{label} 0 {R_LOAD:g}"]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def measured(tmp_path_factory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("macromodel")
    runs = loop_probe.Runs()
    control = loop_probe.paired(runs) + "\n" + "\n".join(
        loop_probe.margin(runs, "booster_xp", "v_booster_xp", "i_booster_xp", "v(g_xp)", "v(d_xp)",
                          "i(vp_booster_xp)"))
    deck = "\n".join([macromodel(), ".control", "set noaskquit", control, ".endc", ".end", ""])
    output = run_deck.ngspice(deck, folder, "macromodel")
    assert not run_deck.errors(output), run_deck.errors(output)
    return run_deck.figures(output)


@pytest.mark.parametrize("name", sorted(LOOPS))
def test_phase_margin_against_closed_form(measured, name):
    expected = margin(*LOOPS[name])
    assert abs(measured[f"pm_{name}_deg"] - expected) < 2, (measured[f"pm_{name}_deg"], expected)


def test_margins_differ_so_no_loop_is_read_twice(measured):
    values = [margin(*LOOPS[name]) for name in sorted(LOOPS)]
    assert min(abs(first - second) for first in values for second in values if first != second) > 5
    assert len({round(measured[f"pm_{name}_deg"]) for name in LOOPS}) == len(LOOPS)


def test_unknown_mode_fails():
    with pytest.raises(loop_probe.ProbeError):
        loop_probe.bench("slew", "")


def test_missing_label_fails(tmp_path):
    netlist = "\n".join([".subckt integrator vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss",
                         "r1 vinp vinn 1k", ".ends integrator", ""])
    with pytest.raises(loop_probe.surgery.SurgeryError, match="missing"):
        loop_probe.bench("dcgain", netlist)


# cmfb_ctl is a net of the OTA inside, not of the integrator
INNER_CMFB = "\n".join([
    ".subckt ota inp inn outp outn vdd vss",
    "XMinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
    "XMinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
    "XMsrcp outp cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1",
    "XMsrcn outn cmfb_ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1",
    ".ends ota",
    ".subckt integrator vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss",
    "xota vxp vxn voutp voutn vdd vss ota",
    "r1 vinp vxp 1k", "r2 vinn vxn 1k",
    ".ends integrator", ""])


def test_label_inside_the_ota_alone_fails():
    with pytest.raises(loop_probe.surgery.SurgeryError, match="net cmfb_ctl is missing"):
        loop_probe.bench("loop", INNER_CMFB)


def test_summing_nodes_of_the_integrator_itself_are_broken():
    flat, _ = loop_probe.bench("dcgain", INNER_CMFB)
    assert "xota_minp voutn probe_gate_vxp xota.tail vss" in flat


@pytest.mark.parametrize("order", [(61.0, 58.9, 70.0, 65.0), (65.0, 70.0, 58.9, 61.0)])
def test_least_booster_margin_in_either_order(order):
    values = {f"pm_{name}_deg": margin for name, margin in zip(("booster_xp", "booster_xn", "booster_yp",
                                                                    "booster_yn"), order)}
    assert loop_probe.finish("loop", values)["pm_booster_deg"] == 58.9
