import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import record_plots  # noqa: E402


def test_read_dcd_known_answer(tmp_path):
    path = tmp_path / "dcd.csv"
    path.write_text("corner,temp_c,duty_pct,out_duty_pct,dcd_pct,dcd_ns\n"
                    "tt,27.0,1,1.00008,0.00008,0.8000\n"
                    "tt,27.0,2,2.00008,0.00008,0.8000\n"
                    "ss_cold,-40.0,1,1.00010,0.00010,1.0000\n")
    curves = record_plots.read_dcd(path)
    assert curves[("tt", 27.0)] == [(1.0, 0.8), (2.0, 0.8)]
    assert curves[("ss_cold", -40.0)] == [(1.0, 1.0)]


@pytest.mark.parametrize("text", [None, "", "corner,temp_c\ntt,27\n", "corner,temp_c,duty_pct,dcd_ns\ntt,warm,1,0.8\n",
                                  "corner,temp_c,duty_pct,dcd_ns\n"])
def test_read_dcd_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "dcd.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(record_plots.PlotError):
        record_plots.read_dcd(path)


def spread_data():
    histogram = {"edges_ns": [1.0, 1.1, 1.2], "counts": [3, 4]}
    return {"draws": 7, "rise": {"sigma_ns": 0.02, "histogram": histogram},
            "fall": {"sigma_ns": 0.03, "histogram": histogram}}


def test_read_spread_known_answer(tmp_path):
    path = tmp_path / "spread.json"
    path.write_text(json.dumps(spread_data()))
    assert record_plots.read_spread(path)["fall"]["sigma_ns"] == 0.03


@pytest.mark.parametrize("garble", ["missing", "json", "no_fall", "counts"])
def test_read_spread_missing_or_garbled_fails(tmp_path, garble):
    path = tmp_path / "spread.json"
    data = spread_data()
    if garble == "json":
        path.write_text("{")
    elif garble == "no_fall":
        del data["fall"]
        path.write_text(json.dumps(data))
    elif garble == "counts":
        data["rise"]["histogram"] = {"edges_ns": [1.0, 1.1], "counts": [3, 4]}
        path.write_text(json.dumps(data))
    with pytest.raises(record_plots.PlotError):
        record_plots.read_spread(path)
