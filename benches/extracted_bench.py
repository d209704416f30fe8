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
reported with its figures.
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

run_deck = bench_module("run_deck")

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def one(job: tuple) -> tuple[str, dict[str, float]]:
    bench, netlist, corner, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = prepare_files(netlist.read_text(), folder, corner)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    seen = []
    for number, aid in enumerate(run_deck.AIDS):
        name = f"{bench}_{number}"
        try:
            output = run_deck.ngspice(run_deck.compose(deck, header, cells, aid, extracted=True), folder, name)
        except run_deck.ExitError as error:
            seen.append(f"aid {number}: {error}")
            continue
        except run_deck.BenchError as error:
            raise BenchError(f"{bench} {corner.name}: {error}") from None
        found, body_errors = run_deck.extracted_errors(output)
        if found:
            seen.append(f"aid {number}: {found[0]}")
            continue
        break
    else:
        raise BenchError(f"{bench} {corner.name}: every aid left an error: {'; '.join(seen)}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = run_deck.figures(output)
    if not values:
        raise BenchError(f"{bench} {corner.name}: the deck printed no figure; see {folder / (name + '.log')}")
    values["op_aid"] = number
    values["body_errors"] = body_errors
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
    args = parser.parse_args(argv)
    corners = [Corner(process, rescap, float(temp), float(vdd))
               for process, rescap, temp, vdd in (args.corner or [("tt", "typical", 27, 1.4)])]
    jobs = [(bench, args.netlist.resolve(), corner, (args.out / bench / corner.name).resolve())
            for bench in args.bench for corner in corners]
    failed = []
    with ProcessPoolExecutor(max_workers=max(1, min(args.workers, len(jobs)))) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for future in futures:
            try:
                name, values = future.result()
            except (BenchError, OSError) as error:
                failed.append(str(error))
                continue
            for figure, value in values.items():
                print(f"{name} {figure} = {value:.10g}")
    for error in failed:
        print(f"extracted_bench.py: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
