import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from analysis import measure

LOOPS = ("a1", "a2", "a3")


def folder():
    place = os.environ.get("SIGNOFF_DIR", ".")
    return Path(place)


def show(name, value):
    print(f"{name} = {value:.6g}")


def guarded(tap, diode_current, value, kind):
    """The figure, or the failing one for its kind of row when the block sits outside its working state.

    The state is read at the string's 0.5 V tap, which both output modes share."""
    if measure.zero_state(tap, diode_current):
        print("note: the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA, so the figure is the failing one")
        return measure.FAILING[kind]
    return value


CLOCK_WINDOW = 20e-6
SUPPLY_LINES = 5


def clock_figures(time, p1, p2, supply, current):
    """f_chop, duty, non-overlap gap and the supply current's lines at f_chop and its harmonics over
    the run's last CLOCK_WINDOW; zeros, with a note, where the clock does not run there."""
    tail = time >= time[-1] - CLOCK_WINDOW
    level = float(np.mean(supply[tail]))
    frequency = measure.clock_frequency(time[tail], p1[tail], level)
    if frequency == 0:
        print("note: the chopper's clock does not run in the last 20 us")
        return {"f_chop_mhz": 0.0, "duty": 0.0, "gap_ns": 0.0,
                **{f"isup_h{k}_na": 0.0 for k in range(1, SUPPLY_LINES + 1)}}
    edges = measure.clock_edges(time[tail], p1[tail], level)
    whole = (time >= edges[0]) & (time <= edges[-1])
    found = {"f_chop_mhz": frequency / 1e6, "duty": measure.duty(time[tail], p1[tail], level),
             "gap_ns": measure.nonoverlap(time[tail], p1[tail], p2[tail], level) * 1e9}
    for k, amplitude in enumerate(measure.lines(time[whole], current[whole], frequency, SUPPLY_LINES), start=1):
        found[f"isup_h{k}_na"] = amplitude * 1e9
    return found


def powerup(place):
    table = measure.read_table(place / "powerup.dat", ["time", "v(vref)", "id1", "tap", "p1", "p2", "isup", "v(vdd)"])
    time, vref = table["time"], table["v(vref)"]
    tail = time >= time[-1] - 10e-6
    settle = measure.settle_time(time, vref) * 1e6
    show("settle_us", guarded(table["tap"][tail], table["id1"][tail], min(settle, 1e6), "max"))
    for name, value in clock_figures(time, table["p1"], table["p2"], table["v(vdd)"], table["isup"]).items():
        show(name, value)


def ripple(place, window):
    """VREF's peak to peak about its trend over the run's last window, with the clock running there."""
    table = measure.read_table(place / "ripple.dat", ["time", "v(vref)", "id1", "tap", "p1", "v(vdd)"])
    time = table["time"]
    tail = time >= time[-1] - window
    frequency = measure.clock_frequency(time[tail], table["p1"][tail], float(np.mean(table["v(vdd)"][tail])))
    show("f_chop_mhz", frequency / 1e6)
    if frequency == 0:
        print("note: the chopper's clock does not run in the measured window, so the figure is the failing one")
        show("ripple_mv", measure.FAILING["max"])
        return
    value = measure.ripple(time[tail], table["v(vref)"][tail]) * 1e3
    show("ripple_mv", guarded(table["tap"][tail], table["id1"][tail], value, "max"))


