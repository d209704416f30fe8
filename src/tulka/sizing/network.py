# ==============================================================================
# network.py  Rin, DAC switches and drivers sized by ngspice
# ==============================================================================

import argparse
import csv
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass

from .. import tech
from ..cells import RD_ARRAY
from ..primitives import ResistorArray
from .design import DESIGN, Design, DesignError, load
from .sweep import SPICEINIT, corner_models

ROOT = pathlib.Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
ON_DECK = ROOT / "sizing" / "network_on.sp"
ZERO_DECK = ROOT / "sizing" / "network_zero.sp"

# lone units that give the res_xhigh_po sheet and head resistance
SHORT_L = 5.0
LONG_L = 20.0

# inverters: PMOS twice the NMOS width, the first stage at this input width
P_TO_N = 2.0
FIRST_STAGE_W = 1.5
DRIVER_FINGER_W = 2.0

MOST_ROUNDS = 12

# time after the zero half period over which the charge still to flow is summed
TAIL = 20e-9


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    rescap: str
    temp: float
    vdd: float

    def __str__(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"

    @property
    def folder(self) -> str:
        return f"{self.corner}_{self.temp:g}_{self.vdd:g}"


def points(limits: pathlib.Path = LIMITS, row: str = "dc_gain") -> list[Point]:
    """Every corner point of a binding row of the locked front-end limits."""
    data = tomllib.loads(limits.read_text())
    spec = next((entry for entry in data.get("spec", []) if entry.get("name") == row), None)
    if spec is None or "at" not in spec:
        raise NetworkError(f"{limits} has no row {row} with an at box")
    result = []
    for corner in data.get("corner", []):
        rescap = corner.get("res", "typical")
        if corner.get("cap", rescap) != rescap:
            raise NetworkError(f"corner {corner['name']} pairs res {rescap} with cap {corner['cap']}")
        for temp in spec["at"]["temp"]:
            for vdd in spec["at"]["vdd"]:
                result.append(Point(corner["name"], corner["process"], rescap, float(temp), float(vdd)))
    if not result:
        raise NetworkError(f"{limits} has no corners")
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(output: str, names: tuple[str, ...], where: str) -> dict[str, float]:
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)", output, re.M)
        if not found:
            raise NetworkError(f"{where}: the deck printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise NetworkError(f"{where}: {name} = {found[-1]} is not a number") from None
        if not math.isfinite(values[name]):
            raise NetworkError(f"{where}: {name} = {found[-1]}")
    return values


def run(deck: pathlib.Path, fields: dict[str, str], folder: pathlib.Path, names: tuple[str, ...]) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "resistor_array.spice").write_text(RD_ARRAY.spice())
    text = deck.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        raise NetworkError(f"{deck.name}: field {re.search(r'@[A-Z_]+@', text).group()} left unfilled")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise NetworkError(f"ngspice failed in {folder} (exit {result.returncode})")
    return figures(output, names, str(folder))


def common_fields(design: Design, point: Point) -> dict[str, str]:
    dac = design.dac
    return {"MODELS": corner_models(point.process, point.rescap), "TEMP": f"{point.temp:g}", "VDD": f"{point.vdd:g}",
            "NETLIST": "resistor_array.spice", "VREFP": f"{dac['vrefp']:g}", "VREFN": f"{dac['vrefn']:g}",
            "VCMI": f"{design.operating['vcmi']:g}", "L": f"{dac['switch_l']:g}"}


def on_resistance(design: Design, point: Point, folder: pathlib.Path) -> dict[str, float]:
    fields = common_fields(design, point) | {"UNIT_W": f"{RD_ARRAY.unit_w:g}", "SHORT_L": f"{SHORT_L:g}",
                                             "LONG_L": f"{LONG_L:g}", "FINGER_W": f"{design.dac['finger_w']:g}"}
    return run(ON_DECK, fields, folder, ("rd_ohm", "short_ohm", "long_ohm", "ron_p_ohm", "ron_n_ohm", "ron_t_ohm"))


