#!/usr/bin/env python3
"""Delay curves of the datasheet, drawn from the spec/values.csv of signoff sim sweeps."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

SCRIPT = "scripts/delay_curves.py"
COLUMNS = ("row", "where", "value", "unit")
FIGURES = {"delay_rise": "rise", "delay_fall": "fall", "missed_edges": "missed"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEFAULT_LOAD_PF = 1.0
COLOURS = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")
CAPTION = "hsls_core simulated from its extracted layout, IN 50% to OUT 50%. Made by " + SCRIPT


class CurveError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise CurveError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix:
        if suffix[0] not in SUFFIXES or suffix.startswith("meg"):
            raise CurveError(f"{text!r} has an unknown scale suffix")
        value *= SUFFIXES[suffix[0]]
    if not math.isfinite(value):
        raise CurveError(f"{text!r} is not finite")
    return value


def parse_where(text):
    """Corner, temperature (C), VSSH (V) and load (pF) of a values.csv point."""
    words = text.split()
    if not words or "=" in words[0]:
        raise CurveError(f"point {text!r} names no corner")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or name in settings:
            raise CurveError(f"point {text!r} has a garbled setting {word!r}")
        settings[name] = spice_number(value)
    for name in ("temp", "vssh"):
        if name not in settings:
            raise CurveError(f"point {text!r} has no {name}")
    # a point without cload ran at the delay deck's own 1 pF
    load = settings["cload"] * 1e12 if "cload" in settings else DEFAULT_LOAD_PF
    return words[0], round(settings["temp"], 6), round(settings["vssh"], 6), round(load, 6)


def read_values(path):
    """Rise and fall delay (ns) and missed edges at each point: {(corner, temp, vssh, load_pf): {...}}."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise CurveError(f"{path} has no header {','.join(COLUMNS)}")
        for line in reader:
            number = reader.line_num
            if None in line or any(line[name] is None for name in COLUMNS):
                raise CurveError(f"{path}:{number}: wrong number of fields")
            figure = FIGURES.get(line["row"])
            if figure is None:
                continue
            try:
                point = parse_where(line["where"])
            except CurveError as error:
                raise CurveError(f"{path}:{number}: {error}") from None
            try:
                value = float(line["value"])
            except ValueError:
                raise CurveError(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: not a finite number")
            unit = "" if figure == "missed" else "ns"
            if line["unit"] != unit:
                raise CurveError(f"{path}:{number}: unit {line['unit']!r}, expected {unit!r}")
            figures = points.setdefault(point, {})
            if figure in figures:
                raise CurveError(f"{path}:{number}: {line['row']} given twice at {line['where']}")
            figures[figure] = value
    if not points:
        raise CurveError(f"{path} holds no delay figures")
    return points


def read_corners(path):
    """Corner names and their own temperatures, in the order of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: {error}") from None
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = float(corner["temp"])
        except (KeyError, TypeError, ValueError):
            raise CurveError(f"{path}: a corner lacks its name or temperature") from None
    if not corners:
        raise CurveError(f"{path} has no corners")
    return corners


def figure_at(points, point):
    figures = points.get(point)
    if figures is None:
        raise CurveError("no figures at {} {:g} C, VSSH {:g} V, {:g} pF".format(*point))
    for name in ("rise", "fall", "missed"):
        if name not in figures:
            raise CurveError("no {} figure at {} {:g} C, VSSH {:g} V, {:g} pF".format(name, *point))
    if figures["missed"] != 0:
        raise CurveError("{:g} missed edges at {} {:g} C, VSSH {:g} V, {:g} pF, so its delay is void".format(
            figures["missed"], *point))
    return figures["rise"], figures["fall"]


def vssh_temp_grid(points, corners, temps, vsshs):
    """Rows (corner, temp, vssh, load_pf, rise, fall) of every combination, at the default load."""
    rows = []
    for corner in corners:
        for temp in temps:
            for vssh in vsshs:
                point = (corner, round(temp, 6), round(vssh, 6), DEFAULT_LOAD_PF)
                rows.append((*point, *figure_at(points, point)))
    return rows


def load_grid(points, corners, loads_pf):
    """Rows of every load at each corner's own temperature and VSSH 0 V."""
    rows = []
    for corner, temp in corners.items():
        for load in loads_pf:
            point = (corner, round(temp, 6), 0.0, round(load, 6))
            rows.append((*point, *figure_at(points, point)))
    return rows


def merge(paths):
    points = {}
    for path in paths:
        for point, figures in read_values(path).items():
            if point in points:
                raise CurveError("point {} {:g} C, VSSH {:g} V, {:g} pF is in two sweeps".format(*point))
            points[point] = figures
    return points


def write_table(path, sources, sweeps):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# made by {SCRIPT} from {', '.join(str(source) for source in sources)}\n")
        writer = csv.writer(handle)
        writer.writerow(("sweep", "corner", "temp_c", "vssh_v", "load_pf", "rise_ns", "fall_ns"))
        for sweep, rows in sweeps.items():
            for corner, temp, vssh, load, rise, fall in rows:
                writer.writerow((sweep, corner, f"{temp:g}", f"{vssh:g}", f"{load:g}", f"{rise:.4g}", f"{fall:.4g}"))


def draw(path, build):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    figure = build(plt)
    figure.text(0.5, 0.01, CAPTION, ha="center", va="bottom", fontsize=6.5, color="0.3")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None, "Description": CAPTION},
                   pil_kwargs={"optimize": True})
    plt.close(figure)


