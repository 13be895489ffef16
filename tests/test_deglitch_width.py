import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import deglitch_width as width  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = ROOT / "signoff" / "hsls.limits.toml"


def runs(folder, names):
    for name in names:
        (folder / name).mkdir(parents=True)
        shutil.copy(CASES / "deglitch_trace.txt", folder / name / "deglitch.txt")
    return folder


def test_read_runs_known_answer(tmp_path):
    folder = runs(tmp_path, ["tt_dgl_1.0_temp_27.0_vssh_0.0", "tt_dgl_0.0_temp_27.0_vssh_0.0"])
    curves = width.read_runs([folder], width.read_supplies(LIMITS))
    assert set(curves) == {("tt", 27.0)} and set(curves[("tt", 27.0)]) == {0, 1}
    points = curves[("tt", 27.0)][1]
    assert [round(point[0], 2) for point in points] == [0.6, 1.2, 1.8, 2.4, 3.0]
    # the two narrowest are rejected and drawn at 0; a 1.8 ns pulse comes out at 2.0 ns
    assert [point[1] for point in points[:2]] == [0.0, 0.0]
    assert points[2][1] == pytest.approx(2.0, abs=0.02)
    assert all(point[2] == 1 for point in points)


def test_supplies_of_the_limits():
    supplies = width.read_supplies(LIMITS)
    assert supplies["ss_cold"] == (1.62, 4.5)
    assert supplies["ff_hot"] == (1.98, 5.5)


@pytest.mark.parametrize("name", ["tt_temp_27.0_vssh_0.0", "nokit_dgl_1.0_temp_27.0_vssh_0.0"])
def test_read_runs_refuses_unknown_runs(tmp_path, name):
    folder = runs(tmp_path, [name])
    with pytest.raises(width.WidthError):
        width.read_runs([folder], width.read_supplies(LIMITS))


def test_read_runs_refuses_missing_and_garbled_records(tmp_path):
    folder = runs(tmp_path, ["tt_dgl_1.0_temp_27.0_vssh_0.0"])
    record = folder / "tt_dgl_1.0_temp_27.0_vssh_0.0" / "deglitch.txt"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:]) + "\n")
    with pytest.raises(width.WidthError):
        width.read_runs([folder], width.read_supplies(LIMITS))
    record.unlink()
    with pytest.raises(width.WidthError):
        width.read_runs([folder], width.read_supplies(LIMITS))
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(width.WidthError):
        width.read_runs([empty], width.read_supplies(LIMITS))


def test_main_needs_both_modes(tmp_path):
    folder = runs(tmp_path / "runs", ["tt_dgl_1.0_temp_27.0_vssh_0.0"])
    assert width.main(["deglitch_width.py", str(folder), "--limits", str(LIMITS), "--png", str(tmp_path / "w.png")]) == 1
    assert not (tmp_path / "w.png").exists()
    assert width.main(["deglitch_width.py", str(folder), "--limits", str(tmp_path / "none.toml"),
                       "--png", str(tmp_path / "w.png")]) == 1
