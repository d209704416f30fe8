# ==============================================================================
# test_extracted_runs.py  extracted-run mode of the integrator's benches
# ==============================================================================

import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT
from tulka.decks import Corner, bench_module, header

run_deck = bench_module("run_deck")
loop_probe = bench_module("loop_probe")
surgery = run_deck.surgery

EXTRACTED = CASES / "extracted"
DECKS = ("op", "supply", "noise", "dac", "dac_tran")
PROBES = ("dcgain", "loop")
SOURCES = set("vibegfh")
TT = Corner("tt", "typical", 27.0, 1.4)


def case(name: str) -> str:
    return (EXTRACTED / name).read_text()


# ------------------------------------------------------------------------------
# Detection
# ------------------------------------------------------------------------------

def test_schematic_hierarchy_is_not_extracted():
    assert run_deck.extracted(case("schematic.spice")) is False


def test_flat_integrator_is_extracted_beside_other_cells():
    assert run_deck.extracted(case("flat.spice")) is True


def test_schematic_of_the_project_is_not_extracted():
    assert run_deck.extracted((ROOT / "build" / "spice" / "integrator.spice").read_text()) is False


def test_netlist_without_the_integrator_fails():
    with pytest.raises(run_deck.BenchError, match="no subcircuit integrator"):
        run_deck.extracted(case("no_integrator.spice"))


def test_garbled_netlist_fails():
    with pytest.raises(run_deck.BenchError, match="not read"):
        run_deck.extracted(case("garbled.spice"))


def test_empty_integrator_fails():
    with pytest.raises(run_deck.BenchError, match="holds no device"):
        run_deck.extracted(".subckt integrator a b\n.ends integrator\n")


def test_probe_decides_on_the_netlist_before_flattening(tmp_path, monkeypatch):
    # a schematic flattens to one subcircuit as well, so the decision must come first
    seen = []
    monkeypatch.setattr(run_deck, "simulate", lambda *args, **keys: seen.append(keys) or {"gain_db": 80.0})
    (tmp_path / "cells.spice").write_text(case("flat.spice"))
    loop_probe.measure("dcgain", tmp_path / "h", tmp_path / "cells.spice", tmp_path)
    (tmp_path / "cells.spice").write_text((ROOT / "build" / "spice" / "integrator.spice").read_text())
    loop_probe.measure("dcgain", tmp_path / "h", tmp_path / "cells.spice", tmp_path)
    assert [keys["extracted"] for keys in seen] == [True, False]


# ------------------------------------------------------------------------------
# Composed decks
# ------------------------------------------------------------------------------

NODESET = re.compile(r"(?im)^\.nodeset\b.*\n(?:\+.*\n)*")


def presets(text: str) -> list[str]:
    return [node.lower() for card in NODESET.findall(text) for node in re.findall(r"v\(([^()\s]+)\)", card)]


def touching(netlist: surgery.Netlist, elements: list, node: str) -> set[str]:
    """The kinds of element on a node; an instance of a cell of the netlist counts by what its port
    meets inside."""
    kinds = set()
    for element in elements:
        if node not in element.nodes:
            continue
        cell = netlist.subckts.get(element.model) if element.kind == "x" else None
        if cell is None:
            kinds.add(element.kind)
            continue
        for port, outer in zip(cell.ports, element.nodes):
            if outer == node:
                kinds |= touching(netlist, cell.elements, port)
    return kinds


def source_only(text: str, cells: str) -> list[str]:
    """The nodes of the deck's nodesets that only V, I, B, E, G, F or H elements touch, or nothing."""
    body = run_deck.CONTROL.sub("", NODESET.sub("", text))
    netlist = surgery.parse(cells + "\n" + body)
    found = []
    for node in presets(text):
        path = node.split(".")
        if len(path) == 1:
            kinds = touching(netlist, netlist.elements, node)
        else:
            instance = next(element for element in netlist.elements if element.name == path[0])
            inner = ".".join(path[1:])
            kinds = touching(netlist, netlist.subckts[instance.model].elements, inner)
        if not kinds - SOURCES:
            found.append(node)
    return found


def composed(name: str, tmp_path) -> tuple[str, str]:
    """An extracted deck as the runner writes it for its first run, and the cells it includes."""
    cells = case("flat.spice")
    if name in PROBES:
        cells, deck = loop_probe.bench(name, cells, short=True)
        probes = loop_probe.probes(name)
    else:
        deck = run_deck.shortened(name, (ROOT / "benches" / f"{name}.sp").read_text())
        probes = run_deck.LABELLED
    deck, _ = run_deck.watched(deck, probes)
    return run_deck.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice", extracted=True), cells


