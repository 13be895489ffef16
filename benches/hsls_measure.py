#!/usr/bin/env python3
"""Edge, delay and state figures of the whole-circuit benches.

Each bench writes its waveforms with ngspice's wrdata (one time column, a header of vector
names) into its run folder. Every figure is taken from those waveforms: input edges from IN,
ramps from VSSH, strobes from RFS and INIT, the latch state from OUT less VSSH (from Q against
QB in the short-pulse bench), the slew benches' pulses from SETG and RSTG and their diode drive
from VH and the two mirror diode nodes. The latch bench writes one row for each step of its search
instead.
"""
import math
import os
import sys
from pathlib import Path

# delay limit of the specification, used by the function bench
DELAY_LIMIT = 6e-9
# time after an input edge before OUT must agree with IN
SETTLE = 10e-9
# a change of VSSH faster than this, and by more than RAMP_SWING, counts as a ramp
RAMP_RATE = 0.1e9
# supply currents of the fastest edges move VSSH through its source resistance by millivolts
RAMP_SWING = 1.0
# OUT is off its rail beyond this fraction of VH
RAIL_BAND = 0.1
# two opposite edges closer than this make a pulse, farther apart a change of state
PULSE_MAX = 10e-9
# a latch pulse this close to an OUT pulse, before or after, made it
PULSE_NEAR = 3e-9
# IN pulses of 1.5 ns and longer, less the skew of the input driver's edges
LONG_PULSE = 1.4e-9


class MeasureError(Exception):
    pass


