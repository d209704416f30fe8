# ==============================================================================
# ota_schematic.py  OTA loop and noise bench on a flat netlist
# ==============================================================================
"""Characterisation of the OTA in the integrator's network, outside sign-off.

Run by make ota-bench on the schematic and by make ota-extracted on the
netlist of signoff extract, or from the project root after make sizing:
    PYTHONPATH=src build/venv/bin/python benches/ota_schematic.py --corner tt typical 27 1.4
    PYTHONPATH=src build/venv/bin/python benches/ota_schematic.py --netlist build/extracted/ota.spice
"""

import argparse
import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from tulka.blocks import load, merged_ota
from tulka.cells import C_ARRAY, RD_ARRAY
from tulka.decks import Corner, bench_module
from tulka.decks import prepare as prepare_files
from tulka.sizing.design import load as load_design

loop_probe = bench_module("loop_probe")
run_deck = loop_probe.run_deck
surgery = loop_probe.surgery

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_schematic.sp"

# ------------------------------------------------------------------------------
# Cell, probes and readings
# ------------------------------------------------------------------------------

CELL   = "ota"
PORTS  = "inp inn outp outn vocm cmfb_ctl xp xn yp yn ibias vdd vss".split()
BROKEN = {"cm": "cmfb_ctl", "booster_xp": "xp", "booster_xn": "xn", "booster_yp": "yp", "booster_yn": "yn"}
SWEEP  = "dec 40 100 10g"

# the deck's differential probe takes the plots ac1 and ac2
DIFFERENTIAL_RUNS = 2

# The inner nets are read by their flat schematic path and by the name that
# signoff extract gives the same net (x1/n becomes x1_n); a netlist with
# neither leaves the reading out.
READINGS = {
    "y_v":        ("yp",),
    "x_v":        ("xp",),
    "gate_m1_v":  ("xcore.gnp", "xcore_gnp"),
    "drain_m3_v": ("xcore.xbnp.d3", "xcore_xbnp_d3"),
    "gate_m5_v":  ("xcore.gpp", "xcore_gpp"),
    "tail_v":     ("xcore.tail", "xcore_tail"),
    "cmfb_ctl_v": ("cmfb_ctl",),
}

MEASURED = ("idd_ua", "outp_v", "outn_v", "vin_uvrms", "gain_1khz_db", "ugbw_mhz", "pm_diff_deg", "pm_cm_deg",
            *(f"pm_{name}_deg" for name in BROKEN if name.startswith("booster")))
WORST = {"pm_booster_n_deg": ("pm_booster_xp_deg", "pm_booster_xn_deg"),
         "pm_booster_p_deg": ("pm_booster_yp_deg", "pm_booster_yn_deg")}
COLUMNS = ("idd_ua", "y_v", "x_v", "gate_m1_v", "drain_m3_v", "gate_m5_v", "tail_v", "cmfb_ctl_v", "outp_v",
           "outn_v", "vin_uvrms", "gain_1khz_db", "ugbw_mhz", "pm_diff_deg", "pm_cm_deg", "pm_booster_n_deg",
           "pm_booster_p_deg", "pm_booster_xp_deg", "pm_booster_xn_deg", "pm_booster_yp_deg",
           "pm_booster_yn_deg", "seed_errors", "wall_s", "cpu_s")
NOT_READ = "not read"

# On the way to the first operating point, gmin stepping can put tens of volts
# across a res_xhigh_po unit, whose body resistance then turns negative, and
# with enable_noisy_r ngspice reports the root of it as an error and goes on to
# the same solution. These are counted; every other error fails the corner.
SQRT = run_deck.SQRT
BODY = run_deck.BODY

# process corners with the resistor and capacitor corners that the front end pairs with them
RESCAP = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}
CORNERS = [(process, RESCAP[process], temp, vdd) for process in ("tt", "ss", "ff") for temp in (-40, 125)
           for vdd in (1.3, 1.5)]

# crossings outside the front end's corners
CROSSINGS = [("ss", "low", 125, 1.3), ("ff", "high", 125, 1.3), ("sf", "typical", -40, 1.3),
             ("sf", "typical", 125, 1.3), ("fs", "typical", -40, 1.3), ("fs", "typical", 125, 1.3)]


class BenchError(Exception):
    pass


@dataclass
class Dut:
    """The broken OTA as ota_probe, what its surgery moved, and where each reading is taken."""

    netlist: str
    devices: int
    moved: dict[str, list[str]] = field(default_factory=dict)
    fingers: dict[str, int] = field(default_factory=dict)
    nodes: dict[str, str] = field(default_factory=dict)
    unread: dict[str, str] = field(default_factory=dict)


def fingers(device) -> int:
    """Fingers of one device line: its m, or 1 without one."""
    found = [token.split("=", 1)[1] for token in device.rest if token.lower().startswith("m=")]
    if not found:
        return 1
    if len(found) > 1 or not found[0].isdigit() or int(found[0]) < 1:
        raise BenchError(f"device {device.name} has a finger count that is not read: m={'/'.join(found)}")
    return int(found[0])


