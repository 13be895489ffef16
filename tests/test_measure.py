import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hsls_measure as measure  # noqa: E402

VDD, VH = 1.8, 5.0
STEP = 0.05e-9
CASES = Path(__file__).resolve().parent / "cases"


def steps(length):
    return [index * STEP for index in range(int(round(length / STEP)) + 1)]


def square(times, edges, high, low=0.0, start_high=False):
    """A waveform with 0.1 ns edges starting at each time in edges, alternating in level."""
    values = []
    for moment in times:
        level = start_high
        value = high if level else low
        for edge in edges:
            if moment >= edge + 0.1e-9:
                level = not level
                value = high if level else low
            elif moment > edge:
                fraction = (moment - edge) / 0.1e-9
                value = (low + (high - low) * fraction) if not level else (high - (high - low) * fraction)
                break
        values.append(value)
    return values


def table(times, in_edges, out_edges, vssh=None, start_high=False, out_high=None):
    vssh = vssh or [0.0] * len(times)
    out = square(times, out_edges, VH, start_high=start_high if out_high is None else out_high)
    # both mirror diodes idle with their gates at VH
    return {"time": times, "in": square(times, in_edges, VDD, start_high=start_high),
            "out": [value + ground for value, ground in zip(out, vssh)], "vssh": vssh,
            "vh": [VH + ground for ground in vssh], "ds": [VH + ground for ground in vssh],
            "dr": [VH + ground for ground in vssh], "setg": [0.0] * len(times), "rstg": [0.0] * len(times)}


