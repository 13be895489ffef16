import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import hsls_model  # noqa: E402
import model_bench  # noqa: E402
from hsls_model import Buffer, Flip, Generator, Model, ModelError, Path as StagePath, Sink  # noqa: E402


def known_path(scale=1.0):
    return StagePath(
        Generator(scale=2e-10 * scale, threshold=0.8, boost=1.7, tempco=1e-3, filter_scale=5e-15 * scale,
                  filter_tempco=2e-3),
        Sink(scale=3e-10 * scale, exponent=1.0, vh_slope=-0.2, vssh_scale=0.5, vssh_voltage=0.8, tempco=1e-3),
        Flip(charge=1.5e-12 * scale, surge=400e-6, vh_slope=-0.3, vssh_scale=0.3, vssh_voltage=1.5, tempco=5e-4),
        Buffer(intrinsic=0.5e-9 * scale, resistance=200.0 * scale, threshold=0.4, tempco=1.5e-3),
    )


def known_model():
    return Model(temp0=27.0, vh0=5.0, rise=known_path(), fall=known_path(2.0))


# stage equations against hand-computed answers

def test_generator_known_answer():
    stage = Generator(scale=2e-10, threshold=0.8, boost=1.7, tempco=1e-3, filter_scale=5e-15, filter_tempco=2e-3)
    assert stage.delay(1.8, 27, 27) == pytest.approx(3.6e-10, rel=1e-9)
    assert stage.delay(1.8, 127, 27) == pytest.approx(3.96e-10, rel=1e-9)
    assert stage.gate(1.8) == pytest.approx(3.06)


def test_filter_known_answer():
    # 5 fs*A/V at 1.8 V and 10 uA is 0.9 ns, 20% more 100 C hotter, and half of it at twice IREF
    stage = Generator(scale=2e-10, threshold=0.8, boost=1.7, tempco=0.0, filter_scale=5e-15, filter_tempco=2e-3)
    assert stage.delay(1.8, 27, 27, 10e-6, dgl=True) == pytest.approx(3.6e-10 + 0.9e-9, rel=1e-9)
    assert stage.delay(1.8, 127, 27, 10e-6, dgl=True) == pytest.approx(3.6e-10 + 1.08e-9, rel=1e-9)
    assert stage.delay(1.8, 27, 27, 20e-6, dgl=True) == pytest.approx(3.6e-10 + 0.45e-9, rel=1e-9)
    assert stage.delay(1.8, 27, 27, 10e-6, dgl=False) == pytest.approx(3.6e-10, rel=1e-9)
    with pytest.raises(ModelError):
        stage.delay(1.8, 27, 27, 0.0, dgl=True)


def test_sink_known_answer():
    # w(5 V) with s = 1 and V_w = 1 V is (1 + exp(-5))/2
    stage = Sink(scale=3e-10, exponent=1.0, vh_slope=-0.2, vssh_scale=1.0, vssh_voltage=1.0, tempco=0.0)
    assert stage.delay(3.0, 5.0, 0.0, 27, 5.0, 27) == pytest.approx(1e-10)
    assert stage.delay(3.0, 5.0, 5.0, 27, 5.0, 27) == pytest.approx(1e-10 * (1 + math.exp(-5)) / 2)
    assert stage.delay(3.0, 5.5, 0.0, 27, 5.0, 27) == pytest.approx(0.9e-10)


def test_flip_known_answer():
    # K*(I_s + N*IREF) = 6 * (400 uA + 100 uA) = 3 mA, and 1.5 pC over 3 mA is 0.5 ns
    stage = Flip(charge=1.5e-12, surge=400e-6, vh_slope=0.0, vssh_scale=0.0, vssh_voltage=1.0, tempco=0.0)
    assert stage.delay(5.0, 10e-6, 0.0, 27, 5.0, 27) == pytest.approx(0.5e-9)
    assert stage.delay(5.0, 20e-6, 0.0, 27, 5.0, 27) == pytest.approx(1.5e-12 / (6 * 600e-6))


def test_buffer_known_answer():
    stage = Buffer(intrinsic=0.5e-9, resistance=200.0, threshold=0.4, tempco=0.0)
    assert stage.delay(5.0, 1e-12, 27, 5.0, 27) == pytest.approx(0.7e-9)
    assert stage.delay(5.0, 2e-12, 27, 5.0, 27) == pytest.approx(0.9e-9)


