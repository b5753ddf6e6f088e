import math

import numpy as np
import pytest

from analysis import measure


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_loop(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# reading wrdata files

def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "run.dat", ["time", "v(vref)"], [[0, 0.1], [1e-6, 0.5]])
    table = measure.read_table(path, ["v(vref)", "time"])
    assert table["v(vref)"].tolist() == [0.1, 0.5]
    assert table["time"].tolist() == [0, 1e-6]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["time"])


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "run.dat", ["time", "v(vref)"], [[0, 0.1], [1, 0.5]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["id1"])


@pytest.mark.parametrize("text", ["time v(vref)\n0 0.1\n1 0.5 7\n", "time v(vref)\n0 0.1\n1 failed\n",
                                  "time v(vref)\n0 0.1\n1 nan\n", "time v(vref)\n0 0.1\n", ""])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time"])


# zero-state guard

def test_working_state_passes():
    assert not measure.zero_state([0.50, 0.51], [1.5e-6, 1.4e-6])


@pytest.mark.parametrize("vref, current", [([0.50, 0.0], [1.5e-6, 1.5e-6]), ([0.0, 0.50], [1.5e-6, 1.5e-6]),
                                           ([0.50, 0.60], [1.5e-6, 1.5e-6]), ([0.50, 0.50], [1.5e-6, 0.2e-6]),
                                           ([0.50, 0.50], [0.2e-6, 1.5e-6])])
def test_zero_state_caught_in_either_order(vref, current):
    assert measure.zero_state(vref, current)


# settling

def test_settle_time_of_exponential():
    time = np.linspace(0, 200e-6, 20001)
    values = 0.5 * (1 - np.exp(-time / 10e-6))
    # within 1% after ln(100) time constants
    assert measure.settle_time(time, values) == pytest.approx(10e-6 * math.log(100), rel=0.01)


def test_settle_time_from_an_edge():
    time = np.linspace(0, 200e-6, 20001)
    values = np.where(time < 50e-6, 0.0, 0.5 * (1 - np.exp(-(time - 50e-6) / 5e-6)))
    assert measure.settle_time(time, values, start=50e-6) == pytest.approx(5e-6 * math.log(100), rel=0.01)


def test_late_excursion_counts():
    time = np.linspace(0, 200e-6, 20001)
    values = np.full_like(time, 0.5)
    values[(time > 120e-6) & (time < 121e-6)] = 0.45
    assert measure.settle_time(time, values) == pytest.approx(121e-6, abs=0.02e-6)


def test_never_settling_is_infinite():
    time = np.linspace(0, 200e-6, 20001)
    values = 0.5 + 0.1 * np.sin(2 * np.pi * time / 3e-6)
    assert measure.settle_time(time, values) == math.inf


# drift

def test_box_of_a_line():
    temperature = np.arange(-40, 86, 5.0)
    values = 0.5 * (1 + 50e-6 * (temperature - 25))
    assert measure.box_ppm(temperature, values) == pytest.approx(50, rel=1e-6)


def test_box_of_a_falling_line():
    temperature = np.arange(-40, 86, 5.0)
    values = 0.5 * (1 - 50e-6 * (temperature - 25))
    assert measure.box_ppm(temperature, values) == pytest.approx(50, rel=1e-6)


def test_box_of_a_parabola_uses_the_25_C_value():
    temperature = np.arange(-40, 86, 5.0)
    values = 0.5 - 1e-6 * (temperature - 25) ** 2
    spread = (0.5 - 1e-6 * 65 ** 2) - 0.5
    assert measure.box_ppm(temperature, values) == pytest.approx(-spread / (0.5 * 125) * 1e6, rel=1e-6)


def test_box_needs_rising_temperature():
    with pytest.raises(measure.MeasureError):
        measure.box_ppm([85, 25, -40], [0.5, 0.5, 0.5])


def test_best_code_in_either_order():
    temperature = np.arange(-40, 86, 5.0)
    flat = 0.5 * (1 + 20e-6 * (temperature - 25))
    steep = 0.5 * (1 - 90e-6 * (temperature - 25))
    assert measure.best_code({3: (temperature, flat), 5: (temperature, steep)}) == (3, pytest.approx(20))
    assert measure.best_code({3: (temperature, steep), 5: (temperature, flat)}) == (5, pytest.approx(20))


def test_best_code_needs_curves():
    with pytest.raises(measure.MeasureError):
        measure.best_code({})


# change and line regulation

def test_change_in_either_order():
    assert measure.change_pct([10.0, 11.0]) == pytest.approx(10)
    assert measure.change_pct([11.0, 10.0]) == pytest.approx(10)


