# ==============================================================================
# ota_schematic.py  runs benches/ota_schematic.sp at one corner or many
# ==============================================================================
"""Characterisation of the sized OTA at schematic level, outside sign-off.

Run by make ota-bench, or from the project root with the project's
environment after make sizing:
    PYTHONPATH=src build/venv/bin/python benches/ota_schematic.py --corner tt typical 27 1.4
"""

import argparse
import os
import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from tulka.blocks import Ota, OtaCore, load
from tulka.cells import C_ARRAY, RD_ARRAY
from tulka.sizing.design import load as load_design
from tulka.sizing.sweep import SPICEINIT, corner_models

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_schematic.sp"
FIGURES = ("idd_ua", "y_v", "x_v", "gate_m1_v", "drain_m3_v", "gate_m5_v", "tail_v", "cmfb_ctl_v", "outp_v",
           "outn_v", "vin_uvrms", "gain_1khz_db", "ugbw_mhz", "pm_diff_deg", "pm_cm_deg", "pm_booster_n_deg", "pm_booster_p_deg")
# process corners with the resistor and capacitor corners that the front end pairs with them
RESCAP = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}
CORNERS = [(process, RESCAP[process], temp, vdd) for process in ("tt", "ss", "ff") for temp in (-40, 125)
           for vdd in (1.3, 1.5)]
# crossings outside the front end's corners
CROSSINGS = [("ss", "low", 125, 1.3), ("ff", "high", 125, 1.3), ("sf", "typical", -40, 1.3),
             ("sf", "typical", 125, 1.3), ("fs", "typical", -40, 1.3), ("fs", "typical", 125, 1.3)]


def netlist(sizing: str) -> str:
    """Every block, an ota_core whose boosters on xp and yp take their inputs from xpb and ypb, and the
    network's arrays."""
    core = OtaCore(sizing)
    ports = " ".join(core.ports())
    probe = core.spice().replace(f".subckt ota_core {ports}", f".subckt ota_core_probe {ports} xpb ypb")
    probe = probe.replace("Xbnp xp gnp", "Xbnp xpb gnp").replace("Xbpp yp vrefp", "Xbpp ypb vrefp")
    probe = probe.replace(".ends ota_core", ".ends ota_core_probe")
    if f".subckt ota_core_probe {ports} xpb ypb" not in probe:
        raise SystemExit("the ports of ota_core were not found in its .subckt line")
    if "Xbnp xpb gnp" not in probe or "Xbpp ypb vrefp" not in probe:
        raise SystemExit("the boosters on xp and yp were not found in ota_core")
    return "\n".join([Ota(sizing).spice(), probe, RD_ARRAY.spice(), C_ARRAY.spice()])


def run(process: str, rescap: str, temp: float, vdd: float, folder: pathlib.Path, sizing: str) -> dict[str, float]:
    design = load_design()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "ota.spice").write_text(netlist(sizing))
    fields = {"MODELS": corner_models(process, rescap), "TEMP": f"{temp:g}", "VDD": f"{vdd:g}",
              "NETLIST": "ota.spice", "VOCM": f"{design.operating['vocm']:g}",
              "VCMI": f"{design.operating['vcmi']:g}", "IBIAS": f"{design.operating['ibias']:g}",
              "CNEXT": f"{design.load['c_next']:g}"}
    text = DECK.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    (folder / "bench.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)", output, re.M)
        if not found:
            raise SystemExit(f"{process} {temp} {vdd}: the bench printed no {name}; see {folder / 'ngspice.out'}")
        figures[name] = float(found[-1])
    return figures


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs=4, action="append", metavar=("PROCESS", "RESCAP", "TEMP", "VDD"))
    parser.add_argument("--all", action="store_true", help="every corner of the characterisation")
    parser.add_argument("--crossings", action="store_true", help="the crossings outside the front end's corners")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/ota_bench"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    sizing = (ROOT / "build" / "sizing" / "ota.json").read_text()
    load(ROOT / "build" / "sizing" / "ota.json")
    corners = [(process, rescap, float(temp), float(vdd)) for process, rescap, temp, vdd in (args.corner or [])]
    if args.all:
        corners += CORNERS
    if args.crossings:
        corners += CROSSINGS
    corners = corners or [("tt", "typical", 27.0, 1.4)]

    def one(corner):
        process, rescap, temp, vdd = corner
        return run(process, rescap, temp, vdd, args.out / f"{process}_{rescap}_{temp:g}_{vdd:g}", sizing)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one, corners))
    print("process,rescap,temp,vdd," + ",".join(FIGURES))
    for (process, rescap, temp, vdd), figures in zip(corners, results):
        print(f"{process},{rescap},{temp:g},{vdd:g}," + ",".join(f"{figures[name]:.4g}" for name in FIGURES))


if __name__ == "__main__":
    main()