def powerdown(place, count, wait, window):
    """Supply current with EN low over window after wait from each fall of EN, and the clock's phase at
    each fall as a share of its cycle from P1's last rising edge."""
    table = measure.read_table(place / "powerdown.dat", ["time", "isup", "id1", "tap", "p1", "v(en)", "v(vdd)"])
    time, current = table["time"], table["isup"]
    level = float(np.median(table["v(vdd)"]))
    drops = measure.crossings(time, table["v(en)"], level / 2, rising=False)
    if drops.size != count:
        raise measure.MeasureError(f"EN falls {drops.size} times in powerdown.dat, not {count}")
    worst, failing = 0.0, False
    for index, drop in enumerate(drops, start=1):
        before = (time >= drop - 5e-6) & (time < drop)
        after = (time >= drop + wait) & (time <= drop + wait + window)
        if after.sum() < 2 or time[-1] < drop + wait + window * 0.99:
            raise measure.MeasureError(f"the run ends before the window after EN's fall at {drop * 1e6:.2f} us")
        edges = measure.clock_edges(time[before], table["p1"][before], level)
        if edges is None or measure.zero_state(table["tap"][before], table["id1"][before]):
            print(f"note: the block was not working with its clock running before EN's fall at {drop * 1e6:.2f} us")
            failing = True
            share = -1.0
        else:
            share = (drop - edges[-1]) * (edges.size - 1) / (edges[-1] - edges[0])
        off = float(np.mean(current[after])) * 1e6
        show(f"off_{index}_ua", off)
        show(f"phase_{index}", share)
        worst = max(worst, off)
    show("idd_off_ua", measure.FAILING["max"] if failing else worst)


def enable(place, rising, ends):
    table = measure.read_table(place / "enable.dat", ["time", "v(vref)", "id1", "tap"])
    time, vref, current, tap = table["time"], table["v(vref)"], table["id1"], table["tap"]
    worst, finals, stuck = 0.0, [], False
    for start, end in zip(rising, ends):
        window = (time >= start) & (time <= end)
        if window.sum() < 3:
            raise measure.MeasureError(f"no samples between {start} and {end} s")
        settle = measure.settle_time(time[window], vref[window], start=start) * 1e6
        tail = window & (time >= end - 10e-6)
        stuck |= measure.zero_state(tap[tail], current[tail])
        finals.append(measure.final_value(time[window], vref[window], 10e-6))
        worst = max(worst, min(settle, 1e6))
    if stuck:
        print("note: the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA after a rising edge of EN")
        worst = measure.FAILING["max"]
    show("settle_us", worst)
    show("vref_final_mv", finals[-1] * 1e3)


LINE_SUPPLIES = ("1.62", "1.8", "1.98")
LINE_SPAN = (15e-6, 30e-6)


def line_levels(place, start=LINE_SPAN[0], end=LINE_SPAN[1]):
    """Each supply of the line bench as its VDD, VREF averaged from start to end with the block's own
    clock running, f_chop there, and whether the clock ran and the block worked there."""
    points = []
    for name in LINE_SUPPLIES:
        table = measure.read_table(place / f"line_{name}.dat", ["time", "v(vdd)", "v(vref)", "id1", "tap", "p1"])
        level, frequency, works, supply = measure.clocked_window(table, start, end, f"line_{name}.dat")
        points.append((name, supply, level, frequency, works))
    return points


def line(place, start, end):
    """VREF at each supply of the line bench and the largest minus the smallest over the span; the
    failing figure where the clock stops or the block leaves its working state at any supply."""
    failing = False
    points = line_levels(place, start, end)
    for name, _, level, frequency, works in points:
        show(f"vref_{name.replace('.', 'v')}_mv", level * 1e3)
        show(f"f_chop_{name.replace('.', 'v')}_mhz", frequency / 1e6)
        if frequency == 0:
            print(f"note: the chopper's clock does not run at {name} V, so the figure is the failing one")
            failing = True
        if not works:
            print(f"note: at {name} V the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA, so the figure is the failing one")
            failing = True
    value = measure.mv_per_v([point[1] for point in points], [point[2] for point in points])
    show("mv_per_v", measure.FAILING["max"] if failing else value)