@pytest.fixture(autouse=True)
def committed_crossings(monkeypatch):
    monkeypatch.setattr(run_deck, "WINDOWS", EXTRACTED / "windows.json")


@pytest.mark.parametrize("name", DECKS + PROBES)
def test_no_nodeset_on_a_node_that_only_sources_touch(name, tmp_path):
    text, cells = composed(name, tmp_path)
    assert presets(text), "the deck holds no nodeset to check"
    assert source_only(text, cells) == []


@pytest.mark.parametrize("name", DECKS + PROBES)
def test_klu_except_under_noise(name, tmp_path):
    text, _ = composed(name, tmp_path)
    options = [line.strip().lower() for line in text.splitlines() if line.lower().startswith(".option")]
    assert options.count(run_deck.KLU) == (0 if name == "noise" else 1), options
    assert options.count(run_deck.ITERATIONS) == 1, options
    assert run_deck.COLD not in options


@pytest.mark.parametrize("name", DECKS + PROBES)
def test_only_the_harness_and_deck_nodesets_stay(name, tmp_path):
    text, _ = composed(name, tmp_path)
    if name in PROBES:
        own = loop_probe.bench(name, case("flat.spice"), short=True)[1]
    else:
        own = run_deck.inline((ROOT / "benches" / f"{name}.sp").read_text())
    assert presets(text) == presets(own)
    assert "wrnodev" not in text


def test_a_nodeset_on_the_ac_input_is_found(tmp_path):
    # dm is driven by vdiff and read by bsum alone, the node on which KLU stopped
    text, cells = composed("op", tmp_path)
    assert source_only(text.replace(".end\n", ".nodeset v(dm)=0\n.end\n"), cells) == ["dm"]


def test_extracted_run_takes_no_starting_values(tmp_path):
    with pytest.raises(run_deck.BenchError, match="no starting values"):
        run_deck.compose("* t\n.control\nop\n.endc\n", tmp_path / "h", tmp_path / "c", starts={"v(a)": "1"},
                         extracted=True)
    with pytest.raises(run_deck.BenchError, match="not started warm"):
        run_deck.simulate("* t\n.control\nop\n.endc\n", tmp_path / "h", tmp_path / "c", tmp_path,
                          warm=run_deck.EVERY, extracted=True)


# ------------------------------------------------------------------------------
# Window readings in the decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, points", [("op", 3), ("dac", 4), ("noise", 1), ("supply", 1), ("dac_tran", 1)])
def test_every_operating_point_is_read(name, points):
    deck, found = run_deck.watched((ROOT / "benches" / f"{name}.sp").read_text())
    assert found == points
    assert deck.count('echo "window_') == points * len(run_deck.LABELLED)


def test_transient_is_read_at_its_first_point():
    deck, _ = run_deck.watched("* t\n.control\ntran 1n 10n\n.endc\n")
    assert "let window_value = v(xdut.xp)[0]" in deck
    assert "let window_value = (v(voutp)[0] + v(voutn)[0]) / 2 - v(vocm)[0]" in deck


@pytest.mark.parametrize("mode", PROBES)
def test_ac_bench_is_read_from_an_op_before_its_first_analysis(mode):
    _, deck = loop_probe.bench(mode, case("flat.spice"), short=True)
    watched, points = run_deck.watched(deck, loop_probe.probes(mode))
    lines = watched.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("ac "))
    assert points == 1 and "op" in lines[:first] and 'echo "window_1_xp = $&window_value"' in lines[:first]


def test_broken_nets_are_read_on_their_driving_side():
    loop, gain = loop_probe.probes("loop"), loop_probe.probes("dcgain")
    assert loop["vxp"] == "v(d_vxp) - v(cm)" and loop["yn"] == "v(d_yn)"
    assert gain["vxp"] == "v(d_vxp) - v(cm)" and gain["yn"] == "v(xdut.yn)"


def test_deck_without_an_analysis_fails():
    with pytest.raises(run_deck.BenchError, match="no analysis"):
        run_deck.watched("* t\n.control\necho hi\n.endc\n")
    with pytest.raises(run_deck.BenchError, match="no .control"):
        run_deck.watched("* t\nv1 a 0 1\n")


# ------------------------------------------------------------------------------
# Window check
# ------------------------------------------------------------------------------

