import numpy as np
import pytest

from analysis import post


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def clock(time, frequency=2e6, gap=10e-9, supply=1.8):
    """Two non-overlapping phases of frequency, each falling gap before the other rises."""
    share = (time * frequency) % 1
    high = 0.5 - gap * frequency
    return np.where(share < high, supply, 0.0), np.where((share >= 0.5) & (share < 0.5 + high), supply, 0.0)


def clock_time(end, coarse=15001, fine=1e-9, window=20e-6):
    """A coarse grid up to the last window and a fine one in it, as a clocked run's time points crowd."""
    return np.concatenate([np.linspace(0, end - window, coarse, endpoint=False), np.arange(end - window, end + fine / 2, fine)])


def powerup_file(path, final, current, ratio=1.0, frequency=2e6, line=1e-6):
    time = clock_time(150e-6)
    tap = final * (1 - np.exp(-time / 8e-6))
    p1, p2 = clock(time, frequency) if frequency else (np.full_like(time, 1.8), np.zeros_like(time))
    supply = 30e-6 + line * np.sin(2 * np.pi * (frequency or 1) * time)
    write(path / "powerup.dat", ["time", "v(vref)", "id1", "tap", "p1", "p2", "isup", "v(vdd)"],
          np.column_stack([time, tap * ratio, np.full_like(time, current), tap, p1, p2, supply, np.full_like(time, 1.8)]))


