# ==============================================================================
# terminal_currents.py  DC terminal currents of the drawn schematic
# ==============================================================================
"""Terminal currents of every device of the drawn integrator at tt, for the reduction.

    PYTHONPATH=src build/venv/bin/python benches/terminal_currents.py --cells ota network integrator

The drawn schematic (one line for each finger) is flattened and run in the
op bench's harness at tt, 27 C and 1.4 V, in the zero, +1 and -1 states.
Each finger's current is read from its kit model (|id| of the MOS, |i| of a
resistor unit's head) and enters the terminal at the higher voltage. Gate and
bulk currents are taken as zero. The currents are written for each cell with
the net names that signoff extract gives it (x1/n as x1_n, port nets by port).
"""

import argparse
import json
import pathlib
import sys

from tulka.decks import Corner, bench_module
from tulka.decks import prepare as prepare_files
from tulka.netlist import surgery

run_deck = bench_module("run_deck")
drops = run_deck.drops

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "integrator"
STATES = {"zero": (0, 0, 1), "plus": (1, 0, 0), "minus": (0, 1, 0)}
PORTS = "vinp vinn voutp voutn vrefp vrefn vocm up dn rz ibias vdd vss"


class CurrentError(Exception):
    pass


def probe(device: surgery.Element) -> str | None:
    """The vector of a finger's current in its kit model, or None for a capacitor."""
    if "fet" in device.model:
        return f"@m.xdut.{device.name}.m{device.model}[id]"
    if "res_xhigh_po" in device.model:
        return f"@r.xdut.{device.name}.rend1[i]"
    if "cap_mim" in device.model:
        return None
    raise CurrentError(f"no current reading for {device.name}, model {device.model}")


def deck(flat: surgery.Flat) -> str:
    lines = ["* terminal currents of the drawn integrator",
             (ROOT / "benches" / "harness.sp").read_text(),
             "vup up 0 {su*vdd}", "vdn dn 0 {sd*vdd}", "vrz rz 0 {sz*vdd}",
             f"xdut {PORTS} {TOP}", ".control", "set noaskquit"]
    for state, (up, down, zero) in STATES.items():
        lines += [f"alterparam su={up}", f"alterparam sd={down}", f"alterparam sz={zero}", "reset", "op",
                  f"wrnodev {state}.ic", "let supply = -i(vdd)", f'echo "idd_{state} = $&supply"',
                  "let reference = -i(vrp)", f'echo "irefp_{state} = $&reference"']
        for number, device in enumerate(flat.devices):
            vector = probe(device)
            if vector:
                lines += [f"let i = abs({vector})", f'echo "i_{state}_{number} = $&i"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(flat: surgery.Flat, folder: pathlib.Path) -> tuple[dict[str, dict[str, list[float]]], dict]:
    """Per device and state, the current into each terminal (A), and the currents of vdd and vrefp."""
    cells = flat.spice(TOP)
    header, netlist = prepare_files(cells, folder, Corner())
    text = run_deck.compose(deck(flat), header, netlist)
    output = run_deck.ngspice(text, folder, "currents")
    found = run_deck.errors(output)
    if found:
        raise CurrentError(f"ngspice reported {found[0]}; see {folder / 'currents.log'}")
    values = run_deck.figures(output)
    result: dict[str, dict[str, list[float]]] = {device.name: {} for device in flat.devices}
    sources = {}
    for state in STATES:
        try:
            sources[state] = {"idd": values[f"idd_{state}"], "irefp": values[f"irefp_{state}"]}
        except KeyError as error:
            raise CurrentError(f"ngspice printed no {error.args[0]}") from None
        nodes = drops.read_nodes(folder / f"{state}.ic")

        def voltage(net: str) -> float:
            if net in surgery.GLOBAL:
                return 0.0
            key = f"xdut.{net}" if f"xdut.{net}" in nodes else net
            if key not in nodes:
                raise CurrentError(f"ngspice wrote no voltage of {net} in the {state} state")
            return nodes[key]

        for number, device in enumerate(flat.devices):
            flows = [0.0] * len(device.nodes)
            if probe(device):
                name = f"i_{state}_{number}"
                if name not in values:
                    raise CurrentError(f"ngspice printed no current of {device.name} in the {state} state")
                current = values[name]
                first, second = (0, 2) if "fet" in device.model else (0, 1)
                if voltage(device.nodes[first]) >= voltage(device.nodes[second]):
                    flows[first], flows[second] = current, -current
                else:
                    flows[first], flows[second] = -current, current
            result[device.name][state] = flows
    return result, sources


def instance(schematic: surgery.Netlist, cell: str) -> tuple[str, dict[str, str]]:
    """The path of a cell's instance under the top cell and the top net on each of its ports."""
    if cell == TOP:
        return "", {}
    found = [element for element in schematic.subckts[TOP].elements if element.kind == "x" and element.model == cell]
    if len(found) != 1:
        raise CurrentError(f"{TOP} holds {len(found)} instances of {cell}, the reduction needs one")
    ports = schematic.subckts[cell].ports
    return found[0].name, {net: port for port, net in zip(ports, found[0].nodes)}


def cell_currents(flat: surgery.Flat, schematic: surgery.Netlist, cell: str,
                  currents: dict[str, dict[str, list[float]]]) -> list[dict]:
    """The devices of one cell with the extraction's names of their nets."""
    path, outer = instance(schematic, cell)
    prefix = f"{TOP}/{path}/" if path else f"{TOP}/"
    devices = []
    for device in flat.devices:
        if not flat.origins[device.name].startswith(prefix):
            continue
        nets = []
        for net in device.nodes:
            if path and net.startswith(f"{path}."):
                net = net[len(path) + 1:]
            elif path:
                if net not in outer:
                    raise CurrentError(f"{device.name} of {cell} is on {net}, which is no port of {path}")
                net = outer[net]
            nets.append(net.replace(".", "_"))
        params = dict(token.split("=", 1) for token in device.params if "=" in token)
        devices.append({"name": device.name, "model": device.model, "w": float(params.get("w", 0)),
                        "l": float(params.get("l", 0)), "nets": nets, "currents": currents[device.name]})
    if not devices:
        raise CurrentError(f"no device of {cell} in the schematic")
    return devices


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", type=pathlib.Path, default=ROOT / "build" / "spice" / "integrator_drawn.spice")
    parser.add_argument("--cells", nargs="+", default=["ota", "network", "integrator"])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "reduced")
    args = parser.parse_args(argv)
    try:
        schematic = surgery.parse(args.schematic.read_text())
        flat = surgery.flatten(schematic, TOP)
        currents, sources = simulate(flat, (args.out / "currents").resolve())
        for cell in args.cells:
            record = {"generated": f"by benches/terminal_currents.py from {args.schematic}",
                      "corner": "tt typical 27 1.4", "states": list(STATES), "sources": sources,
                      "devices": cell_currents(flat, schematic, cell, currents)}
            (args.out / f"{cell}.currents.json").write_text(json.dumps(record, indent=1) + "\n")
            total = sum(abs(flow) for device in record["devices"] for flow in device["currents"]["zero"]) / 2
            print(f"{cell}: {len(record['devices'])} devices, {1e6 * total:.2f} uA summed over their fingers "
                  f"in the zero state")
    except (CurrentError, surgery.SurgeryError, run_deck.BenchError, drops.DropError, OSError) as error:
        print(f"terminal_currents.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