def limits():
    return run_deck.windows(EXTRACTED / "windows.json")


CENTRE = {"outcm": 0.0, "vxp": 0.0, "vxn": 0.0, "xp": 0.385, "xn": 0.39, "yp": 1.075, "yn": 1.08}


def output(values: dict[str, float], points: int = 1) -> str:
    return "".join(f"window_{point}_{name} = {value!r}\n" for point in range(1, points + 1)
                   for name, value in values.items())


def test_limits_from_the_file():
    found = limits()
    assert found["outcm"] == (-0.05, 0.05) and found["vxn"] == (-0.01, 0.01)
    assert found["xp"] == pytest.approx((0.32, 0.45)) and found["yn"] == pytest.approx((1.01, 1.15))


EDGES = [(name, side) for name in CENTRE for side in (0, 1)]


@pytest.mark.parametrize("name, side", EDGES)
def test_just_inside_each_limit_passes(name, side):
    edge = limits()[name][side]
    run_deck.check(output(CENTRE | {name: edge + (1e-6 if side == 0 else -1e-6)}), 1, limits())


@pytest.mark.parametrize("name, side", EDGES)
def test_just_outside_each_limit_fails(name, side):
    edge = limits()[name][side]
    with pytest.raises(run_deck.WindowError, match=rf"outside its window: {name} = "):
        run_deck.check(output(CENTRE | {name: edge + (-1e-6 if side == 0 else 1e-6)}), 1, limits())


def test_a_later_operating_point_outside_fails():
    text = output(CENTRE, 2).replace("window_2_yp = 1.075", "window_2_yp = 0.065")
    with pytest.raises(run_deck.WindowError, match="operating point 2 is outside its window: yp"):
        run_deck.check(text, 2, limits())


def test_missing_reading_fails():
    text = output(CENTRE, 2).replace("window_2_vxn", "window_3_vxn")
    with pytest.raises(run_deck.WindowError, match="no window reading vxn of operating point 2"):
        run_deck.check(text, 2, limits())


@pytest.mark.parametrize("value", ["0.3.8", "nan", "", "0.38 V"])
def test_garbled_reading_fails(value):
    text = output(CENTRE).replace("window_1_xn = 0.39", f"window_1_xn = {value}")
    with pytest.raises(run_deck.WindowError, match="window reading xn of operating point 1"):
        run_deck.check(text, 1, limits())


def test_missing_window_file_fails(tmp_path):
    with pytest.raises(run_deck.BenchError, match="no window file"):
        run_deck.windows(tmp_path / "windows.json")


def changed_windows(folder, change):
    """A copy of the test window file with one change."""
    data = json.loads(case("windows.json"))
    change(data)
    (folder / "windows.json").write_text(json.dumps(data))
    return folder / "windows.json"


@pytest.mark.parametrize("change", [
    lambda data: data["nets"].pop("yn"),
    lambda data: data["nets"].__setitem__("xp", [0.4]),
    lambda data: data["nets"].__setitem__("xp", ["low", 0.4]),
    lambda data: data["nets"].__setitem__("xp", [0.41, 0.40]),
    lambda data: data["nets"].__setitem__("xp", [float("nan"), 0.40]),
    lambda data: data.pop("nets"),
])
def test_garbled_window_file_fails(tmp_path, change):
    with pytest.raises(run_deck.BenchError, match="windows.json"):
        run_deck.windows(changed_windows(tmp_path, change))


def test_window_file_not_json_fails(tmp_path):
    (tmp_path / "windows.json").write_text('{"nets": {"xp": [0.37, 0.40],')
    with pytest.raises(run_deck.BenchError, match="not read"):
        run_deck.windows(tmp_path / "windows.json")


def test_committed_windows_are_read_and_say_how_they_were_made():
    text = (ROOT / "benches" / "windows.json").read_text()
    assert text.splitlines()[1].lstrip().startswith('"generated": "by benches/windows.py')
    assert set(run_deck.windows(ROOT / "benches" / "windows.json")) == set(run_deck.LABELLED)


@pytest.mark.xfail(strict=True, reason="the schematic's zero state holds vxp and vxn 11.8 and 15.7 mV above vcmi "
                   "at ff, 125 C and 1.3 V (low and high R and C), past the 10 mV window, so an extracted run at "
                   "those two points is voided on a sound circuit")
