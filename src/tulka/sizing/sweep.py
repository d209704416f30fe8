# ==============================================================================
# sweep.py  runs sizing/sweep.sp and writes the gm/ID tables
# ==============================================================================

import argparse
import math
import os
import pathlib
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import tech

ROOT = pathlib.Path(__file__).resolve().parents[3]
DECK = ROOT / "sizing" / "sweep.sp"

# ------------------------------------------------------------------------------
# Sweep grid
# ------------------------------------------------------------------------------

W_FINGER = 2.0
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
VDS = (0.2, 0.5, 0.9)
VGS_STEP = 0.025
FREQUENCIES = (1e3, 1e5)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset enable_noisy_r\nset num_threads=1\n"


@dataclass(frozen=True)
class Grid:
    lengths: tuple[float, ...]
    vsb: tuple[float, ...]
    vgs: tuple[float, float]


def steps(start: float, stop: float, step: float) -> tuple[float, ...]:
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 4) for index in range(count + 1))


# lvt Vsb reaches 0.9 V for S5 and the PMOS-side booster's input tail; the
# native follower sits about 1.1 V above the substrate
GRIDS = {
    "nfet_01v8_lvt": Grid((0.35, 0.5, 1.0, 2.0, 4.0), steps(0.0, 0.9, 0.1), (0.0, 1.2)),
    "pfet_01v8_lvt": Grid((0.35, 0.5, 1.0, 2.0, 4.0), steps(0.0, 0.9, 0.1), (0.0, 1.2)),
    "nfet_03v3_nvt": Grid((0.5, 0.9), steps(0.0, 1.2, 0.1), (-0.7, 1.0)),
}

COLUMNS = ("l", "temp", "vsb", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cgd_w", "vdsat",
           "sid_thermal_1k", "sid_thermal_100k", "sid_flicker_1k", "sid_flicker_100k")
UNITS = ("um", "C", "V", "V", "V", "A/um", "1/V", "", "Hz", "F/um", "F/um", "V",
         "A2/Hz/um", "A2/Hz/um", "A2/Hz/um", "A2/Hz/um")
OPERATING = ("id", "gm", "gds", "cgg", "cgd", "vdsat")


def model_library() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the kit's models can't be found")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"no model library at {path}")
    return path


def corner_models(process: str, rescap: str = "typical") -> str:
    """The kit's corner files for a process and a resistor and capacitor corner, as the sign-off
    command composes them."""
    combined = model_library().parent
    level = {"typical": "nom"}.get(rescap, rescap)
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(switches + [f'.include "{combined / name}"' for name in files])