def supply_steps(place, window):
    """Each supply step of lowsupply.dat as its level, VREF's ripple and its whole peak to peak in mV
    over the step's last window seconds, and whether the block worked there."""
    table = measure.read_table(place / "lowsupply.dat", ["time", "v(vdd_s)", "v(vref)", "id1", "tap"])
    time, vref, current, tap = table["time"], table["v(vref)"], table["id1"], table["tap"]
    steps = []
    for _, end, level in measure.plateaus(time, table["v(vdd_s)"], window):
        inside = (time >= end - window) & (time <= end)
        if inside.sum() < 10:
            raise measure.MeasureError(f"too few samples at the end of the {level:.3f} V step")
        ripple = measure.sustained_swing(vref[inside]) * 1e3
        swing = float(np.ptp(vref[inside])) * 1e3
        steps.append((level, ripple, swing, not measure.zero_state(tap[inside], current[inside])))
    return steps


def lowsupply(place, window, count):
    steps = supply_steps(place, window)
    if len(steps) != count:
        raise measure.MeasureError(f"lowsupply.dat holds {len(steps)} supply steps, not {count}")
    levels = [step[0] for step in steps]
    top = levels.index(max(levels))
    with open(place / "lowsupply_steps.txt", "w") as table:
        table.write("vdd_v ripple_mv swing_mv working\n")
        for level, ripple, swing, works in steps:
            table.write(f"{level:.3f} {ripple:.4f} {swing:.4f} {int(works)}\n")

    start = next((step[0] for step in steps[:top + 1] if step[3]), 0.0)
    hold = max(levels)
    for level, _, _, works in steps[top:]:
        if not works:
            break
        hold = level
    worst = max(steps, key=lambda step: step[1])
    if not steps[top][3]:
        print(f"note: the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA at {max(levels):.2f} V, so the figure is the failing one")
        show("ripple_mv", measure.FAILING["max"])
    else:
        show("ripple_mv", worst[1])
    show("ripple_vdd_v", worst[0])
    show("swing_mv", max(step[2] for step in steps))
    show("start_vdd_v", start)
    show("hold_vdd_v", hold)


def event(text):
    """NAME:START:RETURN:END of a brown-out event, times in s."""
    name, *times = text.split(":")
    if not name or len(times) != 3:
        raise argparse.ArgumentTypeError(f"{text} is not NAME:START:RETURN:END")
    start, back, end = (float(value) for value in times)
    if not start <= back < end:
        raise argparse.ArgumentTypeError(f"{text} does not run forward")
    return name, start, back, end


def brownout(place, events):
    table = measure.read_table(place / "brownout.dat", ["time", "v(vref)", "id1", "tap"])
    time, vref, current, tap = table["time"], table["v(vref)"], table["id1"], table["tap"]
    recoveries, trusted, peak, stuck = [], 0.0, 0.0, False
    for name, start, back, end in events:
        window = (time >= start) & (time < end)
        if window.sum() < 10:
            raise measure.MeasureError(f"no samples between {start} and {end} s")
        tail = window & (time >= end - 10e-6)
        stuck |= measure.zero_state(tap[tail], current[tail])
        recovery = min(measure.recovery_time(time[window], vref[window], current[window], back) * 1e6, 1e6)
        event_peak = float(vref[window].max()) * 1e3
        show(f"recover_{name}_us", recovery)
        show(f"peak_{name}_mv", event_peak)
        show(f"entry_{name}_us", min(measure.band_entry(time[window], vref[window], back) * 1e6, 1e6))
        show(f"false_ready_{name}_us", measure.false_ready(time[window], vref[window], back) * 1e6)
        if name != events[0][0]:
            recoveries.append(recovery)
        trusted, peak = max(trusted, recovery), max(peak, event_peak)
    if not recoveries:
        raise measure.MeasureError("brownout needs an event after the start-up")
    if stuck:
        print("note: the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA at the end of an event, so the figure is the failing one")
    show("recovery_us", measure.FAILING["max"] if stuck else max(recoveries))
    show("trusted_us", trusted)
    show("peak_mv", peak)


def ibias(place):
    table = measure.read_table(place / "ibias.dat", ["tap", "id1", "iload"])
    value = measure.change_pct(table["iload"])
    show("change_pct", guarded(table["tap"], table["id1"], value, "max"))