def test_edge_is_the_sum_of_its_stages():
    model = known_model()
    stages = model.stages("rise", vddl=1.8, vh=5.0)
    assert sum(stages.values()) == pytest.approx(model.delay("rise", vddl=1.8, vh=5.0))
    assert stages["generator"] == pytest.approx(3.6e-10)
    assert stages["flip"] == pytest.approx(0.5e-9)


def test_edges_keep_their_own_parameters():
    model = known_model()
    rise = model.delay("rise", vddl=1.8, vh=5.0)
    fall = model.delay("fall", vddl=1.8, vh=5.0)
    assert fall == pytest.approx(2 * rise)
    swapped = Model(temp0=27.0, vh0=5.0, rise=model.fall, fall=model.rise)
    assert swapped.delay("rise", vddl=1.8, vh=5.0) == pytest.approx(fall)
    assert model.skew(vddl=1.8, vh=5.0) == pytest.approx(swapped.skew(vddl=1.8, vh=5.0))
    assert model.skew(vddl=1.8, vh=5.0) == pytest.approx(rise)


def test_unknown_edge_fails():
    with pytest.raises(ModelError):
        known_model().delay("up", vddl=1.8, vh=5.0)


def test_switch_node_known_answer():
    assert hsls_model.switch_node(0.0, 0.4, 1.0) == pytest.approx(1.0)
    assert hsls_model.switch_node(1.0, 0.4, 1.0) == pytest.approx((1 + 0.4 / math.e) / 1.4)
    assert hsls_model.switch_node(50.0, 0.4, 1.0) == pytest.approx(1 / 1.4)


def test_supply_below_threshold_fails():
    with pytest.raises(ModelError):
        known_model().delay("rise", vddl=0.7, vh=5.0)


# fitting recovers a known model

def points_of(model, center):
    def stage_point(point):
        result = dict(point)
        for edge in hsls_model.EDGES:
            stages = model.stages(edge, dgl=bool(point.get("dgl")),
                                  **{key: point[key] for key in ("vddl", "vh", "vssh", "temp", "iref", "cload")})
            for stage, value in stages.items():
                result[f"{edge}_{stage}"] = value
            result[f"{edge}_gate"] = getattr(model, edge).generator.gate(point["vddl"])
        return result

    generator = [center] + [dict(center, vddl=v) for v in (1.62, 1.98)] + [dict(center, temp=t) for t in (-40.0, 125.0)]
    generator += [dict(point, dgl=1) for point in [center] + [dict(center, temp=t) for t in (-40.0, 125.0)]]
    core = [center] + [dict(center, vddl=v) for v in (1.62, 1.98)] + [dict(center, vh=v) for v in (4.5, 5.5)] \
        + [dict(center, vssh=v) for v in (1.25, 5.0)] + [dict(center, iref=i) for i in (8e-6, 12e-6)] \
        + [dict(center, temp=t) for t in (-40.0, 125.0)]
    buffer = [center] + [dict(center, vh=v) for v in (4.5, 5.5)] + [dict(center, cload=c) for c in (0.5e-12, 2e-12)] \
        + [dict(center, temp=t) for t in (-40.0, 125.0)]
    return [stage_point(p) for p in generator], [stage_point(p) for p in core], [stage_point(p) for p in buffer]


CENTER = {"vddl": 1.8, "vh": 5.0, "vssh": 0.0, "iref": 10e-6, "temp": 27.0, "cload": 1e-12}


def test_fit_recovers_a_known_model():
    truth = Model(temp0=27.0, vh0=5.0, rise=known_path(), fall=known_path(2.0))
    fitted = hsls_model.fit(*points_of(truth, CENTER), CENTER)
    for edge in hsls_model.EDGES:
        stages = getattr(fitted, edge)
        assert stages.generator.threshold == pytest.approx(0.8, abs=0.01)
        assert stages.sink.exponent == pytest.approx(1.0, rel=1e-6)
        assert stages.flip.surge == pytest.approx(400e-6, rel=1e-6)
        assert stages.buffer.resistance == pytest.approx(200.0 * (2 if edge == "fall" else 1), rel=1e-6)
        assert stages.sink.vssh_voltage == pytest.approx(0.8, rel=0.02)
        assert stages.flip.vssh_scale == pytest.approx(0.3, rel=0.02)
        assert stages.generator.filter_scale == pytest.approx(5e-15 * (2 if edge == "fall" else 1), rel=1e-6)
        assert stages.generator.filter_tempco == pytest.approx(2e-3, rel=1e-6)
        for temp in (-40.0, 125.0):
            condition = {"vddl": 1.8, "vh": 5.0, "temp": temp, "dgl": True}
            assert fitted.delay(edge, **condition) == pytest.approx(truth.delay(edge, **condition), rel=1e-3)
    for point in ({}, {"vssh": 5.0}, {"vssh": 2.5}, {"temp": 125.0}, {"vddl": 1.62}, {"iref": 12e-6}):
        condition = {"vddl": 1.8, "vh": 5.0, **point}
        for edge in hsls_model.EDGES:
            assert fitted.delay(edge, **condition) == pytest.approx(truth.delay(edge, **condition), rel=0.01)