def test_the_schematic_lies_inside_its_fixed_windows_at_every_point():
    path = ROOT / "benches" / "windows.json"
    found, limits = json.loads(path.read_text())["schematic_offsets_v"], run_deck.windows(path)
    outside = [name for name, (least, greatest) in found.items()
               if not limits[name][0] <= least <= greatest <= limits[name][1]]
    assert outside == []


# ------------------------------------------------------------------------------
# Errors of an extracted run
# ------------------------------------------------------------------------------

BODY = "Error: -2.25231e+13 out of range for sqrt\n    in line b.xdut.xrin_r0_5_0.brbody_1\n"


def test_a_title_naming_the_transient_op_is_no_transient_op():
    assert run_deck.extracted_errors("Circuit: * transient op in every aid\n") == ([], 0)


def test_resistor_body_errors_are_counted():
    assert run_deck.extracted_errors(f"Note: x\n{BODY}{BODY}vos_mv = 1\n") == ([], 2)


@pytest.mark.parametrize("line", ["Note: Transient op started", "Transient op finished successfully",
                                  "Error: Transient op failed, timestep too small",
                                  "Error: -1 out of range for sqrt", "Error: singular matrix"])
def test_transient_op_and_every_other_error_void_the_run(line):
    found, _ = run_deck.extracted_errors(f"{BODY}{line}\n")
    assert found == [line]


def test_transient_op_voids_each_aid(tmp_path):
    deck = "* transient op in every aid\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"Note: Transient op started\"\n.endc\n"
    (tmp_path / "c").write_text("")
    (tmp_path / "h").write_text("")
    with pytest.raises(run_deck.BenchError, match="every aid left an error: aid 0: Note: Transient op"):
        run_deck.simulate(deck, tmp_path / "h", tmp_path / "c", tmp_path, extracted=True,
                          probes={"a": "v(a) - 1"})


# ------------------------------------------------------------------------------
# Short forms
# ------------------------------------------------------------------------------

def test_short_transient_ends_with_its_last_reading():
    deck = run_deck.shortened("dac_tran", (ROOT / "benches" / "dac_tran.sp").read_text())
    assert "tran 0.5n 87.5n 0 0.2n" in deck and "125n" not in deck
    assert "to=87.5n" in deck


def test_deck_without_its_long_form_fails():
    with pytest.raises(run_deck.BenchError, match="0 times"):
        run_deck.shortened("dac_tran", "* t\n.control\ntran 0.5n 100n\n.endc\n")


def test_other_decks_keep_their_form():
    text = (ROOT / "benches" / "supply.sp").read_text()
    assert run_deck.shortened("supply", text) == text


def test_short_sweeps_span_the_decades_of_their_crossings():
    # paired: 20 MHz / 3 and 320 MHz x 3; booster xp: 12 MHz / 3 and 30 MHz x 3
    sweeps = loop_probe.short_sweeps(EXTRACTED / "windows.json")
    assert sweeps["paired"] == "dec 20 1e6 1e9"
    assert sweeps["booster_xp"] == "dec 20 1e6 1e8"
    assert sweeps["booster_yn"] == "dec 20 1e6 1e9"


def test_every_short_sweep_is_used_and_the_gain_is_read_at_one_frequency():
    _, loop = loop_probe.bench("loop", case("flat.spice"), short=True)
    assert loop.count("ac dec 20 1e6 1e9") == 6 and loop.count("ac dec 20 1e6 1e8") == 4
    assert loop.count('echo "edge_') == 7 and "10k 10g" not in loop
    _, gain = loop_probe.bench("dcgain", case("flat.spice"), short=True)
    assert "ac lin 1 1k 1k" in gain and "let gain_db = db(gain)" in gain


def test_long_forms_stay_on_the_schematic():
    _, loop = loop_probe.bench("loop", case("flat.spice"))
    assert loop.count(f"ac {loop_probe.SWEEP}") == 10 and "edge_" not in loop
    _, gain = loop_probe.bench("dcgain", case("flat.spice"))
    assert f"ac {loop_probe.GAIN_SWEEP}" in gain


@pytest.mark.parametrize("change", [
    lambda data: data["crossings_hz"].pop("cross_cm"),
    lambda data: data["crossings_hz"].__setitem__("ugbw", [0, 3e8]),
    lambda data: data["crossings_hz"].__setitem__("ugbw", [3e8, 1e8]),
    lambda data: data["crossings_hz"].__setitem__("ugbw", "wide"),
])
def test_garbled_crossings_fail(tmp_path, change):
    with pytest.raises(loop_probe.ProbeError, match="windows.json"):
        loop_probe.short_sweeps(changed_windows(tmp_path, change))


