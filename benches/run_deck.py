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
tolerance or a smaller gmin. The figures come from the first run without an
error, and op_aid says which aid it was.

A run without starting values skips ngspice's first, direct Newton attempt
and begins with gmin stepping. From the harness's starting values that
attempt never converged (tt, 27 C, 1.4 V: not within 1,000 iterations), and
at tt and -40 C it put the error above into every run that kept it.

ngspice solves the operating point again before every analysis, from the
start and with the whole gmin stepping after each reset. A warm run therefore
takes two runs of ngspice: the first stops at the deck's first operating
point and writes every node voltage, and the second is the deck itself with
those voltages as nodesets, which replace the deck's own on the same nodes.
A deck that stays in one DAC state presets every node. A deck that changes
state presets the OTA's nodes alone, because the servo holds the OTA at nearly
one operating point in every state while the network's nodes move with it;
with the network's nodes preset as well, the +1 state fell back to gmin
stepping (tt, 27 C, 1.4 V), and with the OTA's alone the loop deck did at tt
and -40 C, where its probe nets are outside the OTA's names.

ngspice drops a .nodeset or .ic on a node that does not exist with a warning
and runs on. Such a run stops the bench at once with the node named, and no
further aid is tried, because the name is wrong in every run.

An extracted integrator (flat, its devices and wiring in one subcircuit) runs
cold under KLU, with the harness's and the deck's own nodesets alone and with
ngspice's direct Newton attempt, which the extracted OTA needed. Under KLU a
nodeset on a node that only sources touch stops the run, and a nodeset of
every node saves nothing on an extracted netlist. ngspice-45 refuses .noise
under KLU, so a deck with a noise analysis keeps the default solver. The
direct Newton attempt brings the resistor-body error above back in every aid
(on the flattened schematic at tt, 27 C and 1.4 V in each of the seven), so an
extracted run counts those errors as body_errors, as the OTA bench's cold
mode does, and any other error voids the run. An operating point reached by
ngspice's transient op is no DC solution (276 uA against 229 uA solved
again), so such a run counts as an error.

Every extracted run reads its operating point on labelled nets after each op,
at the start of each transient, and from an op before an AC or noise analysis
that has none. A reading outside its window (benches/windows.json) stops the
bench at once with no figure printed, because no aid mends a wrong circuit.
"""

import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name: str, path: pathlib.Path):
    """A module of the project's standard-library code by its path, because this script runs under the
    system python3, where tulka cannot be imported."""
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


drops = load("drops", ROOT / "src" / "tulka" / "checks" / "drops.py")
surgery = load("surgery", ROOT / "src" / "tulka" / "netlist" / "surgery.py")

AIDS = (
    "",
    ".option gminfactor=10",
    ".param gservo=0.3",
    ".option reltol=1e-4",
    ".param gservo=0.03",
    ".option gmin=1e-13",
    ".option gminfactor=30",
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|"
                   r"unable to open|too (few|many) parameters", re.I)
IGNORED = re.compile(r"^\s*warning\s*:\s*(?:nodeset|ic)\b(?:.*?\bnode\s*-\s*(\S+?),)?.*\bignored\b", re.I)
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
             "set enable_noisy_r\n")


class BenchError(Exception):
    pass


class ExitError(BenchError):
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
NODESET = re.compile(r"(?im)^\.nodeset\b(.*)\n((?:\+.*\n)*)")
ENTRY = re.compile(r"(v\([^()\s]+\))\s*=\s*(\{[^{}]*\}|[^\s{}]+)", re.I)
STARTS = "warm.ic"
COLD = ".option noopiter"

# nodes preset from the first operating point: every node for a deck that
# stays in one DAC state, the OTA's alone for one that changes state (xota.n
# in the schematic, xota_n in a flat netlist, and the OTA's nets that are the
# integrator's own, with their RC pieces)
EVERY = re.compile(r"^v\(", re.I)
STILL = re.compile(r"^v\(xdut\.(?:xota[._]|(?:cmfb_ctl|xp|xn|yp|yn)(?:__\w+)?\))", re.I)
WARM = {"op": STILL, "dac": STILL, "noise": STILL}


def own_nodesets(text: str, starts: dict[str, str]) -> str:
    """The deck's own nodesets, without those on nodes that the warm start presets."""
    def one(match):
        card = match.group(1) + " " + " ".join(line[1:] for line in match.group(2).splitlines())
        if ENTRY.sub("", card).strip():
            raise BenchError(f"a .nodeset card of the deck is not read: {card.strip()}")
        kept = [f".nodeset {node}={value}" for node, value in ENTRY.findall(card) if node.lower() not in starts]
        return "".join(line + "\n" for line in kept)
    return NODESET.sub(one, text)