def test_delay_known_answer():
    times = steps(200e-9)
    ins = [20e-9, 45e-9, 70e-9, 95e-9]
    outs = [20e-9 + 2e-9, 45e-9 + 3e-9, 70e-9 + 2e-9, 95e-9 + 3e-9]
    figures = measure.delay_figures(table(times, ins, outs), VDD, VH)
    assert figures["tplh_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["tphl_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["skew_ns"] == pytest.approx(1.0, abs=0.03)
    assert figures["missed"] == 0


def test_delay_swapped_edges():
    times = steps(120e-9)
    ins = [20e-9, 45e-9]
    figures = measure.delay_figures(table(times, ins, [23e-9, 47e-9]), VDD, VH)
    assert figures["tplh_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["tphl_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_delay_takes_worst_in_either_order(first, second):
    times = steps(200e-9)
    ins = [20e-9, 45e-9, 70e-9, 95e-9]
    outs = [20e-9 + first, 45e-9 + 1e-9, 70e-9 + second, 95e-9 + 1e-9]
    figures = measure.delay_figures(table(times, ins, outs), VDD, VH)
    assert figures["tplh_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["tphl_ns"] == pytest.approx(1.0, abs=0.02)


def test_missed_and_extra_edges():
    times = steps(200e-9)
    ins = [20e-9, 45e-9, 70e-9, 95e-9]
    # the first rise is never followed, so OUT also has no first fall
    figures = measure.delay_figures(table(times, ins, [72e-9, 97e-9]), VDD, VH)
    assert figures["missed"] == 2
    glitch = [22e-9, 30e-9, 31e-9, 47e-9, 72e-9, 97e-9]
    assert measure.delay_figures(table(times, ins, glitch), VDD, VH)["missed"] == 2


def test_start_leaves_out_earlier_edges():
    times = steps(200e-9)
    ins = [20e-9, 45e-9, 70e-9, 95e-9]
    outs = [20e-9 + 5e-9, 45e-9 + 5e-9, 70e-9 + 2e-9, 95e-9 + 2e-9]
    figures = measure.delay_figures(table(times, ins, outs), VDD, VH, start=60e-9)
    assert figures["tplh_ns"] == pytest.approx(2.0, abs=0.02)


def ramp(times, begin, rate, rise=True):
    span = 5.0 / rate
    values = []
    for moment in times:
        fraction = min(max((moment - begin) / span, 0.0), 1.0)
        values.append(5.0 * fraction if rise else 5.0 * (1 - fraction))
    return values


def test_slew_counts_an_upset_while_held():
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    good = table(times, [20e-9], [22e-9], vssh=vssh)
    assert measure.slew_figures(good, VDD, VH, 0.0)["upsets"] == 0
    upset = table(times, [20e-9], [22e-9, 53e-9], vssh=vssh)
    assert measure.slew_figures(upset, VDD, VH, 0.0)["upsets"] == 1


def test_slew_counts_a_wrong_state_before_any_ramp():
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    # IN rises at 20 ns but OUT never follows: the latch holds the wrong state through the ramp
    never = table(times, [20e-9], [], vssh=vssh)
    assert measure.slew_figures(never, VDD, VH, 0.0)["upsets"] == 1


def test_slew_edge_inside_a_ramp():
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    followed = table(times, [20e-9, 52e-9], [22e-9, 55e-9], vssh=vssh)
    figures = measure.slew_figures(followed, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_misses"], figures["upsets"]) == (1, 0, 0)
    missed = table(times, [20e-9, 52e-9], [22e-9], vssh=vssh)
    figures = measure.slew_figures(missed, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_misses"], figures["upsets"]) == (1, 1, 0)


def test_slew_counts_an_upset_after_an_edge_inside_a_ramp():
    times = steps(200e-9)
    # an edge inside the first ramp is followed, then OUT flips back during the second ramp
    vssh = [rise + fall - 5.0 for rise, fall in zip(ramp(times, 50e-9, 1e9), ramp(times, 120e-9, 1e9, rise=False))]
    upset = table(times, [20e-9, 52e-9], [22e-9, 55e-9, 123e-9], vssh=vssh)
    figures = measure.slew_figures(upset, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_misses"], figures["upsets"]) == (1, 0, 1)
    held = table(times, [20e-9, 52e-9], [22e-9, 55e-9], vssh=vssh)
    figures = measure.slew_figures(held, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_misses"], figures["upsets"]) == (1, 0, 0)


def dip(values, times, moment, depth, points=1):
    """values less depth at the given number of simulated points from moment on."""
    first = next(index for index, when in enumerate(times) if when >= moment - STEP / 2)
    return [value - depth if first <= index < first + points else value for index, value in enumerate(values)]


def test_slew_counts_a_glitch_at_a_single_point():
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    held = table(times, [20e-9], [22e-9], vssh=vssh)
    held["out"] = dip(held["out"], times, 52e-9, 0.5 * VH)
    assert measure.slew_figures(held, VDD, VH, 0.0)["upsets"] == 1


def test_slew_counts_each_excursion_once():
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    held = table(times, [20e-9], [22e-9], vssh=vssh)
    held["out"] = dip(held["out"], times, 52e-9, 0.3 * VH, points=20)
    assert measure.slew_figures(held, VDD, VH, 0.0)["upsets"] == 1
    held["out"] = dip(held["out"], times, 80e-9, 0.3 * VH, points=3)
    assert measure.slew_figures(held, VDD, VH, 0.0)["upsets"] == 2


@pytest.mark.parametrize("depth, upsets", [(0.095 * VH, 0), (0.105 * VH, 1)])
def test_slew_rail_band(depth, upsets):
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    high = table(times, [20e-9], [22e-9], vssh=vssh)
    high["out"] = dip(high["out"], times, 53e-9, depth, points=4)
    assert measure.slew_figures(high, VDD, VH, 0.0)["upsets"] == upsets
    # IN low from 20 ns, and OUT bumps up from VSSH
    low = table(times, [20e-9], [22e-9], vssh=vssh, start_high=True)
    low["out"] = dip(low["out"], times, 53e-9, -depth, points=4)
    assert measure.slew_figures(low, VDD, VH, 0.0)["upsets"] == upsets


def test_slew_diode_drive_known_answer():
    times = steps(150e-9)
    vssh = ramp(times, 50e-9, 1e9)
    held = table(times, [20e-9], [22e-9], vssh=vssh)
    assert measure.slew_figures(held, VDD, VH, 0.0)["diode_drive_v"] == pytest.approx(0.0)
    # IN holds the latch set, so DR is the diode that threatens it and DS is not counted
    held["dr"] = dip(held["dr"], times, 52e-9, 0.7)
    held["ds"] = dip(held["ds"], times, 60e-9, 1.5)
    assert measure.slew_figures(held, VDD, VH, 0.0)["diode_drive_v"] == pytest.approx(0.7)
    # before IN rises DS threatens, and before the start it is not counted
    held["ds"] = dip(held["ds"], times, 5e-9, 0.9)
    held["ds"] = dip(held["ds"], times, 14e-9, 1.1)
    assert measure.slew_figures(held, VDD, VH, 12e-9)["diode_drive_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_slew_diode_drive_takes_peak_in_either_order(first, second):
    times = steps(200e-9)
    vssh = [rise + fall - 5.0 for rise, fall in zip(ramp(times, 50e-9, 1e9), ramp(times, 120e-9, 1e9, rise=False))]
    held = table(times, [20e-9], [22e-9], vssh=vssh)
    held["dr"] = dip(dip(held["dr"], times, 53e-9, first), times, 123e-9, second)
    assert measure.slew_figures(held, VDD, VH, 0.0)["diode_drive_v"] == pytest.approx(max(first, second))


def gate_pulse(times, rise, width, high=3.0):
    return square(times, [rise, rise + width], high)


def fast_ramp_table(in_edge, pulse_rise, rising=True, gate="setg", follow=True):
    """The one edge of IN near a 50 V/ns VSSH rise at 60 ns, with a 1 ns pulse on the given gate,
    and OUT following IN 2 ns later or staying where it was."""
    times = steps(150e-9)
    vssh = ramp(times, 60e-9, 50e9)
    outs = [in_edge + 2e-9] if follow else []
    held = table(times, [in_edge], outs, vssh=vssh, start_high=not rising)
    held[gate] = gate_pulse(times, pulse_rise, 1e-9)
    return held


def test_slew_edge_before_a_fast_ramp_whose_pulse_lands_inside():
    # IN rises 0.6 ns before the 0.1 ns ramp, and SETG is on from 0.1 ns before it to 0.9 ns after
    held = fast_ramp_table(59.4e-9, 59.9e-9)
    figures = measure.slew_figures(held, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_pulses"], figures["ramp_misses"], figures["upsets"]) == (1, 1, 0, 0)
    # the same edge with its pulse over before the ramp starts meets no ramp
    early = fast_ramp_table(57.4e-9, 57.9e-9)
    figures = measure.slew_figures(early, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_pulses"]) == (0, 0)


def test_slew_pulse_on_the_other_gate_does_not_count():
    # a rising edge with only RSTG pulsing, and a falling edge with only SETG pulsing
    rising = fast_ramp_table(59.4e-9, 59.9e-9, gate="rstg")
    assert measure.slew_figures(rising, VDD, VH, 0.0)["ramp_pulses"] == 0
    falling = fast_ramp_table(59.4e-9, 59.9e-9, rising=False, gate="setg")
    assert measure.slew_figures(falling, VDD, VH, 0.0)["ramp_pulses"] == 0
    falling = fast_ramp_table(59.4e-9, 59.9e-9, rising=False, gate="rstg")
    assert measure.slew_figures(falling, VDD, VH, 0.0)["ramp_pulses"] == 1


def test_slew_edge_inside_a_ramp_whose_pulse_comes_after_it():
    held = fast_ramp_table(60.02e-9, 60.6e-9)
    figures = measure.slew_figures(held, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_pulses"]) == (1, 0)


def test_slew_blip_of_vssh_is_no_ramp():
    # a held edge at 20 ns whose SETG pulse spans a 20 mV step of VSSH, steep but far short of a ramp
    times = steps(150e-9)
    vssh = [value + (0.02 if when >= 21e-9 else 0.0) for when, value in zip(times, ramp(times, 60e-9, 50e9))]
    held = table(times, [20e-9], [22e-9], vssh=vssh)
    held["setg"] = gate_pulse(times, 20.5e-9, 1e-9)
    assert measure.ramps(times, vssh) == [pytest.approx((60e-9, 60.1e-9), abs=STEP)]
    assert measure.slew_figures(held, VDD, VH, 0.0)["ramp_edges"] == 0


def test_slew_misses_an_edge_before_a_fast_ramp():
    missed = fast_ramp_table(59.4e-9, 59.9e-9, rising=False, gate="rstg", follow=False)
    figures = measure.slew_figures(missed, VDD, VH, 0.0)
    assert (figures["ramp_edges"], figures["ramp_pulses"], figures["ramp_misses"], figures["upsets"]) == (1, 1, 1, 0)


def test_slew_needs_the_diode_nodes(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches" / "hsls_measure.py"
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_VH": "5", "PATH": "/usr/bin:/bin"}
    write(tmp_path / "slew.txt", [[0, 0, 0, 0], [1e-9, 0, 0, 0]])
    done = subprocess.run([sys.executable, str(script), "slew"], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "no column vh" in done.stderr


def step(side, current, flipped=False, moved=False, drive=1.0):
    """One row of the latch search: side 1 starts reset, side 0 starts set."""
    before = -VH if side else VH
    after = -before if flipped else before
    rail = 0.0 if side else VH
    bump = (0.5 if moved or flipped else 0.01) * VH * (1 if side else -1)
    return {"side": side, "current": current, "before": before, "after": after,
            "out_low": min(rail, rail + bump), "out_high": max(rail, rail + bump), "drive": drive}


def steps_table(rows):
    names = ("side", "current", "before", "after", "out_low", "out_high", "drive")
    return {name: [row[name] for row in rows] for name in names}


def test_latch_known_answer():
    rows = [step(1, 20e-6, flipped=True), step(1, 10e-6, drive=1.2), step(1, 15e-6, flipped=True),
            step(0, 20e-6, flipped=True), step(0, 10e-6, drive=1.2), step(0, 15e-6, flipped=True)]
    figures = measure.latch_figures(steps_table(rows), VH)
    assert figures == pytest.approx({"hold_ua": 10.0, "flip_ua": 15.0, "hold_drive_v": 1.2})


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_latch_takes_the_worse_side_in_either_order(order):
    weak, strong = order
    rows = [step(weak, 8e-6, drive=1.1), step(weak, 12e-6, flipped=True),
            step(strong, 14e-6, drive=1.3), step(strong, 30e-6, flipped=True)]
    figures = measure.latch_figures(steps_table(rows), VH)
    assert figures == pytest.approx({"hold_ua": 8.0, "flip_ua": 30.0, "hold_drive_v": 1.1})


def test_latch_output_glitch_is_not_a_hold():
    # OUT leaves its rail at 12 uA while the latch keeps its state
    rows = [step(1, 20e-6, flipped=True), step(1, 12e-6, moved=True), step(1, 6e-6),
            step(0, 20e-6, flipped=True), step(0, 10e-6)]
    figures = measure.latch_figures(steps_table(rows), VH)
    assert (figures["hold_ua"], figures["flip_ua"]) == pytest.approx((6.0, 20.0))


def test_latch_holds_nothing():
    rows = [step(1, 20e-6, flipped=True), step(1, 1e-6, flipped=True), step(0, 20e-6, flipped=True)]
    figures = measure.latch_figures(steps_table(rows), VH)
    assert figures == pytest.approx({"hold_ua": 0.0, "flip_ua": 20.0})


@pytest.mark.parametrize("rows", [
    [step(1, 20e-6), step(0, 20e-6, flipped=True)],
    [step(1, 20e-6, flipped=True)],
    [step(1, 20e-6, flipped=True), step(1, 25e-6), step(0, 20e-6, flipped=True)],
    [dict(step(1, 20e-6, flipped=True), before=VH), step(0, 20e-6, flipped=True)],
])
def test_latch_refuses_a_broken_search(rows):
    # no flip on one side, one side missing, a hold above a flip, a wrong starting state
    with pytest.raises(measure.MeasureError):
        measure.latch_figures(steps_table(rows), VH)


def run_latch(folder, source=None):
    script = Path(__file__).resolve().parents[1] / "benches" / "hsls_measure.py"
    if source is not None:
        (folder / "latch.txt").write_text((CASES / source).read_text())
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_VH": "5", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(script), "latch"], env=env, capture_output=True, text=True)


def test_latch_command(tmp_path):
    done = run_latch(tmp_path, "latch_steps.txt")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["hold_ua"]) == pytest.approx(3.125)
    assert float(figures["flip_ua"]) == pytest.approx(3.90625)


@pytest.mark.parametrize("source", [None, "latch_garbled.txt", "latch_header.txt"])
def test_latch_command_fails_on_missing_and_garbled_input(tmp_path, source):
    done = run_latch(tmp_path, source)
    assert done.returncode != 0 and done.stdout == ""


def test_function_counts_late_edges():
    times = steps(200e-9)
    ins = [20e-9, 45e-9, 70e-9, 95e-9]
    outs = [20e-9 + 2e-9, 45e-9 + 7e-9, 70e-9 + 2e-9, 95e-9 + 2e-9]
    figures = measure.function_errors(table(times, ins, outs), VDD, VH, 0.0)
    assert figures["late"] == 1
    assert figures["errors"] == 1
    assert figures["worst_delay_ns"] == pytest.approx(7.0, abs=0.02)


def strobes(times, moments, width):
    return square(times, [edge for moment in moments for edge in (moment, moment + width)], VDD)


def test_startup_counts_high_output_after_reset():
    times = steps(300e-9)
    rfs = strobes(times, [50e-9, 110e-9], 20e-9)
    init = strobes(times, [30e-9], 60e-9)
    low = {"time": times, "out": [0.0] * len(times), "vssh": [0.0] * len(times), "rfs": rfs, "init": init}
    assert measure.startup_errors(low, VDD, VH) == {"errors": 0, "checks": 1}
    high = dict(low, out=[VH] * len(times))
    assert measure.startup_errors(high, VDD, VH)["errors"] == 1
    # OUT goes high only after the second strobe, as IN asks
    late = dict(low, out=square(times, [120e-9], VH))
    assert measure.startup_errors(late, VDD, VH)["errors"] == 0


def test_startup_needs_a_reset_strobe():
    times = steps(100e-9)
    flat = {"time": times, "out": [0.0] * len(times), "vssh": [0.0] * len(times),
            "rfs": [0.0] * len(times), "init": [0.0] * len(times)}
    with pytest.raises(measure.MeasureError):
        measure.startup_errors(flat, VDD, VH)


def write(path, rows, header="time in out vssh"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_read_table_refuses_bad_files(tmp_path):
    names = ["in", "out"]
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", names)
    write(tmp_path / "short.txt", [[0, 1, 2, 3], [1e-9, 1, 2]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "short.txt", names)
    write(tmp_path / "text.txt", [[0, 1, 2, 3], [1e-9, 1, "nan", 3]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "text.txt", names)
    write(tmp_path / "column.txt", [[0, 1, 2, 3], [1e-9, 1, 2, 3]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "column.txt", ["q"])
    write(tmp_path / "nohead.txt", [[0, 1, 2, 3], [1e-9, 1, 2, 3]], header="")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "nohead.txt", names)


def test_command_fails_on_missing_and_garbled_input(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches" / "hsls_measure.py"
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_VH": "5", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(script), "delay"], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "delay.txt").write_text("time in out vssh\n0 0 0\n")
    done = subprocess.run([sys.executable, str(script), "delay"], env=env, capture_output=True, text=True)
    assert done.returncode != 0


def trace(times, in_edges, out_edges, latch_edges, vssh=0.0, start_high=False):
    """IN, OUT and the latch from their edges, all starting at the level that start_high gives."""
    out = square(times, out_edges, VH, start_high=start_high)
    q = square(times, latch_edges, VH, start_high=start_high)
    return {"time": times, "in": square(times, in_edges, VDD, start_high=start_high),
            "out": [value + vssh for value in out], "vssh": [vssh] * len(times),
            "q": [value + vssh for value in q], "qb": [VH - value + vssh for value in q]}


def bump(values, times, begin, end, height):
    """values moved by height between begin and end."""
    return [value + height if begin <= moment <= end else value for moment, value in zip(times, values)]


@pytest.mark.parametrize("vssh", [0.0, 5.0])
def test_pulses_known_answer(vssh):
    times = steps(80e-9)
    # IN falls at 5 ns, a 2 ns pulse at 20 ns that the latch follows into a 2.3 ns OUT pulse, then a
    # 0.5 ns pulse at 45 ns after which Q and QB approach without crossing and OUT pulses anyway
    record = trace(times, [5e-9, 20e-9, 22e-9, 45e-9, 45.5e-9], [6e-9, 22e-9, 24.3e-9, 47e-9, 48.5e-9],
                   [6e-9, 21e-9, 23.1e-9], vssh=vssh, start_high=True)
    record["q"] = bump(record["q"], times, 45.6e-9, 46.4e-9, 2.5)
    record["qb"] = bump(record["qb"], times, 45.6e-9, 46.4e-9, -2.2)
    figures = measure.pulse_figures(record, VDD, VH)
    assert figures["unmade"] == 1
    assert figures["width_error_ns"] == pytest.approx(0.3, abs=0.02)
    assert (figures["missing"], figures["in_pulses"]) == (0, 2)


def test_pulses_low_pulse_from_high():
    times = steps(60e-9)
    # IN rises at 5 ns, then a 2.5 ns low pulse that gives a 2.1 ns low OUT pulse
    record = trace(times, [5e-9, 20e-9, 22.5e-9], [7e-9, 22e-9, 24.1e-9], [6e-9, 21e-9, 23e-9])
    figures = measure.pulse_figures(record, VDD, VH)
    assert figures["unmade"] == 0
    assert figures["width_error_ns"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.6e-9), (0.6e-9, 0.2e-9)])
def test_pulses_take_the_worst_width_in_either_order(first, second):
    times = steps(80e-9)
    outs = [6e-9, 22e-9, 24e-9 + first, 47e-9, 49e-9 - second]
    record = trace(times, [5e-9, 20e-9, 22e-9, 45e-9, 47e-9], outs,
                   [6e-9, 21e-9, 23e-9, 46e-9, 48e-9], start_high=True)
    figures = measure.pulse_figures(record, VDD, VH)
    assert figures["width_error_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["unmade"] == 0


def test_pulses_missing_output_fails_the_width():
    times = steps(80e-9)
    # OUT never follows the 2 ns pulse, and the latch pulse without an OUT pulse counts as nothing
    record = trace(times, [5e-9, 20e-9, 22e-9], [6e-9], [6e-9, 21e-9, 23e-9], start_high=True)
    figures = measure.pulse_figures(record, VDD, VH)
    assert figures["missing"] == 1
    assert figures["width_error_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["unmade"] == 0


def test_pulses_count_a_change_the_latch_did_not_make():
    times = steps(80e-9)
    ins = [5e-9, 20e-9, 22e-9, 45e-9]
    # the rise at 45 ns flips the latch and OUT follows
    made = trace(times, ins, [6e-9, 22e-9, 24e-9, 47e-9], [6e-9, 21e-9, 23e-9, 46e-9], start_high=True)
    assert measure.pulse_figures(made, VDD, VH)["unmade"] == 0
    # OUT rises at 47 ns but the latch stays reset
    unmade = trace(times, ins, [6e-9, 22e-9, 24e-9, 47e-9], [6e-9, 21e-9, 23e-9], start_high=True)
    assert measure.pulse_figures(unmade, VDD, VH)["unmade"] == 1


def test_pulses_need_a_long_pulse():
    times = steps(60e-9)
    record = trace(times, [5e-9, 20e-9, 21e-9], [6e-9, 22e-9, 23e-9], [6e-9, 21e-9, 22e-9], start_high=True)
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(record, VDD, VH)


def run_kind(folder, kind, text=None):
    """The measurement command for one kind of bench, on a record of that kind written into folder."""
    script = Path(__file__).resolve().parents[1] / "benches" / "hsls_measure.py"
    if text is not None:
        (folder / f"{kind}.txt").write_text(text)
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_VH": "5", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(script), kind], env=env, capture_output=True, text=True)


def run_pulses(folder, text=None):
    return run_kind(folder, "pulses", text)


def test_pulses_command(tmp_path):
    done = run_pulses(tmp_path, (CASES / "pulses_trace.txt").read_text())
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["unmade"]) == 1
    assert float(figures["width_error_ns"]) == pytest.approx(0.3, abs=0.02)


def test_pulses_command_fails_on_missing_and_garbled_input(tmp_path):
    assert run_pulses(tmp_path).returncode != 0
    good = (CASES / "pulses_trace.txt").read_text().splitlines()
    garbled = good[:200] + [good[200].replace("e-", "x-", 1)] + good[201:]
    done = run_pulses(tmp_path, "\n".join(garbled) + "\n")
    assert done.returncode != 0 and done.stdout == ""
    no_qb = [" ".join(line.split()[:-1]) for line in good]
    done = run_pulses(tmp_path, "\n".join(no_qb) + "\n")
    assert done.returncode != 0 and "no column qb" in done.stderr


@pytest.mark.parametrize("split, unmade", [(0.3, 1), (1.0, 0)])
def test_pulses_latch_band(split, unmade):
    times = steps(80e-9)
    # after the 0.5 ns pulse at 45 ns Q passes QB by split, against a band of a tenth of VH
    record = trace(times, [5e-9, 20e-9, 22e-9, 45e-9, 45.5e-9], [6e-9, 22e-9, 24e-9, 47e-9, 48.5e-9],
                   [6e-9, 21e-9, 23e-9], start_high=True)
    record["q"] = bump(record["q"], times, 45.6e-9, 46.4e-9, (VH + split) / 2)
    record["qb"] = bump(record["qb"], times, 45.6e-9, 46.4e-9, -(VH + split) / 2)
    assert measure.pulse_figures(record, VDD, VH)["unmade"] == unmade


def deglitch_record(times, in_edges, out_edges, strobes=(20e-9,), init=(), start_high=False):
    """IN and OUT from their edges, and RFS high for 10 ns from each strobe, with INIT high over those in init."""
    record = trace(times, in_edges, out_edges, [], start_high=start_high)
    record["rfs"] = strobes_of(times, strobes)
    record["init"] = strobes_of(times, init, early=1e-9)
    return record


def strobes_of(times, moments, early=0.0):
    return square(times, [edge for moment in moments for edge in (moment - early, moment + 10e-9)], VDD)


def high_pulses(first, widths, spacing=20e-9):
    """Edges of high pulses of the given widths from first on, with the moment each begins."""
    begins = [first + index * spacing for index in range(len(widths))]
    return begins, [edge for begin, width in zip(begins, widths) for edge in (begin, begin + width)]


def test_deglitch_known_answer():
    times = steps(160e-9)
    # a 1 ns glitch 0.5 ns into the refresh at 20 ns, then pulses that OUT follows from 1.8 ns on
    begins, edges = high_pulses(40e-9, [0.6e-9, 1.2e-9, 1.8e-9, 2.4e-9, 3.0e-9])
    outs = [begins[2] + 5e-9, begins[2] + 5e-9 + 2.0e-9, begins[3] + 5e-9, begins[3] + 5e-9 + 2.5e-9,
            begins[4] + 5e-9, begins[4] + 5e-9 + 2.7e-9]
    record = deglitch_record(times, [20.5e-9, 21.5e-9] + edges, outs)
    figures = measure.deglitch_figures(record, VDD, VH)
    assert figures["rejected_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["passed_ns"] == pytest.approx(1.8, abs=0.02)
    assert figures["width_error_ns"] == pytest.approx(0.3, abs=0.02)
    assert (figures["wrong_refreshes"], figures["refresh_glitches"]) == (0, 1)


@pytest.mark.parametrize("first, second", [(0.1e-9, 0.4e-9), (0.4e-9, 0.1e-9)])
def test_deglitch_takes_worst_width_in_either_order(first, second):
    times = steps(120e-9)
    # IN high from 10 ns, a 2 ns low pulse at 40 ns, a rising edge at 60 ns and a 2 ns high pulse at 80 ns
    ins = [10e-9, 20.5e-9, 21.5e-9, 40e-9, 42e-9, 60e-9, 80e-9, 82e-9]
    outs = [15e-9, 45e-9, 47e-9 + first, 65e-9, 85e-9, 87e-9 - second]
    record = deglitch_record(times, ins, outs, start_high=True)
    record["in"] = square(times, ins, VDD, start_high=True)
    figures = measure.deglitch_figures(record, VDD, VH)
    assert figures["width_error_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["passed_ns"] == pytest.approx(2.0, abs=0.02)


def test_deglitch_change_is_no_pass():
    times = steps(160e-9)
    # OUT follows the 1.8 ns pulse with a rise only, and the 2.4 ns pulse with a fall only
    begins, edges = high_pulses(40e-9, [0.6e-9, 1.2e-9, 1.8e-9, 2.4e-9, 3.0e-9])
    outs = [begins[2] + 5e-9, begins[3] + 7e-9, begins[4] + 5e-9, begins[4] + 8e-9]
    record = deglitch_record(times, [20.5e-9, 21.5e-9] + edges, outs)
    figures = measure.deglitch_figures(record, VDD, VH)
    assert figures["rejected_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["passed_ns"] == pytest.approx(3.0, abs=0.02)


def test_deglitch_rejection_stops_at_the_first_pass():
    times = steps(160e-9)
    # the 0.6 ns pulse reaches OUT although the 1.2 ns pulse does not
    begins, edges = high_pulses(40e-9, [0.6e-9, 1.2e-9, 1.8e-9])
    outs = [begins[0] + 5e-9, begins[0] + 5.6e-9, begins[2] + 5e-9, begins[2] + 6.8e-9]
    record = deglitch_record(times, [20.5e-9, 21.5e-9] + edges, outs)
    figures = measure.deglitch_figures(record, VDD, VH)
    assert figures["rejected_ns"] == 0.0
    assert figures["passed_ns"] == pytest.approx(1.8, abs=0.02)


def test_deglitch_counts_a_wrong_refresh():
    times = steps(100e-9)
    # the glitch over the refresh sets OUT, which stays high until 45 ns with IN low
    begins, edges = high_pulses(60e-9, [3.0e-9])
    outs = [24e-9, 45e-9, begins[0] + 5e-9, begins[0] + 8e-9]
    record = deglitch_record(times, [20.5e-9, 21.5e-9] + edges, outs)
    assert measure.deglitch_figures(record, VDD, VH)["wrong_refreshes"] == 1
    right = deglitch_record(times, [20.5e-9, 21.5e-9] + edges, outs[2:])
    assert measure.deglitch_figures(right, VDD, VH)["wrong_refreshes"] == 0


@pytest.mark.parametrize("strobes, init, glitch", [
    ((), (), [20.5e-9, 21.5e-9]),
    ((20e-9,), (20e-9,), [20.5e-9, 21.5e-9]),
    ((20e-9,), (), []),
])
def test_deglitch_needs_a_glitch_over_a_refresh(strobes, init, glitch):
    # no strobe, a start-up strobe with INIT high only, a refresh without a glitch
    times = steps(100e-9)
    begins, edges = high_pulses(60e-9, [3.0e-9])
    record = deglitch_record(times, glitch + edges, [begins[0] + 5e-9, begins[0] + 8e-9], strobes, init)
    with pytest.raises(measure.MeasureError):
        measure.deglitch_figures(record, VDD, VH)


def test_deglitch_widest_pulse_must_pass():
    times = steps(100e-9)
    begins, edges = high_pulses(40e-9, [1.2e-9, 3.0e-9])
    record = deglitch_record(times, [20.5e-9, 21.5e-9] + edges, [])
    with pytest.raises(measure.MeasureError):
        measure.deglitch_figures(record, VDD, VH)


def run_deglitch(folder, text=None):
    return run_kind(folder, "deglitch", text)


def test_deglitch_command(tmp_path):
    done = run_deglitch(tmp_path, (CASES / "deglitch_trace.txt").read_text())
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["rejected_ns"]) == pytest.approx(1.2, abs=0.02)
    assert float(figures["passed_ns"]) == pytest.approx(1.8, abs=0.02)
    assert float(figures["width_error_ns"]) == pytest.approx(0.3, abs=0.02)
    assert int(figures["wrong_refreshes"]) == 0


def test_deglitch_command_fails_on_missing_and_garbled_input(tmp_path):
    assert run_deglitch(tmp_path).returncode != 0
    good = (CASES / "deglitch_trace.txt").read_text().splitlines()
    garbled = good[:20] + [good[20].replace("e-", "x-", 1)] + good[21:]
    done = run_deglitch(tmp_path, "\n".join(garbled) + "\n")
    assert done.returncode != 0 and done.stdout == ""
    no_init = [" ".join(line.split()[:-1]) for line in good]
    done = run_deglitch(tmp_path, "\n".join(no_init) + "\n")
    assert done.returncode != 0 and "no column init" in done.stderr
