import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import wilson_pm  # noqa: E402

SCRIPT = BENCHES / "wilson_pm.py"


def two_pole_loop(gain, first, second):
    """Closed-loop transfer of T = gain / ((1 + s/first)(1 + s/second)) and the loop's true margin."""
    freq = np.logspace(5, 11, 241)
    s = 2j * np.pi * freq
    loop = gain / ((1 + s / first) * (1 + s / second))
    closed = loop / (1 + loop)
    fine = np.logspace(5, 11, 200001)
    fine_loop = gain / ((1 + 2j * np.pi * fine / first) * (1 + 2j * np.pi * fine / second))
    crossing = np.argmax(np.abs(fine_loop) < 1)
    margin = 180 + math.degrees(np.angle(fine_loop[crossing]))
    return freq, closed / closed[0], margin


def write(path, freq, response):
    lines = [" frequency      real(h)        imag(h)"]
    lines += [f" {f:.7e} {h.real:.7e} {h.imag:.7e}" for f, h in zip(freq, response)]
    path.write_text("\n".join(lines) + "\n")


def run(folder, *args):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args],
        capture_output=True,
        text=True,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
    )


@pytest.mark.parametrize("second", [0.75e9, 3e9, 1.5e10])
def test_margin_of_two_pole_loop(tmp_path, second):
    freq, response, margin = two_pole_loop(1000, 2 * math.pi * 1e6, 2 * math.pi * second)
    write(tmp_path / "wilson_ac.txt", freq, response)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = float(result.stdout.split("pm_deg =")[1])
    assert printed == pytest.approx(margin, abs=2)


def test_factor_of_two_in_second_pole_moves_margin():
    low = wilson_pm.phase_margin(*two_pole_loop(1000, 2 * math.pi * 1e6, 2 * math.pi * 0.75e9)[:2])[0]
    high = wilson_pm.phase_margin(*two_pole_loop(1000, 2 * math.pi * 1e6, 2 * math.pi * 1.5e9)[:2])[0]
    assert low == pytest.approx(46.2, abs=1)
    assert high == pytest.approx(60.1, abs=1)


def test_damping_relation():
    assert wilson_pm.margin_from_damping(1 / math.sqrt(2)) == pytest.approx(65.5, abs=0.1)
    assert wilson_pm.margin_from_damping(0.5) == pytest.approx(51.8, abs=0.1)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wilson_ac.txt").write_text(" frequency real(h) imag(h)\n 1e6 1.0\n 2e6 nan 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_short_file_fails(tmp_path):
    freq, response, _ = two_pole_loop(1000, 2 * math.pi * 1e6, 2 * math.pi * 6e9)
    write(tmp_path / "wilson_ac.txt", freq[:5], response[:5])
    result = run(tmp_path)
    assert result.returncode != 0


def test_text_in_data_fails(tmp_path):
    freq, response, _ = two_pole_loop(1000, 2 * math.pi * 1e6, 2 * math.pi * 6e9)
    write(tmp_path / "wilson_ac.txt", freq, response)
    text = (tmp_path / "wilson_ac.txt").read_text().replace("e+09", "x+09", 1)
    (tmp_path / "wilson_ac.txt").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
