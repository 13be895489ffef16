#!/usr/bin/env python3
"""Long records of the delay model, too long for the transistors.

dcd: duty-cycle distortion of a PWM input on a 100 kHz carrier from 1 to 99%, with the switch node
at 0 V for the rising edge and at VSSH_ON for the falling one, as under a high-side switch.

spread: delay and skew over many mismatch draws. Each stage's relative spread and their
correlations come from a seeded mismatch run of the stage decks; the draws scale the model's own
stage delays at the corner.
"""
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hsls_model  # noqa: E402
from hsls_model import EDGES, STAGES, ModelError  # noqa: E402

CARRIER = 100e3
DUTIES = [percent / 100 for percent in range(1, 100)]
VSSH_ON = 5.0
DELAY_LIMIT = 6e-9
SKEW_LIMIT = 1.5e-9
# edges closer than this leave the pulse, replica and recovery of the last edge unfinished
MIN_SPACING = 20e-9


def load_run(path):
    """Model and center conditions from a model bench's model.json."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict) or "parameters" not in data or "center" not in data:
        raise ModelError(f"{path} holds no model parameters")
    center = data["center"]
    for key in ("vddl", "vh", "temp"):
        if not isinstance(center.get(key), (int, float)):
            raise ModelError(f"{path}: no center {key}")
    return hsls_model.Model.from_dict(data["parameters"]), center, data.get("corner", "")


def dcd(model, center, temp, carrier=CARRIER, duties=DUTIES, vssh_on=VSSH_ON):
    """Rows of input duty, output duty and their difference, both in % of the period."""
    period = 1 / carrier
    rise = model.delay("rise", vddl=center["vddl"], vh=center["vh"], vssh=0.0, temp=temp)
    fall = model.delay("fall", vddl=center["vddl"], vh=center["vh"], vssh=vssh_on, temp=temp)
    rows = []
    for duty in duties:
        high = duty * period
        if high < MIN_SPACING or period - high < MIN_SPACING:
            raise ModelError(f"a duty of {duty:.2%} leaves less than {MIN_SPACING * 1e9:g} ns between edges")
        out_high = high - rise + fall
        rows.append({"duty_pct": duty * 100, "out_duty_pct": out_high / period * 100,
                     "dcd_pct": (out_high - high) / period * 100, "dcd_ns": (fall - rise) * 1e9})
    return rows


def stage_spread(samples):
    """Mean of each stage and the covariance of their relative deviations, over mismatch samples."""
    names = [f"{edge}_{stage}" for edge in EDGES for stage in STAGES]
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples are too few for a spread")
    table = []
    for number, sample in enumerate(samples):
        try:
            row = [float(sample[name]) for name in names]
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"sample {number} lacks a stage delay") from None
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise ModelError(f"sample {number} has a stage delay that is not a positive number")
        table.append(row)
    table = np.array(table)
    mean = table.mean(axis=0)
    relative = table / mean - 1
    return names, mean, np.cov(relative, rowvar=False)


def spread(model, center, samples, draws=100000, seed=1):
    """Statistics of rise, fall and skew over draws of the stages' mismatch."""
    names, _, covariance = stage_spread(samples)
    nominal = np.array([model.stages(edge, vddl=center["vddl"], vh=center["vh"])[stage]
                        for edge in EDGES for stage in STAGES])
    generator = np.random.default_rng(seed)
    deviations = generator.multivariate_normal(np.zeros(len(names)), covariance, size=draws, method="eigh")
    delays = (1 + deviations) * nominal
    rise = delays[:, :len(STAGES)].sum(axis=1)
    fall = delays[:, len(STAGES):].sum(axis=1)
    skew = np.abs(rise - fall)
    nominal_rise, nominal_fall = nominal[:len(STAGES)].sum(), nominal[len(STAGES):].sum()
    result = {}
    for name, values, limit, middle in (("rise", rise, DELAY_LIMIT, nominal_rise),
                                        ("fall", fall, DELAY_LIMIT, nominal_fall),
                                        ("skew", skew, SKEW_LIMIT, abs(nominal_rise - nominal_fall))):
        counts, edges = np.histogram(values * 1e9, bins=60)
        result[name] = {"nominal_ns": float(middle) * 1e9, "mean_ns": float(values.mean()) * 1e9,
                        "sigma_ns": float(values.std()) * 1e9, "worst_ns": float(values.max()) * 1e9,
                        "over_limit": int(np.sum(values > limit)),
                        "histogram": {"edges_ns": edges.tolist(), "counts": counts.tolist()}}
    result["draws"] = draws
    result["seed"] = seed
    result["stage_sigma_pct"] = {name: float(math.sqrt(covariance[index, index]) * 100)
                                 for index, name in enumerate(names)}
    return result


def read_samples(folder):
    """Stage delays of every mismatch sample under a signoff run folder of the stage bench."""
    paths = sorted(Path(folder).glob("*/stages.json"))
    if not paths:
        raise ModelError(f"no stages.json under {folder}")
    samples = []
    for path in paths:
        try:
            samples.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="record", required=True)
    duty = commands.add_parser("dcd")
    duty.add_argument("runs", nargs="+", help="model.json of each corner")
    duty.add_argument("--csv", required=True)
    mismatch = commands.add_parser("spread")
    mismatch.add_argument("run", help="model.json of the corner")
    mismatch.add_argument("samples", help="run folder of the stage bench's mismatch samples")
    mismatch.add_argument("--json", required=True)
    args = parser.parse_args(argv)

    if args.record == "dcd":
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["corner", "temp_c", "duty_pct", "out_duty_pct", "dcd_pct", "dcd_ns"])
            for run in args.runs:
                model, center, corner = load_run(run)
                for temp in sorted({-40.0, float(center["temp"]), 125.0}):
                    rows = dcd(model, center, temp)
                    for row in rows:
                        writer.writerow([corner, temp, f"{row['duty_pct']:.0f}", f"{row['out_duty_pct']:.5f}",
                                         f"{row['dcd_pct']:.5f}", f"{row['dcd_ns']:.4f}"])
                    spread_pct = max(row["dcd_pct"] for row in rows) - min(row["dcd_pct"] for row in rows)
                    print(f"{corner} {temp:g} C: DCD {rows[0]['dcd_ns']:.3f} ns, {rows[0]['dcd_pct']:.4f}% of the "
                          f"period at every duty from 1 to 99% (spread {spread_pct:.2e}%)")
    else:
        model, center, corner = load_run(args.run)
        result = spread(model, center, read_samples(args.samples))
        result["corner"] = corner
        Path(args.json).write_text(json.dumps(result, indent=1))
        for name in ("rise", "fall", "skew"):
            row = result[name]
            print(f"{corner} {name}: mean {row['mean_ns']:.3f} ns, sigma {row['sigma_ns'] * 1e3:.1f} ps, "
                  f"worst of {result['draws']} {row['worst_ns']:.3f} ns, {row['over_limit']} over the limit")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
