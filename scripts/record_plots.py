#!/usr/bin/env python3
"""Plots of the model's two long records, from the files that model/records.py writes."""
import argparse
import csv
import json
import sys
from pathlib import Path

SCRIPT = "scripts/record_plots.py"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:red", "ff_hot": "tab:green"}
STYLES = {-40.0: ":", 27.0: "-", 125.0: "--"}


class PlotError(Exception):
    pass


def read_dcd(path):
    """{(corner, temp): [(duty, dcd_ns)]} from the DCD record's CSV."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    curves = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        needed = {"corner", "temp_c", "duty_pct", "dcd_ns"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise PlotError(f"{path} lacks the columns {sorted(needed)}")
        for number, row in enumerate(reader, 2):
            try:
                key = (row["corner"], float(row["temp_c"]))
                curves.setdefault(key, []).append((float(row["duty_pct"]), float(row["dcd_ns"])))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number") from None
    if not curves:
        raise PlotError(f"{path} holds no record")
    return curves


def read_spread(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        for name in ("rise", "fall"):
            histogram = data[name]["histogram"]
            if len(histogram["edges_ns"]) != len(histogram["counts"]) + 1:
                raise PlotError(f"{path}: the {name} histogram is garbled")
        return data
    except (json.JSONDecodeError, KeyError, TypeError):
        raise PlotError(f"{path} holds no spread record") from None


def draw(dcd, spread, output, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    for (corner, temp), points in sorted(dcd.items()):
        duty, dcd_ns = zip(*sorted(points))
        left.plot(duty, dcd_ns, STYLES.get(temp, "-"), color=COLOURS.get(corner, "black"),
                  label=f"{corner}, {temp:g} C")
    left.set_xlabel("Duty of IN (%)")
    left.set_ylabel("Fall less rise delay (ns)")
    left.set_title("DCD, 100 kHz, VSSH following OUT", fontsize=10)
    left.legend(fontsize=6, ncol=1)
    left.grid(alpha=0.3)

    for name, colour in (("rise", "tab:blue"), ("fall", "tab:red")):
        histogram = spread[name]["histogram"]
        edges, counts = histogram["edges_ns"], histogram["counts"]
        right.stairs(counts, edges, color=colour, label=f"{name}, sigma {spread[name]['sigma_ns'] * 1e3:.0f} ps")
    right.set_xlabel("Delay (ns)")
    right.set_ylabel("Draws")
    right.set_title(f"{spread['draws']} mismatch draws, {spread.get('corner', '')}", fontsize=10)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)

    figure.text(0.5, 0.01, caption + f" Made by {SCRIPT}", ha="center", fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("dcd")
    parser.add_argument("spread")
    parser.add_argument("output")
    parser.add_argument("--caption", default="From the delay model.")
    args = parser.parse_args(argv)
    draw(read_dcd(args.dcd), read_spread(args.spread), args.output, args.caption)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError) as error:
        print(f"record_plots: {error}", file=sys.stderr)
        sys.exit(1)
