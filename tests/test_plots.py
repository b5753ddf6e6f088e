import shutil
from pathlib import Path

import numpy as np
import pytest

from analysis import measure, model_fit, plots, post

CASES = Path(__file__).parent / "cases"


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def place(root, bench, corner="tt"):
    folder = plots.out_folder(root, bench, corner) / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def operating_point(folder, name, vref=0.5, current=1.5e-6):
    write(folder / name, ["code", "v(vref)", "id1", "tap"], [(4, vref, current, vref)])


def drift_run(folder, current=1.5e-6):
    # level 1 mV a code, slope 10 uV/C a code
    def level(code, temperature):
        return 0.5 + 1e-3 * code + 10e-6 * code * (temperature - 25)

    rows = [(temperature, code, level(code, temperature), current, level(code, temperature), 0, 1)
            for code in range(8) for temperature in plots.TEMPERATURES]
    write(folder / "drift.dat", ["temperature", "code", "vref", "id1", "tap", "powerup", "solved"], rows)
    write(folder / "drift_confirm.dat", ["temperature", "code", "vref", "id1", "tap"],
          [(temperature, 4, level(4, temperature), current, level(4, temperature)) for temperature in (-40, 25, 85)])


def ibias_run(folder, loads=plots.LOADS):
    rows = [(load, 0.5, 1.5e-6, 0.5, 10e-6 + 1e-9 * temperature + 1e-10 * load)
            for temperature in plots.TEMPERATURES for load in loads]
    write(folder / "ibias.dat", ["v-sweep", "v(vref)", "id1", "tap", "iload"], rows)


def waveform_run(folder, name, end, final=0.5):
    time = np.linspace(1e-9, end, 2001)
    write(folder / name, ["time", "v(vref)", "id1", "tap"],
          [(t, final * (1 - np.exp(-t / 5e-6)), 1.5e-6, final * (1 - np.exp(-t / 5e-6))) for t in time])


def line_run(folder, top=1.98):
    time = np.concatenate([np.linspace(0, 24e-6, 241), np.arange(24e-6, 40e-6 + 1e-12, 5e-9)])
    for name, supply in zip(post.LINE_SUPPLIES, (1.62, 1.8, top)):
        vref = 0.5 + 0.2e-3 * (supply - 1.62)
        p1 = np.where(((time * 2.8e6) % 1) < 0.45, supply, 0.0)
        write(folder / f"line_{name}.dat", ["time", "v(vdd)", "v(vref)", "id1", "tap", "p1"],
              [(t, supply, vref, 1.5e-6, vref, p) for t, p in zip(time, p1)])


def stability_run(folder, gain=2000):
    frequency = np.logspace(-2, 8, 201)
    forward = gain / (1 + 2j * np.pi * frequency / (2 * np.pi * 10)) / (1 + 2j * np.pi * frequency / (2 * np.pi * 1e6))
    # output impedance equal to the load's, which halves the loop gain
    voltage, current = forward + 1, 1 + forward
    operating_point(folder, "stability_op.dat")
    for name in ("a1", "a2", "a3"):
        write(folder / f"stability_{name}_voltage.dat", ["frequency", "voltage_re", "voltage_im"],
              [(f, v.real, v.imag) for f, v in zip(frequency, voltage)])
        write(folder / f"stability_{name}_current.dat", ["frequency", "current_re", "current_im"],
              [(f, c.real, c.imag) for f, c in zip(frequency, current)])


def noise_run(folder):
    frequency = np.logspace(3, 6, 31)
    operating_point(folder, "noise_op.dat")
    write(folder / "noise.dat", ["frequency", "onoise_spectrum"], [(f, 300e-9 * (1 + 1e4 / f)) for f in frequency])


def psrr_run(folder):
    frequency = np.logspace(1, 7, 121)
    rejection = 70 - 10 * np.log10(1 + (frequency / 1e3) ** 2)
    operating_point(folder, "psrr_op.dat")
    write(folder / "psrr.dat", ["frequency", "vref_db", "ibias_db"], [(f, r, r - 6) for f, r in zip(frequency, rejection)])


