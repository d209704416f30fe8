# ==============================================================================
# extracted_bench.py  integrator benches on a given extracted netlist
# ==============================================================================
"""Runs integrator decks on one netlist at the corners given, outside sign-off.

    PYTHONPATH=src build/venv/bin/python benches/extracted_bench.py --netlist build/reduced/integrator.spice \
        --bench op --bench dac --corner tt typical 27 1.4 --corner ff low 125 1.3 --out build/second/reduced

Each deck is composed and judged as benches/run_deck.py composes and judges
an extracted run (KLU but for noise, only the harness's nodesets, the direct
Newton attempt kept, resistor-body errors counted, a transient op an error),
with its convergence aids in turn, but without the operating-point windows:
this bench compares netlists, and at ff, 125 C and 1.3 V the schematic's own
zero state lies outside the summing-node window. Every run has its own
folder and one ngspice thread, and its user time, reading included, is
reported with its figures. With --seed every piece of every inner net starts
at that net's voltage in the flattened schematic's zero state at the same
corner, which the sign-off's runners do not do.
"""

import argparse
import os
import pathlib
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from tulka.decks import Corner, bench_module
from tulka.decks import prepare as prepare_files
from tulka.netlist import reduce as reduction
from tulka.netlist import surgery

run_deck = bench_module("run_deck")

ROOT = pathlib.Path(__file__).resolve().parent.parent


SCHEMATIC = ROOT / "build" / "spice" / "integrator_drawn.spice"
ZERO_STATE = """* zero state of the flattened schematic
.include $ROOT/benches/harness.sp
vup up 0 0
vdn dn 0 0
vrz rz 0 {vdd}
xdut vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss integrator
.control
set noaskquit
op
wrnodev zero.ic
.endc
.end
"""


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Start from the schematic
# ------------------------------------------------------------------------------

def schematic_voltages(corner: Corner, folder: pathlib.Path) -> dict[str, float]:
    """Each inner net's voltage in the flattened schematic's zero state at the corner, by the extraction's
    name of the net (x1/n as x1_n)."""
    flat = surgery.flatten(surgery.parse(SCHEMATIC.read_text()), "integrator")
    header, cells = prepare_files(flat.spice("integrator"), folder, corner)
    output = run_deck.ngspice(run_deck.compose(ZERO_STATE, header, cells), folder, "zero")
    found = run_deck.errors(output)
    if found:
        raise BenchError(f"the schematic's zero state at {corner.name}: {found[0]}")
    nodes = run_deck.drops.read_nodes(folder / "zero.ic")
    return {name[len("xdut."):].replace(".", "_"): value for name, value in nodes.items() if name.startswith("xdut.")}


def seeded(netlist: str, voltages: dict[str, float]) -> list[str]:
    """A nodeset on every piece of every inner net at that net's schematic voltage. Ports, and so every node
    that only the harness's sources touch, get none."""
    circuit = reduction.read(netlist, "integrator")
    net_of = reduction.nets(circuit)
    lines = [f".nodeset v(xdut.{node})={voltages[net]!r}" for node, net in sorted(net_of.items())
             if net in voltages and net not in circuit.ports]
    if not lines:
        raise BenchError("no piece of the netlist is on a net of the schematic")
    return lines


def one(job: tuple) -> tuple[str, dict[str, float]]:
    bench, netlist, corner, folder, seed = job
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    header, cells = prepare_files(text, folder, corner)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if seed:
        starts = seeded(text, schematic_voltages(corner, folder / "schematic"))
        deck = deck.replace("\n.control\n", "\n" + "\n".join(starts) + "\n.control\n", 1)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        values = run_deck.simulate(deck, header, cells, folder, name=bench, extracted=True, watch=False)
    except run_deck.BenchError as error:
        raise BenchError(f"{bench} {corner.name}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not set(values) - {"op_aid", "body_errors"}:
        raise BenchError(f"{bench} {corner.name}: the deck printed no figure; see {folder}")
    values["user_s"] = after.ru_utime - before.ru_utime
    values["wall_s"] = time.monotonic() - started
    return f"{bench} {corner.name}", values


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=pathlib.Path, required=True)
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--corner", nargs=4, action="append", metavar=("PROCESS", "RESCAP", "TEMP", "VDD"))
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--seed", action="store_true", help="start every operating point from the flattened "
                        "schematic's zero state at the same corner")
    args = parser.parse_args(argv)
    corners = [Corner(process, rescap, float(temp), float(vdd))
               for process, rescap, temp, vdd in (args.corner or [("tt", "typical", 27, 1.4)])]
    jobs = [(bench, args.netlist.resolve(), corner, (args.out / bench / corner.name).resolve(), args.seed)
            for bench in args.bench for corner in corners]
    failed = []
    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for future in futures:
            try:
                name, values = future.result()
            except (BenchError, OSError, reduction.ReductionError, surgery.SurgeryError) as error:
                failed.append(str(error))
                continue
            for figure, value in values.items():
                print(f"{name} {figure} = {value:.10g}")
    for error in failed:
        print(f"extracted_bench.py: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