CONFIRM_AT = (-40.0, 25.0, 85.0)
CONFIRM_TOLERANCE = 0.1e-3


SCREEN_AT = (-40.0, 25.0, 85.0)


def drift_table(place, temperatures):
    """VREF, D1's current, the 0.5 V tap, the power-up flag and the solved flag of drift.dat, a row per
    temperature and a column per code 0 to 7.

    drift.dat holds each code over every temperature, code 0 first; the power-up flag marks a point
    that the deck solved again by a power-up after its operating point left the working state, and
    the solved flag a point that it solved at all. A screened run solves some codes at SCREEN_AT only.
    """
    table = measure.read_table(place / "drift.dat", ["temperature", "code", "vref", "id1", "tap", "powerup", "solved"])
    size = 8 * temperatures.size
    if table["code"].size != size:
        raise measure.MeasureError(f"drift.dat has {table['code'].size} rows, not 8 codes at {temperatures.size} temperatures")
    codes = table["code"].reshape(8, temperatures.size)
    grid = table["temperature"].reshape(8, temperatures.size)
    if not np.array_equal(codes, np.repeat(np.arange(8.0), temperatures.size).reshape(8, -1)):
        raise measure.MeasureError("drift.dat does not hold the codes 0 to 7 in turn")
    if not np.allclose(grid, temperatures):
        raise measure.MeasureError("drift.dat does not sweep the same temperatures at each code")
    solved = table["solved"].reshape(8, temperatures.size)
    ends = np.isin(temperatures, SCREEN_AT)
    for code in range(8):
        if not (np.all(solved[code] == 1) or np.array_equal(solved[code], ends.astype(float))):
            raise measure.MeasureError(f"drift.dat solves code {code} neither over the whole sweep nor at {list(SCREEN_AT)} C alone")
    if not np.any(np.all(solved == 1, axis=1)):
        raise measure.MeasureError("drift.dat sweeps no code over the whole range")
    return tuple(table[name].reshape(8, temperatures.size).T for name in ("vref", "id1", "tap", "powerup", "solved"))


def drift_curves(place, temperatures):
    """Curves by code, as measure.best_code takes them, of the codes swept over the whole range, and
    whether a solved point lies outside the working state."""
    vref, current, tap, _, solved = drift_table(place, temperatures)
    swept = [code for code in range(8) if np.all(solved[:, code] == 1)]
    curves = {code: (temperatures, vref[:, code]) for code in swept}
    done = solved == 1
    return curves, measure.zero_state(tap[done], current[done])


def confirmed_code(curves, confirm, tolerance=CONFIRM_TOLERANCE):
    """(code, ppm, state, notes) of the flattest code whose power-ups agree with its curve.

    The deck confirms the codes from the flattest on, at CONFIRM_AT, and stops at the first whose
    power-ups lie within tolerance of its curve ("agreed") or at a power-up outside the working
    state ("left"); "none" means no code agreed. confirm holds the columns of drift_confirm.dat,
    and notes name the codes set aside.
    """
    drifts = {code: measure.box_ppm(*curve) for code, curve in curves.items()}
    rows = [(temperature, int(round(code)), vref, current, tap) for temperature, code, vref, current, tap in zip(*confirm.values())]
    walked, notes = set(), []
    result = None
    for code in sorted(drifts, key=lambda key: (drifts[key], key)):
        mine = [row for row in rows if row[1] == code]
        if not mine:
            raise measure.MeasureError(f"drift_confirm.dat holds no power-up of code {code}, the flattest left")
        if sorted(row[0] for row in mine) != sorted(CONFIRM_AT):
            raise measure.MeasureError(f"code {code} was confirmed at {sorted(row[0] for row in mine)} C, not at {list(CONFIRM_AT)}")
        walked.add(code)
        if measure.zero_state([row[4] for row in mine], [row[3] for row in mine]):
            result = (code, drifts[code], "left")
            break
        errors = [row[2] - float(np.interp(row[0], *curves[code])) for row in mine]
        if max(abs(error) for error in errors) <= tolerance:
            result = (code, drifts[code], "agreed")
            break
        worst = max(errors, key=abs)
        notes.append(f"code {code} set aside, a power-up lies {worst * 1e3:+.3f} mV from its curve")
    if walked != {row[1] for row in rows}:
        raise measure.MeasureError(f"drift_confirm.dat holds the codes {sorted({row[1] for row in rows})}, "
                                   f"not those tried in order of drift, {sorted(walked)}")
    if result is None:
        flattest = min(drifts, key=lambda key: (drifts[key], key))
        result = (flattest, drifts[flattest], "none")
    return (*result, notes)