def test_change_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.change_pct([0.0, 1e-6])


def test_line_regulation():
    supply = np.linspace(1.62, 1.98, 37)
    values = 0.5 + 2e-3 * (supply - 1.62)
    assert measure.mv_per_v(supply, values) == pytest.approx(2, rel=1e-6)
    assert measure.mv_per_v(supply, values[::-1]) == pytest.approx(2, rel=1e-6)


def test_line_regulation_needs_the_whole_span():
    supply = np.linspace(1.62, 1.80, 19)
    with pytest.raises(measure.MeasureError):
        measure.mv_per_v(supply, np.full_like(supply, 0.5))


# loop stability

def test_phase_margin_of_two_poles():
    frequency = np.logspace(1, 9, 1601)
    loop = two_pole_loop(frequency, 1000, 1e3, 1e6)
    # crossover near 0.786 MHz, where the second pole takes 38.2 degrees
    expected = 180 - math.degrees(math.atan(786e3 / 1e3)) - math.degrees(math.atan(786e3 / 1e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert measure.crossover(frequency, loop) == pytest.approx(786e3, rel=0.02)


def test_phase_margin_of_one_pole_is_near_90():
    frequency = np.logspace(1, 9, 1601)
    loop = two_pole_loop(frequency, 1000, 1e3, 1e12)
    assert measure.phase_margin(frequency, loop) == pytest.approx(90, abs=0.5)


def test_positive_feedback_fails():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 1000, 1e3, 1e6))


def test_loop_below_unity_has_no_margin():
    frequency = np.logspace(1, 9, 801)
    assert measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e3, 1e6)) == 0.0


def test_loop_that_never_crosses_has_no_margin():
    frequency = np.logspace(1, 3, 201)
    assert measure.phase_margin(frequency, two_pole_loop(frequency, 1000, 1e6, 1e7)) == 0.0


def three_pole_loop(frequency, gain, pole):
    s = 2j * np.pi * frequency
    return gain / (1 + s / (2 * np.pi * pole)) ** 3


def test_gain_margin_of_three_poles():
    frequency = np.logspace(1, 9, 1601)
    # phase reaches -180 degrees at sqrt(3) times the pole, where the gain has fallen by 8
    assert measure.gain_margin(frequency, three_pole_loop(frequency, 2, 1e5)) == pytest.approx(20 * math.log10(4), abs=0.1)
    assert measure.gain_margin(frequency, three_pole_loop(frequency, 4, 1e5)) == pytest.approx(20 * math.log10(2), abs=0.1)


def test_gain_margin_of_an_unstable_loop_is_negative():
    frequency = np.logspace(1, 9, 1601)
    assert measure.gain_margin(frequency, three_pole_loop(frequency, 16, 1e5)) == pytest.approx(-6.02, abs=0.1)


def test_gain_margin_where_the_phase_stops_short():
    frequency = np.logspace(1, 9, 1601)
    loop = two_pole_loop(frequency, 1000, 1e3, 1e6)
    assert measure.gain_margin(frequency, loop) == pytest.approx(-20 * math.log10(abs(loop[-1])), rel=1e-9)


def test_gain_margin_refuses_positive_feedback():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(frequency, -three_pole_loop(frequency, 2, 1e5))


def test_gain_margin_needs_rising_frequency():
    frequency = np.logspace(9, 1, 801)
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(frequency, three_pole_loop(frequency, 2, 1e5))


def test_middlebrook_recovers_the_loop_gain():
    frequency = np.logspace(1, 9, 801)
    forward = three_pole_loop(frequency, 1000, 1e4)
    # output impedance over load impedance, rising with frequency as a gate line takes over
    ratio = 0.01 + 2j * frequency / 1e6
    voltage = forward + ratio
    current = (1 + forward) / ratio
    expected = forward / (1 + ratio)
    assert np.allclose(measure.middlebrook(voltage, current), expected)
    assert not np.allclose(voltage, expected)


def test_middlebrook_needs_equal_lengths():
    with pytest.raises(measure.MeasureError):
        measure.middlebrook(np.ones(5), np.ones(4))


# supply steps

