# ==============================================================================
# build.py  writes GDS, SPICE and LEF of the listed cells
# ==============================================================================

import argparse
import pathlib

from .cells import CONFIGURATIONS
from .layout import write_gds

GENERATOR = "python -m tulka.build"


def frontend() -> dict:
    """The drawn blocks of the front end, from the OTA's and the network's sizing."""
    from .blocks import DRAWN, Integrator, Network, load, load_network
    import json
    sizing = json.dumps(load())
    network = load_network()
    cells = {name: block(sizing) for name, block in DRAWN.items()}
    cells["network"] = Network(network)
    cells["integrator"] = Integrator(sizing, network)
    return cells


def build(configuration: str, out: pathlib.Path, only: list[str] | None = None) -> list[str]:
    cells = frontend() if configuration == "frontend" else CONFIGURATIONS[configuration]
    names = only or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"no cell {', '.join(unknown)} in configuration {configuration}")
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = cells[name]
        write_gds([cell.gds()], str(out / "gds" / f"{name}.gds"))
        (out / "spice" / f"{name}.spice").write_text(cell.spice())
        (out / "lef" / f"{name}.lef").write_text(cell.lef())
        if hasattr(cell, "rings_json"):
            (out / "gds" / f"{name}.rings.json").write_text(cell.rings_json(f"{GENERATOR} {configuration}"))
    return names


def main() -> None:
    parser = argparse.ArgumentParser(description="write the views of a configuration's cells")
    parser.add_argument("configuration", choices=sorted(CONFIGURATIONS) + ["frontend"])
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build"))
    parser.add_argument("--cell", action="append", help="only this cell (repeatable)")
    args = parser.parse_args()
    for name in build(args.configuration, args.out, args.cell):
        print(f"built {name}")


if __name__ == "__main__":
    main()