def compose(deck: str, header: pathlib.Path, netlist: pathlib.Path, aid: str = "",
            starts: dict[str, str] | None = None, extracted: bool = False) -> str:
    text = inline(deck)
    if starts:
        text = own_nodesets(text, starts)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    if extracted:
        if starts:
            raise BenchError("an extracted run takes no starting values")
        presets = [ITERATIONS] + ([] if NOISE.search(text) else [KLU])
    else:
        presets = [f".nodeset {node}={value}" for node, value in starts.items()] if starts else [COLD]
    # an aid's .param comes last, where it overrides the harness's
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, *presets, aid, ".end", ""])


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

CELL = "integrator"
KLU = ".option klu"
# The reduced integrator's cold operating point at tt gave up after ngspice's default 100 iterations in each
# homotopy and fell to the transient op (167 uA against 229 uA) in two of three netlists reduced from one
# layout; with 1,000 dynamic gmin stepping finished in both (5 and 88 s), and failed again on the third.
ITERATIONS = ".option itl1=1000"
NOISE = re.compile(r"(?im)^\s*noise\s")
# ngspice's own notes, so that a title naming the transient op is not read as one
TRANSIENT = re.compile(r"^\s*(?:note\s*:\s*)?transient op\b", re.I)
SQRT = re.compile(r"^error: \S+ out of range for sqrt$", re.I)
BODY = re.compile(r"^in line b\.\S+\.brbody\w*$", re.I)


def extracted(text: str) -> bool:
    """True when the integrator instantiates no subcircuit of its own file (the command's extraction
    and the reduction are flat), False for the schematic's hierarchy."""
    try:
        netlist = surgery.parse(text)
    except surgery.SurgeryError as error:
        raise BenchError(f"the netlist is not read: {error}") from None
    cell = netlist.subckts.get(CELL)
    if cell is None:
        raise BenchError(f"the netlist defines no subcircuit {CELL}")
    if not cell.elements:
        raise BenchError(f"subcircuit {CELL} holds no device")
    return not any(element.kind == "x" and element.model in netlist.subckts for element in cell.elements)


def extracted_errors(output: str) -> tuple[list[str], int]:
    """The errors that void an extracted run, and the count of resistor-body errors, which do not. The
    direct Newton attempt puts tens of volts across a res_xhigh_po unit now and then, whose body then
    turns negative, and with enable_noisy_r ngspice reports the root of it and goes on to the same
    solution (the OTA bench's cold mode counts these the same way). A transient op voids the run."""
    lines = [line.strip() for line in output.splitlines()]
    found, bodies = [], 0
    for index, line in enumerate(lines):
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if SQRT.match(line) and BODY.match(following):
            bodies += 1
        elif ERROR.search(line) or TRANSIENT.search(line):
            found.append(line)
    return found, bodies


# ------------------------------------------------------------------------------
# Operating-point windows
# ------------------------------------------------------------------------------

WINDOWS = ROOT / "benches" / "windows.json"
OUTPUT_CM_V = 0.050
SUMMING_V = 0.010
INNER_V = 0.050
INNER = ("xp", "xn", "yp", "yn")

# readings on the harness's nets, the outputs against vocm and the summing
# nodes against vcmi
LABELLED = {"outcm": "(v(voutp) + v(voutn)) / 2 - v(vocm)",
            "vxp": "v(xdut.vxp) - v(cm)", "vxn": "v(xdut.vxn) - v(cm)",
            **{net: f"v(xdut.{net})" for net in INNER}}
