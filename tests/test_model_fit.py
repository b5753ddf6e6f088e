import numpy as np
import pytest

from analysis import measure, model_fit

TEMPERATURES = model_fit.TEMPERATURES


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def core_file(path, ip=1.5e-6):
    delta = TEMPERATURES - 27.0
    vbe = 0.68 - 1.8e-3 * delta
    dvbe = model_fit.thermal_voltage(TEMPERATURES) * np.log(4.0)
    r1 = 25e3 * (1 + 0.5e-3 * delta)
    rows = []
    for temperature, base, drop, resistance in zip(TEMPERATURES, vbe, dvbe, r1):
        taps = [resistance * (1 + 0.025 * (4 - code)) for code in range(8)]
        rows.append([temperature, ip, base, drop, base + 0.004, 15.2 * resistance, 6.0 * resistance, 4.8 * resistance, *taps])
    write(path / "core.dat", model_fit.CORE_COLUMNS, rows)
    return model_fit.read_core(path / "core.dat")


def test_vbe_fit_is_exact_on_its_own_form():
    kelvin = TEMPERATURES + 273.15
    vbe = 1.2 - 2.0e-3 * kelvin - 3.0e-4 * kelvin * np.log(kelvin / 300.15)
    assert model_fit.fit_vbe(TEMPERATURES, vbe) == pytest.approx((1.2, -2.0e-3, -3.0e-4), rel=1e-6)


def test_temperature_coefficients_are_exact_on_a_quadratic():
    delta = TEMPERATURES - 27.0
    values = 2e5 * (1 + 4.8e-4 * delta + 1.1e-6 * delta**2)
    assert model_fit.fit_tc(TEMPERATURES, values) == pytest.approx((2e5, 4.8e-4, 1.1e-6), rel=1e-6)


def test_crossing_interpolates_and_refuses_two_or_none():
    x = np.linspace(0.0, 1.0, 11)
    assert model_fit.crossing(x, 3.0 * x, 1.5) == pytest.approx(0.5)
    assert model_fit.crossing(x, 1.0 - 2.0 * x, 0.25) == pytest.approx(0.375)
    with pytest.raises(measure.MeasureError):
        model_fit.crossing(x, (x - 0.5) ** 2, 0.1)
    with pytest.raises(measure.MeasureError):
        model_fit.crossing(x, x, 2.0)


def mirror_file(path, name, core, ratios):
    """Copies linear in the gate's overdrive, ratios kept exactly."""
    gate = np.linspace(0.2, 1.0, 81)
    rows = []
    for ip, ic in zip(core["ip"], core["vbe"] / core["r2"]):
        unit = (1.0 - gate) * 4e-6
        for index, volts in enumerate(gate):
            d2 = unit[index]
            r2copy = 2 * unit[index] * ic / ip
            rows.append([volts, ratios["k1"] * d2, d2, ratios["kp"] * d2, r2copy, ratios["kc"] * r2copy])
    write(path / name, model_fit.MIRROR_COLUMNS, rows)


def test_mirror_ratios_are_recovered(tmp_path):
    core = core_file(tmp_path)
    known = {"k1": 1.002, "kp": 0.995, "kc": 1.007}
    mirror_file(tmp_path, "mirror.dat", core, known)
    ratios = model_fit.mirror_ratios(tmp_path / "mirror.dat", core)
    for name, value in known.items():
        assert ratios[name] == pytest.approx(np.full(len(TEMPERATURES), value), rel=1e-9)


def test_mirror_ratio_of_two_is_refused(tmp_path):
    core = core_file(tmp_path)
    mirror_file(tmp_path, "mirror.dat", core, {"k1": 1.0, "kp": 2.0, "kc": 1.0})
    with pytest.raises(measure.MeasureError):
        model_fit.mirror_ratios(tmp_path / "mirror.dat", core)


