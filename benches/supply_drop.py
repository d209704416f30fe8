#!/usr/bin/env python3
# ==============================================================================
# supply_drop.py  supply drops of an extracted block in the integrator
# ==============================================================================
"""Operating points of the integrator at one corner with one block as signoff
extract wrote it, and the drop of each supply net from its pin to the
farthest piece, in each DAC state.

    PYTHONPATH=src build/venv/bin/python benches/supply_drop.py --cell ota \\
        --extracted build/extracted/ota.spice --out build/supply_drop/ota

A block below the integrator is spliced into the schematic integrator by port
name, where every instance of it is measured, and the integrator is taken
whole. vrefp and vrefn carry the level current only in the +1 and -1
states, so each net's figure is its worst over the three. The last column
gives the part of the worst piece's drop that lies in its own device's
contacts, from the terminal to the wire it is most strongly joined to.
wrnodev writes six significant digits, so a drop is read to 10 uV on a net
above 1 V and to 1 uV below it.
"""

import argparse
import json
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from tulka.blocks import Integrator, load, load_network  # noqa: E402
from tulka.checks import drops  # noqa: E402
from tulka.decks import Corner, bench_module, prepare  # noqa: E402

# every instance of the block in the integrator
SCOPES = {"booster_n": ("xdut.xota.xcore.xbnn.", "xdut.xota.xcore.xbnp."),
          "booster_p": ("xdut.xota.xcore.xbpn.", "xdut.xota.xcore.xbpp."),
          "cmfb": ("xdut.xota.xcmfb.",), "ota_core": ("xdut.xota.xcore.",), "ota": ("xdut.xota.",),
          "network": ("xdut.xnetwork.",), "integrator": ("xdut.",)}
NETS = {cell: ("vdd", "vss") for cell in SCOPES} | {cell: ("vdd", "vss", "vrefp", "vrefn")
                                                   for cell in ("network", "integrator")}
STATES = ("zero", "plus", "minus")
FIGURES = ("vos_mv", "voutcm_v", "idd_ua", "ivrefp_plus_ua", "ivrefn_minus_ua")


def netlist(cell: str, extracted: str) -> str:
    """The integrator's netlist with cell as extracted."""
    if cell == "integrator":
        return extracted
    schematic = Integrator(json.dumps(load()), load_network()).spice()
    return bench_module("network_extracted").splice(schematic, extracted, cell)


def cold(deck: str, header: pathlib.Path, cells: pathlib.Path, folder: pathlib.Path) -> dict[str, float]:
    """One run that solves every operating point from the harness's few nodesets, with ngspice's direct
    Newton attempt kept, as the OTA bench's cold mode does. The resistor-body errors of gmin stepping are
    counted; any other error fails."""
    run_deck, ota_bench = bench_module("run_deck"), bench_module("ota_schematic")
    text = run_deck.compose(deck, header, cells).replace(f"\n{run_deck.COLD}\n", "\n")
    output = run_deck.ngspice(text, folder, "cold")
    errors = ota_bench.seed_errors(output)
    values = run_deck.figures(output)
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise drops.DropError(f"the deck printed no {', '.join(missing)}; see {folder / 'cold.log'}")
    return values | {"body_errors": errors}


SECTION = re.compile(r"(?ms)^\* (zero|plus|minus) state\b.*?(?=^\* (?:zero|plus|minus) state\b|^\.endc)")
TRANSIENT = re.compile(r"transient op", re.I)
INSTANCE = re.compile(r"^v\(xdut\.", re.I)