ANALYSIS = re.compile(r"^\s*(op|ac|tran|noise|dc)\b", re.I)
READING = re.compile(r"^\s*window_(\d+)_(\w+)\s*=\s*(.*?)\s*$", re.M)


class WindowError(BenchError):
    pass


def reading(point: int, probes: dict[str, str], start: bool = False) -> list[str]:
    """Control lines that print every window reading of one operating point; start reads a transient's
    first point."""
    lines = []
    for name, expression in probes.items():
        if start:
            expression = re.sub(r"(v\([^()]*\))", r"\1[0]", expression)
        lines += [f"let window_value = {expression}", f'echo "window_{point}_{name} = $&window_value"']
    return lines


def watched(deck: str, probes: dict[str, str] = LABELLED) -> tuple[str, int]:
    """The deck with window readings after each op and at the start of each transient, and an op of its
    own before a first analysis of another kind; returns the deck and the number of operating points
    read."""
    match = CONTROL.search(deck)
    if not match:
        raise BenchError("the deck has no .control block to read its operating point")
    lines, points = [], 0
    for line in match.group(0).splitlines():
        analysis = ANALYSIS.match(line)
        kind = analysis.group(1).lower() if analysis else ""
        if kind and kind not in ("op", "tran") and points == 0:
            points += 1
            lines += ["op", *reading(points, probes)]
        lines.append(line)
        if kind in ("op", "tran"):
            points += 1
            lines += reading(points, probes, start=kind == "tran")
    if not points:
        raise BenchError("the deck runs no analysis whose operating point can be read")
    return deck[:match.start()] + "\n".join(lines) + deck[match.end():], points


def windows(path: pathlib.Path = WINDOWS) -> dict[str, tuple[float, float]]:
    """Each window as its least and greatest reading: the inner nets' from the generated file, the output
    common mode and the summing nodes from their fixed offsets."""
    if not path.is_file():
        raise BenchError(f"no window file {path}")
    try:
        ranges = json.loads(path.read_text())["nets"]
        found = {net: (float(ranges[net][0]), float(ranges[net][1])) for net in INNER}
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise BenchError(f"{path} is not read: {error!r}") from None
    limits = {"outcm": (-OUTPUT_CM_V, OUTPUT_CM_V), "vxp": (-SUMMING_V, SUMMING_V), "vxn": (-SUMMING_V, SUMMING_V)}
    for net, (least, greatest) in found.items():
        if not (math.isfinite(least) and math.isfinite(greatest) and least <= greatest):
            raise BenchError(f"{path}: the range of {net} is {least} to {greatest}")
        limits[net] = (least - INNER_V, greatest + INNER_V)
    return limits


def readings(output: str) -> dict[tuple[int, str], float]:
    """Every window reading that a run printed, by operating point and name; an unread value fails."""
    found = {}
    for point, name, value in READING.findall(output):
        try:
            number = float(value)
        except ValueError:
            raise WindowError(f"window reading {name} of operating point {point} is not a number: {value}") \
                from None
        if not math.isfinite(number):
            raise WindowError(f"window reading {name} of operating point {point} is {value}")
        found[(int(point), name)] = number
    return found


def check(output: str, points: int, limits: dict[str, tuple[float, float]]) -> None:
    """Every reading of every operating point inside its window; a missing reading fails."""
    found = readings(output)
    for point in range(1, points + 1):
        for name, (least, greatest) in limits.items():
            if (point, name) not in found:
                raise WindowError(f"no window reading {name} of operating point {point}")
            value = found[(point, name)]
            if not least <= value <= greatest:
                raise WindowError(f"operating point {point} is outside its window: {name} = {value:.6g} V, "
                                  f"window {least:.6g} to {greatest:.6g} V")


def seed(deck: str) -> str:
    """The deck cut to its first operating point, whose node voltages it writes."""
    if not CONTROL.search(deck):
        raise BenchError("the deck has no .control block to start warm")
    return CONTROL.sub(f".control\nset noaskquit\nop\nwrnodev {STARTS}\n.endc", deck, count=1)