def read_rows(path, first, names):
    """Columns of a table with a header line of names, first being the name of its first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() not in (first, f"v({first})"):
        raise MeasureError(f"{path} has no header of vector names")
    columns = {}
    for name in names:
        try:
            columns[name] = header.index(name)
        except ValueError:
            raise MeasureError(f"{path} has no column {name}") from None
    table = {name: [] for name in (first, *names)}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        table[first].append(values[0])
        for name, column in columns.items():
            table[name].append(values[column])
    return table


def read_table(path, names):
    table = read_rows(path, "time", names)
    if len(table["time"]) < 2:
        raise MeasureError(f"{path} holds no waveform")
    if any(later < earlier for earlier, later in zip(table["time"], table["time"][1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(times, values, level, band):
    """Edges of a signal through level, with a hysteresis of +-band: a list of (time, +1 or -1)."""
    edges, state, last = [], None, None
    for index, value in enumerate(values):
        if value > level + band:
            new = 1
        elif value < level - band:
            new = -1
        else:
            new = state
        if index and (values[index - 1] - level) * (value - level) <= 0 and values[index - 1] != value:
            fraction = (level - values[index - 1]) / (value - values[index - 1])
            last = times[index - 1] + fraction * (times[index] - times[index - 1])
        if state is not None and new != state:
            edges.append((last if last is not None else times[index], new))
        state = new
    return edges


def level_at(times, values, moment):
    if moment <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            fraction = (moment - times[index - 1]) / span if span else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def match_edges(in_edges, out_edges, end):
    """Pair each input edge with the first output edge of its sense before the next input edge.

    Returns the delays ((sense, seconds or None) for each input edge) and the unpaired output edges."""
    delays, used = [], set()
    for index, (moment, sense) in enumerate(in_edges):
        stop = in_edges[index + 1][0] if index + 1 < len(in_edges) else end
        found = None
        for number, (out_moment, out_sense) in enumerate(out_edges):
            if number not in used and moment <= out_moment < stop and out_sense == sense:
                found = number
                break
        if found is None:
            delays.append((sense, None))
        else:
            used.add(found)
            delays.append((sense, out_edges[found][0] - moment))
    extra = [edge for number, edge in enumerate(out_edges) if number not in used]
    return delays, extra


def signals(table, vdd, vh):
    """Input and output edges, and the latch state as OUT less VSSH against half of VH."""
    times = table["time"]
    out = [value - ground for value, ground in zip(table["out"], table["vssh"])]
    in_edges = crossings(times, table["in"], vdd / 2, 0.1 * vdd)
    out_edges = crossings(times, out, vh / 2, 0.1 * vh)
    return times, out, in_edges, out_edges


def paired_edges(table, vdd, vh, start):
    """The signals, and the input edges after start paired with the output edges after start."""
    times, out, in_edges, out_edges = signals(table, vdd, vh)
    in_edges = [edge for edge in in_edges if edge[0] >= start]
    out_edges = [edge for edge in out_edges if edge[0] >= start]
    if not in_edges:
        raise MeasureError("IN has no edge in the record")
    delays, extra = match_edges(in_edges, out_edges, times[-1])
    return times, out, in_edges, delays, extra


def delay_figures(table, vdd, vh, start=0.0):
    """Worst rising and falling delay, skew and missed or extra edges, for input edges after start."""
    _, _, _, delays, extra = paired_edges(table, vdd, vh, start)
    rising = [value for sense, value in delays if sense > 0 and value is not None]
    falling = [value for sense, value in delays if sense < 0 and value is not None]
    missed = sum(value is None for _, value in delays) + len(extra)
    figures = {"missed": missed}
    if rising:
        figures["tplh_ns"] = max(rising) * 1e9
    if falling:
        figures["tphl_ns"] = max(falling) * 1e9
    if rising and falling:
        figures["skew_ns"] = abs(max(rising) - max(falling)) * 1e9
    return figures


def ramps(times, vssh):
    """Intervals in which VSSH moves faster than RAMP_RATE and by more than RAMP_SWING."""
    found, begin = [], None
    for index in range(1, len(times)):
        span = times[index] - times[index - 1]
        moving = span > 0 and abs(vssh[index] - vssh[index - 1]) / span > RAMP_RATE
        if moving and begin is None:
            begin = index - 1
        elif not moving and begin is not None:
            found.append((begin, index - 1))
            begin = None
    if begin is not None:
        found.append((begin, len(times) - 1))
    return [(times[first], times[last]) for first, last in found if abs(vssh[last] - vssh[first]) > RAMP_SWING]


def held_windows(times, in_edges, initial, start):
    """Intervals after start in which IN is held, each from SETTLE after its edge, with IN's level
    and the edge that opened it (None for the first)."""
    windows, level, begin, opened = [], initial, start, None
    for moment, sense in in_edges:
        if moment > begin:
            windows.append((begin, moment, level, opened))
        level, begin, opened = sense > 0, max(begin, moment + SETTLE), moment
    if times[-1] > begin:
        windows.append((begin, times[-1], level, opened))
    return windows


def mismatches(times, out, vh, windows):
    """Number of times the latch state is found or falls away from the level that IN holds."""
    count = 0
    for begin, end, level, _ in windows:
        wrong_before = False
        for moment, value in zip(times, out):
            if moment < begin or moment > end:
                continue
            wrong = (value > vh / 2) != level
            if wrong and not wrong_before:
                count += 1
            wrong_before = wrong
    return count


def off_rail(value, vh, level):
    """Whether OUT less VSSH lies further than RAIL_BAND of VH from the rail that level asks for."""
    return value < (1 - RAIL_BAND) * vh if level else value > RAIL_BAND * vh


def excursions(times, out, vh, begin, end, level):
    """Start times of the excursions of OUT off its rail between begin and end, each contiguous
    run of simulated points off the rail counted once."""
    starts, off_before = [], False
    for moment, value in zip(times, out):
        if moment < begin or moment > end:
            continue
        off = off_rail(value, vh, level)
        if off and not off_before:
            starts.append(moment)
        off_before = off
    return starts


def diode_drive(table, windows):
    """Peak source-to-gate voltage, over the held intervals, of the mirror diode whose outputs pull
    the latch towards the other state: DR while IN holds it set, DS while IN holds it reset."""
    peak = None
    for begin, end, level, _ in windows:
        node = table["dr"] if level else table["ds"]
        for moment, supply, gate in zip(table["time"], table["vh"], node):
            if begin <= moment <= end:
                drive = supply - gate
                peak = drive if peak is None else max(peak, drive)
    if peak is None:
        raise MeasureError("no sample lies in a held interval")
    return peak


def gate_pulses(times, gate, vdd):
    """Intervals in which a pulse gate is above half of VDDL."""
    spans, begin = [], None
    for moment, sense in crossings(times, gate, vdd / 2, 0.1 * vdd):
        if sense > 0:
            begin = moment
        elif begin is not None:
            spans.append((begin, moment))
            begin = None
    if begin is not None:
        spans.append((begin, times[-1]))
    return spans


def ramp_edges(times, in_edges, moving, set_pulses, reset_pulses):
    """The end of the ramp that each input edge meets, and the edges whose own pulse is on while VSSH
    moves.

    An edge meets a ramp when its pulse (the first on SETG for a rising edge, on RSTG for a falling
    one, before the next edge) overlaps the ramp, or when the edge itself lies inside the ramp. A fast
    ramp is over before the pulse of an edge inside it starts, so such edges come before the ramp."""
    ramp_end, pulsed = {}, set()
    for index, (moment, sense) in enumerate(in_edges):
        stop = in_edges[index + 1][0] if index + 1 < len(in_edges) else times[-1]
        spans = set_pulses if sense > 0 else reset_pulses
        pulse = next(((rise, fall) for rise, fall in spans if moment <= rise < stop), None)
        for begin, end in moving:
            if pulse and pulse[0] <= end and pulse[1] >= begin:
                ramp_end[moment] = max(ramp_end.get(moment, end), end)
                pulsed.add(moment)
            elif begin <= moment <= end:
                ramp_end[moment] = max(ramp_end.get(moment, end), end)
    return ramp_end, pulsed


def slew_figures(table, vdd, vh, start):
    """Upsets while IN is held, input edges at a ramp that OUT failed to follow, and the peak drive
    of the mirror diode that threatens the held state.

    An upset is an excursion of OUT off its rail at any simulated point of a held interval. After
    an edge at a ramp, OUT is first judged SETTLE after the end of that ramp: OUT off its rail
    there is a miss of that edge, and every later excursion in the interval is an upset."""
    times, out, in_edges, _ = signals(table, vdd, vh)
    in_edges = [edge for edge in in_edges if edge[0] >= start]
    moving = ramps(times, table["vssh"])
    if not moving:
        raise MeasureError("VSSH has no ramp in the record")
    ramp_end, pulsed = ramp_edges(times, in_edges, moving, gate_pulses(times, table["setg"], vdd),
                                  gate_pulses(times, table["rstg"], vdd))
    initial = level_at(times, table["in"], start) > vdd / 2
    upsets = failed = 0
    judged = []
    for begin, end, level, opened in held_windows(times, in_edges, initial, start):
        if opened in ramp_end:
            begin = max(begin, ramp_end[opened] + SETTLE)
            if begin >= end:
                raise MeasureError("the next edge comes before an edge inside a ramp could settle")
        found = excursions(times, out, vh, begin, end, level)
        if opened in ramp_end and found and found[0] == next(moment for moment in times if moment >= begin):
            failed += 1
            found = found[1:]
        upsets += len(found)
        judged.append((begin, end, level, opened))
    return {"upsets": upsets, "ramp_edges": len(ramp_end), "ramp_pulses": len(pulsed), "ramp_misses": failed,
            "diode_drive_v": diode_drive(table, judged)}


def function_errors(table, vdd, vh, start):
    """Input edges missed or followed later than DELAY_LIMIT, extra output edges, and wrong held states."""
    times, out, in_edges, delays, extra = paired_edges(table, vdd, vh, start)
    missed = sum(value is None for _, value in delays)
    late = sum(value is not None and value > DELAY_LIMIT for _, value in delays)
    initial = level_at(times, table["in"], start) > vdd / 2
    wrong = mismatches(times, out, vh, held_windows(times, in_edges, initial, start))
    worst = max((value for _, value in delays if value is not None), default=math.nan)
    return {"errors": missed + late + len(extra) + wrong, "missed": missed, "late": late,
            "extra": len(extra), "wrong": wrong, "worst_delay_ns": worst * 1e9}


def startup_errors(table, vdd, vh):
    """Checks after each start-up reset strobe (RFS rising with INIT high) where OUT is above 10% of VH.

    Each check runs from SETTLE after the strobe until the next RFS strobe."""
    times = table["time"]
    out = [value - ground for value, ground in zip(table["out"], table["vssh"])]
    strobes = crossings(times, table["rfs"], vdd / 2, 0.1 * vdd)
    rises = [moment for moment, sense in strobes if sense > 0]
    resets = [moment for moment in rises if level_at(times, table["init"], moment + 0.2e-9) > vdd / 2]
    if not resets:
        raise MeasureError("no start-up reset strobe in the record")
    errors = 0
    for moment in resets:
        following = [later for later in rises if later > moment]
        end = following[0] if following else times[-1]
        if end - moment <= SETTLE:
            raise MeasureError("the next strobe comes before OUT could settle after a reset strobe")
        peak = max(value for when, value in zip(times, out) if moment + SETTLE <= when <= end)
        errors += peak > 0.1 * vh
    return {"errors": errors, "checks": len(resets)}


def latch_side(rows, vh):
    """Largest current that one side's steps held, the smallest that flipped the latch, and the
    diode's drive at the step that held.

    A step holds when the latch keeps its state and OUT stays on its rail throughout."""
    reset = rows[0]["side"] > 0
    held, failed, flipped = [], [], []
    for row in rows:
        if (row["before"] < 0) != reset:
            raise MeasureError("the latch was not in its starting state when the current began")
        flip = (row["after"] < 0) != reset
        moved = off_rail(row["out_low"], vh, True) if not reset else off_rail(row["out_high"], vh, False)
        if flip:
            flipped.append(row["current"])
        if flip or moved:
            failed.append(row["current"])
        else:
            held.append((row["current"], row["drive"]))
    if not flipped:
        raise MeasureError("no step flipped the latch")
    hold, drive = max(held, default=(0.0, None))
    if held and hold >= min(failed):
        raise MeasureError("a step held above a current that had failed")
    return hold, min(flipped), drive


def latch_figures(table, vh):
    """The worse side's hold and flip current, out of DS with the latch reset (side 1) or out of
    DR with the latch set (side 0)."""
    names = ("current", "before", "after", "out_low", "out_high", "drive")
    sides = {}
    for index, side in enumerate(table["side"]):
        if side not in (0, 1):
            raise MeasureError(f"side {side:g} is neither 0 nor 1")
        row = {"side": side, **{name: table[name][index] for name in names}}
        sides.setdefault(side, []).append(row)
    if set(sides) != {0, 1}:
        raise MeasureError("the record lacks one side's steps")
    results = [latch_side(rows, vh) for _, rows in sorted(sides.items())]
    hold, _, drive = min(results, key=lambda result: result[0])
    figures = {"hold_ua": hold * 1e6, "flip_ua": max(result[1] for result in results) * 1e6}
    if drive is not None:
        figures["hold_drive_v"] = drive
    return figures


def pulses(edges):
    """Split edges into pulses (an edge and its return within PULSE_MAX) and lasting changes,
    each as (begin, end, sense) with end equal to begin for a change."""
    found, index = [], 0
    while index < len(edges):
        moment, sense = edges[index]
        if index + 1 < len(edges) and edges[index + 1][0] - moment <= PULSE_MAX:
            found.append((moment, edges[index + 1][0], sense))
            index += 2
        else:
            found.append((moment, moment, sense))
            index += 1
    return found


def near(first, second):
    """Whether two pulses of the same sense overlap or lie within PULSE_NEAR of each other."""
    return (first[2] == second[2] and first[0] <= second[1] + PULSE_NEAR
            and second[0] <= first[1] + PULSE_NEAR and (first[0] == first[1]) == (second[0] == second[1]))


def pulse_figures(table, vdd, vh):
    """OUT pulses and changes that no latch pulse or change made, and the worst width error of
    OUT against IN over the long IN pulses, judged from SETTLE after the first IN edge.

    The latch is set once Q passes QB by a tenth of VH, and reset once QB passes Q by as much, so
    Q and QB that meet halfway in an overlap of set and reset pulses are no flip. OUT is high above
    half of VH over VSSH. A long IN pulse that OUT does not follow counts as missing, with its
    whole width as the error."""
    times = table["time"]
    out = [value - ground for value, ground in zip(table["out"], table["vssh"])]
    latch = [set_side - reset_side for set_side, reset_side in zip(table["q"], table["qb"])]
    in_edges = crossings(times, table["in"], vdd / 2, 0.1 * vdd)
    if not in_edges:
        raise MeasureError("IN has no edge in the record")
    start = in_edges[0][0] + SETTLE
    in_pulses = [pulse for pulse in pulses([edge for edge in in_edges if edge[0] >= start])
                 if pulse[1] > pulse[0]]
    out_pulses = pulses([edge for edge in crossings(times, out, vh / 2, 0.1 * vh) if edge[0] >= start])
    latch_pulses = pulses([edge for edge in crossings(times, latch, 0.0, 0.1 * vh) if edge[0] >= start])

    unmade = sum(not any(near(pulse, made) for made in latch_pulses) for pulse in out_pulses)

    long_pulses = [pulse for pulse in in_pulses if pulse[1] - pulse[0] >= LONG_PULSE]
    if not long_pulses:
        raise MeasureError(f"IN has no pulse of {LONG_PULSE * 1e9:g} ns or longer")
    errors, missing = [], 0
    for begin, end, sense in long_pulses:
        follows = [pulse for pulse in out_pulses if pulse[2] == sense and pulse[1] > pulse[0]
                   and begin <= pulse[0] <= end + DELAY_LIMIT]
        if follows:
            errors.append(abs((follows[0][1] - follows[0][0]) - (end - begin)))
        else:
            missing += 1
            errors.append(end - begin)

    for begin, end, sense in in_pulses:
        window = (begin, end + DELAY_LIMIT)
        widths = {}
        for name, found in (("out", out_pulses), ("latch", latch_pulses)):
            matched = [pulse for pulse in found if pulse[2] == sense and window[0] <= pulse[0] <= window[1]]
            widths[name] = f"{(matched[0][1] - matched[0][0]) * 1e9:.2f} ns" if matched else "none"
        print(f"IN {'high' if sense > 0 else 'low'} {(end - begin) * 1e9:.2f} ns at {begin * 1e9:.1f} ns: "
              f"OUT pulse {widths['out']}, latch pulse {widths['latch']}", file=sys.stderr)

    return {"unmade": unmade, "width_error_ns": max(errors) * 1e9, "missing": missing,
            "in_pulses": len(in_pulses)}


def pulse_outcome(out_edges, begin, stop, sense):
    """The OUT pulse width that an IN pulse made before stop, 0.0 where OUT did not move, or None where
    OUT moved in any other way."""
    found = [edge for edge in out_edges if begin <= edge[0] < stop]
    if not found:
        return 0.0
    if len(found) == 2 and found[0][1] == sense and found[1][1] == -sense:
        return found[1][0] - found[0][0]
    return None


def refresh_checks(times, table, out, vh, vdd, in_edges, glitches):
    """Refresh strobes (RFS rising with INIT low) judged, and those after which OUT left the rail of
    the level that IN holds, from SETTLE after the strobe until the next edge of IN."""
    strobes = gate_pulses(times, table["rfs"], vdd)
    refreshes = [begin for begin, _ in strobes if level_at(times, table["init"], begin + 0.2e-9) < vdd / 2]
    if not refreshes:
        raise MeasureError("no refresh strobe in the record")
    covered = [begin for begin in refreshes if any(begin <= pulse[0] <= begin + SETTLE for pulse in glitches)]
    if not covered:
        raise MeasureError("no IN pulse lies over a refresh strobe")
    wrong = 0
    for begin in refreshes:
        check = begin + SETTLE
        end = next((moment for moment, _ in in_edges if moment > check), times[-1])
        if end <= check:
            raise MeasureError("IN moves before OUT could settle after a refresh strobe")
        level = level_at(times, table["in"], check) > vdd / 2
        wrong += bool(excursions(times, out, vh, check, end, level))
    return len(covered), wrong


def deglitch_pulses(table, vdd, vh, found=None):
    """Each IN pulse of the deglitch bench as (width, sense, outcome), narrowest first, with the
    outcome of pulse_outcome, and the pulses that are glitches over a strobe. found is the record's
    signals, where the caller has them already.

    IN pulses that start within SETTLE after a strobe are the glitches over it and are judged by the
    refresh check only. Each other pulse is judged by the OUT edges up to the next IN edge."""
    times, _, in_edges, out_edges = found or signals(table, vdd, vh)
    if not in_edges:
        raise MeasureError("IN has no edge in the record")
    strobes = [begin for begin, _ in gate_pulses(times, table["rfs"], vdd)]
    in_pulses = [pulse for pulse in pulses(in_edges) if pulse[1] > pulse[0]]
    glitches = [pulse for pulse in in_pulses if any(begin <= pulse[0] <= begin + SETTLE for begin in strobes)]
    judged = []
    for begin, end, sense in in_pulses:
        if (begin, end, sense) in glitches:
            continue
        stop = next((moment for moment, _ in in_edges if moment > end), times[-1])
        outcome = pulse_outcome(out_edges, begin, stop, sense)
        judged.append((end - begin, sense, outcome))
        shown = "none" if outcome == 0.0 else "garbled" if outcome is None else f"{outcome * 1e9:.2f} ns"
        print(f"IN {'high' if sense > 0 else 'low'} {(end - begin) * 1e9:.2f} ns at {begin * 1e9:.1f} ns: "
              f"OUT pulse {shown}", file=sys.stderr)
    if not judged:
        raise MeasureError("IN has no pulse away from the refresh strobes")
    judged.sort(key=lambda item: item[0])
    return judged, glitches


def deglitch_figures(table, vdd, vh):
    """Widest IN pulse that the filter rejected with every narrower one, narrowest that reached OUT
    with every wider one, the worst width error from there on, and refreshes that left OUT wrong."""
    found = signals(table, vdd, vh)
    judged, glitches = deglitch_pulses(table, vdd, vh, found)
    rejected = 0.0
    for width, _, outcome in judged:
        if outcome != 0.0:
            break
        rejected = width
    passed = None
    for width, _, outcome in reversed(judged):
        if not outcome:
            break
        passed = width
    if passed is None:
        raise MeasureError("the widest IN pulse did not reach OUT")
    errors = [abs(outcome - width) for width, _, outcome in judged if width >= passed]

    times, out, in_edges, _ = found
    covered, wrong = refresh_checks(times, table, out, vh, vdd, in_edges, glitches)
    return {"rejected_ns": rejected * 1e9, "passed_ns": passed * 1e9, "width_error_ns": max(errors) * 1e9,
            "wrong_refreshes": wrong, "refresh_glitches": covered}


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text}") from None


def main(argv):
    kinds = {"delay": ["in", "out", "vssh"], "slew": ["in", "out", "vssh", "vh", "ds", "dr", "setg", "rstg"],
             "function": ["in", "out", "vssh"], "startup": ["out", "vssh", "rfs", "init"],
             "latch": ["current", "before", "after", "out_low", "out_high", "drive"],
             "pulses": ["in", "out", "vssh", "q", "qb"], "deglitch": ["in", "out", "vssh", "rfs", "init"]}
    if len(argv) < 2 or argv[1] not in kinds:
        print(f"usage: hsls_measure.py {'|'.join(kinds)} [START_NS]", file=sys.stderr)
        return 2
    kind = argv[1]
    try:
        start = float(argv[2]) * 1e-9 if len(argv) > 2 else 0.0
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd, vh = environment_number("SIGNOFF_VDD"), environment_number("SIGNOFF_VH")
        if kind == "latch":
            table = read_rows(folder / "latch.txt", "side", kinds[kind])
        else:
            table = read_table(folder / f"{kind}.txt", kinds[kind])
        if kind == "delay":
            figures = delay_figures(table, vdd, vh, start)
        elif kind == "slew":
            figures = slew_figures(table, vdd, vh, start)
        elif kind == "function":
            figures = function_errors(table, vdd, vh, start)
        elif kind == "latch":
            figures = latch_figures(table, vh)
        elif kind == "pulses":
            figures = pulse_figures(table, vdd, vh)
        elif kind == "deglitch":
            figures = deglitch_figures(table, vdd, vh)
        else:
            figures = startup_errors(table, vdd, vh)
    except (MeasureError, ValueError) as error:
        print(f"hsls_measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