def moved_fingers(flat, label: str, new_node: str) -> tuple[list[str], int]:
    """Breaks the gates on one net; the devices moved and their fingers."""
    devices = {device.name: device for device in flat.devices}
    moved = surgery.break_gates(flat, label, new_node)
    return moved, sum(fingers(devices[name]) for name in moved)


def deck_node(net: str) -> str:
    if net in BROKEN.values():
        return f"d_{net}"
    if net in PORTS:
        return net
    return f"xdut.{net}"


def prepare(text: str) -> Dut:
    """Flattens ota, breaks the gates on every broken net and finds the nets of the readings."""
    flat = surgery.flatten(surgery.parse(text), CELL)
    if flat.ports != PORTS:
        raise BenchError(f"subcircuit {CELL} has the ports {' '.join(flat.ports)}, the bench needs "
                         f"{' '.join(PORTS)} in that order")
    dut = Dut("", len(flat.devices))

    # readings
    for reading, names in READINGS.items():
        for name in names:
            try:
                dut.nodes[reading] = deck_node(surgery.resolve(flat, name))
                break
            except surgery.SurgeryError:
                continue
        else:
            dut.unread[reading] = f"no net {' or '.join(names)} in {CELL}"

    # broken nets
    for label in BROKEN.values():
        dut.moved[label], dut.fingers[label] = moved_fingers(flat, label, f"probe_gate_{label}")
    dut.netlist = flat.spice("ota_probe", extra_ports=[f"probe_gate_{label}" for label in BROKEN.values()])
    return dut


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Runs(loop_probe.Runs):
    """Plots counted after the differential probe's, on the bench's own sweep."""

    def __init__(self):
        super().__init__()
        self.count = DIFFERENTIAL_RUNS

    def ac(self, sweep: str = SWEEP) -> str:
        return super().ac(sweep)


def deck(dut: Dut) -> str:
    design = load_design()
    parameters, probes = [], []
    for name, label in BROKEN.items():
        more_parameters, more_probes = loop_probe.single_probe(name, label)
        parameters += more_parameters
        probes += more_probes
    ports = [f"d_{port}" if port in BROKEN.values() else port for port in PORTS]
    gates = [f"g_{label}" for label in BROKEN.values()]

    runs = Runs()
    margins = []
    for name, label in BROKEN.items():
        margins += loop_probe.margin(runs, name, f"v_{name}", f"i_{name}", f"v(g_{label})", f"v(d_{label})",
                                     f"i(vp_{name})")
    readings = [f'echo "{reading} = $&v({node})"' for reading, node in dut.nodes.items()]

    fields = {"PARAMS": " ".join(parameters), "PROBES": "\n".join(probes),
              "DUT": f"xdut {' '.join(ports + gates)} ota_probe", "READINGS": "\n".join(readings),
              "MARGINS": "\n".join(margins), "VOCM": f"{design.operating['vocm']:g}",
              "VCMI": f"{design.operating['vcmi']:g}", "IBIAS": f"{design.operating['ibias']:g}",
              "CNEXT": f"{design.load['c_next']:g}"}
    text = DECK.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    return text


def worst(values: dict[str, float]) -> dict[str, float]:
    """The least margin of each side's two booster loops."""
    return {name: min(values[loop] for loop in loops) for name, loops in WORST.items()}


def seed_errors(output: str) -> int:
    """The resistor-body errors of the first operating point; any other error fails."""
    lines = [line.strip() for line in output.splitlines()]
    count = 0
    for index, line in enumerate(lines):
        if not run_deck.ERROR.search(line):
            continue
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if not (SQRT.match(line) and BODY.match(following)):
            raise BenchError(f"ngspice reported {line} on the way to the first operating point")
        count += 1
    return count


def cold_deck(text: str, header: pathlib.Path, netlist: pathlib.Path) -> str:
    """The deck with no starting values and with ngspice's direct Newton attempt, which compose drops from
    such a run, kept."""
    deck = run_deck.compose(text, header, netlist).replace(f"\n{run_deck.COLD}\n", "\n")
    if run_deck.COLD in deck or ".nodeset" in deck.lower():
        raise BenchError(f"the cold deck still holds {run_deck.COLD} or a .nodeset")
    return deck


def simulate(text: str, netlist: str, folder: pathlib.Path, corner: Corner, expect: tuple[str, ...],
             cold: bool = False) -> dict:
    header_path, netlist_path = prepare_files(netlist, folder, corner)

    # On the extracted OTA the first operating point's nodesets slowed every later one: its gmin
    # stepping ran past 5 minutes where a fresh one takes 2. A cold run finds each operating point
    # afresh, and the resistor-body errors of each one's gmin stepping are counted, as the seed's are.
    # It keeps ngspice's direct Newton attempt: without it every aid failed on the extracted OTA.
    if cold:
        output = run_deck.ngspice(cold_deck(text, header_path, netlist_path), folder, "bench")
        return readings(output, expect, seed_errors(output), folder)

    # the seed keeps ngspice's direct Newton attempt, so that the first operating point is found as a plain
    # ngspice run finds it
    (folder / run_deck.STARTS).unlink(missing_ok=True)
    errors = seed_errors(run_deck.ngspice(cold_deck(run_deck.seed(text), header_path, netlist_path), folder, "seed"))
    starts = run_deck.nodesets(folder / run_deck.STARTS, run_deck.EVERY)

    output = run_deck.ngspice(run_deck.compose(text, header_path, netlist_path, starts=starts), folder, "bench")
    found = run_deck.errors(output)
    if found:
        raise BenchError(f"ngspice reported {found[0]}; see {folder / 'bench.log'}")
    return readings(output, expect, errors, folder)