def nodesets(path: pathlib.Path, nodes: re.Pattern) -> dict[str, str]:
    """The voltages that wrnodev wrote of the nodes chosen; a line that is not a node voltage fails."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        voltages = drops.read_nodes(path)
    except drops.DropError as error:
        raise BenchError(str(error)) from None
    starts = {f"v({name})": repr(value) for name, value in voltages.items() if nodes.match(f"v({name})")}
    if not starts:
        raise BenchError(f"{path} holds none of the nodes to preset")
    return starts


def errors(output: str) -> list[str]:
    return [line.strip() for line in output.splitlines() if ERROR.search(line)]


def ignored(output: str) -> list[str]:
    """The nodes of every preset that ngspice ignored, or the whole warning where it names none."""
    found = []
    for line in output.splitlines():
        match = IGNORED.match(line)
        if match:
            found.append(match.group(1) or line.strip())
    return found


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
    missing = ignored(output)
    if missing:
        raise BenchError(f"ngspice ignored the preset of {', '.join(missing)}, no such node; "
                         f"see {folder / (name + '.log')}")
    if result.returncode != 0:
        raise ExitError(f"ngspice exit {result.returncode}; see {folder / (name + '.log')}")
    return output


def simulate(deck: str, header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path,
             expect: tuple[str, ...] = (), name: str = "run", warm: re.Pattern | None = None,
             extracted: bool = False, probes: dict[str, str] = LABELLED, watch: bool = True) -> dict[str, float]:
    """Runs a deck with each aid in turn until a run reports no error; returns its figures. With warm,
    the nodes it matches are preset from the deck's first operating point. An extracted run is cold and
    reads probes at each operating point against the windows, unless watch is off (a comparison of
    netlists outside sign-off)."""
    watch = extracted and watch
    if extracted and warm:
        raise BenchError("an extracted run is not started warm")
    if watch:
        limits = windows()
        deck, points = watched(deck, probes)
    seen = []
    for number, aid in enumerate(AIDS):
        starts = None
        if warm:
            (folder / STARTS).unlink(missing_ok=True)
            found = errors(ngspice(compose(seed(deck), header, netlist, aid), folder, f"{name}_{number}_seed"))
            if found:
                seen.append(f"aid {number}, first operating point: {found[0]}")
                continue
            starts = nodesets(folder / STARTS, warm)
        # An extracted operating point that ngspice gives up on ends the run with exit 1 (the reduced
        # integrator at tt: timestep too small in the transient op); the next aid may find it.
        try:
            output = ngspice(compose(deck, header, netlist, aid, starts, extracted), folder, f"{name}_{number}")
        except ExitError as error:
            if not extracted:
                raise
            seen.append(f"aid {number}: {error}")
            continue
        found, bodies = extracted_errors(output) if extracted else (errors(output), 0)
        if found:
            seen.append(f"aid {number}: {found[0]}")
            continue
        if watch:
            check(output, points, limits)
        values = {figure: value for figure, value in figures(output).items() if not figure.startswith("window_")}
        missing = [figure for figure in expect if figure not in values]
        if missing:
            raise BenchError(f"the deck printed no {', '.join(missing)}; see {folder / f'{name}_{number}.log'}")
        values["op_aid"] = number
        if extracted:
            values["body_errors"] = bodies
        return values
    raise BenchError(f"every aid left an error: {'; '.join(seen)}")


# an extracted transient lasts as long as its reading
SHORT = {"dac_tran": ("tran 0.5n 125n 0 0.2n", "tran 0.5n 87.5n 0 0.2n")}


def shortened(name: str, deck: str) -> str:
    """The deck's short extracted form, where it has one."""
    if name not in SHORT:
        return deck
    long, short = SHORT[name]
    if deck.count(long) != 1:
        raise BenchError(f"the {name} deck holds its long form '{long}' {deck.count(long)} times, not once")
    return deck.replace(long, short)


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
        flat = extracted(netlist.read_text())
        text = shortened(argv[0], deck.read_text()) if flat else deck.read_text()
        values = simulate(text, header, netlist, folder, warm=None if flat else WARM.get(argv[0]), extracted=flat)
    except BenchError as error:
        print(f"run_deck.py: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