# ------------------------------------------------------------------------------
# One run: a device at one corner and temperature
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    device: str
    corner: str
    temp: int

    @property
    def grid(self) -> Grid:
        return GRIDS[self.device]

    @property
    def sign(self) -> int:
        return 1 if tech.MOS_DEVICES[self.device].polarity == "n" else -1

    def instance(self, index: int) -> str:
        return f"m.xm{index}.m{tech.MOS_DEVICES[self.device].model}"

    def deck(self) -> str:
        grid, sign = self.grid, self.sign
        model = tech.MOS_DEVICES[self.device].model
        # the sense sources' transresistances sit in series, so one noise
        # analysis of their sum gives every length's own contributions
        instances = []
        for index, length in enumerate(grid.lengths):
            instances += [f"xm{index} d{index} g 0 b {model} w={W_FINGER:g} l={length:g}",
                          f"vsense{index} d d{index} 0",
                          f"hout{index} out{index + 1} {f'out{index}' if index else '0'} vsense{index} 1"]
        vectors = " ".join(f"@{self.instance(index)}[{name}]"
                           for index in range(len(grid.lengths)) for name in OPERATING)
        contributions = " ".join(f"{self.instance(index).replace('m.', 'onoise.m.', 1)}.{kind}"
                                 for index in range(len(grid.lengths)) for kind in ("id", "1overf"))
        noise = [f"      noise v(out{len(grid.lengths)}) vg lin 2 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g} 1",
                 "      setplot previous",
                 f"      wrdata noise.txt {contributions}",
                 "      destroy all"]
        vgs = steps(*grid.vgs, VGS_STEP)
        fields = {
            "MODELS": corner_models(self.corner),
            "TEMP": str(self.temp),
            "INSTANCES": "\n".join(instances),
            "VSB": " ".join(f"{-sign * value:g}" for value in grid.vsb),
            "VDS": " ".join(f"{sign * value:g}" for value in VDS),
            "VGS_START": f"{sign * grid.vgs[0]:g}",
            "VGS_STOP": f"{sign * grid.vgs[1]:g}",
            "VGS_STEP": f"{sign * VGS_STEP:g}",
            "VGS_LIST": " ".join(f"{sign * value:g}" for value in vgs),
            "OP_VECTORS": vectors,
            "NOISE": "\n".join(noise),
        }
        text = DECK.read_text()
        for key, value in fields.items():
            text = text.replace(f"@{key}@", value)
        return text

    def execute(self, folder: pathlib.Path) -> np.ndarray:
        """Runs the deck in its own folder on one thread and returns the table rows."""
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "sweep.sp").write_text(self.deck())
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        (folder / "ngspice.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "Error" in result.stdout + result.stderr:
            raise RuntimeError(f"ngspice failed on {self}: see {folder / 'ngspice.out'}")
        return self.rows(folder)

    # ------------------------------------------------------------------------------
    # Parsing
    # ------------------------------------------------------------------------------

    def rows(self, folder: pathlib.Path) -> np.ndarray:
        grid = self.grid
        lengths, vgs = len(grid.lengths), steps(*grid.vgs, VGS_STEP)
        points, sweeps = len(vgs), len(grid.vsb) * len(VDS)

        # wrdata writes the scale before every vector
        dc = read_numbers(folder / "dc.txt", 2 * lengths * len(OPERATING))
        if dc.shape[0] != sweeps * points:
            raise RuntimeError(f"{folder / 'dc.txt'} holds {dc.shape[0]} rows, not {sweeps * points}")
        values = dc[:, 1::2].reshape(sweeps, points, lengths, len(OPERATING))

        table = read_numbers(folder / "noise.txt", 4 * lengths)
        if table.shape[0] != sweeps * points * 2:
            raise RuntimeError(f"{folder / 'noise.txt'} holds {table.shape[0]} rows, not {sweeps * points * 2}")
        noise = table[:, 1::2].reshape(sweeps, points, 2, lengths, 2).transpose(3, 0, 1, 2, 4)

        rows = []
        width = W_FINGER
        for sweep in range(sweeps):
            vsb, vds = grid.vsb[sweep // len(VDS)], VDS[sweep % len(VDS)]
            for point, gate in enumerate(vgs):
                for index, length in enumerate(grid.lengths):
                    current, gm, gds, cgg, cgd, vdsat = values[sweep, point, index]
                    current = abs(current)
                    amplitude = noise[index, sweep, point]
                    thermal, flicker = amplitude[:, 0] ** 2 / width, amplitude[:, 1] ** 2 / width
                    rows.append((length, self.temp, vsb, vds, gate, current / width,
                                 gm / current if current > 0 else math.nan,
                                 gm / gds if gds > 0 else math.nan,
                                 gm / (2 * math.pi * cgg) if cgg > 0 else math.nan,
                                 cgg / width, -cgd / width, abs(vdsat),
                                 thermal[0], thermal[1], flicker[0], flicker[1]))
        return np.array(rows)


def read_numbers(path: pathlib.Path, columns: int) -> np.ndarray:
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != columns:
            raise RuntimeError(f"{path}:{number} has {len(words)} values, not {columns}")
        rows.append([float(word) for word in words])
    return np.array(rows)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def header(device: str, corner: str) -> str:
    return (f"# gm/ID table of {device} at {corner}, W = {W_FINGER:g} um per finger, written by "
            f"python -m tulka.sizing.sweep from sizing/sweep.sp; drain noise is channel thermal (.id) "
            f"and flicker (.1overf) current noise; PMOS voltages are magnitudes\n"
            f"# units: {' '.join(f'{name}[{unit}]' if unit else name for name, unit in zip(COLUMNS, UNITS))}\n"
            f"{','.join(COLUMNS)}\n")


def write_table(path: pathlib.Path, device: str, corner: str, blocks: list[np.ndarray]) -> None:
    rows = np.concatenate(blocks)
    with path.open("w") as stream:
        stream.write(header(device, corner))
        for row in rows:
            stream.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main() -> None:
    parser = argparse.ArgumentParser(description="gm/ID tables of the lvt and native devices")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/tables"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--device", action="append", choices=sorted(GRIDS))
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on PATH")

    devices = args.device or sorted(GRIDS)
    runs = [Run(device, corner, temp) for device in devices for corner in CORNERS for temp in TEMPS]
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        results = list(pool.map(lambda run: run.execute(args.out / "runs" / f"{run.device}_{run.corner}_{run.temp}"),
                                runs))
    for device in devices:
        for corner in CORNERS:
            blocks = [rows for run, rows in zip(runs, results) if run.device == device and run.corner == corner]
            path = args.out / f"{device}_{corner}.csv"
            write_table(path, device, corner, blocks)
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
