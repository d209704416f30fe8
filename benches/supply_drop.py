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
whole. vrefp and vrefn carry the level current only
in the +1 and -1 states, so each net's figure is its worst over the three.
wrnodev writes six significant digits, so a drop is read to 10 uV on a net
above 1 V and to 1 uV below it.
"""

import argparse
import json
import pathlib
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


def measure(folder: pathlib.Path, cell: str) -> dict[str, drops.Drop]:
    found = []
    for state in STATES:
        nodes = drops.read_nodes(folder / f"{state}.ic")
        for scope in SCOPES[cell]:
            for net in NETS[cell]:
                found.append(drops.drop(nodes, net, net, scope, state))
    return drops.worst(found)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="supply drops of an extracted block in the integrator")
    parser.add_argument("--cell", choices=sorted(SCOPES), required=True)
    parser.add_argument("--extracted", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--solver", choices=("klu", "sparse"), default="klu")
    parser.add_argument("--cold", action="store_true", help="solve every operating point from the start")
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
        values = run_deck.simulate(deck, header, cells, folder, FIGURES,
                                   warm=None if args.cold else run_deck.WARM["op"])
        found = measure(folder, args.cell)
    except (drops.DropError, run_deck.BenchError, bench_module("network_extracted").SpliceError) as error:
        print(f"supply_drop.py: {error}", file=sys.stderr)
        return 1

    start = "cold" if args.cold else "warm"
    print(f"{args.cell} at tt, 27 C, 1.4 V ({args.extracted}, {args.solver}, {start}, aid {values['op_aid']:g})")
    for figure in FIGURES:
        print(f"{figure} = {values[figure]:.6g}")
    print("\n".join(drops.table(found)))
    misses = drops.over(found)
    for miss in misses:
        print(f"over: {miss}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice user s = {used.ru_utime:.1f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
