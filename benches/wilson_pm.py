#!/usr/bin/env python3
"""Phase margin of the Wilson loop from its closed-loop reference transfer.

The wilson bench drives PB with a small signal and writes the transfer from the reference
to the pulse current, normalised to its low-frequency value, as frequency, real and
imaginary part. The transfer is fitted with a pole pair and one real zero, which takes up
the excess phase of the cascode path, and the damping of the pair gives the phase margin
through the two-pole relation. Against a broken-loop measurement of the sink it agreed
within 2 deg near 85 deg, and read 10 to 17 deg low where added capacitance on the mirror
node had brought the margin down to 38 to 53 deg.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

RESPONSE = "wilson_ac.txt"
# the fit stops where the phase of the transfer passes this
PHASE_LIMIT_DEG = -180.0
MIN_POINTS = 20
ITERATIONS = 8


class ResponseError(Exception):
    pass


def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise ResponseError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 0:
                continue
            raise ResponseError(f"{path}: line {number + 1} is not numeric")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ResponseError(f"{path}: line {number + 1} needs three finite numbers")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise ResponseError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ResponseError(f"{path}: frequencies must be positive and rising")
    return freq, data[:, 1] + 1j * data[:, 2]


def fit_pole_pair(freq, response):
    """Fit (1 + b1 s) / (1 + a1 s + a2 s^2) by weighted least squares, return a1 and a2."""
    if abs(response[0]) == 0:
        raise ResponseError("the transfer is zero at the lowest frequency")
    response = response / response[0]
    phase = np.degrees(np.unwrap(np.angle(response)))
    beyond = np.nonzero(phase < PHASE_LIMIT_DEG)[0]
    stop = beyond[0] if len(beyond) else len(freq)
    if stop < MIN_POINTS:
        raise ResponseError(f"only {stop} points before the phase passes {PHASE_LIMIT_DEG} deg")
    s = 2j * np.pi * freq[:stop]
    h = response[:stop]
    weight = np.ones(stop)
    for _ in range(ITERATIONS):
        matrix = np.stack([h * s, h * s**2, -s], axis=1) * weight[:, None]
        target = (1 - h) * weight
        solution, *_ = np.linalg.lstsq(
            np.vstack([matrix.real, matrix.imag]),
            np.concatenate([target.real, target.imag]),
            rcond=None,
        )
        a1, a2 = solution[0], solution[1]
        weight = 1 / np.abs(1 + a1 * s + a2 * s**2)
    if not (a1 > 0 and a2 > 0):
        raise ResponseError(f"no stable pole pair fits the transfer (a1={a1:g}, a2={a2:g})")
    return a1, a2


def margin_from_damping(zeta):
    """Phase margin of a two-pole loop whose closed-loop pair has damping zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def phase_margin(freq, response):
    a1, a2 = fit_pole_pair(freq, response)
    natural = 1 / math.sqrt(a2)
    zeta = a1 * natural / 2
    return margin_from_damping(zeta), zeta, natural / (2 * math.pi)


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / RESPONSE
    try:
        margin, zeta, natural = phase_margin(*read_response(path))
    except ResponseError as error:
        print(f"wilson_pm: {error}", file=sys.stderr)
        return 1
    print(f"zeta = {zeta:.4f}")
    print(f"fn_ghz = {natural / 1e9:.4f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
