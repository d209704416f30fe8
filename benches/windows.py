#!/usr/bin/env python3
# ==============================================================================
# windows.py  operating-point windows and crossings from the schematic
# ==============================================================================
"""Writes benches/windows.json from the schematic integrator at the 45 points
of the binding rows (each corner of signoff/frontend.limits.toml at vdd 1.3,
1.4 and 1.5 V and -40, 27 and 125 C).

    PYTHONPATH=src build/venv/bin/python benches/windows.py --out build/windows --workers 3

The op bench runs as the sign-off command runs it on the schematic, with the
window readings of an extracted run added after each of its three held
states (zero, +1, -1), and each inner net's range is taken over every point
and state. The loop bench gives the range of each unity crossing, from which
the short extracted sweeps are cut.
"""

import argparse
import concurrent.futures
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from tulka.decks import Corner, bench_module, prepare  # noqa: E402

run_deck = bench_module("run_deck")
loop_probe = bench_module("loop_probe")

VDD = (1.3, 1.4, 1.5)
TEMP = (-40.0, 27.0, 125.0)
CROSSINGS = ("ugbw", "cross_diff", "cross_cm", "cross_booster_xp", "cross_booster_xn", "cross_booster_yp",
             "cross_booster_yn")


class WindowsError(Exception):
    pass


def corners() -> list[Corner]:
    """The 45 points of the binding rows."""
    limits = tomllib.loads((ROOT / "signoff" / "frontend.limits.toml").read_text())
    points = []
    for corner in limits["corner"]:
        rescap = corner.get("res", "typical")
        if corner.get("cap", "typical") != rescap:
            raise WindowsError(f"corner {corner['name']} pairs res {rescap} with cap {corner.get('cap')}")
        points += [Corner(corner["process"], rescap, temp, vdd) for vdd in VDD for temp in TEMP]
    if len(points) != 45:
        raise WindowsError(f"the limits give {len(points)} corner points, not 45")
    return points


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def op_readings(corner: Corner, netlist: str, folder: pathlib.Path) -> dict[tuple[int, str], float]:
    header, cells = prepare(netlist, folder, corner)
    deck, points = run_deck.watched((ROOT / "benches" / "op.sp").read_text())
    values = run_deck.simulate(deck, header, cells, folder, warm=run_deck.WARM["op"])
    found = run_deck.readings((folder / f"run_{values['op_aid']:g}.log").read_text())
    missing = [(point, name) for point in range(1, points + 1) for name in run_deck.LABELLED
               if (point, name) not in found]
    if missing:
        raise WindowsError(f"{folder}: no window reading {missing[0][1]} of operating point {missing[0][0]}")
    return found


def crossings(corner: Corner, netlist: str, folder: pathlib.Path) -> dict[str, float]:
    header, cells = prepare(netlist, folder, corner)
    values = loop_probe.measure("loop", header, cells, folder)
    missing = [name for name in CROSSINGS if name not in values]
    if missing:
        raise WindowsError(f"{folder}: the loop bench printed no {', '.join(missing)}")
    return {name: values[name] for name in CROSSINGS}


def job(item: tuple[str, Corner, str, pathlib.Path]):
    bench, corner, netlist, folder = item
    if bench == "op":
        return bench, corner, op_readings(corner, netlist, folder / f"op_{corner.name}")
    return bench, corner, crossings(corner, netlist, folder / f"loop_{corner.name}")


# ------------------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------------------

STATES = {1: "zero", 2: "plus", 3: "minus"}


def span(values: list[tuple[float, str]], digits: int) -> dict:
    least, greatest = min(values, key=lambda item: item[0]), max(values, key=lambda item: item[0])
    return {"range": [round(least[0], digits), round(greatest[0], digits)], "at": [least[1], greatest[1]]}


def document(results, commit: str) -> dict:
    readings: dict[str, list[tuple[float, str]]] = {name: [] for name in run_deck.LABELLED}
    loops: dict[str, list[tuple[float, str]]] = {name: [] for name in CROSSINGS}
    for bench, corner, found in results:
        if bench == "op":
            for (point, name), value in found.items():
                readings[name].append((value, f"{corner.name} {STATES[point]}"))
        else:
            for name, value in found.items():
                loops[name].append((value, corner.name))
    nets = {name: span(readings[name], 6) for name in run_deck.INNER}
    offsets = {name: span(readings[name], 6) for name in ("outcm", "vxp", "vxn")}
    crossings = {name: span(loops[name], 0) for name in CROSSINGS}

    # the schematic's own readings outside the fixed windows of the output common mode and summing nodes
    fixed = {"outcm": run_deck.OUTPUT_CM_V, "vxp": run_deck.SUMMING_V, "vxn": run_deck.SUMMING_V}
    outside = [f"{where}: {name} = {value:.6g} V" for name, limit in fixed.items()
               for value, where in readings[name] if abs(value) > limit]
    return {
        "generated": "by benches/windows.py (make windows); edit the generator, never this file",
        "run": f"schematic op and loop benches at commit {commit}, ngspice, one thread each, at the 45 points "
               f"of the binding rows (corners of signoff/frontend.limits.toml x vdd 1.3/1.4/1.5 V x "
               f"temp -40/27/125 C); op ranges over the zero, +1 and -1 states",
        "nets": {name: item["range"] for name, item in nets.items()},
        "crossings_hz": {name: item["range"] for name, item in crossings.items()},
        "where": {"nets": {name: item["at"] for name, item in nets.items()},
                  "crossings_hz": {name: item["at"] for name, item in crossings.items()}},
        "schematic_offsets_v": {name: item["range"] for name, item in offsets.items()},
        "schematic_outside_fixed_windows": outside,
    }


def compact(text: str) -> str:
    """Each list of plain values on one line."""
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + ", ".join(
        item.strip() for item in match.group(1).split(",\n")) + "]", text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="operating-point windows and crossings from the schematic")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "spice" / "integrator.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "windows")
    parser.add_argument("--file", type=pathlib.Path, default=run_deck.WINDOWS)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    args.file = args.file.resolve()

    netlist = args.netlist.read_text()
    if run_deck.extracted(netlist):
        print(f"windows.py: {args.netlist} is flat; the windows come from the schematic", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            f":!{args.file.relative_to(ROOT)}"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit += " with uncommitted changes" if dirty else ""

    items = [(bench, corner, netlist, args.out.resolve()) for bench in ("loop", "op") for corner in corners()]
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(job, items))
        text = compact(json.dumps(document(results, commit), indent=2)) + "\n"
    except (WindowsError, run_deck.BenchError, loop_probe.ProbeError) as error:
        print(f"windows.py: {error}", file=sys.stderr)
        return 1
    args.file.write_text(text)
    print(text, end="")
    for line in json.loads(text)["schematic_outside_fixed_windows"]:
        print(f"windows.py: the schematic itself reads {line}, outside its fixed window", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
