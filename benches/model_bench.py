#!/usr/bin/env python3
"""Fit the delay model at one corner and compare it with the whole circuit there.

Run by signoff as a command bench, once for each corner: the stage decks simulate the blocks
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at points around the corner, the model is fitted to
them, and the whole circuit is simulated at the corner in one run that steps VSSH through 0, 2.5
and 5 V, once with DGL low and once with it high. With --stages only the stage decks at the corner
run, for the mismatch record.
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import hsls_model  # noqa: E402

VDDL_RANGE = (1.62, 1.80, 1.98)
VH_RANGE = (4.5, 5.0, 5.5)
TEMPS = (-40.0, 27.0, 125.0)
IREF = 10e-6
IREF_STEPS = (8e-6, 12e-6)
CLOAD = 1e-12
CLOADS = (0.5e-12, 2e-12)
VSSH_STEPS = (1.25, 5.0)
VSSH_COMPARED = (0.0, 2.5, 5.0)

RESULTS = {
    "generator": ["rise_generator", "rise_gate", "rise_gate_rise", "rise_inverter_slope",
                  "fall_generator", "fall_gate", "fall_gate_rise", "fall_inverter_slope"],
    "core": ["rise_sink", "rise_flip", "rise_slope", "rise_buffer", "rise_d_slope",
             "fall_sink", "fall_flip", "fall_slope", "fall_buffer", "fall_d_slope"],
    "buffer": ["rise_sense_slope", "fall_sense_slope"],
    "noise": ["inverter_noise", "set_d_noise", "reset_d_noise", "sense_noise"],
    "whole": [f"{edge}_whole_{level}" for level in (1, 2, 3) for edge in ("rise", "fall")],
}
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def parse_results(text, names):
    """The last value printed under each name; every name must be there and finite."""
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match and match[1] in names:
            values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"not a finite value for {', '.join(bad)}")
    return values


class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.count = 0
        pdk = environment("PDK_ROOT")
        self.cells_hd = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        self.top = self.folder / "hsls_top.spice"
        # the top level without its includes, whose cells come from the netlist
        lines = (ROOT / "cells/hsls.spice").read_text().splitlines()
        self.top.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")

    def start(self, kind, point, extra=None):
        body = (ROOT / f"benches/model_{kind}.sp").read_text().split("\n", 1)
        includes = [self.header, self.netlist]
        if kind in ("generator", "whole"):
            includes.append(self.cells_hd)
        if kind in ("buffer", "noise"):
            # the buffer is drawn inside the core, so these decks take its schematic alone
            includes.append(str(ROOT / "cells/hsls_buffer.spice"))
        if kind == "whole":
            includes += [str(ROOT / "build/rtl/hsls_seq.spice"), str(self.top), str(ROOT / "benches/hsls_fixture.spice")]
        params = {"vdd": point["vddl"], "vh": point["vh"], "vssh": point["vssh"]}
        if kind in ("generator", "core", "noise"):
            params["iref"] = point["iref"]
        if kind in ("generator", "core", "buffer"):
            params["cload"] = point["cload"]
        params.update(extra or {})
        self.count += 1
        name = f"{self.count:02d}_{kind}"
        deck = self.folder / f"{name}.sp"
        lines = [body[0]] + [f".include {path}" for path in includes] + [body[1].split("\n.control")[0]]
        lines += [".param " + " ".join(f"{key}={value:.6g}" for key, value in params.items()),
                  f".temp {point['temp']:g}", ".control" + body[1].split("\n.control", 1)[1]]
        deck.write_text("\n".join(lines))
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        return kind, deck, process

    def finish(self, started):
        kind, deck, process = started
        output = process.communicate()[0]
        log = deck.with_suffix(".log")
        log.write_text(output)
        if process.returncode != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {process.returncode}), see {log.name}")
        try:
            return parse_results(output, RESULTS[kind])
        except BenchError as error:
            raise BenchError(f"{deck.name}: {error}") from None

    def run(self, kind, point, extra=None):
        return self.finish(self.start(kind, point, extra))


def gate_drive(generator):
    """Core stimulus from the generator: each gate's level and 10 to 90% rise."""
    return {"gate_set": generator["rise_gate"], "rise_set": generator["rise_gate_rise"],
            "gate_reset": generator["fall_gate"], "rise_reset": generator["fall_gate_rise"]}


def latch_slope(core):
    """Buffer stimulus from the core: the mean of the latch node's rise and fall times."""
    return {"slope": 0.5 * (core["rise_slope"] + core["fall_slope"])}


def error_pct(predicted, simulated):
    if not simulated > 0:
        raise BenchError(f"a whole-circuit delay of {simulated} s")
    return abs(predicted - simulated) / simulated * 100


def others(values, center):
    return [value for value in values if not math.isclose(value, center, rel_tol=1e-6)]


def done_at(points, point, keys):
    """The simulated point that shares point's conditions in keys, else the center (the first)."""
    for done in points:
        if all(done[key] == point[key] for key in keys):
            return done
    return points[0]