def edge_lines(axes, corners, select, x_of, label_of):
    for colour, corner in zip(COLOURS, corners):
        rows = sorted((x_of(row), row) for row in select(corner))
        xs = [x for x, _ in rows]
        axes.plot(xs, [row[4] for _, row in rows], "-o", color=colour, markersize=3,
                  label=f"{label_of(corner)}, rise")
        axes.plot(xs, [row[5] for _, row in rows], "--s", color=colour, markersize=3,
                  label=f"{label_of(corner)}, fall")


def plot_vssh_temp(path, rows, corners):
    def own(corner):
        return f"{corner} ({corners[corner]:g} °C)"

    def build(plt):
        figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.0), sharey=True)
        edge_lines(left, corners,
                   lambda corner: [row for row in rows if row[0] == corner and row[1] == round(corners[corner], 6)],
                   lambda row: row[2], own)
        left.set_xlabel("VSSH (V)")
        left.set_ylabel("Delay, 1 pF (ns)")
        left.set_title("Against VSSH, corner temperature")
        edge_lines(right, corners,
                   lambda corner: [row for row in rows if row[0] == corner and row[2] == 0.0],
                   lambda row: row[1], str)
        right.set_xticks(sorted({row[1] for row in rows}))
        right.set_xlabel("Temperature (°C)")
        right.set_title("Against temperature, VSSH 0 V")
        left.set_ylim(bottom=0)
        left.legend(loc="lower left", ncol=2, fontsize=6.5)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        return figure

    draw(path, build)


def plot_load(path, rows, corners):
    def build(plt):
        figure, axes = plt.subplots(figsize=(6.4, 4.0))
        edge_lines(axes, corners, lambda corner: [row for row in rows if row[0] == corner],
                   lambda row: row[3], lambda corner: f"{corner} ({corners[corner]:g} °C)")
        axes.set_xscale("log", base=2)
        loads = sorted({row[3] for row in rows})
        axes.set_xticks(loads, [f"{load:g}" for load in loads])
        axes.minorticks_off()
        axes.set_xlabel("Load on OUT (pF)")
        axes.set_ylabel("Delay (ns)")
        axes.set_title("Delay against load, VSSH 0 V, each corner at its own temperature")
        axes.set_ylim(bottom=0)
        axes.legend(loc="lower right", ncol=3, fontsize=6.5)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        return figure

    draw(path, build)


def number_list(text):
    return [spice_number(word) for word in text.split(",") if word.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", required=True, help="limits file with the corners")
    parser.add_argument("--corners", help="corners to draw, default every corner of the limits file")
    parser.add_argument("--vssh-temp", nargs="+", required=True, help="values.csv of the VSSH and temperature sweep")
    parser.add_argument("--load", nargs="+", required=True, help="values.csv of the load sweeps")
    parser.add_argument("--vssh", type=number_list, default="0,1.25,2.5,3.75,5", help="VSSH points (V)")
    parser.add_argument("--temps", type=number_list, default="-40,27,125", help="temperatures (C)")
    parser.add_argument("--loads", type=number_list, default="0.25p,0.5p,1p,2p,4p", help="loads (F)")
    parser.add_argument("--vssh-temp-png", required=True)
    parser.add_argument("--load-png", required=True)
    parser.add_argument("--csv", required=True, help="table of the plotted figures")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        if args.corners:
            wanted = [name.strip() for name in args.corners.split(",") if name.strip()]
            unknown = [name for name in wanted if name not in corners]
            if unknown:
                raise CurveError(f"{args.limits} has no corner {', '.join(unknown)}")
            corners = {name: corners[name] for name in wanted}

        sweep = vssh_temp_grid(merge(args.vssh_temp), corners, args.temps, args.vssh)
        load = load_grid(merge(args.load), corners, [value * 1e12 for value in args.loads])
        for temp in corners.values():
            if round(temp, 6) not in {round(value, 6) for value in args.temps}:
                raise CurveError(f"the temperature sweep leaves out a corner's own {temp:g} C")
        if 0.0 not in {round(value, 6) for value in args.vssh}:
            raise CurveError("the VSSH sweep leaves out 0 V")
    except CurveError as error:
        print(f"delay_curves: {error}", file=sys.stderr)
        return 1

    write_table(args.csv, [*args.vssh_temp, *args.load], {"vssh_temp": sweep, "load": load})
    plot_vssh_temp(args.vssh_temp_png, sweep, corners)
    plot_load(args.load_png, load, corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
