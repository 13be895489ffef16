#!/usr/bin/env python3
"""OUT pulse width against IN pulse width with DGL low and high, drawn from deglitch bench runs."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hsls_measure as measure  # noqa: E402

SCRIPT = "scripts/deglitch_width.py"
CAPTION = "hsls_core simulated from its extracted layout, VSSH 0 V, 1 pF, widths at 50%. Made by " + SCRIPT
# run folders of signoff sim, for example ss_cold_dgl_1.0_temp_-40.0_vssh_0.0
RUN_NAME = re.compile(r"(?P<corner>.+?)_dgl_(?P<dgl>[01])(?:\.0)?_temp_(?P<temp>[-0-9.]+)_vssh_[-0-9.]+")
MODES = {0: ("DGL low", "tab:blue"), 1: ("DGL high", "tab:red")}


class WidthError(Exception):
    pass


def read_supplies(path):
    """VDDL and VH of each corner of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise WidthError(f"{path} is missing")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WidthError(f"{path}: {error}") from None
    supplies = {}
    for corner in limits.get("corner", []):
        try:
            supplies[corner["name"]] = (float(corner["vdd"]), float(corner["params"]["vh"]))
        except (KeyError, TypeError, ValueError):
            raise WidthError(f"{path}: a corner lacks its name, vdd or vh") from None
    return supplies


def read_runs(folders, supplies):
    """{(corner, temp): {dgl: [(in_ns, out_ns, sense)]}} from every run folder under the given folders,
    with an OUT width of 0 for a pulse that OUT did not follow."""
    curves = {}
    for folder in folders:
        runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
        if not runs:
            raise WidthError(f"{folder} holds no run")
        for run in runs:
            match = RUN_NAME.fullmatch(run.name)
            if not match:
                raise WidthError(f"{run} is not named as a run of the deglitch bench at one dgl")
            corner = match["corner"]
            if corner not in supplies:
                raise WidthError(f"{run}: corner {corner} is not in the limits file")
            vdd, vh = supplies[corner]
            names = ["in", "out", "vssh", "rfs", "init"]
            try:
                judged, _ = measure.deglitch_pulses(measure.read_table(run / "deglitch.txt", names), vdd, vh)
            except measure.MeasureError as error:
                raise WidthError(f"{run}: {error}") from None
            points = [(width * 1e9, (outcome or 0.0) * 1e9, sense) for width, sense, outcome in judged]
            curves.setdefault((corner, float(match["temp"])), {})[int(match["dgl"])] = points
    return curves


def draw(path, curves):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    figure, panels = plt.subplots(1, len(curves), figsize=(3.3 * len(curves), 3.4), sharey=True, squeeze=False)
    for axes, ((corner, temp), modes) in zip(panels[0], sorted(curves.items())):
        top = max(width for points in modes.values() for width, _, _ in points)
        axes.plot([0, top], [0, top], color="0.6", linestyle="--", linewidth=0.8)
        for dgl, points in sorted(modes.items()):
            label, colour = MODES[dgl]
            for sense, marker, kind in ((1, "o", "high"), (-1, "s", "low")):
                chosen = sorted((width, out) for width, out, own in points if own == sense)
                axes.plot([width for width, _ in chosen], [out for _, out in chosen], marker=marker,
                          markersize=3.5, linewidth=1, color=colour, fillstyle="full" if sense > 0 else "none",
                          label=f"{label}, {kind} pulses")
        axes.set_title(f"{corner}, {temp:g} C")
        axes.set_xlabel("IN pulse width (ns)")
    panels[0][0].set_ylabel("OUT pulse width (ns), 0 where rejected")
    panels[0][0].legend(loc="upper left", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.5, 0.01, CAPTION, ha="center", va="bottom", fontsize=6, color="0.3")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None, "Description": CAPTION},
                   pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="spec/deglitch folders of signoff sim runs at dgl 0 and 1")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv[1:])
    try:
        curves = read_runs(args.folders, read_supplies(args.limits))
        for (corner, temp), modes in curves.items():
            if set(modes) != set(MODES):
                raise WidthError(f"{corner} at {temp:g} C lacks a run with DGL low or high")
    except WidthError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    draw(args.png, curves)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