def charge_left(design: Design, point: Point, folder: pathlib.Path, switches: dict, s5_w: float) -> float:
    """Charge still to flow through Rd after the zero half period, in ppm of the level's."""
    half = 0.5 / design.dac["fs"]
    fields = common_fields(design, point) | {
        "HALF": f"{half:g}", "WS": f"{s5_w:g}", "W_P": f"{switches['s1']['w_total']:g}",
        "W_N": f"{switches['s4']['w_total']:g}", "LEVEL_END": f"{1e-9 + half:g}",
        "ZERO_END": f"{1e-9 + 2 * half:g}", "STOP": f"{1e-9 + 2 * half + TAIL:g}"}
    return run(ZERO_DECK, fields, folder, ("charge_c", "left_ppm"))["left_ppm"]


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def snap(value_um: float) -> float:
    grid = tech.GRID_NM / 1000
    return round(round(value_um / grid) * grid, 4)


def rin_array(design: Design, tt: dict[str, float]) -> ResistorArray:
    """Rin of the series units set in the design, each unit's length sized for r_in at tt."""
    per_um = (tt["long_ohm"] - tt["short_ohm"]) / (LONG_L - SHORT_L)
    head = tt["short_ohm"] - per_um * SHORT_L
    series = int(design.load["rin_series"])
    length = snap((design.load["r_in"] / series - head) / per_um)
    return ResistorArray(unit_w=RD_ARRAY.unit_w, unit_l=length, series=series, parallel=1, resistors=2, dummies=1,
                         rows=1, name="rin_array")


def switch(device: str, w_needed: float, design: Design) -> dict:
    finger_w = design.dac["finger_w"]
    fingers = max(1, math.ceil(w_needed / finger_w - 1e-9))
    return {"device": device, "w": finger_w, "l": design.dac["switch_l"], "fingers": fingers,
            "w_total": round(fingers * finger_w, 4)}


def inverter(input_w: float, name: str) -> dict:
    """An inverter whose gates add up to input_w, split between NMOS and PMOS."""
    widths = {"n": input_w / (1 + P_TO_N), "p": P_TO_N * input_w / (1 + P_TO_N)}
    stage = {"name": name}
    for kind, width in widths.items():
        fingers = max(1, math.ceil(width / DRIVER_FINGER_W - 1e-9))
        stage[f"{kind}_w"] = snap(max(width / fingers, tech.GATE_MIN_WIDTH.um))
        stage[f"{kind}_fingers"] = fingers
    stage["input_w"] = round(stage["n_w"] * stage["n_fingers"] + stage["p_w"] * stage["p_fingers"], 4)
    return stage


def driver(name: str, n_load: float, p_load: float, fanout: float) -> dict:
    """Buffers of one control: the NMOS gate gets its level, the PMOS gate its inverse.

    The control enters one small inverter; an inverter from it drives the
    NMOS gate, and two more drive the PMOS gate, so the PMOS switch turns on
    one stage after the NMOS switch of the same state.
    """
    last_p = inverter(p_load / fanout, "p_out")
    middle_p = inverter(max(last_p["input_w"] / fanout, FIRST_STAGE_W), "p_mid")
    last_n = inverter(n_load / fanout, "n_out")
    first = inverter(max((last_n["input_w"] + middle_p["input_w"]) / fanout, FIRST_STAGE_W), "first")
    return {"name": name, "stages": [first, last_n, middle_p, last_p]}


@dataclass
class Result:
    rin: ResistorArray
    switches: dict
    drivers: dict
    on: dict[Point, dict[str, float]]
    left: dict[Point, float]
    level: float = 0.0         # A, a state's current from vrefp at tt


