# ==============================================================================
# rd_gradient.py  Rd mismatch under a linear sheet-resistance gradient
# ==============================================================================
"""Prints the Rd mismatch of the interleaved array and of a side-by-side order.

Every unit of the emitted Rd pair becomes a resistor scaled by 1 + g x, with x
its drawn position and g = 1 % per mm, and ngspice reads the two currents at
0.4 V as the rd_match bench does. Run by make gradient, or from the project
root with the project's environment:
    PYTHONPATH=src build/venv/bin/python benches/rd_gradient.py [--direction x|y]
"""

import argparse
import os
import pathlib
import subprocess
import tempfile

from tulka.cells import RD_ARRAY
from tulka.primitives import ResistorArray

GRADIENT_PER_MM = 0.01
UNIT_OHM = 4000.0
DRIVE = 0.4


class SideBySide(ResistorArray):
    """The Rd pair as first drawn: one row, the p-side groups left, the n-side groups right."""

    def order(self, row: int) -> str:
        return "A" * self.per_row + "B" * self.per_row


def side_by_side() -> ResistorArray:
    fields = {name: getattr(RD_ARRAY, name) for name in ("unit_w", "unit_l", "series", "parallel", "resistors",
                                                          "dummies")}
    return SideBySide(**fields, rows=1, name="resistor_array_side_by_side")


def positions(array: ResistorArray) -> dict[str, tuple[float, float]]:
    """Centre of every unit in mm, by device name."""
    return {name: tuple(value / 1e6 for value in array.unit_centre(row, finger))
            for name, (row, finger) in array.placement().items()}


def deck(array: ResistorArray, direction: str) -> str:
    where = positions(array)
    axis = 0 if direction == "x" else 1
    lines = [f"rd gradient of {array.name}, {100 * GRADIENT_PER_MM:g} % per mm along {direction}"]
    for line in array.spice().splitlines():
        words = line.split()
        if words and words[0].startswith("XR"):
            scale = 1 + GRADIENT_PER_MM * where[words[0]][axis]
            lines.append(f"R{words[0][1:]} {words[1]} {words[2]} {UNIT_OHM * scale:.9g}")
        elif words and (words[0].startswith(".subckt") or words[0].startswith(".ends")):
            lines.append(line)
    lines += ["vrefp ref 0 1.10", "vcmi sum 0 0.70", "vp ref a0 0", "vn ref a1 0",
              f"xdut a0 sum a1 sum 0 {array.name}",
              ".control", "op", "let ip = i(vp)", "let in = i(vn)",
              "let mismatch = 100 * (ip - in) / ((ip + in) / 2)", 'echo "mismatch_pct = $&mismatch"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch(array: ResistorArray, direction: str) -> float:
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "gradient.sp"
        path.write_text(deck(array, direction))
        (pathlib.Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    for line in result.stdout.splitlines():
        if line.startswith("mismatch_pct"):
            return float(line.split("=")[1])
    raise SystemExit(f"ngspice printed no mismatch for {array.name}:\n{result.stdout[-2000:]}{result.stderr}")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--direction", choices=("x", "y"), default="x")
    args = parser.parse_args()
    for array in (RD_ARRAY, side_by_side()):
        print(f"{array.name}_mismatch_pct = {mismatch(array, args.direction):.5f}")


if __name__ == "__main__":
    main()
