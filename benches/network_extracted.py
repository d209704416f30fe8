#!/usr/bin/env python3
# ==============================================================================
# network_extracted.py  dac bench on the extracted network in the integrator
# ==============================================================================
"""The dac bench on the schematic integrator and on the same integrator with
its network swapped for the network that signoff extract wrote (R and C).

    PYTHONPATH=src build/venv/bin/python benches/network_extracted.py \\
        --extracted build/extracted/network.spice --out build/network_extracted

The OTA stays the merged schematic in both runs, so the difference is the
network's layout alone: wiring resistance in series with each level current,
the switches and drivers drawn finger by finger, and the capacitance of n1,
n2 and the summing nodes. Samples, when asked for, are fixed seeds 1 to N of
the typical corner; the extracted network's devices draw their own mismatch,
so a sample of one netlist does not pair with the same seed of the other.
"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from tulka.blocks import Integrator, load, load_network  # noqa: E402
from tulka.netlist import surgery  # noqa: E402
from tulka.decks import Corner, bench_module, run  # noqa: E402

FIGURES = ("level_plus_ua", "level_minus_ua", "mismatch_pct", "raw_mismatch_pct", "inl_pct", "zero_na")


class SpliceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def written(netlist: surgery.Netlist) -> str:
    """A parsed netlist as text again, cards first, then every subcircuit."""
    lines = list(netlist.cards)
    for cell in netlist.subckts.values():
        keyed = [param for param in cell.params if not param.lower().startswith(".param")]
        lines.append(" ".join([".subckt", cell.name, *cell.ports, *keyed]))
        lines += [param for param in cell.params if param.lower().startswith(".param")]
        lines += [element.line() for element in cell.elements]
        lines.append(f".ends {cell.name}")
    lines += [element.line() for element in netlist.elements]
    return "\n".join(lines) + "\n"


def splice(schematic: str, extracted: str, cell: str = "network") -> str:
    """The schematic with cell's subcircuit replaced by the extracted one, its instances rewired by port
    name. Both are read by the surgery's parser, so an unread line of either is an error."""
    try:
        ours = surgery.parse(schematic)
    except surgery.SurgeryError as error:
        raise SpliceError(f"the schematic: {error}") from None
    try:
        theirs = surgery.parse(extracted)
    except surgery.SurgeryError as error:
        raise SpliceError(f"the extracted netlist: {error}") from None
    if cell not in ours.subckts:
        raise SpliceError(f"the schematic has no subcircuit {cell}")
    if cell not in theirs.subckts:
        raise SpliceError(f"the extracted netlist has no subcircuit {cell}")
    old_ports, new_ports = ours.subckts[cell].ports, theirs.subckts[cell].ports
    if sorted(old_ports) != sorted(new_ports):
        raise SpliceError(f"the extracted {cell} has the ports {' '.join(new_ports)}, the schematic's "
                          f"{' '.join(old_ports)}")

    # the extraction's subcircuits replace the schematic's of the same name
    ours.subckts.update(theirs.subckts)
    count = 0
    for parent in ours.subckts.values():
        for element in parent.elements:
            if element.kind != "x" or element.model != cell:
                continue
            if len(element.nodes) != len(old_ports):
                raise SpliceError(f"instance {element.name} of {cell} has {len(element.nodes)} nets for "
                                  f"{len(old_ports)} ports")
            by_port = dict(zip(old_ports, element.nodes))
            element.nodes = [by_port[port] for port in new_ports]
            count += 1
    if count == 0:
        raise SpliceError(f"the schematic holds no instance of {cell}")
    ours.cards += [card for card in theirs.cards if card not in ours.cards]
    return written(ours)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def one(deck: str, netlist: str, folder: pathlib.Path, corner: Corner) -> dict[str, float]:
    values = run(deck, netlist, folder, corner, expect=FIGURES, warm=bench_module("run_deck").WARM["dac"])
    return {figure: values[figure] for figure in FIGURES}


def three_sigma(values: list[float]) -> float:
    mean = sum(values) / len(values)
    return 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(values: list[float]) -> float:
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def table(results: dict[str, dict[str, float]]) -> list[str]:
    names = list(results)
    lines = ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for figure in FIGURES:
        lines.append(f"| {figure} | " + " | ".join(f"{results[name][figure]:.5g}" for name in names) + " |")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="dac bench on the schematic and the extracted network")
    parser.add_argument("--extracted", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "network_extracted")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    if not args.extracted.is_file():
        print(f"network_extracted.py: no extracted netlist {args.extracted}", file=sys.stderr)
        return 1
    schematic = Integrator(json.dumps(load()), load_network()).spice()
    try:
        netlists = {"schematic": schematic, "extracted": splice(schematic, args.extracted.read_text())}
    except SpliceError as error:
        print(f"network_extracted.py: {error}", file=sys.stderr)
        return 1
    deck = (ROOT / "benches" / "dac.sp").read_text()
    out = args.out.resolve()

    jobs = {}
    for name in netlists:
        jobs[(name, None)] = Corner()
        for seed in range(1, args.samples + 1):
            jobs[(name, seed)] = Corner(seed=seed)
    results: dict = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {pool.submit(one, deck, netlists[name], out / name / corner.name, corner): (name, seed)
                   for (name, seed), corner in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except bench_module("run_deck").BenchError as error:
                name, seed = futures[future]
                print(f"network_extracted.py: {name}, seed {seed}: {error}", file=sys.stderr)
                return 1

    print("\n".join(table({name: results[(name, None)] for name in netlists})))
    if args.samples:
        for name in netlists:
            spread = [results[(name, seed)]["mismatch_pct"] for seed in range(1, args.samples + 1)]
            print(f"{name}: mismatch_pct 3 sigma of {args.samples} samples = {three_sigma(spread):.4g}, "
                  f"worst {worst(spread):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