def test_fit_keeps_the_edges_apart():
    truth = Model(temp0=27.0, vh0=5.0, rise=known_path(2.0), fall=known_path())
    fitted = hsls_model.fit(*points_of(truth, CENTER), CENTER)
    assert fitted.delay("rise", vddl=1.8, vh=5.0) == pytest.approx(truth.delay("rise", vddl=1.8, vh=5.0), rel=1e-3)
    assert fitted.delay("rise", vddl=1.8, vh=5.0) > 1.9 * fitted.delay("fall", vddl=1.8, vh=5.0)


def test_fit_without_a_sweep_fails():
    generator, core, buffer = points_of(known_model(), CENTER)
    with pytest.raises(ModelError):
        hsls_model.fit(generator, [p for p in core if p["iref"] == 10e-6], buffer, CENTER)
    with pytest.raises(ModelError):
        hsls_model.fit(generator, core[1:], buffer, CENTER)
    with pytest.raises(ModelError):
        hsls_model.fit([point for point in generator if not point.get("dgl")], core, buffer, CENTER)


# parameters from a table

def test_parameters_round_trip():
    model = known_model()
    again = Model.from_dict(model.to_dict())
    assert again.delay("fall", vddl=1.7, vh=4.8, vssh=2.0, temp=80.0) == pytest.approx(
        model.delay("fall", vddl=1.7, vh=4.8, vssh=2.0, temp=80.0))


@pytest.mark.parametrize("garble", ["missing", "text", "nan", "extra", "table"])
def test_garbled_parameters_fail(garble):
    data = known_model().to_dict()
    if garble == "missing":
        del data["fall"]["flip"]["surge"]
    elif garble == "text":
        data["rise"]["sink"]["exponent"] = "1.2"
    elif garble == "nan":
        data["rise"]["buffer"]["resistance"] = math.nan
    elif garble == "extra":
        data["rise"]["buffer"]["slope"] = 1.0
    else:
        data = [data]
    with pytest.raises(ModelError):
        Model.from_dict(data)


# jitter estimate

def test_jitter_known_answer():
    # 1 mV over 1 V/ns and 2 mV over 2 V/ns are 1 ps each, sqrt(2) ps together
    assert hsls_model.jitter({"a": (1e-3, 1e9), "b": (2e-3, 2e9)}) == pytest.approx(math.sqrt(2) * 1e-12)
    assert hsls_model.jitter({"a": (2e-3, 1e9)}) == pytest.approx(2e-12)


@pytest.mark.parametrize("contributions", [{}, {"a": (1e-3, 0.0)}, {"a": (-1e-3, 1e9)}, {"a": (math.nan, 1e9)}])
def test_jitter_bad_input_fails(contributions):
    with pytest.raises(ModelError):
        hsls_model.jitter(contributions)


# bench helpers

def test_parse_results_takes_the_last_value():
    text = "rise_whole = 1.0e-09\nnoise\nfall_whole =  2.5e-09\nrise_whole = 1.5e-09\n"
    assert model_bench.parse_results(text, ["rise_whole", "fall_whole"]) == {"rise_whole": 1.5e-9, "fall_whole": 2.5e-9}


@pytest.mark.parametrize("text", ["rise_whole = 1e-9\n", "rise_whole = 1e-9\nfall_whole = nan\n",
                                  "rise_whole = 1e-9\nfall_whole = failed\n", ""])
def test_parse_results_missing_or_garbled_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_results(text, ["rise_whole", "fall_whole"])


def test_gate_drive_keeps_each_gate_on_its_own_side():
    generator = {"rise_gate": 3.0, "fall_gate": 2.9, "rise_gate_rise": 0.2e-9, "fall_gate_rise": 0.3e-9}
    assert model_bench.gate_drive(generator) == {"gate_set": 3.0, "rise_set": 0.2e-9,
                                                 "gate_reset": 2.9, "rise_reset": 0.3e-9}


