# ==============================================================================
# test_surgery.py  flat netlists and broken gates on hand netlists
# ==============================================================================

import importlib.util
import subprocess

import pytest

from conftest import CASES, ROOT, printed, run_ngspice

MODULE = ROOT / "src" / "tulka" / "netlist" / "surgery.py"
SURGERY = CASES / "surgery"

# loaded by path as the loop-probe bench does, so the package and klayout stay out
_spec = importlib.util.spec_from_file_location("surgery", MODULE)
surgery = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(surgery)


def flat(case: str, top: str):
    return surgery.flatten(surgery.parse((SURGERY / f"{case}.spice").read_text()), top)


# ------------------------------------------------------------------------------
# Good breaks
# ------------------------------------------------------------------------------

def test_loads_alone_under_system_python():
    script = ("import importlib.util, sys\n"
              f"spec = importlib.util.spec_from_file_location('surgery', {str(MODULE)!r})\n"
              "spec.loader.exec_module(importlib.util.module_from_spec(spec))\n"
              "assert not any(name.startswith(('tulka', 'klayout')) for name in sys.modules)\n")
    result = subprocess.run(["python3", "-I", "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case, top, label, moved, diode, diode_gate", [
    ("amp",    "top",   "cmfb_ctl", ["xamp_msrcp_0", "xamp_msrcn_0"], "xcmfb_mdiode_0", "cmfb_ctl"),
    ("amp",    "top",   "bias",     ["xamp_mtail_0", "xcmfb_mtail_0"], "xmbias_0",       "bias"),
    ("pieces", "integ", "xota.vbn", ["xota_msink_0"],                  "xota_mdiode_0",  "xota.vbn__1"),
])
def test_break_moves_gates_and_keeps_diodes(case, top, label, moved, diode, diode_gate):
    netlist = flat(case, top)
    assert surgery.break_gates(netlist, label, "probe_gate") == moved
    assert all(netlist.device(name).nodes[1] == "probe_gate" for name in moved)
    assert netlist.device(diode).nodes[1] == diode_gate


def test_flat_text_reads_back():
    netlist = flat("amp", "top")
    surgery.break_gates(netlist, "cmfb_ctl", "cmfb_gate")
    text = netlist.spice("top_flat", extra_ports=["cmfb_ctl", "cmfb_gate"])
    lines = text.splitlines()
    assert lines[0] == ".param lsrc = 1"
    assert "xamp_minp_0 outn inp xamp.tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5" in lines
    assert "xamp_msrcn_0 outp cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l={lsrc}" in lines
    assert "camp_loadp outp 0 100f" in lines

    again = surgery.flatten(surgery.parse(text), "top_flat")
    assert again.ports == ["inp", "inn", "outp", "outn", "ref", "vdd", "vss", "cmfb_ctl", "cmfb_gate"]
    assert [device.line() for device in again.devices] == [device.line() for device in netlist.devices]


def test_flat_matches_hierarchy_in_ngspice(tmp_path):
    # With the broken gates tied back by 0 V, the flat copy must sit at the hierarchical operating point.
    netlist = flat("amp", "top")
    surgery.break_gates(netlist, "cmfb_ctl", "cmfb_gate")
    (tmp_path / "flat.spice").write_text(netlist.spice("top_flat", extra_ports=["cmfb_ctl", "cmfb_gate"]))
    deck = tmp_path / "deck.spice"
    deck.write_text(f"""* hierarchical and broken flat amplifier side by side
.include {SURGERY / 'stand_in.spice'}
.include {SURGERY / 'amp.spice'}
.include flat.spice
vdd  vdd 0 1.8
vin  in  0 0.9
vref ref 0 0.9
x1 in in hierp hiern ref vdd 0 top
x2 in in flatp flatn ref vdd 0 ctl gate top_flat
vtie ctl gate 0
.control
op
print v(x1.xamp.tail) v(x2.xamp.tail) v(x1.cmfb_ctl) v(ctl) v(hierp) v(flatp)
.endc
.end
""")
    output = run_ngspice(deck)
    assert printed(output, "v(x2.xamp.tail)") == pytest.approx(printed(output, "v(x1.xamp.tail)"), abs=1e-6)
    assert printed(output, "v(ctl)") == pytest.approx(printed(output, "v(x1.cmfb_ctl)"), abs=1e-6)
    assert printed(output, "v(flatp)") == pytest.approx(printed(output, "v(hierp)"), abs=1e-6)


# ------------------------------------------------------------------------------
# Refused breaks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, label, new_node, message", [
    ("amp",    "vxp",       "probe_gate", "net vxp is missing"),
    ("amp",    "xamp.tail", "probe_gate", "no gate to break on net xamp.tail"),
    ("amp",    "xcmfb.d1",  "probe_gate", "only diode-connected xcmfb_mload_0"),
    ("amp",    "cmfb_ctl",  "bias",       "new node bias is a net"),
])
def test_break_refused(case, label, new_node, message):
    netlist = flat(case, "top" if case == "amp" else "integ")
    before = [device.line() for device in netlist.devices]
    with pytest.raises(surgery.SurgeryError, match=message):
        surgery.break_gates(netlist, label, new_node)
    assert [device.line() for device in netlist.devices] == before


