#!/usr/bin/env python3
"""Print the whole circuit's main figures at one point from the run folders of `signoff sim`."""
import argparse
import math
import re
import sys
from pathlib import Path

# figure, bench, printed name, scale, unit
FIGURES = [
    ("Delay, rising, 1 pF", "delay", "tplh_ns", 1, "ns"),
    ("Delay, falling, 1 pF", "delay", "tphl_ns", 1, "ns"),
    ("Skew", "delay", "skew_ns", 1, "ns"),
    ("Missed or extra edges, 20 MHz", "delay", "missed", 1, ""),
    ("Energy from VH less load charge", "energy", "uw_per_mhz", 1, "uW/MHz"),
    ("Static VH current, IN low", "static", "ivh_low_ua", 1, "uA"),
    ("Static VH current, IN high", "static", "ivh_high_ua", 1, "uA"),
    ("Function errors, whole circuit", "function", "errors", 1, ""),
    ("Worst delay in the function pattern", "function", "worst_delay_ns", 1, "ns"),
]
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def printed(folder):
    """Every 'name = number' line of a run folder's deck and post logs."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    return values


def run_folder(roots, bench):
    """The one run folder of a bench under ROOT/spec/BENCH of the given roots."""
    folders = sorted(path for root in roots for path in (root / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise TableError(f"{len(folders)} run folders of {bench}, not one")
    return folders[0]


def table(roots):
    rows, cache = [], {}
    for label, bench, name, scale, unit in FIGURES:
        if bench not in cache:
            cache[bench] = printed(run_folder(roots, bench))
        if name not in cache[bench]:
            raise TableError(f"the {bench} run printed no {name}")
        value = cache[bench][name] * scale
        if not math.isfinite(value):
            raise TableError(f"the {bench} run printed {name} = {value}")
        rows.append((label, f"{value:.4g}", unit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("roots", type=Path, nargs="+", help="--out folders of signoff sim")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        rows = table(args.roots)
    except TableError as error:
        print(f"sim_table.py: {error}", file=sys.stderr)
        return 1
    if args.title:
        print(args.title)
    width = max(len(label) for label, _, _ in rows)
    for label, value, unit in rows:
        print(f"  {label:<{width}}  {value:>8} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