def drift_figures(place, temperatures):
    """code, ppm and within_120ppm of one run, with notes on what made the figures the failing ones."""
    vref, current, tap, started, solved = drift_table(place, temperatures)
    swept = [code for code in range(8) if np.all(solved[:, code] == 1)]
    curves = {code: (temperatures, vref[:, code]) for code in swept}
    confirm = measure.read_table(place / "drift_confirm.dat", ["temperature", "code", "vref", "id1", "tap"], least_rows=3)
    code, ppm, state, notes = confirmed_code(curves, confirm)
    if len(swept) < 8:
        notes.append(f"codes swept over the whole range after screening: {', '.join(map(str, swept))}")
    if started.any():
        notes.append(f"operating points that left the working state, solved again by power-ups: {int(started.sum())}")
    outside = [(code_index, temperature) for code_index in range(8) for row, temperature in enumerate(temperatures)
               if solved[row, code_index] == 1 and measure.zero_state([tap[row, code_index]], [current[row, code_index]])]
    for code_index, temperature in outside:
        notes.append(f"code {code_index} at {temperature:g} C lies outside the working state")
    failing = bool(outside) or state != "agreed"
    if state == "left":
        notes.append(f"a confirming power-up of code {code} left the working state")
    elif state == "none":
        notes.append("no code's power-ups agreed with its curve")
    return {"code": code, "ppm": measure.FAILING["max"] if failing else ppm,
            "within_120ppm": 0.0 if failing or ppm > 120 else 1.0, "notes": notes}


def drift(place, temperatures):
    figures = drift_figures(place, temperatures)
    for note in figures["notes"]:
        print(f"note: {note}")
    for name in ("code", "ppm", "within_120ppm"):
        show(name, figures[name])


def loop_gain(place, name):
    """Frequency and complex loop gain of one amplifier from its two injections."""
    ratios = {}
    for kind in ("voltage", "current"):
        columns = ["frequency", f"{kind}_re", f"{kind}_im"]
        ratios[kind] = measure.read_table(place / f"stability_{name}_{kind}.dat", columns)
    frequency = ratios["voltage"]["frequency"]
    if not np.array_equal(frequency, ratios["current"]["frequency"]):
        raise measure.MeasureError(f"the two injections of {name} were swept at different frequencies")
    loop = measure.middlebrook(*(ratios[kind][f"{kind}_re"] + 1j * ratios[kind][f"{kind}_im"] for kind in ratios))
    return frequency, loop


def stability(place):
    point = measure.read_table(place / "stability_op.dat", ["tap", "id1"], least_rows=1)
    stuck = measure.zero_state(point["tap"], point["id1"])
    for name in LOOPS:
        frequency, loop = loop_gain(place, name)
        margin = measure.phase_margin(frequency, loop)
        gain = measure.gain_margin(frequency, loop)
        show(f"crossover_{name}_khz", measure.crossover(frequency, loop) / 1e3)
        show(f"pm_{name}_deg", measure.FAILING["min"] if stuck else margin)
        show(f"gm_{name}_db", measure.FAILING["min"] if stuck else gain)


