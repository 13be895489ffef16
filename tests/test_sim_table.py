import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sim_table.py"

LOGS = {
    "delay": ("post.log", "missed = 0\ntplh_ns = 1.83\ntphl_ns = 2.01\nskew_ns = 0.18\n"),
    "static": ("run.log", "ivh_low_ua = 1.250000e-01\nivh_high_ua = 1.100000e-01\n"),
    "energy": ("run.log", "Doing analysis\nuw_per_mhz = 4.100000e+01\n"),
    "function": ("post.log", "errors = 0\nmissed = 0\nworst_delay_ns = 1.9\n"),
}


def make_runs(root, logs=LOGS):
    for bench, (name, text) in logs.items():
        folder = root / "spec" / bench / "tt_point"
        folder.mkdir(parents=True)
        (folder / name).write_text(text)


def run(*roots):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, roots)], capture_output=True, text=True)


def rows(output):
    """Label to [value, unit] of each printed row."""
    table = {}
    for line in output.splitlines():
        if line.startswith("  "):
            label, rest = re.split(r"\s{2,}", line.strip(), maxsplit=1)
            table[label] = (rest.split() + [""])[:2]
    return table


def test_known_figures(tmp_path):
    make_runs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["Delay, rising, 1 pF"] == ["1.83", "ns"]
    assert table["Delay, falling, 1 pF"] == ["2.01", "ns"]
    assert table["Static VH current, IN low"] == ["0.125", "uA"]
    assert table["Energy from VH less load charge"] == ["41", "uW/MHz"]


def test_benches_from_two_folders(tmp_path):
    first, second = tmp_path / "fixed", tmp_path / "moving"
    make_runs(first, {bench: LOGS[bench] for bench in ("delay", "static")})
    make_runs(second, {bench: LOGS[bench] for bench in ("energy", "function")})
    result = run(first, second)
    assert result.returncode == 0, result.stderr
    assert rows(result.stdout)["Function errors, whole circuit"] == ["0", ""]


def test_missing_bench_fails(tmp_path):
    make_runs(tmp_path, {bench: LOGS[bench] for bench in ("delay", "static", "energy")})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "function" in result.stderr


def test_missing_figure_fails(tmp_path):
    logs = dict(LOGS, delay=("post.log", "missed = 0\ntplh_ns = 1.83\n"))
    make_runs(tmp_path, logs)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "tphl_ns" in result.stderr


def test_garbled_value_fails(tmp_path):
    logs = dict(LOGS, static=("run.log", "ivh_low_ua = 1.2.5\nivh_high_ua = 0.11\n"))
    make_runs(tmp_path, logs)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not a number" in result.stderr
