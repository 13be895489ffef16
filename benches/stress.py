#!/usr/bin/env python3
"""Worst terminal-pair voltage of every device in the stress bench, by device class.

The deck writes ngspice's logical listing (each line of the deck under its subcircuit), the
expanded listing (every element of the flattened circuit, with the number of the line it came
from) and a binary raw file of every node. Each element is classed by the kit subcircuit that
holds the line it came from, so every MOS and MIM capacitor of the netlist is judged, whatever
the instance names (schematic or extracted). Only the devices under the instance path given as
the argument are judged (the IP itself, not the bench's drivers).

Ratings are those of the SkyWater SKY130 PDK documentation, Device Details: the 5.0V/10.5V NMOS
and PMOS FETs (gate 5.5 V, drain 10.5 V on the drain-extended NMOS), the 1.8V FETs (1.95 V, held
here to VDDL plus 50 mV) and the MiM capacitor (0 to 5.0 V).
"""
import os
import re
import sys
from pathlib import Path

import numpy

THICK = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}
THIN = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt",
        "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt"}
MIM = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
# well junctions that the benches add as loads; they have no rating to judge
UNRATED = {"sky130_fd_pr__model__parasitic__diode_ps2dn", "sky130_fd_pr__model__parasitic__diode_pw2dn"}

LISTED = re.compile(r"^\s*(\d+)\s*:\s*(.*?)\s*$")


class StressError(Exception):
    pass


def listed_lines(path):
    """(line number, text) of each line of an ngspice listing."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    found = []
    for text in path.read_text().split("\n"):
        match = LISTED.match(text)
        if match:
            found.append((int(match.group(1)), match.group(2)))
        elif text.strip() and not text.startswith("\t"):
            raise StressError(f"{path}: unparsed line: {text[:60]}")
    if not found:
        raise StressError(f"{path} lists no line")
    return found


def owners(deck):
    """Subcircuit that holds each line of the logical listing, by line number."""
    owner, stack = {}, []
    for number, text in deck:
        word = text.split()[0].lower() if text.split() else ""
        if word == ".subckt":
            stack.append(text.split()[1].lower())
        elif word == ".ends":
            if not stack:
                raise StressError(f"line {number}: .ends outside a subcircuit")
            stack.pop()
        elif stack:
            if number in owner and owner[number] != stack[-1]:
                raise StressError(f"line {number} is listed in two subcircuits")
            owner[number] = stack[-1]
    return owner


def devices(expanded, owner, scope):
    """Rated devices of the flattened circuit under the instance path scope: (name, class, nodes)."""
    found = []
    for number, text in expanded:
        words = text.split()
        if not words or words[0].startswith((".", "*")):
            continue
        name = words[0].lower()
        if not name.split(".", 1)[-1].startswith(scope + "."):
            continue
        holder = owner.get(number)
        if holder in THICK:
            if name[0] != "m" or len(words) < 6:
                raise StressError(f"line {number}: {holder} element is not a MOS: {text[:60]}")
            found.append((name, THICK[holder], [node.lower() for node in words[1:5]]))
        elif holder in THIN:
            if name[0] != "m" or len(words) < 6:
                raise StressError(f"line {number}: {holder} element is not a MOS: {text[:60]}")
            found.append((name, "thin", [node.lower() for node in words[1:5]]))
        elif holder in MIM:
            if name[0] != "c" or len(words) < 3:
                raise StressError(f"line {number}: {holder} element is not a capacitor: {text[:60]}")
            found.append((name, "mim", [node.lower() for node in words[1:3]]))
        elif holder in UNRATED:
            continue
        elif holder is not None and holder.startswith("sky130_fd_pr__"):
            raise StressError(f"{name}: no rating for kit device {holder}")
        elif name[0] == "m":
            raise StressError(f"{name}: a MOS outside the kit's device subcircuits")
    if not found:
        raise StressError(f"the expanded listing holds no rated device under {scope}")
    return found


def read_raw(path):
    """Node voltages of a binary ngspice raw file, by node name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append((words[1].lower(), words[2].lower()))
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data")
    if len(names) != count or points < 2:
        raise StressError(f"{path} lists {len(names)} of {count} variables over {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)):
        raise StressError(f"{path} holds a value that is not finite")
    voltages = {}
    for column, (name, kind) in enumerate(names):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = values[:, column]
    time = values[:, 0]
    if names[0][0] != "time" or numpy.any(numpy.diff(time) < 0):
        raise StressError(f"{path} has no rising time scale")
    return time, voltages


def worst_pairs(found, voltages, time):
    """Worst |V| of each rated pair group: a dict of group to (volts, device, pair, time)."""
    zero = numpy.zeros_like(time)

    def node(name):
        if name in ("0", "gnd"):
            return zero
        if name not in voltages:
            raise StressError(f"node {name} is not in the raw file")
        return voltages[name]

    pairs = {"nfet": {"gate": ("gs", "gd", "gb"), "nfet_ds": ("ds",)},
             "pfet": {"gate": ("gs", "gd", "gb"), "pfet_ds": ("ds",)},
             "thin": {"thin": ("gs", "gd", "gb", "ds", "sb", "db")},
             "mim": {"mim": ("ab",)}}
    worst = {}
    for name, kind, nodes in found:
        if kind == "mim":
            levels = {"a": node(nodes[0]), "b": node(nodes[1])}
        else:
            levels = dict(zip("dgsb", map(node, nodes)))
        for group, names in pairs[kind].items():
            for pair in names:
                span = numpy.abs(levels[pair[0]] - levels[pair[1]])
                index = int(numpy.argmax(span))
                if group not in worst or span[index] > worst[group][0]:
                    worst[group] = (float(span[index]), name, pair, float(time[index]))
    return worst


def figures(worst, vddl):
    """Printed figures: the worst gate pair and drain-source of each 5 V class, the thin-oxide
    overshoot above VDDL (zero when no pair exceeds it) and the worst MIM voltage."""
    needed = ("gate", "nfet_ds", "pfet_ds", "thin", "mim")
    missing = [group for group in needed if group not in worst]
    if missing:
        raise StressError(f"no device of the group {', '.join(missing)} in the netlist")
    return {"g5v0d10v5_gate_v": worst["gate"][0], "nfet_ds_v": worst["nfet_ds"][0],
            "pfet_ds_v": worst["pfet_ds"][0], "thin_over_vddl_mv": max(0.0, worst["thin"][0] - vddl) * 1e3,
            "mim_v": worst["mim"][0]}


def main(argv):
    if len(argv) != 2 or not argv[1]:
        print("usage: stress.py INSTANCE_PATH", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        owner = owners(listed_lines(folder / "stress_deck.txt"))
        found = devices(listed_lines(folder / "stress_listing.txt"), owner, argv[1].lower())
        time, voltages = read_raw(folder / "stress.raw")
        if "vddl" not in voltages:
            raise StressError("node vddl is not in the raw file")
        vddl = float(numpy.max(voltages["vddl"]))
        worst = worst_pairs(found, voltages, time)
        printed = figures(worst, vddl)
    except StressError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    counts = {kind: sum(1 for _, each, _ in found if each == kind) for kind in ("nfet", "pfet", "thin", "mim")}
    print("devices read: " + ", ".join(f"{count} {kind}" for kind, count in counts.items()))
    for group, (volts, name, pair, moment) in sorted(worst.items()):
        print(f"worst {group}: {volts:.3f} V, {pair} of {name} at {moment * 1e9:.2f} ns")
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
