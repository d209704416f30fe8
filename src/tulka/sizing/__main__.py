# ==============================================================================
# __main__.py  make sizing: sizes, margins and predictions of the OTA
# ==============================================================================

import argparse
import csv
import json
import pathlib
import sys

from .design import DESIGN, DesignError, load
from .ota import Corner, Operating, Prediction, Sizing, booster_choice, corners, negative, worst
from .tables import TableError, Tables

PREDICTED = [Corner("tt", 27, 1.4)]


def main() -> None:
    parser = argparse.ArgumentParser(description="size the OTA from the gm/ID tables")
    parser.add_argument("--design", type=pathlib.Path, default=DESIGN)
    parser.add_argument("--tables", type=pathlib.Path, default=pathlib.Path("build/tables"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/sizing"))
    args = parser.parse_args()

    try:
        design = load(args.design)
        sizing = Sizing(design, Tables(args.tables))
        margins, rows = [], []
        for corner in corners(design):
            operating = Operating(sizing, corner)
            margins += operating.margins()
        for corner in PREDICTED + [Corner(process, temp, vdd) for process in ("tt", "ss", "ff")
                                   for temp in (-40, 27, 125) for vdd in design.operating["vdd_range"]]:
            rows.append(Prediction(Operating(sizing, corner)).row())
    except (DesignError, TableError) as error:
        sys.exit(f"sizing failed: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "ota.json").write_text(json.dumps(sizing.to_json(), indent=1) + "\n")
    with (args.out / "margins.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "process", "temp", "vdd", "vsb", "vds", "vdsat", "margin_v"])
        for margin in margins:
            writer.writerow([margin.device, margin.corner.process, margin.corner.temp, margin.corner.vdd,
                             f"{margin.vsb:.4f}", f"{margin.vds:.4f}", f"{margin.vdsat:.4f}", f"{margin.margin:.4f}"])
    with (args.out / "predictions.csv").open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})

    least = worst(margins)
    choice, lowest = booster_choice(rows)
    print(f"wrote {args.out / 'ota.json'}, margins.csv and predictions.csv")
    for rounding in sizing.roundings:
        group = rounding.group
        print(f"matched {group.name}, a multiple of {group.pattern}:")
        for name, sized, rounded in zip(group.devices, rounding.sized, rounding.rounded):
            print(f"  {name:22s} {sized.fingers:3d} x {sized.w:.3f} um to {rounded.fingers:3d} x {rounded.w:.3f} um")
    print(f"least margin {1000 * least.margin:+.1f} mV: {least.device} at {least.corner}")
    print(f"least predicted DC gain {lowest['gain_db']:.1f} dB at {lowest['process']}, {lowest['temp']:g} C, "
          f"{lowest['vdd']:g} V: NMOS-side booster {choice}")
    failures = negative(margins)
    if failures:
        sys.exit("negative margins:\n" + "\n".join(failures))
    if choice != "single":
        sys.exit("the predicted gain calls for the folded-cascode NMOS-side booster, which is not built")


if __name__ == "__main__":
    main()