def readings(output: str, expect: tuple[str, ...], errors: int, folder: pathlib.Path) -> dict:
    """The figures a run printed, each one expected, with the count of resistor-body errors."""
    values = run_deck.figures(output)
    missing = [name for name in expect if name not in values]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}; see {folder / 'bench.log'}")
    values = {name: values[name] for name in expect}
    values["seed_errors"] = errors
    return values


def run(dut: Dut, process: str, rescap: str, temp: float, vdd: float, folder: pathlib.Path,
        cold: bool = False) -> dict[str, float]:
    """One corner. Its CPU time is that of every ngspice run reaped by this process meanwhile, so corners
    that run at once must run in processes of their own."""
    folder = folder.resolve()
    text = deck(dut)
    netlist = "\n".join([dut.netlist, RD_ARRAY.spice(), C_ARRAY.spice()])
    expect = MEASURED + tuple(dut.nodes)

    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        values = simulate(text, netlist, folder, Corner(process, rescap, temp, vdd), expect, cold)
    except (BenchError, run_deck.BenchError) as error:
        raise BenchError(f"{process} {rescap} {temp:g} {vdd:g}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    values.update(worst(values))
    values["wall_s"] = time.monotonic() - started
    values["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return values


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def header(dut: Dut, source: str) -> list[str]:
    lines = [f"# netlist {source}: {dut.devices} devices in {CELL}"]
    for label, names in dut.moved.items():
        lines.append(f"# broken {label}: {dut.fingers[label]} gate fingers moved in {len(names)} device lines")
    for reading, reason in dut.unread.items():
        lines.append(f"# {reading} {NOT_READ}: {reason}")
    return lines


def row(corner: tuple[str, str, float, float], values: dict[str, float]) -> str:
    process, rescap, temp, vdd = corner
    cells = []
    for name in COLUMNS:
        if name not in values:
            cells.append(NOT_READ)
        elif name in ("wall_s", "cpu_s"):
            cells.append(f"{values[name]:.1f}")
        elif name == "seed_errors":
            cells.append(f"{values[name]:g}")
        else:
            cells.append(f"{values[name]:.4g}")
    return f"{process},{rescap},{temp:g},{vdd:g}," + ",".join(cells)


def one(job: tuple) -> dict[str, float]:
    dut, corner, folder, cold = job
    return run(dut, *corner, folder, cold)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=pathlib.Path, help="a netlist holding subcircuit ota; "
                        "default: the merged schematic of the sizing")
    parser.add_argument("--corner", nargs=4, action="append", metavar=("PROCESS", "RESCAP", "TEMP", "VDD"))
    parser.add_argument("--all", action="store_true", help="every corner of the characterisation")
    parser.add_argument("--crossings", action="store_true", help="the crossings outside the front end's corners")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/ota_bench"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--cold", action="store_true", help="find every operating point afresh, without the "
                        "first one's nodesets (the extracted OTA)")
    args = parser.parse_args(argv)

    corners = [(process, rescap, float(temp), float(vdd)) for process, rescap, temp, vdd in (args.corner or [])]
    if args.all:
        corners += CORNERS
    if args.crossings:
        corners += CROSSINGS
    corners = corners or [("tt", "typical", 27.0, 1.4)]

    try:
        if args.netlist:
            source, text = str(args.netlist), args.netlist.read_text()
        else:
            sizing = ROOT / "build" / "sizing" / "ota.json"
            load(sizing)
            text = merged_ota(sizing.read_text())
            args.out.mkdir(parents=True, exist_ok=True)
            (args.out / "ota.spice").write_text(text)
            source = str(args.out / "ota.spice")
        dut = prepare(text)
    except (BenchError, surgery.SurgeryError, OSError) as error:
        print(f"ota_schematic.py: {error}", file=sys.stderr)
        return 1

    # a corner that fails is left out of the table and named on stderr
    jobs = [(dut, corner, args.out / "{}_{}_{:g}_{:g}".format(*corner), args.cold) for corner in corners]
    results, failed = [], []
    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
        for corner, future in [(job[1], pool.submit(one, job)) for job in jobs]:
            try:
                results.append((corner, future.result()))
            except (BenchError, OSError) as error:
                failed.append(str(error))

    print("\n".join(header(dut, source)))
    print("process,rescap,temp,vdd," + ",".join(COLUMNS))
    for corner, values in results:
        print(row(corner, values))
    for error in failed:
        print(f"ota_schematic.py: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