def test_bias_terms_are_recovered(tmp_path):
    core = core_file(tmp_path)
    resistance, share = 2.35e5, 0.24
    gate = np.linspace(0.3, 1.2, 91)
    rows = []
    for ip in core["ip"]:
        for volts in gate:
            top = 1.2 - volts
            rows.append([volts, top, 4 * (top / resistance + share * ip)])
    write(tmp_path / "bias.dat", model_fit.BIAS_COLUMNS, rows)
    found, shares = model_fit.bias_terms(tmp_path / "bias.dat", core)
    assert found == pytest.approx(np.full(len(TEMPERATURES), resistance), rel=1e-6)
    assert shares == pytest.approx(np.full(len(TEMPERATURES), share), rel=1e-6)


def test_sweep_that_does_not_split_into_temperatures_fails(tmp_path):
    core = core_file(tmp_path)
    write(tmp_path / "bias.dat", model_fit.BIAS_COLUMNS, [[0.1 * index, 0.5, 1e-5] for index in range(53)])
    with pytest.raises(measure.MeasureError):
        model_fit.bias_terms(tmp_path / "bias.dat", core)


def test_core_params_reproduce_their_series(tmp_path):
    core = core_file(tmp_path)
    text = model_fit.core_params(core)
    values = dict(item.split("=") for line in text.splitlines() for item in line.split()[1:])
    coefficients = [float(values[f"va_{order}"]) for order in range(4)]
    delta = TEMPERATURES - 27.0
    rebuilt = sum(value * delta**order for order, value in enumerate(coefficients))
    assert rebuilt == pytest.approx(core["vbe"], abs=1e-9)


def comparison_files(path, model_vref, circuit_vref, current=1.4e-6, room=0.5, model_ibias=None, ratio=1.0):
    if model_ibias is None:
        model_ibias = np.full(len(TEMPERATURES), 1e-5)
    write(path / "model.dat", ["temperature", "vref", "ibias"],
          [(t, v, i) for t, v, i in zip(TEMPERATURES, model_vref, model_ibias)])
    write(path / "room.dat", ["temperature", "vref", "ibias"], [(27.0, room, 1e-5)])
    write(path / "circuit.dat", ["temperature", "vref", "id1", "tap", "ibias"],
          [(t, v, current, v / ratio, 1e-5) for t, v in zip(TEMPERATURES, circuit_vref)])
    return model_fit.compare(path / "model.dat", path / "room.dat", path / "circuit.dat")


@pytest.mark.parametrize("first, second", [(0.0012, -0.0007), (-0.0012, 0.0007), (0.0007, -0.0012)])
def test_compare_takes_the_largest_distance_of_either_sign(tmp_path, first, second):
    circuit = np.full(len(TEMPERATURES), 0.5)
    model = circuit.copy()
    model[3] += first
    model[20] += second
    figures = comparison_files(tmp_path, model, circuit)
    assert figures["vref_error_mv"] == pytest.approx(max(abs(first), abs(second)) * 1e3)
    assert figures["vref_mv"] == pytest.approx(500.0)


@pytest.mark.parametrize("first, second", [(1.02e-5, 0.97e-5), (0.97e-5, 1.02e-5)])
def test_compare_takes_the_largest_ibias_distance(tmp_path, first, second):
    circuit = np.full(len(TEMPERATURES), 0.5)
    current = np.full(len(TEMPERATURES), 1e-5)
    current[2], current[22] = first, second
    figures = comparison_files(tmp_path, circuit, circuit, model_ibias=current)
    assert figures["ibias_error_pct"] == pytest.approx(3.0)


def test_compare_in_the_09_v_mode_reads_the_tap_for_the_working_state(tmp_path):
    circuit = np.full(len(TEMPERATURES), 0.9)
    model = circuit + 1e-3
    figures = comparison_files(tmp_path, model, circuit, ratio=1.8)
    assert figures["vref_error_mv"] == pytest.approx(1.0)
    figures = comparison_files(tmp_path, model, circuit, ratio=1.0)
    assert figures["vref_error_mv"] == measure.FAILING["max"]


def test_compare_reads_vref_at_27_c(tmp_path):
    circuit = 0.5 + 1e-4 * (TEMPERATURES - 27.0)
    figures = comparison_files(tmp_path, circuit, circuit, room=0.452)
    assert figures["vref_mv"] == pytest.approx(452.0)
    assert figures["circuit_vref_mv"] == pytest.approx(500.0)