def model_run(folder, offset=0.7e-3, current=1.5e-6, clocked_shift=-2e-3, frequency=2.8e6):
    circuit = 0.5 + 1e-6 * (plots.TEMPERATURES - 27)
    write(folder / "model.dat", ["temperature", "vref", "ibias"],
          [(t, v + offset, 1e-5) for t, v in zip(plots.TEMPERATURES, circuit)])
    write(folder / "circuit.dat", ["temperature", "vref", "id1", "tap", "ibias"],
          [(t, v, current, v, 1e-5) for t, v in zip(plots.TEMPERATURES, circuit)])
    time = np.arange(0, 31e-6, 5e-9)
    phase = np.where(((time * frequency) % 1) < 0.5, 1.8, 0.0) if frequency else np.full(time.size, 1.8)
    for celsius in model_fit.CLOCKED:
        level = 0.5 + 1e-6 * (celsius - 27) + clocked_shift
        write(folder / f"clocked_{celsius:g}.dat", ["time", "v(vdd)", "v(vref)", "id1", "tap", "p1", "ibias"],
              [(t, 1.8, level, current, level, p, 1e-5) for t, p in zip(time, phase)])


def every_run(root):
    for corner in plots.CORNERS:
        for mode in ("", plots.HIGH_MODE):
            drift_run(place(root, "drift", corner + mode))
            waveform_run(place(root, "powerup", corner + mode), "powerup.dat", 150e-6)
            model_run(place(root, "model", corner + mode))
        for mode in ("", plots.HIGH_MODE, plots.BARE_PIN):
            noise_run(place(root, "noise", corner + mode))
        for mode in ("", plots.BARE_PIN):
            psrr_run(place(root, "psrr", corner + mode))
        waveform_run(place(root, "enable", corner), "enable.dat", 442e-6)
        line_run(place(root, "line", corner))
    ibias_run(place(root, "ibias"))
    stability_run(place(root, "stability"))


# reading the runs

def test_drift_columns_are_codes(tmp_path):
    drift_run(place(tmp_path, "drift"))
    vref, confirm = plots.drift_curves(tmp_path / "drift" / "spec" / "drift" / "tt")
    assert vref.shape == (26, 8)
    # code 100 at -40 C: 4 mV up, 65 C below 25 C at 40 uV/C
    assert vref[0, 4] == pytest.approx(0.5 + 4e-3 - 65 * 40e-6)
    assert vref[-1, 7] == pytest.approx(0.5 + 7e-3 + 60 * 70e-6)
    assert confirm["temperature"].tolist() == [-40, 25, 85]
    assert confirm["vref"][2] == pytest.approx(vref[-1, 4])


def test_drift_without_its_power_ups_fails(tmp_path):
    folder = place(tmp_path, "drift")
    drift_run(folder)
    (folder / "drift_confirm.dat").unlink()
    with pytest.raises(measure.MeasureError):
        plots.drift_curves(folder)


def test_screened_drift_run_fails(tmp_path):
    folder = place(tmp_path, "drift")
    drift_run(folder)
    path = folder / "drift.dat"
    lines = path.read_text().splitlines()
    for index in range(1, 27):
        if index not in (1, 14, 26):
            words = lines[index].split()
            words[-1] = "0"
            lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        plots.drift_curves(folder)


def test_drift_in_the_zero_state_fails(tmp_path):
    drift_run(place(tmp_path, "drift"), current=0.1e-6)
    with pytest.raises(measure.MeasureError):
        plots.drift_curves(tmp_path / "drift" / "spec" / "drift" / "tt")


def test_ibias_rows_are_temperatures(tmp_path):
    folder = place(tmp_path, "ibias")
    ibias_run(folder)
    current = plots.ibias_curves(folder)
    assert current.shape == (26, 4)
    assert current[0, 3] == pytest.approx(10e-6 - 40e-9 + 1.2e-10)
    assert current[-1, 0] == pytest.approx(10e-6 + 85e-9 + 0.3e-10)


def test_ibias_with_other_loads_fails(tmp_path):
    folder = place(tmp_path, "ibias")
    ibias_run(folder, loads=[0.3, 0.6, 0.9, 1.5])
    with pytest.raises(measure.MeasureError):
        plots.ibias_curves(folder)


def test_waveform_cut_short_fails(tmp_path):
    folder = place(tmp_path, "powerup")
    waveform_run(folder, "powerup.dat", 100e-6)
    with pytest.raises(measure.MeasureError):
        plots.waveform(folder, "powerup.dat", plots.POWERUP_TAIL)


def test_waveform_in_the_zero_state_fails(tmp_path):
    folder = place(tmp_path, "powerup")
    waveform_run(folder, "powerup.dat", 150e-6, final=0.0)
    with pytest.raises(measure.MeasureError):
        plots.waveform(folder, "powerup.dat", plots.POWERUP_TAIL)