def test_powerup_settling(tmp_path, monkeypatch, capsys):
    powerup_file(tmp_path, 0.5, 1.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(8 * np.log(100), rel=0.01)


def test_powerup_settling_in_the_09_v_mode(tmp_path, monkeypatch, capsys):
    powerup_file(tmp_path, 0.5, 1.5e-6, ratio=1.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(8 * np.log(100), rel=0.01)


@pytest.mark.parametrize("final, current", [(0.0, 0.0), (0.5, 0.1e-6), (0.3, 1.5e-6), (0.9, 1.5e-6)])
def test_powerup_zero_state_fails(tmp_path, monkeypatch, capsys, final, current):
    powerup_file(tmp_path, final, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == 1e6


@pytest.mark.parametrize("frequency", [2e6, 4e6])
def test_powerup_clock(tmp_path, monkeypatch, capsys, frequency):
    powerup_file(tmp_path, 0.5, 1.5e-6, frequency=frequency, line=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["f_chop_mhz"] == pytest.approx(frequency / 1e6, rel=1e-3)
    assert found["duty"] == pytest.approx(0.5 - 10e-9 * frequency, abs=2e-3)
    assert found["gap_ns"] == pytest.approx(10, abs=1.5)
    assert found["isup_h1_na"] == pytest.approx(2000, rel=0.01)
    assert found["isup_h2_na"] < 20


def test_powerup_without_a_clock(tmp_path, monkeypatch, capsys):
    powerup_file(tmp_path, 0.5, 1.5e-6, frequency=0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    text = capsys.readouterr().out
    assert figures(text)["f_chop_mhz"] == 0
    assert "does not run" in text


def ripple_file(path, amplitude, frequency=2e6, final=0.5, current=1.5e-6, drift=0.0):
    time = clock_time(80e-6)
    p1, _ = clock(time, frequency) if frequency else (np.full_like(time, 1.8), None)
    triangle = amplitude * (2 * np.abs((time * (frequency or 1)) % 1 - 0.5) - 0.5)
    vref = final + triangle + drift * (time - 60e-6)
    write(path / "ripple.dat", ["time", "v(vref)", "id1", "tap", "p1", "v(vdd)"],
          np.column_stack([time, vref, np.full_like(time, current), vref, p1, np.full_like(time, 1.8)]))


@pytest.mark.parametrize("amplitude", [0.1e-3, 0.4e-3])
def test_ripple_peak_to_peak(tmp_path, monkeypatch, capsys, amplitude):
    ripple_file(tmp_path, amplitude, drift=20.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ripple", "--window", "10e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ripple_mv"] == pytest.approx(amplitude * 1e3, rel=0.02)
    assert found["f_chop_mhz"] == pytest.approx(2, rel=1e-3)


@pytest.mark.parametrize("frequency, final, current", [(0, 0.5, 1.5e-6), (2e6, 0.3, 1.5e-6), (2e6, 0.5, 0.1e-6)])
def test_ripple_without_clock_or_in_the_zero_state_fails(tmp_path, monkeypatch, capsys, frequency, final, current):
    ripple_file(tmp_path, 0.1e-3, frequency=frequency, final=final, current=current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ripple", "--window", "10e-6"]) == 0
    assert figures(capsys.readouterr().out)["ripple_mv"] == 1e6


DROPS = (50.05e-6, 300.16e-6, 550.38e-6, 800.71e-6)


def powerdown_file(path, offs, running=(True, True, True, True), frequency=2e6):
    """EN high for 50 us before each of DROPS and low for 200 us after it, the clock running while EN is
    high, and the supply current settling to offs[k] after drop k."""
    time = np.unique(np.concatenate([np.arange(0, 1000.71e-6, 0.2e-6)] +
                                    [np.arange(drop - 5e-6, drop + 0.2e-6, 1e-9) for drop in DROPS] + [[1000.71e-6]]))
    enable = np.zeros_like(time)
    current = np.full_like(time, 30e-6)
    p1 = np.full_like(time, 1.8)
    for index, drop in enumerate(DROPS):
        rise = 0.0 if index == 0 else DROPS[index - 1] + 200e-6
        high = (time >= rise) & (time < drop)
        enable[high] = 1.8
        if running[index]:
            p1[high] = clock(time[high], frequency)[0]
        low = (time >= drop) & (time < drop + 200e-6)
        current[low] = offs[index] + 30e-6 * np.exp(-(time[low] - drop) / 10e-6)
    write(path / "powerdown.dat", ["time", "isup", "id1", "tap", "p1", "v(en)", "v(vdd)"],
          np.column_stack([time, current, np.full_like(time, 1.5e-6), np.full_like(time, 0.5), p1, enable, np.full_like(time, 1.8)]))


@pytest.mark.parametrize("offs, worst", [((0.05e-6, 0.3e-6, 0.1e-6, 0.02e-6), 0.3), ((0.3e-6, 0.05e-6, 0.02e-6, 0.1e-6), 0.3)])
def test_powerdown_worst_in_either_order(tmp_path, monkeypatch, capsys, offs, worst):
    powerdown_file(tmp_path, offs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerdown", "--drops", "4", "--window", "10e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["idd_off_ua"] == pytest.approx(worst, rel=0.01)
    assert found["off_2_ua"] == pytest.approx(offs[1] * 1e6, rel=0.01)
    # drop k falls at 0.1 + 0.22 k of a 0.5 us cycle after P1's rising edge, from the clock's phase at t = 0
    assert [found[f"phase_{k}"] for k in (1, 2, 3, 4)] == pytest.approx([0.1, 0.32, 0.76, 0.42], abs=0.01)


def test_powerdown_without_a_running_clock_fails(tmp_path, monkeypatch, capsys):
    powerdown_file(tmp_path, (0.01e-6,) * 4, running=(True, False, True, True))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerdown", "--drops", "4", "--window", "10e-6"]) == 0
    assert figures(capsys.readouterr().out)["idd_off_ua"] == 1e6


def test_powerdown_wrong_drop_count_or_short_run_fails(tmp_path, monkeypatch):
    powerdown_file(tmp_path, (0.01e-6,) * 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerdown", "--drops", "3", "--window", "10e-6"]) == 1
    assert post.main(["powerdown", "--drops", "4", "--wait", "195e-6", "--window", "10e-6"]) == 1


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 1
    assert post.main(["stability"]) == 1
    assert post.main(["ripple"]) == 1
    assert post.main(["powerdown", "--drops", "4"]) == 1


ENABLE_RISING = (60.1e-6, 122.1e-6, 382.1e-6)
ENABLE_ENDS = (120e-6, 182e-6, 442e-6)
ENABLE_ARGS = ["enable", "--rising", ",".join(map(str, ENABLE_RISING)), "--ends", ",".join(map(str, ENABLE_ENDS))]


def enable_file(path, taus, finals=(0.5, 0.9, 0.5), current=1.5e-6):
    """VREF rising from zero at each rising edge of the bench's EN with time constant tau, zero while EN is low."""
    time = np.linspace(0, ENABLE_ENDS[-1], 44201)
    vref = np.zeros_like(time)
    for start, end, tau, final in zip(ENABLE_RISING, ENABLE_ENDS, taus, finals):
        high = (time >= start) & (time <= end)
        vref[high] = final * (1 - np.exp(-(time[high] - start) / tau))
    tap = np.where(vref > 0.6, vref / 1.8, vref)
    write(path / "enable.dat", ["time", "v(vref)", "id1", "tap"],
          np.column_stack([time, vref, np.full_like(time, current), tap]))


@pytest.mark.parametrize("taus", [(3e-6, 6e-6, 4e-6), (6e-6, 3e-6, 4e-6), (3e-6, 4e-6, 6e-6)])
def test_enable_worst_edge_and_last_level(tmp_path, monkeypatch, capsys, taus):
    enable_file(tmp_path, taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(ENABLE_ARGS) == 0
    found = figures(capsys.readouterr().out)
    assert found["settle_us"] == pytest.approx(6 * np.log(100), rel=0.02)
    assert found["vref_final_mv"] == pytest.approx(500, rel=1e-3)


def test_enable_stuck_after_an_edge_fails(tmp_path, monkeypatch, capsys):
    enable_file(tmp_path, (3e-6, 3e-6, 3e-6), finals=(0.5, 0.9, 0.3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(ENABLE_ARGS) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == 1e6


def test_enable_missing_or_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(ENABLE_ARGS) == 1
    enable_file(tmp_path, (3e-6, 3e-6, 3e-6))
    assert post.main(["enable", "--rising", "60.1e-6,122.1e-6,482.1e-6", "--ends", "120e-6,182e-6,542e-6"]) == 1
    with pytest.raises(SystemExit):
        post.main(["enable", "--rising", "60.1e-6,122.1e-6", "--ends", "120e-6,182e-6,442e-6"])


DRIFT_T = np.arange(-40, 86, 5.0)
STEEP = [-200e-6, -150e-6, -100e-6, -50e-6, 60e-6, 110e-6, 160e-6, 210e-6]


def drift_level(slopes, code, temperature):
    return 0.5 * (1 + slopes[code] * (temperature - 25))


def drift_files(path, slopes, confirms, current=1.5e-6, started=(), ratio=1.0, swept=range(8)):
    """Curves 0.5 V (1 + slope (T - 25)) at the tap and ratio times that at the pin, and power-ups at
    -40, 25 and 85 C of each (code, offset) in turn; codes not in swept are solved at those three
    temperatures alone, and left at zero elsewhere, as a screened run leaves them."""
    rows = []
    for code in range(8):
        for t in DRIFT_T:
            solved = code in swept or t in (-40, 25, 85)
            level = drift_level(slopes, code, t) if solved else 0.0
            rows.append((t, code, ratio * level, current if solved else 0.0, level,
                         1.0 if (code, t) in started else 0.0, float(solved)))
    write(path / "drift.dat", ["temperature", "code", "vref", "id1", "tap", "powerup", "solved"], rows)
    rows = [(t, code, ratio * (drift_level(slopes, code, t) + offset), current, drift_level(slopes, code, t) + offset)
            for code, offset in confirms for t in (-40, 25, 85)]
    write(path / "drift_confirm.dat", ["temperature", "code", "vref", "id1", "tap"], rows)


def drift_output(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    assert post.main(["drift"]) == 0
    text = capsys.readouterr().out
    return figures(text), text


def test_drift_picks_the_flattest_code(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP, [(3, 0.0)])
    found, _ = drift_output(tmp_path, monkeypatch, capsys)
    assert found == {"code": 3, "ppm": pytest.approx(50, rel=1e-3), "within_120ppm": 1}


def test_drift_picks_the_flattest_code_in_the_other_order(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP[::-1], [(4, 0.0)])
    found, _ = drift_output(tmp_path, monkeypatch, capsys)
    assert found["code"] == 4
    assert found["ppm"] == pytest.approx(50, rel=1e-3)


def test_drift_over_120_ppm(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, [300e-6, -130e-6, 200e-6, 250e-6, 400e-6, 500e-6, 600e-6, 700e-6], [(1, 0.0)])
    found, _ = drift_output(tmp_path, monkeypatch, capsys)
    assert found["ppm"] == pytest.approx(130, rel=1e-3)
    assert found["within_120ppm"] == 0


@pytest.mark.parametrize("offset", [0.15e-3, -0.15e-3, 0.7e-3])
def test_drift_sets_a_disagreeing_code_aside(tmp_path, monkeypatch, capsys, offset):
    drift_files(tmp_path, STEEP, [(3, offset), (4, 0.06e-3)])
    found, text = drift_output(tmp_path, monkeypatch, capsys)
    assert found == {"code": 4, "ppm": pytest.approx(60, rel=1e-3), "within_120ppm": 1}
    assert "code 3 set aside" in text


def test_drift_without_an_agreeing_code_fails(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP, [(code, 1e-3) for code in (3, 4, 2, 5, 1, 6, 0, 7)])
    found, _ = drift_output(tmp_path, monkeypatch, capsys)
    assert found["ppm"] == 1e6
    assert found["within_120ppm"] == 0


def test_drift_in_the_09_v_mode(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP, [(3, 0.0)], ratio=1.8)
    found, _ = drift_output(tmp_path, monkeypatch, capsys)
    assert found["code"] == 3
    assert found["ppm"] == pytest.approx(50, rel=1e-3)


def test_drift_confirmed_in_the_zero_state_fails(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP, [(3, -0.45)])
    found, _ = drift_output(tmp_path, monkeypatch, capsys)
    assert found["code"] == 3
    assert found["ppm"] == 1e6


def test_drift_with_a_point_outside_the_working_state_fails(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP, [(3, 0.0)])
    path = tmp_path / "drift.dat"
    lines = path.read_text().splitlines()
    # code 7 at -40 C, a code that is not chosen
    lines[1 + 7 * DRIFT_T.size] = " ".join(f"{value:.10e}" for value in (-40, 7, 0.01, 1e-9, 0.01, 1, 1))
    path.write_text("\n".join(lines) + "\n")
    found, text = drift_output(tmp_path, monkeypatch, capsys)
    assert found["ppm"] == 1e6
    assert "code 7 at -40 C lies outside the working state" in text


@pytest.mark.parametrize("swept, code, ppm", [((2, 3, 4), 3, 50), ((4, 5, 6), 4, 60), ((6, 1, 5), 5, 110)])
def test_screened_drift_picks_among_the_swept_codes(tmp_path, monkeypatch, capsys, swept, code, ppm):
    drift_files(tmp_path, STEEP, [(code, 0.0)], swept=swept)
    found, text = drift_output(tmp_path, monkeypatch, capsys)
    assert found["code"] == code
    assert found["ppm"] == pytest.approx(ppm, rel=1e-3)
    assert "codes swept over the whole range after screening" in text
    assert "outside the working state" not in text


@pytest.mark.parametrize("pattern", ["one point", "none swept"])
def test_drift_screened_otherwise_fails(tmp_path, monkeypatch, pattern):
    drift_files(tmp_path, STEEP, [(3, 0.0)], swept=() if pattern == "none swept" else (3,))
    if pattern == "one point":
        path = tmp_path / "drift.dat"
        lines = path.read_text().splitlines()
        # code 0 at -35 C marked solved, a fourth point of a screened code
        words = lines[2].split()
        words[-1] = f"{1.0:.10e}"
        lines[2] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_drift_notes_points_solved_by_power_ups(tmp_path, monkeypatch, capsys):
    drift_files(tmp_path, STEEP, [(3, 0.0)], started={(6, -25.0), (7, -25.0)})
    found, text = drift_output(tmp_path, monkeypatch, capsys)
    assert found["ppm"] == pytest.approx(50, rel=1e-3)
    assert "operating points that left the working state, solved again by power-ups: 2" in text


@pytest.mark.parametrize("confirms", [[(4, 0.0)], [(3, 0.15e-3)], [(3, 0.0), (4, 0.0)]])
def test_drift_confirming_other_codes_than_the_search_fails(tmp_path, monkeypatch, confirms):
    drift_files(tmp_path, STEEP, confirms)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_drift_confirmed_at_two_temperatures_fails(tmp_path, monkeypatch):
    drift_files(tmp_path, STEEP, [(3, 0.0)])
    path = tmp_path / "drift_confirm.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


@pytest.mark.parametrize("cut", ["row", "codes", "temperatures"])
def test_drift_with_a_garbled_sweep_fails(tmp_path, monkeypatch, cut):
    drift_files(tmp_path, STEEP, [(3, 0.0)])
    path = tmp_path / "drift.dat"
    lines = path.read_text().splitlines()
    if cut == "row":
        lines = lines[:-1]
    elif cut == "codes":
        lines[1], lines[1 + DRIFT_T.size] = lines[1 + DRIFT_T.size], lines[1]
    else:
        lines[2] = lines[2].replace("-3.5000000000e+01", "-3.6000000000e+01", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def test_drift_without_its_power_ups_fails(tmp_path, monkeypatch):
    drift_files(tmp_path, STEEP, [(3, 0.0)])
    (tmp_path / "drift_confirm.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["drift"]) == 1


def stability_files(path, gain, frequency_shift=1.0):
    frequency = np.logspace(-2, 8, 201)
    s = 2j * np.pi * frequency
    forward = gain / (1 + s / (2 * np.pi * 1e5)) ** 3
    # output impedance equal to the load's, which halves the loop gain
    ratio = 1.0
    voltage, current = forward + ratio, (1 + forward) / ratio
    write(path / "stability_op.dat", ["v(vref)", "id1", "tap"], [(0.5, 1.5e-6, 0.5)])
    for name in ("a1", "a2", "a3"):
        write(path / f"stability_{name}_voltage.dat", ["frequency", "voltage_re", "voltage_im"],
              [(f, v.real, v.imag) for f, v in zip(frequency, voltage)])
        write(path / f"stability_{name}_current.dat", ["frequency", "current_re", "current_im"],
              [(f * frequency_shift, c.real, c.imag) for f, c in zip(frequency, current)])


def test_stability_margins_of_a_known_loop(tmp_path, monkeypatch, capsys):
    stability_files(tmp_path, 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["stability"]) == 0
    found = figures(capsys.readouterr().out)
    # three equal poles: -180 degrees at sqrt(3) times the pole, where the gain has fallen by 8,
    # and the loop gain is half the forward gain
    assert found["gm_a1_db"] == pytest.approx(20 * np.log10(8), abs=0.2)
    assert found["pm_a3_deg"] > 60


def test_stability_with_unequal_sweeps_fails(tmp_path, monkeypatch):
    stability_files(tmp_path, 2, frequency_shift=1.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["stability"]) == 1
    assert post.main(["ripple"]) == 1
    assert post.main(["powerdown", "--drops", "4"]) == 1


def psrr_files(path, vref=0.5, current=1.5e-6, last=10e6):
    frequency = np.logspace(1, np.log10(last), 121)
    # one pole at 1 kHz under 70 dB
    rejection = 70 - 10 * np.log10(1 + (frequency / 1e3) ** 2)
    write(path / "psrr_op.dat", ["code", "v(vref)", "id1", "tap", "iload"], [(4, vref, current, vref, 10e-6)])
    write(path / "psrr.dat", ["frequency", "vref_db", "ibias_db"], [(f, r, r - 6) for f, r in zip(frequency, rejection)])


def test_psrr_of_a_known_pole(tmp_path, monkeypatch, capsys):
    psrr_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["psrr_10hz_db"] == pytest.approx(70, abs=0.01)
    assert found["psrr_1mhz_db"] == pytest.approx(10, abs=0.05)


@pytest.mark.parametrize("vref, current", [(0.0, 0.0), (0.5, 0.1e-6), (0.6, 1.5e-6)])
def test_psrr_zero_state_fails(tmp_path, monkeypatch, capsys, vref, current):
    psrr_files(tmp_path, vref, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["psrr_10hz_db"] == 0 and found["psrr_1mhz_db"] == 0


def test_psrr_short_sweep_fails(tmp_path, monkeypatch):
    psrr_files(tmp_path, last=100e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 1


def test_psrr_missing_data_fails(tmp_path, monkeypatch):
    psrr_files(tmp_path)
    (tmp_path / "psrr.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 1


LOW_LEVELS = [1.0, 1.2, 1.3, 1.35, 1.4, 1.62, 1.4, 1.35, 1.3, 1.2, 1.0]


def lowsupply_file(path, ripples, on_rising=1.35, on_falling=1.3, top_vref=0.5):
    """Staircase of LOW_LEVELS, 80 us a step; ripples maps a step's index to VREF's peak to peak in V."""
    hold, step = 80e-6, 0.2e-6
    time = np.arange(0, len(LOW_LEVELS) * hold, step)
    index = np.minimum((time // hold).astype(int), len(LOW_LEVELS) - 1)
    supply = np.array(LOW_LEVELS)[index]
    top = LOW_LEVELS.index(max(LOW_LEVELS))
    on = np.array([level >= (on_rising if number <= top else on_falling) for number, level in enumerate(LOW_LEVELS)])[index]
    vref = np.where(on, 0.5, 0.0)
    vref = np.where(index == top, top_vref, vref)
    for number, swing in ripples.items():
        vref = np.where(index == number, vref + swing / 2 * np.sin(2 * np.pi * time / 14e-6), vref)
    current = np.where(on, 1.5e-6, 0.0)
    write(path / "lowsupply.dat", ["time", "v(vdd_s)", "v(vref)", "id1", "tap"], list(zip(time, supply, vref, current, vref)))


def lowsupply_figures(path, monkeypatch, capsys, steps=len(LOW_LEVELS)):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    assert post.main(["lowsupply", "--steps", str(steps), "--window", "40e-6"]) == 0
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("ripples, worst, at", [({3: 10e-3, 6: 4e-3}, 10, 1.35), ({3: 4e-3, 6: 10e-3}, 10, 1.4)])
def test_lowsupply_worst_ripple_in_either_order(tmp_path, monkeypatch, capsys, ripples, worst, at):
    lowsupply_file(tmp_path, ripples)
    found = lowsupply_figures(tmp_path, monkeypatch, capsys)
    assert found["ripple_mv"] == pytest.approx(worst, rel=0.03)
    assert found["ripple_vdd_v"] == pytest.approx(at)
    assert (tmp_path / "lowsupply_steps.txt").read_text().startswith("vdd_v ripple_mv swing_mv working")


def test_lowsupply_start_and_hold(tmp_path, monkeypatch, capsys):
    lowsupply_file(tmp_path, {}, on_rising=1.35, on_falling=1.3)
    found = lowsupply_figures(tmp_path, monkeypatch, capsys)
    assert found["start_vdd_v"] == pytest.approx(1.35)
    assert found["hold_vdd_v"] == pytest.approx(1.3)
    assert found["ripple_mv"] < 1e-6


def test_lowsupply_stop_late_in_a_step_is_no_ripple(tmp_path, monkeypatch, capsys):
    lowsupply_file(tmp_path, {})
    lines = (tmp_path / "lowsupply.dat").read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows:
        if 8 * 80e-6 + 70e-6 <= float(row[0]) < 9 * 80e-6:
            row[2], row[3] = "0", "0"
    (tmp_path / "lowsupply.dat").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    found = lowsupply_figures(tmp_path, monkeypatch, capsys)
    assert found["ripple_mv"] < 1e-6
    assert found["swing_mv"] == pytest.approx(500, rel=1e-3)


def test_lowsupply_dead_at_the_top_fails(tmp_path, monkeypatch, capsys):
    lowsupply_file(tmp_path, {}, top_vref=0.3)
    assert lowsupply_figures(tmp_path, monkeypatch, capsys)["ripple_mv"] == 1e6


def test_lowsupply_wrong_step_count_fails(tmp_path, monkeypatch):
    lowsupply_file(tmp_path, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lowsupply", "--steps", "65", "--window", "40e-6"]) == 1


def test_lowsupply_missing_or_garbled_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lowsupply", "--steps", "11"]) == 1
    lowsupply_file(tmp_path, {})
    text = (tmp_path / "lowsupply.dat").read_text().splitlines()
    text[500] = text[500].rsplit(" ", 1)[0]
    (tmp_path / "lowsupply.dat").write_text("\n".join(text) + "\n")
    assert post.main(["lowsupply", "--steps", "11"]) == 1


BROWNOUT_EVENTS = ["startup:0:0:150e-6", "dip10:150e-6:172e-6:300e-6", "en:300e-6:301e-6:450e-6"]


def brownout_file(path, overshoot=0.6, dip_tau=3e-6, en_tau=6e-6, en_final=0.5):
    time = np.arange(0, 450e-6, 0.1e-6)
    vref = 0.5 * (1 - np.exp(-time / 4e-6))
    current = np.full_like(time, 1.5e-6)
    dip = (time >= 150e-6) & (time < 172e-6)
    vref[dip], current[dip] = 0.05, 0.0
    after = time >= 172e-6
    # one overshoot that decays towards 500 mV
    vref[after] = 0.5 + (overshoot - 0.5) * np.exp(-(time[after] - 172e-6) / dip_tau)
    low = (time >= 300e-6) & (time < 301e-6)
    vref[low], current[low] = 0.0, 0.0
    back = time >= 301e-6
    vref[back] = en_final * (1 - np.exp(-(time[back] - 301e-6) / en_tau))
    write(path / "brownout.dat", ["time", "v(vdd_s)", "v(vref)", "id1", "tap"], list(zip(time, np.full_like(time, 1.8), vref, current, vref)))


def brownout_figures(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    assert post.main(["brownout", "--events", *BROWNOUT_EVENTS]) == 0
    return figures(capsys.readouterr().out)


def test_brownout_recovery_and_peak(tmp_path, monkeypatch, capsys):
    brownout_file(tmp_path)
    found = brownout_figures(tmp_path, monkeypatch, capsys)
    # 100 mV over 500 mV decays within 1% after ln(20) time constants
    assert found["recover_dip10_us"] == pytest.approx(3 * np.log(20), rel=0.02)
    assert found["peak_dip10_mv"] == pytest.approx(600, rel=0.01)
    assert found["recover_en_us"] == pytest.approx(6 * np.log(100), rel=0.02)
    assert found["recovery_us"] == pytest.approx(6 * np.log(100), rel=0.02)
    assert found["trusted_us"] == pytest.approx(6 * np.log(100), rel=0.02)
    assert found["peak_mv"] == pytest.approx(600, rel=0.01)


@pytest.mark.parametrize("dip_tau, en_tau, worst", [(10e-6, 3e-6, 10 * np.log(20)), (2e-6, 8e-6, 8 * np.log(100))])
def test_brownout_worst_recovery_in_either_order(tmp_path, monkeypatch, capsys, dip_tau, en_tau, worst):
    brownout_file(tmp_path, dip_tau=dip_tau, en_tau=en_tau)
    assert brownout_figures(tmp_path, monkeypatch, capsys)["recovery_us"] == pytest.approx(worst, rel=0.02)


def test_brownout_stuck_after_an_event_fails(tmp_path, monkeypatch, capsys):
    brownout_file(tmp_path, en_final=0.3)
    assert brownout_figures(tmp_path, monkeypatch, capsys)["recovery_us"] == 1e6


def test_brownout_missing_data_or_bad_events_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["brownout", "--events", *BROWNOUT_EVENTS]) == 1
    brownout_file(tmp_path)
    with pytest.raises(SystemExit):
        post.main(["brownout", "--events", "startup:0:0:150e-6", "dip:172e-6:150e-6:300e-6"])
    with pytest.raises(SystemExit):
        post.main(["brownout", "--events", "startup:0:0:150e-6"])


# line bench: VREF at three supplies with the clock running

def line_files(path, levels, frequency=2.8e6, tap=0.5, current=1.5e-6, end=40e-6):
    time = clock_time(end, coarse=3001, fine=2e-9, window=16e-6)
    for supply, level in zip(post.LINE_SUPPLIES, levels):
        vdd = float(supply)
        p1, _ = clock(time, frequency, supply=vdd) if frequency else (np.full(time.size, vdd), None)
        # a chopper's ripple about the level, which the time average must not bias
        vref = level + 0.2e-3 * np.sin(2 * np.pi * 2.8e6 * time)
        write(path / f"line_{supply}.dat", ["time", "v(vdd)", "v(vref)", "id1", "tap", "p1"],
              np.column_stack([time, np.full(time.size, vdd), vref, np.full(time.size, current), np.full(time.size, tap), p1]))


@pytest.mark.parametrize("levels", [(0.499, 0.5, 0.5018), (0.5018, 0.5, 0.499)])
def test_line_from_three_supplies_in_either_order(tmp_path, monkeypatch, capsys, levels):
    line_files(tmp_path, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["line", "--span", "15e-6,30e-6"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["mv_per_v"] == pytest.approx(2.8 / 0.36, rel=0.01)
    assert found["vref_1v62_mv"] == pytest.approx(levels[0] * 1e3, abs=0.02)
    assert found["f_chop_1v98_mhz"] == pytest.approx(2.8, rel=0.01)


@pytest.mark.parametrize("frequency, tap, current", [(0, 0.5, 1.5e-6), (2.8e6, 0.3, 1.5e-6), (2.8e6, 0.5, 0.1e-6)])
def test_line_without_clock_or_in_the_zero_state_fails(tmp_path, monkeypatch, capsys, frequency, tap, current):
    line_files(tmp_path, (0.5, 0.5, 0.5), frequency, tap, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["line", "--span", "15e-6,30e-6"]) == 0
    assert figures(capsys.readouterr().out)["mv_per_v"] == 1e6


def test_line_missing_short_or_garbled_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["line", "--span", "15e-6,30e-6"]) == 1
    line_files(tmp_path, (0.5, 0.5, 0.5), end=25e-6)
    assert post.main(["line", "--span", "15e-6,30e-6"]) == 1
    line_files(tmp_path, (0.5, 0.5, 0.5))
    (tmp_path / "line_1.8.dat").write_text("time v(vdd) v(vref)\n1 2\n")
    assert post.main(["line", "--span", "15e-6,30e-6"]) == 1
    line_files(tmp_path, (0.5, 0.5, 0.5))
    with pytest.raises(SystemExit):
        post.main(["line"])