@pytest.mark.parametrize("vref, current", [(0.3, 1.4e-6), (0.5, 0.1e-6), (0.6, 1.4e-6)])
def test_circuit_outside_its_working_state_gives_the_failing_figure(tmp_path, vref, current):
    circuit = np.full(len(TEMPERATURES), vref)
    figures = comparison_files(tmp_path, circuit, circuit, current)
    assert figures["vref_error_mv"] == measure.FAILING["max"]


def test_compare_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat")
    comparison_files(tmp_path, np.full(len(TEMPERATURES), 0.5), np.full(len(TEMPERATURES), 0.5))
    (tmp_path / "model.dat").write_text("temperature vref ibias\n-40 nan 1e-5\n")
    with pytest.raises(measure.MeasureError):
        model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat")
    (tmp_path / "model.dat").write_text("temperature vref ibias\n" + "\n".join(f"{t} 0.5" for t in TEMPERATURES))
    with pytest.raises(measure.MeasureError):
        model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat")


def test_compare_refuses_another_temperature_grid(tmp_path):
    comparison_files(tmp_path, np.full(len(TEMPERATURES), 0.5), np.full(len(TEMPERATURES), 0.5))
    rows = [(t + 1.0, 0.5, 1e-5) for t in TEMPERATURES]
    write(tmp_path / "model.dat", ["temperature", "vref", "ibias"], rows)
    with pytest.raises(measure.MeasureError):
        model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat")