def size(design: Design, out: pathlib.Path, workers: int, echo=print) -> Result:
    grid = points()
    runs = out / "network_runs"

    def measure(point):
        return on_resistance(design, point, runs / "on" / point.folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        on = dict(zip(grid, pool.map(measure, grid)))
    tt = next((values for point, values in on.items() if point.corner == "tt" and point.temp == 27
               and abs(point.vdd - design.operating["vdd"]) < 1e-9), None)
    if tt is None:
        raise NetworkError("the corner points hold no tt point at 27 C and the nominal supply")
    rin = rin_array(design, tt)

    # S1 to S4: on-resistance per um of width against each point's own Rd
    finger_w = design.dac["finger_w"]
    fraction = design.dac["ron_fraction"]
    w_p = max(values["ron_p_ohm"] * finger_w / (fraction * values["rd_ohm"]) for values in on.values())
    w_n = max(values["ron_n_ohm"] * finger_w / (fraction * values["rd_ohm"]) for values in on.values())
    switches = {"s1": switch("pfet_01v8_lvt", w_p, design), "s3": switch("pfet_01v8_lvt", w_p, design),
                "s2": switch("nfet_01v8_lvt", w_n, design), "s4": switch("nfet_01v8_lvt", w_n, design)}

    # S5: fewest fingers that leave the charge under the limit, searched at
    # the point of the weakest transmission gate, then confirmed at every point
    limit_ppm = 1e6 * design.dac["settle_fraction"]

    def settle(point, fingers):
        folder = runs / "zero" / f"{point.folder}_{fingers}"
        return charge_left(design, point, folder, switches, fingers * finger_w)

    search = max(on, key=lambda point: on[point]["ron_t_ohm"])
    fingers = 0
    left: dict[Point, float] = {}
    for _ in range(MOST_ROUNDS):
        low, high = fingers, max(1, 2 * fingers)
        while settle(search, high) > limit_ppm:
            low, high = high, 2 * high
            if high > 512:
                raise NetworkError(f"S5 of {high} fingers still leaves too much charge at {search}")
        while high - low > 1:
            middle = (low + high) // 2
            if settle(search, middle) > limit_ppm:
                low = middle
            else:
                high = middle
        fingers = high
        with ThreadPoolExecutor(max_workers=workers) as pool:
            left = dict(zip(grid, pool.map(lambda point: settle(point, fingers), grid)))
        search = max(left, key=left.get)
        echo(f"S5 of {fingers} fingers: {left[search]:.0f} ppm left at {search} (limit {limit_ppm:.0f})")
        if left[search] <= limit_ppm:
            break
    else:
        raise NetworkError(f"S5 not settled at every point after {MOST_ROUNDS} rounds")
    switches["s5n"] = switch("nfet_01v8_lvt", fingers * finger_w, design)
    switches["s5p"] = switch("pfet_01v8_lvt", fingers * finger_w, design)

    fanout = design.dac["driver_fanout"]
    drivers = {"dac_driver": driver("dac_driver", switches["s4"]["w_total"], switches["s1"]["w_total"], fanout),
               "rz_driver": driver("rz_driver", switches["s5n"]["w_total"], switches["s5p"]["w_total"], fanout)}
    level = (design.dac["vrefp"] - design.operating["vcmi"]) / tt["rd_ohm"]
    return Result(rin, switches, drivers, on, left, level)


def to_json(result: Result) -> dict:
    rin = result.rin
    return {"rin": {"unit_w": rin.unit_w, "unit_l": rin.unit_l, "series": rin.series, "parallel": rin.parallel,
                    "rows": rin.rows, "dummies": rin.dummies},
            "switches": result.switches, "drivers": result.drivers, "level_current": result.level}


def write(result: Result, design: Design, out: pathlib.Path) -> None:
    out.mkdir(parents=True, exist_ok=True)
    (out / "network.json").write_text(json.dumps(to_json(result), indent=1) + "\n")
    with (out / "network.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "temp", "vdd", "rd_ohm", "ron_s1_pct", "ron_s2_pct", "s5_left_ppm"])
        for point, values in result.on.items():
            ron_p = values["ron_p_ohm"] * design.dac["finger_w"] / result.switches["s1"]["w_total"]
            ron_n = values["ron_n_ohm"] * design.dac["finger_w"] / result.switches["s2"]["w_total"]
            writer.writerow([point.corner, f"{point.temp:g}", f"{point.vdd:g}", f"{values['rd_ohm']:.1f}",
                             f"{100 * ron_p / values['rd_ohm']:.4f}", f"{100 * ron_n / values['rd_ohm']:.4f}",
                             f"{result.left[point]:.1f}"])


def main() -> None:
    parser = argparse.ArgumentParser(description="size Rin, the DAC switches and their drivers")
    parser.add_argument("--design", type=pathlib.Path, default=DESIGN)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/sizing"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    try:
        design = load(args.design)
        result = size(design, args.out, args.workers)
    except (DesignError, NetworkError) as error:
        sys.exit(f"network sizing failed: {error}")
    write(result, design, args.out)
    switches = result.switches
    print(f"wrote {args.out / 'network.json'} and network.csv")
    print(f"Rin: {result.rin.series} units of {result.rin.unit_w:g} x {result.rin.unit_l:g} um")
    for name in ("s1", "s2", "s5n", "s5p"):
        print(f"{name}: {switches[name]['fingers']} fingers of {switches[name]['w']:g} um")


if __name__ == "__main__":
    main()