def staircase(levels, hold=80e-6, edge=1e-6, step=0.2e-6):
    time = np.arange(0, len(levels) * hold, step)
    index = np.minimum((time // hold).astype(int), len(levels) - 1)
    level = np.array(levels)[index]
    ramp = (time % hold) < edge
    previous = np.array(levels)[np.maximum(index - 1, 0)]
    level = np.where(ramp & (index > 0), previous + (level - previous) * (time % hold) / edge, level)
    return time, level


def test_plateaus_of_a_staircase():
    time, level = staircase([1.0, 1.1, 1.3, 1.1])
    found = measure.plateaus(time, level, 40e-6)
    assert [round(step[2], 3) for step in found] == [1.0, 1.1, 1.3, 1.1]
    assert found[1][0] == pytest.approx(81e-6, abs=0.3e-6)
    assert found[1][1] == pytest.approx(160e-6 - 0.2e-6, abs=0.3e-6)


def test_plateaus_shorter_than_least_are_left_out():
    time, level = staircase([1.0, 1.1, 1.3], hold=30e-6)
    assert measure.plateaus(time, level, 40e-6) == []


def test_plateaus_need_rising_time():
    with pytest.raises(measure.MeasureError):
        measure.plateaus([2e-6, 1e-6, 0.0], [1.0, 1.0, 1.0], 1e-6)


def test_sustained_swing_of_a_ripple():
    time = np.linspace(0, 40e-6, 401)
    values = 0.5 + 0.01 * np.sin(2 * np.pi * time / 14e-6)
    assert measure.sustained_swing(values) == pytest.approx(0.02, rel=0.02)


@pytest.mark.parametrize("late", [False, True])
def test_sustained_swing_leaves_out_one_step_in_either_half(late):
    values = np.full(400, 0.5)
    if late:
        values[300:] = 0.0
    else:
        values[:100] = 0.0
    assert measure.sustained_swing(values) == 0.0
    assert np.ptp(values) == 0.5


def test_sustained_swing_needs_samples():
    with pytest.raises(measure.MeasureError):
        measure.sustained_swing([0.5, 0.5])


# recovery after a supply event

def test_recovery_time_of_exponential_after_an_edge():
    time = np.linspace(0, 150e-6, 15001)
    vref = np.where(time < 20e-6, 0.0, 0.5 * (1 - np.exp(-(time - 20e-6) / 4e-6)))
    current = np.where(time < 20e-6, 0.0, 1.5e-6)
    assert measure.recovery_time(time, vref, current, 20e-6) == pytest.approx(4e-6 * math.log(100), rel=0.01)


def test_recovery_waits_for_the_diode_current():
    time = np.linspace(0, 150e-6, 15001)
    vref = np.full_like(time, 0.5)
    current = np.where(time < 50e-6, 0.1e-6, 1.5e-6)
    assert measure.recovery_time(time, vref, current, 20e-6) == pytest.approx(30e-6, abs=0.02e-6)


def test_recovery_that_never_comes_is_infinite():
    time = np.linspace(0, 150e-6, 15001)
    vref = np.full_like(time, 0.5)
    current = np.where(time < 145e-6, 0.1e-6, 1.5e-6)
    assert measure.recovery_time(time, vref, current, 20e-6) == math.inf


def test_band_entry_and_false_ready():
    time = np.linspace(0, 100e-6, 10001)
    vref = np.full_like(time, 0.2)
    vref[(time >= 22e-6) & (time < 29e-6)] = 0.5
    vref[time >= 40e-6] = 0.5
    assert measure.band_entry(time, vref, 20e-6) == pytest.approx(2e-6, abs=0.02e-6)
    assert measure.false_ready(time, vref, 20e-6) == pytest.approx(7e-6, abs=0.02e-6)


@pytest.mark.parametrize("first, second", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_false_ready_takes_the_longest_stretch_in_either_order(first, second):
    time = np.linspace(0, 100e-6, 10001)
    vref = np.full_like(time, 0.2)
    vref[(time >= 20e-6) & (time < 20e-6 + first)] = 0.5
    vref[(time >= 40e-6) & (time < 40e-6 + second)] = 0.5
    vref[time >= 70e-6] = 0.5
    assert measure.false_ready(time, vref, 0.0) == pytest.approx(7e-6, abs=0.02e-6)


def test_settling_without_leaving_the_band_is_no_false_ready():
    time = np.linspace(0, 100e-6, 10001)
    vref = 0.5 * (1 - np.exp(-time / 5e-6))
    assert measure.false_ready(time, vref, 0.0) == 0.0
    assert measure.band_entry(time, np.zeros_like(time), 0.0) == math.inf


# clock

def phases(frequency=2e6, gap=10e-9, lead=0.0, step=0.5e-9, end=10e-6):
    """Two phases of frequency, P2 rising gap after P1 falls and P1 rising gap after P2 falls, P2 moved
    by lead to make one side's gap shorter."""
    time = np.arange(0, end, step)
    share = (time * frequency) % 1
    high = 0.5 - gap * frequency
    p1 = np.where(share < high, 1.8, 0.0)
    share2 = ((time + lead) * frequency) % 1
    p2 = np.where((share2 >= 0.5) & (share2 < 0.5 + high), 1.8, 0.0)
    return time, p1, p2


@pytest.mark.parametrize("frequency", [1e6, 2e6, 3.3e6])
def test_clock_frequency(frequency):
    time, p1, _ = phases(frequency)
    assert measure.clock_frequency(time, p1, 1.8) == pytest.approx(frequency, rel=1e-3)


def test_stopped_clock_has_no_frequency():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.clock_frequency(time, np.full_like(time, 1.8), 1.8) == 0
    with pytest.raises(measure.MeasureError):
        measure.duty(time, np.full_like(time, 1.8), 1.8)


def test_duty():
    time, p1, _ = phases(gap=25e-9)
    assert measure.duty(time, p1, 1.8) == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("lead, gap", [(4e-9, 6e-9), (-4e-9, 6e-9)])
def test_nonoverlap_shorter_side_in_either_order(lead, gap):
    time, p1, p2 = phases(gap=10e-9, lead=lead)
    assert measure.nonoverlap(time, p1, p2, 1.8) == pytest.approx(gap, abs=1e-9)
    assert measure.nonoverlap(time, p2, p1, 1.8) == pytest.approx(gap, abs=1e-9)


def test_overlapping_phases_give_a_negative_gap():
    time, p1, p2 = phases(gap=10e-9, lead=15e-9)
    assert measure.nonoverlap(time, p1, p2, 1.8) == pytest.approx(-5e-9, abs=1e-9)


def test_ripple_about_a_settling_line():
    time = np.linspace(0, 10e-6, 20001)
    triangle = 0.3e-3 * 2 * np.abs((time * 2e6) % 1 - 0.5)
    assert measure.ripple(time, 0.5 + triangle + 50 * time) == pytest.approx(0.3e-3, rel=0.01)
    assert measure.ripple(time, 0.5 + triangle - 50 * time) == pytest.approx(0.3e-3, rel=0.01)


def test_lines_on_uneven_time_points():
    time = np.sort(np.concatenate([[0.0, 10e-6], np.random.default_rng(3).uniform(0, 10e-6, 30000)]))
    values = 5e-6 + 1e-6 * np.sin(2 * np.pi * 2e6 * time) + 0.25e-6 * np.cos(2 * np.pi * 6e6 * time + 1)
    first, second, third = measure.lines(time, values, 2e6, 3)
    assert first == pytest.approx(1e-6, rel=0.01)
    assert second < 0.01e-6
    assert third == pytest.approx(0.25e-6, rel=0.02)


def test_lines_need_two_periods():
    time = np.linspace(0, 0.8e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.lines(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 1)


def test_mean_over_weighs_time_not_samples():
    # dense samples on the high half would pull a plain mean up; the time average stays at the middle
    time = np.concatenate([np.linspace(0, 1e-6, 11), np.linspace(1.0001e-6, 2e-6, 1001)])
    values = np.where(time <= 1e-6, 0.0, 1.0)
    assert measure.mean_over(time, values, 0, 2e-6) == pytest.approx(0.5, abs=0.01)
    ramp = np.linspace(0, 2e-6, 101)
    assert measure.mean_over(ramp, 3 * ramp / 2e-6, 1e-6, 2e-6) == pytest.approx(2.25, rel=1e-6)


def test_mean_over_needs_samples_in_its_window():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 2e-6, 3e-6)


def clocked_table(end=30e-6, level=0.5, frequency=3e6, tap=0.5):
    time = np.arange(0, end + 1e-12, 2e-9)
    p1 = np.where(((time * frequency) % 1) < 0.45, 1.8, 0.0) if frequency else np.full(time.size, 1.8)
    return {"time": time, "v(vdd)": np.full(time.size, 1.8), "v(vref)": np.where(time < 10e-6, 0.3, level),
            "id1": np.full(time.size, 1.4e-6), "tap": np.full(time.size, tap), "p1": p1}


def test_clocked_window_reads_level_clock_and_state():
    level, frequency, works, supply = measure.clocked_window(clocked_table(), 15e-6, 30e-6, "run")
    assert level == pytest.approx(0.5) and frequency == pytest.approx(3e6, rel=1e-3) and works and supply == pytest.approx(1.8)
    assert measure.clocked_window(clocked_table(frequency=0), 15e-6, 30e-6, "run")[1] == 0
    assert not measure.clocked_window(clocked_table(tap=0.3), 15e-6, 30e-6, "run")[2]


def test_clocked_window_needs_its_span():
    with pytest.raises(measure.MeasureError):
        measure.clocked_window(clocked_table(end=20e-6), 15e-6, 30e-6, "run")
