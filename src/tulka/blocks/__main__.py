# ==============================================================================
# __main__.py  writes the sized blocks' schematics
# ==============================================================================

import argparse
import pathlib

from .network import NETWORK_SIZING, Integrator, Network, load_network
from .ota import BLOCKS, DRAWN, SIZING


def schematic(name: str, sizing: str) -> str:
    """A block's netlist of its primitives and every block below it, as LVS compares it."""
    return DRAWN[name](sizing).spice()


def main() -> None:
    parser = argparse.ArgumentParser(description="schematics of the sized blocks")
    parser.add_argument("--sizing", type=pathlib.Path, default=SIZING)
    parser.add_argument("--network", type=pathlib.Path, default=NETWORK_SIZING)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/spice"))
    args = parser.parse_args()
    sizing = args.sizing.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    for name in BLOCKS:
        path = args.out / f"{name}.spice"
        path.write_text(schematic(name, sizing))
        print(f"built {path}")
    network = load_network(args.network)
    for block in (Network(network), Integrator(sizing, network)):
        path = args.out / f"{block.name}.spice"
        path.write_text(block.spice())
        print(f"built {path}")

    # the drawn integrator's hierarchy, which make integrator-layout compares with its layout
    path = args.out / "integrator_drawn.spice"
    path.write_text(Integrator(sizing, network).drawn_spice())
    print(f"built {path}")


if __name__ == "__main__":
    main()