def refine(deck: str, header: pathlib.Path, cells: pathlib.Path, folder: pathlib.Path) -> dict[str, float]:
    """Every state again, alone, from the node voltages its first run wrote as nodesets of the integrator's
    nodes. ngspice finds a hard operating point by its transient op, whose currents are not yet a DC
    solution (the zero state of the extracted integrator drew 45 uA more that way), so a state that needs
    the transient op here fails."""
    run_deck, ota_bench = bench_module("run_deck"), bench_module("ota_schematic")
    sections = {match.group(1): match.group(0) for match in SECTION.finditer(deck)}
    missing = [state for state in STATES if state not in sections]
    if missing:
        raise drops.DropError(f"the deck has no section for the {', '.join(missing)} state")
    values: dict[str, float] = {"body_errors": 0}
    for state in STATES:
        starts = run_deck.nodesets(folder / f"{state}.ic", INSTANCE)
        text = run_deck.CONTROL.sub(f".control\nset noaskquit\n{sections[state]}.endc", deck, count=1)
        output = run_deck.ngspice(run_deck.compose(text, header, cells, starts=starts), folder, f"refine_{state}")
        if TRANSIENT.search(output):
            raise drops.DropError(f"the {state} state needed ngspice's transient op again; see "
                                  f"{folder / f'refine_{state}.log'}")
        values["body_errors"] += ota_bench.seed_errors(output)
        values |= run_deck.figures(output)
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise drops.DropError(f"the refined states printed no {', '.join(missing)}")
    return values


def measure(folder: pathlib.Path, cell: str, extracted: str) -> tuple[dict[str, drops.Drop], dict]:
    """The worst piece of each supply over the states and instances, and the part of it in its device's
    own contacts."""
    found, scopes, states = [], {}, {}
    for state in STATES:
        states[state] = drops.read_nodes(folder / f"{state}.ic")
        for scope in SCOPES[cell]:
            for net in NETS[cell]:
                item = drops.drop(states[state], net, net, scope, state)
                found.append(item)
                scopes[item.piece] = scope
    worst = drops.worst(found)
    netlist = drops.links(extracted)
    own = {net: drops.own_drop(netlist, states[item.state], scopes[item.piece], item.piece)
           for net, item in worst.items()}
    return worst, own


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="supply drops of an extracted block in the integrator")
    parser.add_argument("--cell", choices=sorted(SCOPES), required=True)
    parser.add_argument("--extracted", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--solver", choices=("klu", "sparse"), default="klu")
    parser.add_argument("--cold", action="store_true",
                        help="one run, every operating point solved from the harness's nodesets")
    args = parser.parse_args(argv)

    run_deck = bench_module("run_deck")
    try:
        if not args.extracted.is_file():
            raise drops.DropError(f"no extracted netlist {args.extracted}")
        text = netlist(args.cell, args.extracted.read_text())
        folder = args.out.resolve()
        header, cells = prepare(text, folder, Corner())
        if args.solver == "klu":
            header.write_text(header.read_text() + ".option klu\n")
        for state in STATES:
            (folder / f"{state}.ic").unlink(missing_ok=True)
        deck = (ROOT / "benches" / "supply_drop.sp").read_text()
        if args.cold:
            first = cold(deck, header, cells, folder)
        else:
            first = run_deck.simulate(deck, header, cells, folder, FIGURES, warm=run_deck.WARM["op"])
        values = refine(deck, header, cells, folder)
        found, own = measure(folder, args.cell, args.extracted.read_text())
    except (drops.DropError, run_deck.BenchError, bench_module("network_extracted").SpliceError,
            bench_module("ota_schematic").BenchError) as error:
        print(f"supply_drop.py: {error}", file=sys.stderr)
        return 1

    start = f"cold, {first['body_errors']:g} resistor-body errors" if args.cold else f"warm, aid {first['op_aid']:g}"
    print(f"{args.cell} at tt, 27 C, 1.4 V ({args.extracted}, {args.solver}, {start}; each state again from its "
          f"own node voltages, {values['body_errors']:g} resistor-body errors)")
    print(f"first run: idd_ua = {first['idd_ua']:.6g}")
    for figure in FIGURES:
        print(f"{figure} = {values[figure]:.6g}")
    print("\n".join(drops.table(found, own)))
    misses = drops.over(found)
    for miss in misses:
        print(f"over: {miss}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice user s = {used.ru_utime:.1f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
