#!/usr/bin/env python3
# ==============================================================================
# run_deck.py  runs an integrator bench deck with its convergence aids
# ==============================================================================
"""Runs benches/NAME.sp on the cells and header that the sign-off command gives.

    python3 benches/run_deck.py dac        (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR set)

The operating points of the integrator are found by gmin stepping, and now
and then a step of it puts tens of volts across one res_xhigh_po unit, where
the kit's voltage coefficient makes the resistance negative. With
enable_noisy_r, ngspice then reports an error from the unit's noise source,
although the operating point it reaches is the same. A run that reports any
error is thrown away and the deck is run again with the next aid of AIDS: a
coarser gmin stepping, the servo's DC gain raised or lowered, a tighter
tolerance, a smaller gmin, or no direct Newton step. The figures come from the first
run without an error, and op_aid says which aid it was.

ngspice solves the operating point again before every analysis, from the
start and with the whole gmin stepping after each reset. A warm run therefore
takes two runs of ngspice: the first stops at the deck's first operating
point and writes every node voltage, and the second is the deck itself with
the voltages of the OTA's nodes as nodesets beside the deck's own. The servo
holds the OTA at nearly one operating point in every DAC state, while the
network's nodes move with the state; with the network's nodes preset as well,
an operating point in another state fell back to gmin stepping.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

AIDS = (
    "",
    ".option gminfactor=10",
    ".param gservo=0.3",
    ".option reltol=1e-4",
    ".param gservo=0.03",
    ".option noopiter",
    ".option gmin=1e-13",
    ".option gminfactor=30",
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
                   r"unable to open|too (few|many) parameters", re.I)
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
             "set enable_noisy_r\n")


# decks whose later analyses start from their first operating point
WARM = {"op", "dac", "noise"}


class BenchError(Exception):
    pass


def inline(text: str) -> str:
    """The deck with its $ROOT includes written in place."""
    def one(match):
        path = pathlib.Path(match.group(1).replace("$ROOT", str(ROOT)))
        if not path.is_file():
            raise BenchError(f"the deck includes {path}, which does not exist")
        return path.read_text()
    return re.sub(r"(?m)^\.include\s+(\$ROOT/\S+)\s*$", one, text)


CONTROL = re.compile(r"(?ims)^\.control\s*$.*?^\.endc\s*$")
NODE = re.compile(r"^\.ic\s+(v\([^()\s]+\))\s*=\s*(\S+)$", re.I)
STARTS = "warm.ic"
# the OTA's nodes, in the schematic (xdut.xota.n) and in a flat netlist (xdut.xota_n)
STILL = re.compile(r"^v\(xdut\.xota[._]", re.I)


def compose(deck: str, header: pathlib.Path, netlist: pathlib.Path, aid: str = "",
            starts: tuple[str, ...] = ()) -> str:
    lines = inline(deck).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # an aid's .param comes last, where it overrides the harness's
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *starts, aid, ".end", ""])


def seed(deck: str) -> str:
    """The deck cut to its first operating point, whose node voltages it writes."""
    if not CONTROL.search(deck):
        raise BenchError("the deck has no .control block to start warm")
    return CONTROL.sub(f".control\nset noaskquit\nop\nwrnodev {STARTS}\n.endc", deck, count=1)


def nodesets(path: pathlib.Path) -> tuple[str, ...]:
    """The OTA's node voltages that wrnodev wrote, as nodesets; a line that is not a node voltage fails."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE.match(line)
        if not match:
            raise BenchError(f"{path}:{number} is no node voltage: {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}:{number} is no node voltage: {line}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number} is no node voltage: {line}")
        if STILL.match(match.group(1)):
            lines.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not lines:
        raise BenchError(f"{path} holds no node of the OTA")
    return tuple(lines)


def errors(output: str) -> list[str]:
    return [line.strip() for line in output.splitlines() if ERROR.search(line)]


def figures(output: str) -> dict[str, float]:
    """Every 'name = number' line; a value that is not a finite number fails."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} = {match.group(2)}")
        values[match.group(1)] = value
    return values


def ngspice(text: str, folder: pathlib.Path, name: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}; see {folder / (name + '.log')}")
    return output


def simulate(deck: str, header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path,
             expect: tuple[str, ...] = (), name: str = "run", warm: bool = False) -> dict[str, float]:
    """Runs a deck with each aid in turn until a run reports no error; returns its figures."""
    seen = []
    for number, aid in enumerate(AIDS):
        starts = ()
        if warm:
            (folder / STARTS).unlink(missing_ok=True)
            found = errors(ngspice(compose(seed(deck), header, netlist, aid), folder, f"{name}_{number}_seed"))
            if found:
                seen.append(f"aid {number}, first operating point: {found[0]}")
                continue
            starts = nodesets(folder / STARTS)
        output = ngspice(compose(deck, header, netlist, aid, starts), folder, f"{name}_{number}")
        found = errors(output)
        if found:
            seen.append(f"aid {number}: {found[0]}")
            continue
        values = figures(output)
        missing = [figure for figure in expect if figure not in values]
        if missing:
            raise BenchError(f"the deck printed no {', '.join(missing)}; see {folder / f'{name}_{number}.log'}")
        values["op_aid"] = number
        return values
    raise BenchError(f"every aid left an error: {'; '.join(seen)}")


def environment() -> tuple[pathlib.Path, pathlib.Path, pathlib.Path]:
    try:
        return tuple(pathlib.Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the sign-off command sets it") from None


def report(values: dict[str, float]) -> int:
    for figure, value in values.items():
        print(f"{figure} = {value:.10g}")
    return 0


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: run_deck.py NAME", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = environment()
        deck = ROOT / "benches" / f"{argv[0]}.sp"
        if not deck.is_file():
            raise BenchError(f"no deck {deck}")
        values = simulate(deck.read_text(), header, netlist, folder, warm=argv[0] in WARM)
    except BenchError as error:
        print(f"run_deck.py: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