def margins(edges: dict[str, float]) -> dict[str, float]:
    boosters = [name for name in loop_probe.SINGLE if name != "cm"]
    values = {f"pm_{name}_deg": 60.0 + index for index, name in enumerate(boosters)}
    return values | {"ugbw_mhz": 190.0, "pm_diff_deg": 80.0, "pm_cm_deg": 85.0} | edges


EDGE_NAMES = ("ugbw", "diff", "cm", "booster_xp", "booster_xn", "booster_yp", "booster_yn")


def test_short_sweeps_ending_below_0_db_pass_and_their_readings_go():
    values = loop_probe.finish("loop", margins({f"edge_{name}_db": -0.01 for name in EDGE_NAMES}), short=True)
    assert not any(figure.startswith("edge_") for figure in values) and values["pm_booster_deg"] == 60.0


@pytest.mark.parametrize("name", EDGE_NAMES)
def test_short_sweep_ending_at_or_above_0_db_fails(name):
    edges = {f"edge_{other}_db": -20.0 for other in EDGE_NAMES} | {f"edge_{name}_db": 0.0}
    with pytest.raises(loop_probe.ProbeError, match=f"loop gain of {name} is 0 dB"):
        loop_probe.finish("loop", margins(edges), short=True)


def test_short_sweep_without_its_edge_reading_fails():
    edges = {f"edge_{name}_db": -20.0 for name in EDGE_NAMES if name != "cm"}
    with pytest.raises(loop_probe.ProbeError, match="printed no edge_cm_db"):
        loop_probe.finish("loop", margins(edges), short=True)


# ------------------------------------------------------------------------------
# Runs on the flattened schematic
# ------------------------------------------------------------------------------

TAIL = "xota_core_mtail xota.xcore.tail ibias vss vss"


def tail_at_vss(flat: str) -> str:
    """Deliberate test bug: the OTA's tail gate tied to vss, so that the OTA draws no current."""
    assert flat.count(TAIL) == 1
    return flat.replace(TAIL, "xota_core_mtail xota.xcore.tail vss vss vss")