def test_line_takes_the_three_supplies(tmp_path):
    folder = place(tmp_path, "line")
    line_run(folder)
    supply, vref = plots.line_curve(folder)
    assert supply.min() == pytest.approx(1.62) and supply.max() == pytest.approx(1.98)
    assert (vref.max() - vref.min()) * 1e6 == pytest.approx(72, rel=1e-3)


def test_line_short_of_the_range_fails(tmp_path):
    folder = place(tmp_path, "line")
    line_run(folder, top=1.9)
    with pytest.raises(measure.MeasureError):
        plots.line_curve(folder)


def test_loop_gain_of_a_known_loop(tmp_path):
    folder = place(tmp_path, "stability")
    stability_run(folder)
    curves = plots.loop_curves(folder)
    frequency, magnitude, phase, margin = curves["a2"]
    assert 20 * np.log10(magnitude[0]) == pytest.approx(60, abs=0.01)
    assert phase[0] == pytest.approx(0, abs=0.1)
    # crossover near 10 kHz, a decade under the second pole
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.01)), abs=0.5)


def test_noise_and_psrr_are_read(tmp_path):
    noise_run(place(tmp_path, "noise"))
    psrr_run(place(tmp_path, "psrr"))
    frequency, density = plots.noise_curve(tmp_path / "noise" / "spec" / "noise" / "tt")
    assert density[0] == pytest.approx(3.3e-6)
    frequency, vref_db, ibias_db = plots.psrr_curves(tmp_path / "psrr" / "spec" / "psrr" / "tt")
    assert vref_db[0] == pytest.approx(70, abs=1e-3) and ibias_db[0] == pytest.approx(64, abs=1e-3)


def test_psrr_without_its_operating_point_fails(tmp_path):
    folder = place(tmp_path, "psrr")
    psrr_run(folder)
    (folder / "psrr_op.dat").unlink()
    with pytest.raises(measure.MeasureError):
        plots.psrr_curves(folder)


def test_garbled_line_file_fails(tmp_path):
    folder = place(tmp_path, "line")
    line_run(folder)
    shutil.copy(CASES / "line_cut.txt", folder / "line_1.8.dat")
    with pytest.raises(measure.MeasureError):
        plots.line_curve(folder)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no run folder"):
        plots.run_folder(tmp_path, "drift", "tt")


@pytest.mark.parametrize("offset, shift", [(-0.4e-3, -2e-3), (0.4e-3, 1e-3)])
def test_model_against_circuit_keeps_the_sign(tmp_path, offset, shift):
    folder = place(tmp_path, "model")
    model_run(folder, offset=offset, clocked_shift=shift)
    model, circuit, temperatures, levels = plots.model_curves(folder)
    assert model - circuit == pytest.approx(np.full(plots.TEMPERATURES.size, offset))
    assert temperatures == pytest.approx(model_fit.CLOCKED)
    assert np.interp(temperatures, plots.TEMPERATURES, model) - levels == pytest.approx(np.full(5, offset - shift), abs=1e-7)


def test_model_run_with_a_stopped_clock_fails(tmp_path):
    folder = place(tmp_path, "model")
    model_run(folder, frequency=0)
    with pytest.raises(measure.MeasureError):
        plots.model_curves(folder)


def test_model_run_without_the_circuit_fails(tmp_path):
    folder = place(tmp_path, "model")
    model_run(folder)
    (folder / "circuit.dat").unlink()
    with pytest.raises(measure.MeasureError):
        plots.model_curves(folder)


def test_model_run_in_the_zero_state_fails(tmp_path):
    folder = place(tmp_path, "model")
    model_run(folder, current=0.1e-6)
    with pytest.raises(measure.MeasureError):
        plots.model_curves(folder)


# whole script

def test_plots_of_every_run(tmp_path):
    every_run(tmp_path / "runs")
    assert plots.main(["--runs", str(tmp_path / "runs"), "--to", str(tmp_path / "doc")]) == 0
    pictures = sorted((tmp_path / "doc").glob("*.png"))
    assert len(pictures) == 10
    for picture in pictures:
        header = picture.read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        assert int.from_bytes(header[16:20], "big") == 700


def test_no_plot_from_a_missing_run(tmp_path, capsys):
    every_run(tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "psrr" / "spec" / "psrr" / "ff_hot")
    assert plots.main(["--runs", str(tmp_path / "runs"), "--to", str(tmp_path / "doc")]) == 1
    assert "psrr" in capsys.readouterr().err
    assert not list((tmp_path / "doc").glob("*.png"))