# inner nets named by their last component alone
@pytest.mark.parametrize("case, top, label", [
    ("amp",    "top",   "d1"),
    ("amp",    "top",   "tail"),
    ("pieces", "integ", "vbn"),
    ("pieces", "integ", "vxp"),
])
def test_label_found_only_by_its_suffix_is_missing(case, top, label):
    with pytest.raises(surgery.SurgeryError, match=rf"net {label} is missing from the flat netlist of {top}$"):
        surgery.break_gates(flat(case, top), label, "probe_gate")


@pytest.mark.parametrize("label, message", [
    ("xota.vxp", "net xota.vxp is missing from the flat netlist of integ, only its pieces xota.vxp__1 are$"),
    ("vxp",      "net vxp is missing from the flat netlist of integ$"),
])
def test_missing_net_names_its_own_pieces(label, message):
    netlist = flat("pieces", "integ")
    for device in netlist.devices:
        device.nodes = ["xota.vxq" if node == "xota.vxp" else node for node in device.nodes]
    with pytest.raises(surgery.SurgeryError, match=message):
        surgery.resolve(netlist, label)


# with R+C extraction a net's gates sit on its pieces, behind wiring resistors; a plain R element is wiring,
# because every resistor of the design is a kit device
@pytest.mark.parametrize("case, top, label, moved", [
    ("pieces",        "integ", "xota.vxp", ["xota_msrc_0", "xota_msrc_1"]),
    ("pieces",        "integ", "xota.vxn", ["xota_msrc_2", "xota_msrc_3"]),
    ("unnamed_piece", "ota",   "vxp",      ["xmsrc_0", "xmsrc_1"]),
    ("amp",           "top",   "mid",      ["xamp_mtail_0", "xcmfb_mtail_0"]),
])
def test_gates_on_every_piece_of_the_net_move(case, top, label, moved):
    netlist = flat(case, top)
    assert surgery.break_gates(netlist, label, "probe_gate") == moved
    assert all(netlist.device(name).nodes[1] == "probe_gate" for name in moved)


def test_extra_port_must_be_a_net():
    with pytest.raises(surgery.SurgeryError, match="nosuch is not a net"):
        flat("amp", "top").spice("top_flat", extra_ports=["nosuch"])


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("unknown_card",  "line 2: unknown card .global"),
    ("unbalanced",    "line 3: cannot split"),
    ("short_line",    "line 4: cannot split, too few fields for r1"),
    ("unclosed",      "line 2: subcircuit inv has no .ends"),
    ("empty",         "empty"),
    ("comments_only", "no subcircuit"),
])
def test_garbled_netlist_refused(case, message):
    with pytest.raises(surgery.SurgeryError, match=message):
        surgery.parse((SURGERY / f"{case}.spice").read_text())


@pytest.mark.parametrize("top, message", [
    ("short",      "xpair has 5 nodes, subcircuit pair has 6 ports"),
    ("long",       "xpair has 7 nodes, subcircuit pair has 6 ports"),
    ("integrator", "subcircuit integrator is missing"),
])
def test_flatten_refused(top, message):
    with pytest.raises(surgery.SurgeryError, match=message):
        flat("node_count", top)


# ------------------------------------------------------------------------------
# A block as the sign-off command extracts it
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def booster_p_texts():
    """booster_p written by signoff extract (flat, R+C) and by the block's own netlist."""
    result = subprocess.run(["signoff", "extract", "signoff/frontend.toml", "booster_p"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ((ROOT / "build" / "extracted" / "booster_p.spice").read_text(),
            (ROOT / "build" / "spice" / "booster_p.spice").read_text())


def test_extracted_nets_are_cut_into_pieces(booster_p_texts):
    extracted = surgery.flatten(surgery.parse(booster_p_texts[0]), "booster_p")
    assert extracted.ports == "in ref out vdd vss vbn vbp vbc".split()
    assert any(net.startswith("vbc__") for net in extracted.nets)
    assert not [device for device in extracted.devices
                if device.mos and device.nodes[1] in ("vbc", "in", "o1")], "every gate sits on a piece"


# broken net: the sized devices whose gates move, and those that stay as diodes
@pytest.mark.parametrize("label, gates, diodes", [
    ("in",  ["in_sense"],             []),
    ("ref", ["in_ref"],               []),
    ("vbn", ["tail"],                 []),
    ("vbp", ["src_ref", "src_sense"], []),
    ("vbc", ["casc_ref", "casc_out"], []),
    ("o1",  ["mirror_out"],           ["mirror_in"]),
])
def test_extracted_and_schematic_move_the_same_gate_fingers(booster_p_texts, label, gates, diodes):
    import json
    sized = {device["name"]: device["fingers"]
             for device in json.loads((ROOT / "build" / "sizing" / "ota.json").read_text())["cells"]["booster_p"]["devices"]}
    counts = []
    for text in booster_p_texts:
        netlist = surgery.flatten(surgery.parse(text), "booster_p")
        family = {label, *surgery._pieces(netlist, label)}
        on_net = [device for device in netlist.devices if device.mos and device.nodes[1] in family]
        moved = surgery.break_gates(netlist, label, "probe_gate")
        counts.append((len(moved), len(on_net) - len(moved)))
    expected = (sum(sized[name] for name in gates), sum(sized[name] for name in diodes))
    assert counts[0] == counts[1] == expected