def noise(place, at):
    point = measure.read_table(place / "noise_op.dat", ["tap", "id1"], least_rows=1)
    table = measure.read_table(place / "noise.dat", ["frequency", "onoise_spectrum"])
    density = float(np.interp(np.log10(at), np.log10(table["frequency"]), table["onoise_spectrum"])) * 1e9
    show("vref_nv", guarded(point["tap"], point["id1"], density, "max"))


def at_frequency(frequency, values, at):
    """values interpolated on a logarithmic frequency axis; at must lie within the sweep."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise measure.MeasureError("frequency must rise through at least two positive points")
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"{at:g} Hz lies outside the sweep of {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def psrr(place):
    point = measure.read_table(place / "psrr_op.dat", ["tap", "id1"], least_rows=1)
    table = measure.read_table(place / "psrr.dat", ["frequency", "vref_db", "ibias_db"])
    stuck = measure.zero_state(point["tap"], point["id1"])
    if stuck:
        print("note: the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA, so the figures are the failing ones")
    for name, at in (("psrr_10hz_db", 10.0), ("psrr_1mhz_db", 1e6)):
        value = at_frequency(table["frequency"], table["vref_db"], at)
        show(name, measure.FAILING["min"] if stuck else value)


def numbers(text):
    return [float(word) for word in text.split(",")]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures of a halfvolt bench from the files its deck wrote")
    parser.add_argument("bench", choices=["powerup", "ripple", "powerdown", "enable", "line", "lowsupply", "brownout", "ibias", "drift",
                                          "stability", "noise", "psrr"])
    parser.add_argument("--rising", type=numbers, help="enable: rising edges of EN, s")
    parser.add_argument("--ends", type=numbers, help="enable: ends of the high windows, s")
    parser.add_argument("--span", dest="window_span", type=numbers, help="line: start and end of the averaging window at each supply, s")
    parser.add_argument("--window", type=float, default=40e-6,
                        help="lowsupply: end of each step that is measured; ripple: end of the run; powerdown: the window, s")
    parser.add_argument("--steps", type=int, help="lowsupply: number of supply steps the deck holds")
    parser.add_argument("--events", type=event, nargs="+", help="brownout: NAME:START:RETURN:END of the start-up, then of each event, s")
    parser.add_argument("--temperatures", type=numbers, default=[-40, 85, 5], help="drift: first, last and step, C")
    parser.add_argument("--at", type=float, default=100e3, help="noise: frequency, Hz")
    parser.add_argument("--drops", type=int, help="powerdown: number of falls of EN the deck holds")
    parser.add_argument("--wait", type=float, default=190e-6, help="powerdown: from a fall of EN to its window, s")
    options = parser.parse_args(arguments)
    place = folder()
    try:
        if options.bench == "enable":
            if not options.rising or not options.ends or len(options.rising) != len(options.ends):
                parser.error("enable needs --rising and --ends of equal length")
            enable(place, options.rising, options.ends)
        elif options.bench == "line":
            if not options.window_span or len(options.window_span) != 2:
                parser.error("line needs --span START,END")
            line(place, *options.window_span)
        elif options.bench == "lowsupply":
            if not options.steps:
                parser.error("lowsupply needs --steps")
            lowsupply(place, options.window, options.steps)
        elif options.bench == "brownout":
            if not options.events or len(options.events) < 2:
                parser.error("brownout needs --events for the start-up and at least one event")
            brownout(place, options.events)
        elif options.bench == "drift":
            drift(place, np.arange(options.temperatures[0], options.temperatures[1] + 1e-9, options.temperatures[2]))
        elif options.bench == "noise":
            noise(place, options.at)
        elif options.bench == "ripple":
            ripple(place, options.window)
        elif options.bench == "powerdown":
            if not options.drops:
                parser.error("powerdown needs --drops")
            powerdown(place, options.drops, options.wait, options.window)
        else:
            globals()[options.bench](place)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