def test_command_line_fails_on_a_missing_core_run(tmp_path, capsys):
    assert model_fit.main(["core", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_parameters_are_written_as_a_parameter_list(tmp_path):
    model_fit.write_params({"VBE_A": 1.1, "R2_0": 3.7e5}, tmp_path / "fit.svh", "test")
    lines = (tmp_path / "fit.svh").read_text().splitlines()
    assert lines[1] == "parameter real VBE_A = 1.1,"
    assert lines[2] == "parameter real R2_0 = 370000"


def test_compare_refuses_a_room_file_at_another_temperature(tmp_path):
    comparison_files(tmp_path, np.full(len(TEMPERATURES), 0.5), np.full(len(TEMPERATURES), 0.5))
    write(tmp_path / "room.dat", ["temperature", "vref", "ibias"], [(25.0, 0.5, 1e-5)])
    with pytest.raises(measure.MeasureError):
        model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat")



# the circuit as it runs, chopped by its own clock, at a few temperatures

CLOCKED = model_fit.CLOCKED


def clocked_files(path, levels, frequency=2.8e6, tap=0.5, current=1.4e-6, ibias=1e-5, end=40e-6):
    time = np.concatenate([np.linspace(0, 14e-6, 141), np.arange(14e-6, end + 1e-12, 2e-9)])
    phase = np.where(((time * frequency) % 1) < 0.45, 1.8, 0.0) if frequency else np.full(time.size, 1.8)
    paths = {}
    for celsius, level in zip(CLOCKED, levels):
        paths[celsius] = path / f"clocked_{celsius:g}.dat"
        vref = level + 0.3e-3 * np.sin(2 * np.pi * frequency * time)
        write(paths[celsius], ["time", "v(vdd)", "v(vref)", "id1", "tap", "p1", "ibias"],
              [(t, 1.8, v, current, tap, p, ibias) for t, v, p in zip(time, vref, phase)])
    return paths


@pytest.mark.parametrize("shift", [(0.0, 0.0, -0.0021, 0.0, 0.0008), (0.0008, 0.0, 0.0021, 0.0, -0.0003)])
def test_compare_with_clocked_runs_takes_their_largest_distance(tmp_path, shift):
    model = np.full(len(TEMPERATURES), 0.5)
    comparison_files(tmp_path, model, model - 0.004)
    paths = clocked_files(tmp_path, [0.5 + value for value in shift])
    figures = model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat", paths)
    assert figures["vref_error_mv"] == pytest.approx(2.1, abs=0.01)
    assert figures["held_vref_error_mv"] == pytest.approx(4.0)
    assert figures["clocked_vref_m40c_mv"] == pytest.approx(500.0 + shift[0] * 1e3, abs=0.01)
    spread = max(shift) - min(shift)
    assert figures["clocked_drift_ppm"] == pytest.approx(spread / (0.5 + shift[2]) / 125 * 1e6, rel=0.01)


@pytest.mark.parametrize("frequency, tap, current", [(0, 0.5, 1.4e-6), (2.8e6, 0.3, 1.4e-6), (2.8e6, 0.5, 0.1e-6)])
def test_compare_with_a_stopped_clock_or_a_dead_run_fails(tmp_path, frequency, tap, current):
    model = np.full(len(TEMPERATURES), 0.5)
    comparison_files(tmp_path, model, model)
    paths = clocked_files(tmp_path, [0.5] * 5, frequency, tap, current)
    figures = model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat", paths)
    assert figures["vref_error_mv"] == measure.FAILING["max"]


def test_compare_refuses_short_missing_or_off_grid_clocked_runs(tmp_path):
    model = np.full(len(TEMPERATURES), 0.5)
    comparison_files(tmp_path, model, model)
    files = (tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat")
    paths = clocked_files(tmp_path, [0.5] * 5, end=25e-6)
    with pytest.raises(measure.MeasureError):
        model_fit.compare(*files, paths)
    paths = clocked_files(tmp_path, [0.5] * 5)
    paths[0.0].unlink()
    with pytest.raises(measure.MeasureError):
        model_fit.compare(*files, paths)
    paths = clocked_files(tmp_path, [0.5] * 5)
    paths = {celsius + 1: path for celsius, path in paths.items()}
    with pytest.raises(measure.MeasureError):
        model_fit.compare(*files, paths)


def test_command_line_reads_the_clocked_runs_beside_the_sweep(tmp_path, capsys):
    model = np.full(len(TEMPERATURES), 0.5)
    comparison_files(tmp_path, model, model)
    clocked_files(tmp_path, [0.5, 0.5, 0.5015, 0.5, 0.5])
    assert model_fit.main(["compare", str(tmp_path / "model.dat"), str(tmp_path / "room.dat"), str(tmp_path / "circuit.dat"),
                           "--clocked=-40,0,25,55,85"]) == 0
    assert "vref_error_mv = 1.5" in capsys.readouterr().out


# A1's residual offset with its own clock, fitted to three clocked runs

def model_tables(path, sensitivity=6.3):
    """A model table without the residual and one with the probe offset, whose VREF moves by
    sensitivity times the offset."""
    plain = 0.5 + 2e-5 * (TEMPERATURES - 27.0)
    for name, offset in (("plain.dat", 0.0), ("probe.dat", model_fit.RESIDUAL_PROBE)):
        write(path / name, ["temperature", "vref", "ibias"],
              [(t, v + sensitivity * offset, 1e-5) for t, v in zip(TEMPERATURES, plain)])
    return plain


@pytest.mark.parametrize("coefficients", [(-0.3e-3, 4e-6, 8e-8), (0.2e-3, -5e-6, -3e-8)])
def test_residual_is_recovered_from_three_clocked_runs(tmp_path, coefficients):
    plain = model_tables(tmp_path)
    offsets = [sum(value * (celsius - 27.0)**order for order, value in enumerate(coefficients)) for celsius in CLOCKED]
    levels = [float(np.interp(celsius, TEMPERATURES, plain)) + 6.3 * offset for celsius, offset in zip(CLOCKED, offsets)]
    paths = clocked_files(tmp_path, levels)
    residual = model_fit.fit_residual(tmp_path / "plain.dat", tmp_path / "probe.dat",
                                      {celsius: paths[celsius] for celsius in model_fit.RESIDUAL_FIT})
    for name, value in zip(model_fit.RESIDUAL_NAMES, coefficients):
        assert residual[name] == pytest.approx(value, rel=0.02, abs=1e-9)


def test_residual_of_a_failed_run_is_none_and_bad_inputs_fail(tmp_path):
    model_tables(tmp_path)
    paths = clocked_files(tmp_path, [0.5] * 5, frequency=0)
    fitted = {celsius: paths[celsius] for celsius in model_fit.RESIDUAL_FIT}
    assert model_fit.fit_residual(tmp_path / "plain.dat", tmp_path / "probe.dat", fitted) is None
    paths = clocked_files(tmp_path, [0.5] * 5)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_residual(tmp_path / "plain.dat", tmp_path / "probe.dat", {-40.0: paths[-40.0], 85.0: paths[85.0]})
    model_tables(tmp_path, sensitivity=-6.3)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_residual(tmp_path / "plain.dat", tmp_path / "probe.dat", fitted)
    (tmp_path / "probe.dat").unlink()
    with pytest.raises(measure.MeasureError):
        model_fit.fit_residual(tmp_path / "plain.dat", tmp_path / "probe.dat", fitted)


def test_parameters_are_read_back_and_a_garbled_set_fails(tmp_path):
    model_fit.write_params({"VBE_A": 1.1, "A1_OS_0": -3e-4}, tmp_path / "fit.svh", "test")
    first, params = model_fit.read_params(tmp_path / "fit.svh")
    assert first == "// parameters of the halfvolt model, test"
    assert params == {"VBE_A": 1.1, "A1_OS_0": -3e-4}
    (tmp_path / "fit.svh").write_text(first + "\nparameter real VBE_A = x\n")
    with pytest.raises(measure.MeasureError):
        model_fit.read_params(tmp_path / "fit.svh")
    (tmp_path / "fit.svh").write_text("parameter real VBE_A = 1.1\n")
    with pytest.raises(measure.MeasureError):
        model_fit.read_params(tmp_path / "fit.svh")


def test_held_comparison_takes_the_model_without_the_residual(tmp_path):
    model = np.full(len(TEMPERATURES), 0.5)
    comparison_files(tmp_path, model - 0.003, model - 0.0005)
    write(tmp_path / "plain.dat", ["temperature", "vref", "ibias"], [(t, 0.5, 1e-5) for t in TEMPERATURES])
    paths = clocked_files(tmp_path, [0.4975, 0.4972, 0.497, 0.4968, 0.4965])
    figures = model_fit.compare(tmp_path / "model.dat", tmp_path / "room.dat", tmp_path / "circuit.dat", paths,
                                tmp_path / "plain.dat")
    assert figures["held_vref_error_mv"] == pytest.approx(0.5)
    assert figures["vref_error_mv"] == pytest.approx(0.5, abs=0.01)


def test_command_line_fits_the_residual_into_the_parameter_set(tmp_path, capsys):
    plain = model_tables(tmp_path)
    levels = [float(np.interp(celsius, TEMPERATURES, plain)) - 6.3 * 0.4e-3 for celsius in CLOCKED]
    clocked_files(tmp_path, levels)
    model_fit.write_params({"VBE_A": 1.1, **dict.fromkeys(model_fit.RESIDUAL_NAMES, 0.0)}, tmp_path / "fit.svh", "test")
    assert model_fit.main(["residual", str(tmp_path)]) == 0
    first, params = model_fit.read_params(tmp_path / "fit.svh")
    assert params["A1_OS_0"] == pytest.approx(-0.4e-3, rel=0.02)
    assert params["VBE_A"] == 1.1
    assert "A1's residual" in first
    assert "-0.4" in capsys.readouterr().out


def test_command_line_leaves_the_residual_at_zero_when_a_run_failed(tmp_path, capsys):
    model_tables(tmp_path)
    clocked_files(tmp_path, [0.5] * 5, frequency=0)
    model_fit.write_params({"VBE_A": 1.1, **dict.fromkeys(model_fit.RESIDUAL_NAMES, 0.0)}, tmp_path / "fit.svh", "test")
    assert model_fit.main(["residual", str(tmp_path)]) == 0
    first, params = model_fit.read_params(tmp_path / "fit.svh")
    assert params["A1_OS_0"] == 0.0
    assert "left at zero" in first
    out = capsys.readouterr().out
    assert "left at zero" in out and "fitted to" not in out
