import math
from pathlib import Path

import numpy as np

FAILING = {"max": 1e6, "min": 0.0}


class MeasureError(Exception):
    pass


# how hv_core was simulated, in the words of the records
CORE_WORDS = {"extracted": "hv_core extracted", "schematic": "hv_core from its schematics (--schematic)"}


def read_table(path, columns, least_rows=2):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header:
        raise MeasureError(f"{path} has no header line")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    if len(rows) < least_rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has too few rows or a garbled row")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    return {name: data[:, header.index(name)] for name in columns}


def zero_state(vref, diode_current, low=0.45, high=0.55, least=0.5e-6):
    """True when VREF leaves its band or D1 carries too little at any point."""
    vref, diode_current = np.asarray(vref), np.asarray(diode_current)
    return bool(np.any(vref < low) or np.any(vref > high) or np.any(diode_current < least))


def final_value(time, values, window):
    time, values = np.asarray(time), np.asarray(values)
    tail = time >= time[-1] - window
    if tail.sum() < 2:
        raise MeasureError("too few samples in the final window")
    return float(np.mean(values[tail]))


def mean_over(time, values, start, end):
    """Time average of values from start to end by the trapezoid rule, so that a clocked run's dense
    samples around its edges weigh no more than the sparse ones between them."""
    time, values = np.asarray(time), np.asarray(values)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"too few samples from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    span, level = time[inside], values[inside]
    if span[-1] <= span[0]:
        raise MeasureError("the averaging window holds no time")
    return float(np.sum((level[1:] + level[:-1]) * np.diff(span)) / 2 / (span[-1] - span[0]))


def clocked_window(table, start, end, name):
    """A clocked run's VREF averaged from start to end, its clock's frequency there (0 where it does
    not run) and whether the block stayed in its working state; table holds time, v(vdd), v(vref),
    id1, tap and p1 as read_table gives them, and name says which run it is in errors."""
    time = table["time"]
    if time[-1] < end * 0.999:
        raise MeasureError(f"{name} ends at {time[-1] * 1e6:.2f} us, before {end * 1e6:.2f} us")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise MeasureError(f"too few samples from {start * 1e6:.2f} to {end * 1e6:.2f} us in {name}")
    supply = float(np.mean(table["v(vdd)"][inside]))
    frequency = clock_frequency(time[inside], table["p1"][inside], supply)
    works = not zero_state(table["tap"][inside], table["id1"][inside])
    return mean_over(time, table["v(vref)"], start, end), frequency, works, supply


def settle_time(time, values, start=0.0, tolerance=0.01, window=10e-6, current=None, least=0.5e-6):
    """Time from start until values stay within tolerance of their final value, and current, where
    given, at least least; inf if they never do."""
    time, values = np.asarray(time), np.asarray(values)
    final = final_value(time, values, window)
    after = time >= start
    wrong = np.abs(values - final) > tolerance * abs(final)
    if current is not None:
        wrong |= np.asarray(current) < least
    outside = np.flatnonzero(after & wrong)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > time[-1] - window:
        return math.inf
    return float(time[last + 1] - start)


