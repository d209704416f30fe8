# ==============================================================================
# plots.py  figures of the gm/ID tables for doc/device_tables.rst
# ==============================================================================

import argparse
import pathlib

import matplotlib
import numpy as np

from .sweep import COLUMNS, GRIDS
from .tables import Tables

# no display in CI or on the sign-off machine
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNER_TEMPS = (("ss", -40), ("tt", 27), ("ff", 125))
SOURCE = "python -m tulka.sizing.plots, from the tables of make tables"


def gm_id_figure(tables: Tables, path: pathlib.Path) -> None:
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6), sharey=True)
    for axis, (device, grid) in zip(axes, GRIDS.items()):
        table = tables.table(device, "tt")
        for length in grid.lengths:
            curve = table.grid[list(table.axes["l"]).index(length), list(table.axes["temp"]).index(27),
                               0, list(table.axes["vds"]).index(0.5)]
            id_w, gm_id = curve[:, COLUMNS.index("id_w")], curve[:, COLUMNS.index("gm_id")]
            keep = (id_w > 1e-12) & np.isfinite(gm_id)
            axis.semilogx(id_w[keep] * 1e6, gm_id[keep], label=f"L = {length:g} um")
        axis.set_title(f"{device}, tt, 27 C, Vsb = 0, |Vds| = 0.5 V", fontsize=9)
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("gm/ID (1/V)")
    figure.text(0.99, 0.01, SOURCE, ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def native_figure(tables: Tables, path: pathlib.Path) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.8))
    vsb = np.linspace(0.0, 1.2, 25)
    for corner, temp in CORNER_TEMPS:
        for density, style in ((0.1e-6, "-"), (1e-6, "--")):
            vgs = [tables.at("nfet_03v3_nvt", corner, 0.5, temp, value, 0.2, "vgs", id_w=density) for value in vsb]
            axis.plot(vsb, vgs, style, label=f"{corner}, {temp} C, {density * 1e6:g} uA/um")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("Vsb (V)")
    axis.set_ylabel("Vgs (V)")
    axis.set_title("nfet_03v3_nvt, L = 0.5 um, W = 2 um, Vds = 0.2 V", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.text(0.99, 0.01, SOURCE, ha="right", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main() -> None:
    parser = argparse.ArgumentParser(description="figures of the gm/ID tables")
    parser.add_argument("--tables", type=pathlib.Path, default=pathlib.Path("build/tables"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/figures"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    tables = Tables(args.tables)
    gm_id_figure(tables, args.out / "gm_id.png")
    native_figure(tables, args.out / "native_vgs_vsb.png")
    print(f"wrote {args.out / 'gm_id.png'} and {args.out / 'native_vgs_vsb.png'}")


if __name__ == "__main__":
    main()
