# ==============================================================================
# __main__.py  reduces an extracted cell netlist
# ==============================================================================

import argparse
import json
import pathlib
import sys
import time

from .reduce import DEGREE, LIMIT_MV, RHO, SPAN_MV, ReductionError, match_currents, read, reduce, refuse, report, spice


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tulka.netlist", description="Reduces an extracted netlist")
    parser.add_argument("cell")
    parser.add_argument("--extracted", type=pathlib.Path, required=True, help="the netlist of signoff extract")
    parser.add_argument("--currents", type=pathlib.Path, required=True,
                        help="terminal currents of the schematic, from benches/terminal_currents.py")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--rho", type=float, default=RHO)
    parser.add_argument("--degree", type=int, default=DEGREE)
    parser.add_argument("--span", type=float, default=SPAN_MV, help="mV within which fingers' pieces are joined")
    args = parser.parse_args(argv)

    started = time.process_time()
    try:
        text = args.extracted.read_text()
        record = json.loads(args.currents.read_text())
        circuit = read(text, args.cell)
        currents, states = match_currents(circuit, record)
        result = reduce(circuit, currents, args.rho, args.degree, args.span, states=states)
        lines = report(result)
        try:
            refuse(result)
        except ReductionError:
            print("\n".join(lines), file=sys.stderr)
            raise
    except (ReductionError, OSError, json.JSONDecodeError) as error:
        print(f"reduce {args.cell}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(spice(result, str(args.extracted), "python -m tulka.netlist (src/tulka/netlist/reduce.py)"))
    lines.append(f"limit {LIMIT_MV:g} mV, every net within it; {time.process_time() - started:.1f} s")
    args.out.with_suffix(".report").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