def plateaus(time, level, least, tolerance=1e-6):
    """(start, end, level) of each stretch in which level stays within tolerance for at least least seconds."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time must rise through at least two points")
    found, first = [], 0
    for index in range(1, time.size + 1):
        if index < time.size and abs(level[index] - level[first]) <= tolerance:
            continue
        if time[index - 1] - time[first] >= least:
            found.append((float(time[first]), float(time[index - 1]), float(level[first])))
        first = index
    return found


def sustained_swing(values):
    """Peak to peak over each half of values, the smaller one: a lasting ripple shows in both halves,
    a single step of the level in one half only."""
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        raise MeasureError("too few samples for a peak to peak in two halves")
    half = values.size // 2
    return float(min(np.ptp(values[:half]), np.ptp(values[half:])))


def recovery_time(time, vref, current, start, tolerance=0.01, least=0.5e-6, window=10e-6):
    """Time from start until VREF stays within tolerance of its final value with D1 carrying at least
    least; inf if that does not hold before the final window."""
    return settle_time(time, vref, start, tolerance, window, current=current, least=least)


def band_entry(time, values, start, low=0.45, high=0.55):
    """Time from start until values first lie within low to high; inf if they never do."""
    time, values = np.asarray(time), np.asarray(values)
    inside = np.flatnonzero((time >= start) & (values >= low) & (values <= high))
    return float(time[inside[0]] - start) if inside.size else math.inf


def false_ready(time, values, start, low=0.45, high=0.55):
    """Longest stretch after start in which values lie within low to high and then leave them again."""
    time, values = np.asarray(time), np.asarray(values)
    after = time >= start
    inside = after & (values >= low) & (values <= high)
    longest, first = 0.0, None
    for index in np.flatnonzero(after):
        if inside[index] and first is None:
            first = index
        elif not inside[index] and first is not None:
            longest = max(longest, float(time[index] - time[first]))
            first = None
    return longest


def box_ppm(temperature, values, reference=25.0):
    """Box-method drift: the spread over the range, over the value at reference and the range's width."""
    temperature, values = np.asarray(temperature), np.asarray(values)
    if temperature.size < 3 or not np.all(np.diff(temperature) > 0):
        raise MeasureError("temperature must rise through at least three points")
    if not temperature[0] <= reference <= temperature[-1]:
        raise MeasureError("the reference temperature lies outside the sweep")
    centre = float(np.interp(reference, temperature, values))
    if centre <= 0:
        raise MeasureError("the value at the reference temperature is not positive")
    span = temperature[-1] - temperature[0]
    return float((values.max() - values.min()) / (centre * span) * 1e6)


def best_code(curves):
    """(code, ppm) of the flattest curve; curves maps code to (temperature, values)."""
    if not curves:
        raise MeasureError("no curves")
    drifts = {code: box_ppm(*curve) for code, curve in curves.items()}
    code = min(drifts, key=lambda key: (drifts[key], key))
    return code, drifts[code]


def change_pct(values):
    values = np.asarray(values)
    smallest = values.min()
    if smallest <= 0:
        raise MeasureError("the smallest value is not positive")
    return float((values.max() - smallest) / smallest * 100)


def mv_per_v(supply, values, span=0.36):
    """Largest minus smallest value in mV over the supply span in V; the sweep must cover the span."""
    supply, values = np.asarray(supply), np.asarray(values)
    if supply.max() - supply.min() < span * 0.99:
        raise MeasureError(f"the supply sweep covers {supply.max() - supply.min():.3f} V, not {span} V")
    return float((values.max() - values.min()) * 1e3 / span)


def middlebrook(voltage, current):
    """Loop gain from the voltage ratio and the current ratio measured at the same break point.

    The voltage ratio alone reads high where the amplifier's output impedance is not small against
    its load's, and the current ratio where it is not large; together they give the loop gain.
    """
    voltage, current = np.asarray(voltage, dtype=complex), np.asarray(current, dtype=complex)
    if voltage.shape != current.shape:
        raise MeasureError("the voltage and current ratios differ in length")
    return (voltage * current - 1) / (voltage + current + 2)


def polar(frequency, loop):
    """Magnitude and unwrapped phase in degrees of a loop gain, or None where it starts below unity."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency must rise through at least three points")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        return None
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so its sign is not that of negative feedback")
    return magnitude, phase


def phase_margin(frequency, loop):
    """Degrees at the first unity-gain crossing of a loop gain that is positive and real at low frequency.

    A loop that starts below unity gain, or never falls through it, has no margin and gives 0.
    """
    shape = polar(frequency, loop)
    if shape is None:
        return 0.0
    magnitude, phase = shape
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        return 0.0
    index = below[0]
    position = np.log10(magnitude[index - 1]) / (np.log10(magnitude[index - 1]) - np.log10(magnitude[index]))
    crossing = phase[index - 1] + position * (phase[index] - phase[index - 1])
    return float(180.0 + crossing)


def gain_margin(frequency, loop):
    """dB by which the loop gain lies under unity where its phase first reaches -180 degrees.

    Where the phase never gets there within the sweep, the margin at the last frequency is given,
    which understates it. A loop that starts below unity gain has no margin and gives 0.
    """
    shape = polar(frequency, loop)
    if shape is None:
        return 0.0
    magnitude, phase = shape
    past = np.flatnonzero(phase <= -180)
    if past.size == 0:
        return float(-20 * np.log10(magnitude[-1]))
    index = past[0]
    position = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
    level = np.log10(magnitude[index - 1]) + position * (np.log10(magnitude[index]) - np.log10(magnitude[index - 1]))
    return float(-20 * level)


def crossover(frequency, loop):
    """Unity-gain frequency of a loop gain, or 0 where there is none."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(loop, dtype=complex))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        return 0.0
    index = below[0]
    position = np.log10(magnitude[index - 1]) / (np.log10(magnitude[index - 1]) - np.log10(magnitude[index]))
    return float(10 ** (np.log10(frequency[index - 1]) + position * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))))


