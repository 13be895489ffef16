import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import records  # noqa: E402
from hsls_model import EDGES, STAGES, ModelError  # noqa: E402
from test_model import CENTER, known_model  # noqa: E402


def test_dcd_known_answer():
    # the rising edge at VSSH 0 V against the falling edge at VSSH 5 V, on a 10 us period
    model = known_model()
    rise = model.delay("rise", vddl=1.8, vh=5.0, vssh=0.0)
    fall = model.delay("fall", vddl=1.8, vh=5.0, vssh=5.0)
    rows = records.dcd(model, CENTER, 27.0)
    assert len(rows) == 99
    assert rows[0]["duty_pct"] == pytest.approx(1.0)
    assert rows[-1]["duty_pct"] == pytest.approx(99.0)
    for row in rows:
        assert row["dcd_ns"] == pytest.approx((fall - rise) * 1e9)
        assert row["dcd_pct"] == pytest.approx((fall - rise) / 10e-6 * 100)
        assert row["out_duty_pct"] == pytest.approx(row["duty_pct"] + row["dcd_pct"])


def test_dcd_sign_follows_the_slower_edge():
    model = known_model()
    swapped = type(model)(temp0=model.temp0, vh0=model.vh0, rise=model.fall, fall=model.rise)
    assert records.dcd(model, CENTER, 27.0)[0]["dcd_ns"] > 0
    assert records.dcd(swapped, CENTER, 27.0)[0]["dcd_ns"] < 0


def test_dcd_refuses_edges_too_close():
    with pytest.raises(ModelError):
        records.dcd(known_model(), CENTER, 27.0, carrier=1e6)


def stage_samples(sigma, count=200, seed=3, stage="rise_flip"):
    generator = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        sample = {f"{edge}_{name}": 1e-9 for edge in EDGES for name in STAGES}
        sample[stage] = 1e-9 * (1 + sigma * generator.standard_normal())
        samples.append(sample)
    return samples


def test_spread_known_answer():
    # only the rise path's flip varies, by 5% of the model's own 0.5 ns
    model = known_model()
    result = records.spread(model, CENTER, stage_samples(0.05), draws=50000)
    flip = model.stages("rise", vddl=1.8, vh=5.0)["flip"]
    assert result["rise"]["sigma_ns"] == pytest.approx(0.05 * flip * 1e9, rel=0.15)
    assert result["fall"]["sigma_ns"] == pytest.approx(0.0, abs=1e-6)
    assert result["rise"]["mean_ns"] == pytest.approx(model.delay("rise", vddl=1.8, vh=5.0) * 1e9, rel=1e-3)
    assert result["stage_sigma_pct"]["rise_flip"] == pytest.approx(5.0, rel=0.15)


def test_spread_finds_the_varying_edge_in_either_order():
    model = known_model()
    rise = records.spread(model, CENTER, stage_samples(0.05, stage="rise_sink"), draws=20000)
    fall = records.spread(model, CENTER, stage_samples(0.05, stage="fall_sink"), draws=20000)
    assert rise["rise"]["sigma_ns"] > 10 * rise["fall"]["sigma_ns"]
    assert fall["fall"]["sigma_ns"] > 10 * fall["rise"]["sigma_ns"]


def test_spread_is_repeatable():
    model = known_model()
    one = records.spread(model, CENTER, stage_samples(0.05), draws=1000, seed=7)
    two = records.spread(model, CENTER, stage_samples(0.05), draws=1000, seed=7)
    assert one == two


@pytest.mark.parametrize("garble", ["few", "missing", "negative", "nan", "text"])
def test_spread_bad_samples_fail(garble):
    samples = stage_samples(0.05, count=10)
    if garble == "few":
        samples = samples[:2]
    elif garble == "missing":
        del samples[4]["fall_buffer"]
    elif garble == "negative":
        samples[4]["fall_buffer"] = -1e-9
    elif garble == "nan":
        samples[4]["fall_buffer"] = math.nan
    else:
        samples[4]["fall_buffer"] = "fast"
    with pytest.raises(ModelError):
        records.spread(known_model(), CENTER, samples, draws=100)


def test_load_run_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": "tt", "center": CENTER, "parameters": known_model().to_dict()}))
    model, center, corner = records.load_run(path)
    assert corner == "tt"
    assert model.delay("fall", vddl=1.8, vh=5.0) == pytest.approx(known_model().delay("fall", vddl=1.8, vh=5.0))


@pytest.mark.parametrize("text", [None, "{", "[]", '{"center": {}}', '{"parameters": {}, "center": {"vddl": 1.8}}'])
def test_load_run_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "model.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError):
        records.load_run(path)


def test_read_samples_needs_files(tmp_path):
    with pytest.raises(ModelError):
        records.read_samples(tmp_path)
    (tmp_path / "tt_1").mkdir()
    (tmp_path / "tt_1" / "stages.json").write_text("{")
    with pytest.raises(ModelError):
        records.read_samples(tmp_path)