def test_latch_slope_is_the_mean():
    assert model_bench.latch_slope({"rise_slope": 0.4e-9, "fall_slope": 0.6e-9})["slope"] == pytest.approx(0.5e-9)


def test_error_pct_known_answer_and_bad_input():
    assert model_bench.error_pct(2.2e-9, 2.0e-9) == pytest.approx(10.0)
    assert model_bench.error_pct(1.8e-9, 2.0e-9) == pytest.approx(10.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(1e-9, 0.0)


def test_done_at_matches_the_keys_and_falls_back_to_the_center():
    points = [{"vddl": 1.8, "temp": 27.0, "tag": "center"}, {"vddl": 1.62, "temp": 27.0, "tag": "low"},
              {"vddl": 1.8, "temp": 125.0, "tag": "hot"}]
    assert model_bench.done_at(points, {"vddl": 1.62, "temp": 27.0, "vh": 5.5}, ("vddl", "temp"))["tag"] == "low"
    assert model_bench.done_at(points, {"vddl": 1.8, "temp": 125.0}, ("vddl", "temp"))["tag"] == "hot"
    assert model_bench.done_at(points, {"vddl": 1.98, "temp": 27.0}, ("vddl", "temp"))["tag"] == "center"


# whole-circuit comparison, levels of VSSH in one run

def whole_run(model, center, scale=None, dgl=False):
    scale = scale or {}
    return {f"{edge}_whole_{level}": model.delay(edge, vddl=center["vddl"], vh=center["vh"], vssh=vssh,
                                                 temp=center["temp"], dgl=dgl) * scale.get((edge, level), 1.0)
            for level, vssh in enumerate(model_bench.VSSH_COMPARED, 1) for edge in hsls_model.EDGES}


AT_CORNER = {"vddl": 1.8, "vh": 5.0, "vssh": 0.0, "temp": 27.0}


def test_compare_known_answer_and_levels():
    model = known_model()
    worst, compared = model_bench.compare(model, AT_CORNER, whole_run(model, AT_CORNER, {("fall", 2): 1 / 1.25}))
    assert worst == pytest.approx(25.0)
    row = max(compared, key=lambda row: row["error_pct"])
    assert (row["edge"], row["vssh"]) == ("fall", model_bench.VSSH_COMPARED[1])
    assert len(compared) == 2 * len(model_bench.VSSH_COMPARED)


def test_compare_with_dgl_high_adds_the_filter():
    model = known_model()
    worst, compared = model_bench.compare(model, AT_CORNER, whole_run(model, AT_CORNER, dgl=True), dgl=True)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert all(row["dgl"] == 1 for row in compared)
    # a DGL-low run judged as DGL high misses by at least the filter's 0.9 ns on the rising edge
    worst, _ = model_bench.compare(model, AT_CORNER, whole_run(model, AT_CORNER), dgl=True)
    low = model.delay("rise", **AT_CORNER)
    assert worst >= 0.9e-9 / low * 100 - 1e-6


@pytest.mark.parametrize("first, second", [(("rise", 1), ("fall", 3)), (("fall", 3), ("rise", 1))])
def test_compare_takes_the_worst_in_either_order(first, second):
    model = known_model()
    worst, _ = model_bench.compare(model, AT_CORNER, whole_run(model, AT_CORNER, {first: 1 / 1.1, second: 1 / 1.5}))
    assert worst == pytest.approx(50.0)


def test_compare_swapped_levels_are_seen():
    model = known_model()
    whole = whole_run(model, AT_CORNER)
    whole["rise_whole_1"], whole["rise_whole_3"] = whole["rise_whole_3"], whole["rise_whole_1"]
    worst, _ = model_bench.compare(model, AT_CORNER, whole)
    assert worst > 1.0


@pytest.mark.parametrize("garble", ["missing", "zero"])
def test_compare_bad_whole_run_fails(garble):
    model = known_model()
    whole = whole_run(model, AT_CORNER)
    if garble == "missing":
        del whole["fall_whole_2"]
    else:
        whole["fall_whole_2"] = 0.0
    with pytest.raises(model_bench.BenchError):
        model_bench.compare(model, AT_CORNER, whole)


def test_whole_deck_prints_every_result():
    deck = (ROOT / "benches/model_whole.sp").read_text()
    printed = [line for line in deck.splitlines() if line.startswith("print ")]
    assert len(printed) == 1
    assert sorted(printed[0].split()[1:]) == sorted(model_bench.RESULTS["whole"])
