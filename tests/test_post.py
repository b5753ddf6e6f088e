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


def powerup_file(path, final, current):
    time = np.linspace(0, 150e-6, 15001)
    vref = final * (1 - np.exp(-time / 8e-6))
    write(path / "powerup.dat", ["time", "v(vref)", "id1"], [(t, v, current) for t, v in zip(time, vref)])


def test_powerup_settling(tmp_path, monkeypatch, capsys):
    powerup_file(tmp_path, 0.5, 1.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(8 * np.log(100), rel=0.01)


@pytest.mark.parametrize("final, current", [(0.0, 0.0), (0.5, 0.1e-6), (0.3, 1.5e-6)])
def test_powerup_zero_state_fails(tmp_path, monkeypatch, capsys, final, current):
    powerup_file(tmp_path, final, current)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == 1e6


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 1
    assert post.main(["stability"]) == 1


DRIFT_T = np.arange(-40, 86, 5.0)
STEEP = [-200e-6, -150e-6, -100e-6, -50e-6, 60e-6, 110e-6, 160e-6, 210e-6]


def drift_level(slopes, code, temperature):
    return 0.5 * (1 + slopes[code] * (temperature - 25))


def drift_files(path, slopes, confirms, current=1.5e-6, started=()):
    """Curves 0.5 V (1 + slope (T - 25)), and power-ups at -40, 25 and 85 C of each (code, offset) in turn."""
    rows = [(t, code, drift_level(slopes, code, t), current, 1.0 if (code, t) in started else 0.0)
            for code in range(8) for t in DRIFT_T]
    write(path / "drift.dat", ["temperature", "code", "vref", "id1", "powerup"], rows)
    rows = [(t, code, drift_level(slopes, code, t) + offset, current) for code, offset in confirms for t in (-40, 25, 85)]
    write(path / "drift_confirm.dat", ["temperature", "code", "vref", "id1"], rows)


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
    lines[1 + 7 * DRIFT_T.size] = " ".join(f"{value:.10e}" for value in (-40, 7, 0.01, 1e-9, 1))
    path.write_text("\n".join(lines) + "\n")
    found, text = drift_output(tmp_path, monkeypatch, capsys)
    assert found["ppm"] == 1e6
    assert "code 7 at -40 C lies outside the working state" in text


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
    write(path / "stability_op.dat", ["v(vref)", "id1"], [(0.5, 1.5e-6)])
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


def psrr_files(path, vref=0.5, current=1.5e-6, last=10e6):
    frequency = np.logspace(1, np.log10(last), 121)
    # one pole at 1 kHz under 70 dB
    rejection = 70 - 10 * np.log10(1 + (frequency / 1e3) ** 2)
    write(path / "psrr_op.dat", ["code", "v(vref)", "id1", "iload"], [(4, vref, current, 10e-6)])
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
