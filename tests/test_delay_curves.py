import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import delay_curves as curves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "delay_limits.toml"
SWEEP = CASES / "delay_vssh_temp.csv"
LOAD = CASES / "delay_load.csv"


def test_spice_numbers():
    assert curves.spice_number("0.25p") == pytest.approx(0.25e-12)
    assert curves.spice_number("4e-12") == pytest.approx(4e-12)
    assert curves.spice_number("1n") == pytest.approx(1e-9)
    assert curves.spice_number("-40.0") == -40.0
    for text in ("0.25q", "1meg", "p", "1.2.3", ""):
        with pytest.raises(curves.CurveError):
            curves.spice_number(text)


def test_where():
    assert curves.parse_where("ss_cold temp=-40.0 vssh=1.25") == ("ss_cold", -40.0, 1.25, 1.0)
    assert curves.parse_where("tt cload=0.25p temp=27.0 vssh=0.0") == ("tt", 27.0, 0.0, 0.25)
    for text in ("temp=27 vssh=0", "tt vssh=0", "tt temp=27 vssh", "tt temp=27 temp=28 vssh=0"):
        with pytest.raises(curves.CurveError):
            curves.parse_where(text)


def test_corners_in_file_order():
    assert curves.read_corners(LIMITS) == {"tt": 27.0, "ss_cold": -40.0}


def test_vssh_temp_known_answer():
    rows = curves.vssh_temp_grid(curves.read_values(SWEEP), curves.read_corners(LIMITS), [-40, 27], [0, 5])
    assert len(rows) == 8
    table = {row[:3]: row[4:] for row in rows}
    assert table["tt", -40.0, 5.0] == pytest.approx((1.38, 1.99))
    assert table["ss_cold", 27.0, 0.0] == pytest.approx((2.43, 3.45))
    assert all(row[3] == 1.0 for row in rows)


def test_load_known_answer():
    rows = curves.load_grid(curves.read_values(LOAD), curves.read_corners(LIMITS), [0.5, 2.0])
    table = {(row[0], row[3]): row for row in rows}
    assert table["tt", 2.0][1] == 27.0
    assert table["tt", 2.0][4:] == pytest.approx((1.95, 2.87))
    assert table["ss_cold", 0.5][1] == -40.0
    assert table["ss_cold", 0.5][4:] == pytest.approx((2.29, 3.26))


def test_missing_point_fails(tmp_path):
    lines = SWEEP.read_text().splitlines(keepends=True)
    holed = tmp_path / "values.csv"
    holed.write_text("".join(line for line in lines if not line.startswith("delay_fall,ss_cold temp=27.0 vssh=5.0")))
    points = curves.read_values(holed)
    with pytest.raises(curves.CurveError, match="no fall figure at ss_cold 27 C, VSSH 5 V"):
        curves.vssh_temp_grid(points, curves.read_corners(LIMITS), [-40, 27], [0, 5])
    with pytest.raises(curves.CurveError, match="no figures at tt 27 C, VSSH 2.5 V"):
        curves.vssh_temp_grid(curves.read_values(SWEEP), curves.read_corners(LIMITS), [27], [0, 2.5])


def test_load_at_another_temperature_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("temp = 27", "temp = 125"))
    with pytest.raises(curves.CurveError, match="tt 125 C"):
        curves.load_grid(curves.read_values(LOAD), curves.read_corners(limits), [0.5])


def test_garbled_value_fails():
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.read_values(CASES / "delay_garbled.csv")


def test_missed_edges_void_the_delay():
    points = curves.read_values(CASES / "delay_missed.csv")
    with pytest.raises(curves.CurveError, match="missed edges"):
        curves.load_grid(points, {"tt": 27.0}, [0.5])


@pytest.mark.parametrize("text, message", [
    ("where,value\ntt temp=27 vssh=0,1.8\n", "no header"),
    ("row,where,value,unit,netlist\n", "no delay figures"),
    ("row,where,value,unit,netlist\ndelay_rise,tt temp=27 vssh=0,1.8,ps,schematic\n", "unit"),
    ("row,where,value,unit,netlist\ndelay_rise,tt temp=27 vssh=0,1.8\n", "number of fields"),
    ("row,where,value,unit,netlist\ndelay_rise,tt temp=27 vssh=0,nan,ns,schematic\n", "finite"),
    ("row,where,value,unit,netlist\ndelay_rise,tt temp=27 vssh=zero,1.8,ns,schematic\n", "values.csv:2: 'zero'"),
    ("row,where,value,unit,netlist\ndelay_rise,tt temp=27 vssh=0,1.8,ns,schematic\n"
     "delay_rise,tt temp=27.0 vssh=0.0,1.9,ns,schematic\n", "twice"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(curves.CurveError, match=message):
        curves.read_values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_values(tmp_path / "values.csv")
    with pytest.raises(curves.CurveError, match="missing"):
        curves.read_corners(tmp_path / "limits.toml")


def test_point_in_two_sweeps_fails():
    with pytest.raises(curves.CurveError, match="two sweeps"):
        curves.merge([SWEEP, SWEEP])


def test_table(tmp_path):
    rows = curves.load_grid(curves.read_values(LOAD), curves.read_corners(LIMITS), [0.5, 2.0])
    path = tmp_path / "curves.csv"
    curves.write_table(path, [LOAD], {"load": rows})
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by scripts/delay_curves.py from ")
    assert lines[1] == "sweep,corner,temp_c,vssh_v,load_pf,rise_ns,fall_ns"
    assert "load,ss_cold,-40,0,2,2.55,3.59" in lines
    assert len(lines) == 6


def test_main_stops_before_drawing(tmp_path):
    outputs = [tmp_path / name for name in ("sweep.png", "load.png", "curves.csv")]
    status = curves.main(["--limits", str(LIMITS), "--vssh-temp", str(SWEEP), "--load", str(tmp_path / "none.csv"),
                          "--vssh=0,5", "--temps=-40,27", "--loads=0.5p,2p",
                          "--vssh-temp-png", str(outputs[0]), "--load-png", str(outputs[1]),
                          "--csv", str(outputs[2])])
    assert status == 1
    assert not any(path.exists() for path in outputs)