def command(arguments: list[str], netlist: str, folder, corner: Corner = TT) -> subprocess.CompletedProcess:
    """One bench as the sign-off command runs it: the system python3, the header, the netlist and a folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder / "run"))
    return subprocess.run(["python3", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=600)


@pytest.fixture(scope="module")
def flat_runs(tmp_path_factory) -> dict[str, subprocess.CompletedProcess]:
    schematic = (ROOT / "build" / "spice" / "integrator.spice").read_text()
    flat = surgery.flatten(surgery.parse(schematic), "integrator").spice("integrator")
    cases = {"op": (["benches/run_deck.py", "op"], flat),
             "planted_op": (["benches/run_deck.py", "op"], tail_at_vss(flat)),
             "planted_dcgain": (["benches/loop_probe.py", "dcgain"], tail_at_vss(flat))}
    folders = {name: tmp_path_factory.mktemp(name) for name in cases}

    def one(name):
        arguments, netlist = cases[name]
        return name, command(arguments, netlist, folders[name])

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(pool.map(one, cases)) | {f"{name}_folder": folder for name, folder in folders.items()}


@pytest.mark.parametrize("name", ["planted_op", "planted_dcgain"])
def test_tail_gate_at_vss_voids_the_run(flat_runs, name):
    result = flat_runs[name]
    assert result.returncode == 1, result.stdout + result.stderr
    assert "outside its window" in result.stderr, result.stderr
    assert result.stdout == ""
    # no further aid after the window error
    assert not list((flat_runs[f"{name}_folder"] / "run").glob("*_1.log"))


def test_flat_schematic_runs_cold_under_klu_inside_its_windows(flat_runs):
    result = flat_runs["op"]
    assert result.returncode == 0, result.stderr
    values = run_deck.figures(result.stdout)
    assert {"vos_mv", "idd_op_ua", "op_aid", "body_errors"} <= set(values)
    assert not any(figure.startswith("window_") for figure in values)
    deck = (flat_runs["op_folder"] / "run" / f"run_{values['op_aid']:g}.sp").read_text()
    assert run_deck.KLU in deck.splitlines() and run_deck.COLD not in deck
    assert not (flat_runs["op_folder"] / "run" / run_deck.STARTS).exists()


# ------------------------------------------------------------------------------
# Window generator
# ------------------------------------------------------------------------------

generator = bench_module("windows")


@pytest.mark.parametrize("values", [[(0.31, "a"), (0.29, "b"), (0.30, "c")], [(0.30, "c"), (0.29, "b"), (0.31, "a")]])
def test_range_and_its_points_in_either_order(values):
    assert generator.span(values, 6) == {"range": [0.29, 0.31], "at": ["b", "a"]}


def generated(vxp: float) -> dict:
    corner = Corner("ff", "high", 125.0, 1.3)
    readings = {(point, name): CENTRE[name] for point in (1, 2, 3) for name in CENTRE} | {(1, "vxp"): vxp}
    crossings = {name: 1e8 for name in generator.CROSSINGS}
    return generator.document([("op", corner, readings), ("loop", corner, crossings)], "0000000")


def test_schematic_just_inside_its_summing_window_is_not_listed():
    assert generated(0.0099)["schematic_outside_fixed_windows"] == []


def test_schematic_just_outside_its_summing_window_is_listed():
    assert generated(0.0101)["schematic_outside_fixed_windows"] == ["ff_high_125_1.3 zero: vxp = 0.0101 V"]


def test_generated_file_is_read_by_the_runner(tmp_path):
    (tmp_path / "windows.json").write_text(generator.compact(json.dumps(generated(0.0), indent=2)))
    assert run_deck.windows(tmp_path / "windows.json")["xp"] == pytest.approx((0.335, 0.435))
    assert loop_probe.short_sweeps(tmp_path / "windows.json")["paired"] == "dec 20 1e7 1e9"


def test_least_crossing_taken_from_any_of_a_probes_crossings(tmp_path):
    # the paired probe's least crossing in ugbw and its greatest in cross_cm, against the test file's order
    data = json.loads(case("windows.json"))
    data["crossings_hz"]["ugbw"] = [1.1e6, 3.2e8]
    data["crossings_hz"]["cross_cm"] = [2.0e7, 4.0e9]
    (tmp_path / "windows.json").write_text(json.dumps(data))
    assert loop_probe.short_sweeps(tmp_path / "windows.json")["paired"] == "dec 20 1e5 1e11"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the zero state's summing nodes sit 15.7 mV above vcmi at ff, high R and C, 125 C and "
                          "1.3 V, past the 10 mV window, so the sound flattened schematic is voided there")
def test_flat_schematic_runs_inside_its_windows_at_ff_high_125_c_1v3(tmp_path):
    schematic = (ROOT / "build" / "spice" / "integrator.spice").read_text()
    flat = surgery.flatten(surgery.parse(schematic), "integrator").spice("integrator")
    result = command(["benches/run_deck.py", "op"], flat, tmp_path, Corner("ff", "high", 125.0, 1.3))
    if result.returncode != 0 and "outside its window: vxp" not in result.stderr:
        pytest.fail(f"the run failed for another reason: {result.stderr}")
    assert result.returncode == 0, result.stderr


def test_an_extracted_run_that_ngspice_ends_goes_on_to_the_next_aid(tmp_path, monkeypatch):
    deck = "* exit in the first aid\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n"
    (tmp_path / "c").write_text("")
    (tmp_path / "h").write_text("")
    probes = {name: "v(a) - 1" for name in ("outcm", "vxp", "vxn")}
    probes.update({name: "v(a) - 0.65" for name in ("xp", "xn")})
    probes.update({name: "v(a) + 0.1" for name in ("yp", "yn")})
    real, calls = run_deck.ngspice, []

    def ends_first(text, folder, name):
        calls.append(name)
        if len(calls) == 1:
            raise run_deck.ExitError("ngspice exit 1")
        return real(text, folder, name)

    monkeypatch.setattr(run_deck, "ngspice", ends_first)
    values = run_deck.simulate(deck, tmp_path / "h", tmp_path / "c", tmp_path, extracted=True, probes=probes)
    assert values["op_aid"] == 1 and calls == ["run_0", "run_1"]


def test_a_schematic_run_that_ngspice_ends_stops_the_bench(tmp_path, monkeypatch):
    def ends(text, folder, name):
        raise run_deck.ExitError("ngspice exit 1")

    monkeypatch.setattr(run_deck, "ngspice", ends)
    with pytest.raises(run_deck.ExitError, match="ngspice exit 1"):
        run_deck.simulate("* schematic\n.control\nop\n.endc\n", tmp_path / "h", tmp_path / "c", tmp_path)