def sample_runs(folder, corner, samples):
    """Run folders of a corner and of its samples 1 to N, as signoff sim leaves them; all must be there."""
    folder = Path(folder)
    found = sorted(path.name for path in folder.glob(f"{corner}_sample_*"))
    names = [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    if found != sorted(names):
        raise MeasureError(f"{folder} holds {len(found)} sample runs of {corner}, not samples 1 to {samples}")
    return folder / corner, [folder / name for name in names]


def crossings(time, values, level, rising=True):
    """Times at which values pass through level, rising or falling, interpolated between samples."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    start, end = values[edges], values[edges + 1]
    return time[edges] + (level - start) / (end - start) * (time[edges + 1] - time[edges])


def clock_edges(time, phase, supply, least=3):
    """Rising edges of a clock phase through half the supply; None where fewer than least are found."""
    edges = crossings(time, phase, supply / 2)
    return edges if edges.size >= least else None


def clock_frequency(time, phase, supply, least=3):
    """Mean frequency of a clock phase over its rising edges, or 0 where it does not run."""
    edges = clock_edges(time, phase, supply, least)
    if edges is None:
        return 0.0
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def duty(time, phase, supply):
    """Share of the whole cycles between the first and last rising edges in which the phase is high."""
    edges = clock_edges(time, phase, supply)
    if edges is None:
        raise MeasureError("the clock does not run")
    falling = crossings(time, phase, supply / 2, rising=False)
    falling = falling[(falling > edges[0]) & (falling < edges[-1])]
    if falling.size != edges.size - 1:
        raise MeasureError("the clock's falling edges do not alternate with its rising ones")
    return float(np.sum(falling - edges[:-1]) / (edges[-1] - edges[0]))


def nonoverlap(time, first, second, supply):
    """Shortest time from either phase's falling edge to the other's next rising edge, both at half the
    supply; negative, by the length of the overlap, where one phase rises before the other has fallen."""
    time = np.asarray(time, dtype=float)
    level = supply / 2
    gaps = []
    for falls, rises in ((first, second), (second, first)):
        falls = np.asarray(falls, dtype=float)
        down = crossings(time, falls, level, rising=False)
        for edge in crossings(time, rises, level):
            if np.interp(edge, time, falls) >= level:
                later = down[down > edge]
                gaps.append(-(later[0] - edge) if later.size else -math.inf)
            elif down[down < edge].size:
                gaps.append(edge - down[down < edge][-1])
    if len(gaps) < 2:
        raise MeasureError("the phases do not alternate")
    return float(min(gaps))


def ripple(time, values):
    """Peak to peak of values about their least-squares line, so that a slow settling tail does not count."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size < 10:
        raise MeasureError("too few samples for a ripple")
    slope, offset = np.polyfit(time - time[0], values, 1)
    return float(np.ptp(values - (offset + slope * (time - time[0]))))


def lines(time, values, frequency, count):
    """Peak amplitudes of the first count harmonics of frequency in values, over the whole periods that
    time spans, by trapezoidal projection on the simulator's own time points."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    periods = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9))) if frequency > 0 else 0
    if periods < 2:
        raise MeasureError("fewer than two periods to project on")
    end = time[0] + periods / frequency
    last = float(np.interp(end, time, values))
    inside = time < end
    time, values = np.append(time[inside], end), np.append(values[inside], last)
    return [float(2 * abs(np.trapezoid(values * np.exp(-2j * np.pi * k * frequency * time), time)) / (end - time[0]))
            for k in range(1, count + 1)]