def stage_points(sim, center):
    """Stage delays at the corner and at points that move one condition each."""
    low = [center] + [dict(center, vddl=v) for v in others(VDDL_RANGE, center["vddl"])] \
        + [dict(center, temp=t) for t in others(TEMPS, center["temp"])]
    # DGL high at the center and its other temperatures, for the deglitch filter's term
    high = [dict(point, dgl=1) for point in [center] + [dict(center, temp=t) for t in others(TEMPS, center["temp"])]]
    generator = [dict(point, **sim.run("generator", point)) for point in low] \
        + [dict(point, **sim.run("generator", point, {"dgl": 1})) for point in high]

    core_conditions = [center] + [dict(center, vddl=v) for v in others(VDDL_RANGE, center["vddl"])] \
        + [dict(center, vh=v) for v in others(VH_RANGE, center["vh"])] + [dict(center, vssh=v) for v in VSSH_STEPS] \
        + [dict(center, iref=i) for i in IREF_STEPS] + [dict(center, temp=t) for t in others(TEMPS, center["temp"])] \
        + [dict(center, cload=c) for c in CLOADS]
    core = [dict(point, **sim.run("core", point, gate_drive(done_at(generator, point, ("vddl", "temp")))))
            for point in core_conditions]
    return generator, core


def jitter_estimate(sim, center, generator, core):
    """RMS jitter of each edge from the noise at its switching nodes over their slopes."""
    buffer = sim.run("buffer", center, latch_slope(core))
    set_side = sim.run("noise", center, {"gate": generator["rise_gate"], "set": 1})
    reset_side = sim.run("noise", center, {"gate": generator["fall_gate"], "set": 0})
    result = {}
    for edge, noise, side in (("rise", set_side, "set"), ("fall", reset_side, "reset")):
        result[edge] = hsls_model.jitter({
            "input inverter": (noise["inverter_noise"], generator[f"{edge}_inverter_slope"]),
            "node D": (noise[f"{side}_d_noise"], core[f"{edge}_d_slope"]),
            "buffer sense inverter": (noise["sense_noise"], buffer[f"{edge}_sense_slope"]),
        })
    return result


def compare(model, center, whole, dgl=False):
    """Worst error and each edge's model against the whole-circuit run, whose levels are numbered
    in the order of VSSH_COMPARED."""
    worst = 0.0
    compared = []
    for level, vssh in enumerate(VSSH_COMPARED, 1):
        for edge in hsls_model.EDGES:
            name = f"{edge}_whole_{level}"
            if name not in whole:
                raise BenchError(f"no whole-circuit delay {name}")
            predicted = model.delay(edge, vddl=center["vddl"], vh=center["vh"], vssh=vssh, temp=center["temp"],
                                    dgl=dgl)
            simulated = whole[name]
            error = error_pct(predicted, simulated)
            worst = max(worst, error)
            compared.append({"edge": edge, "vssh": vssh, "dgl": int(dgl), "model_ns": predicted * 1e9,
                             "transistors_ns": simulated * 1e9, "error_pct": error})
    return worst, compared


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--stages", action="store_true", help="only the stage decks at the corner")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    sim = Simulator(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    center = {"vddl": float(environment("SIGNOFF_VDD")), "vh": float(environment("SIGNOFF_VH")),
              "vssh": 0.0, "iref": IREF, "temp": float(environment("SIGNOFF_TEMP")), "cload": CLOAD}

    if args.stages:
        drive = sim.run("generator", center)
        core = sim.run("core", center, gate_drive(drive))
        stages = {f"{edge}_{stage}": value[f"{edge}_{stage}"] for edge in hsls_model.EDGES
                  for stage, value in (("generator", drive), ("sink", core), ("flip", core), ("buffer", core))}
        (folder / "stages.json").write_text(json.dumps(stages, indent=1))
        for name, value in stages.items():
            print(f"{name}_ns = {value * 1e9:.4f}")
        return 0

    # the whole circuit needs nothing from the stages, so it runs beside them, one ngspice each
    levels = {"vssh_2": VSSH_COMPARED[1], "vssh_3": VSSH_COMPARED[2]}
    whole_runs = [sim.start("whole", dict(center, vssh=VSSH_COMPARED[0]), dict(levels, dgl=dgl)) for dgl in (0, 1)]
    try:
        generator, core = stage_points(sim, center)
        jitter = jitter_estimate(sim, center, generator[0], core[0])
    finally:
        wholes = [sim.finish(run) for run in whole_runs]
    model = hsls_model.fit(generator, core, core, center)
    worst, compared = compare(model, center, wholes[0])
    worst_dgl, compared_dgl = compare(model, center, wholes[1], dgl=True)
    worst = max(worst, worst_dgl)
    compared += compared_dgl

    (folder / "model.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "center": center, "parameters": model.to_dict(),
         "compared": compared, "points": {"generator": generator, "core": core}}, indent=1))

    for row in compared:
        tag = f"{row['edge']}{'_dgl' if row['dgl'] else ''}_vssh_{row['vssh'] * 1000:.0f}mv"
        print(f"{tag}_ns = {row['model_ns']:.4f}")
        print(f"{tag}_transistors_ns = {row['transistors_ns']:.4f}")
    for edge in hsls_model.EDGES:
        stages = model.stages(edge, vddl=center["vddl"], vh=center["vh"])
        for stage, value in stages.items():
            print(f"{edge}_{stage}_ns = {value * 1e9:.4f}")
        filtered = model.stages(edge, vddl=center["vddl"], vh=center["vh"], dgl=True)["generator"]
        print(f"{edge}_filter_ns = {(filtered - stages['generator']) * 1e9:.4f}")
    for edge in hsls_model.EDGES:
        print(f"jitter_estimate_{edge}_ps = {jitter[edge] * 1e12:.4f}")
    print(f"skew_ns = {model.skew(vddl=center['vddl'], vh=center['vh']) * 1e9:.4f}")
    print(f"delay_error_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, hsls_model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
