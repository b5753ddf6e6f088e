import argparse
import math
import sys
from pathlib import Path

import numpy as np

from analysis import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
REFERENCE = 27.0
TEMPERATURES = np.arange(-40.0, 86.0, 5.0)
CODES = 8
CORE_COLUMNS = ["temperature", "ip", "vbe", "dvbe", "vt0", "r2", "r34", "r5"] + [f"r1_{code}" for code in range(CODES)]
MIRROR_COLUMNS = ["v-sweep", "i(vap)", "i(vt0p)", "i(vtopp)", "i(vr2tc)", "i(vtopc)"]
BIAS_COLUMNS = ["v-sweep", "v(rb)", "i(vibias)"]
BIAS_LEVELS = (0.49, 0.51)
MIRROR_SPAN = (0.9, 1.1)
SHARE_UNITS = 4
# A1's residual offset with its own clock: the model's parameters, a probe of 1 mV at A1's inputs
# that gives the model's response to it, and the clocked runs it is fitted to (0 and 55 C are not)
RESIDUAL_NAMES = ("A1_OS_0", "A1_OS_1", "A1_OS_2")
RESIDUAL_PROBE = 1e-3
RESIDUAL_FIT = (-40.0, 25.0, 85.0)
# temperatures of the model bench's clocked runs, as benches/model.tcl sets them
CLOCKED = (-40.0, 0.0, 25.0, 55.0, 85.0)


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius) + ZERO_CELSIUS) / CHARGE


def fit_vbe(celsius, vbe):
    """VBE(T) = a + b T + c T ln(T / Tr), T in kelvin, by least squares."""
    kelvin = np.asarray(celsius) + ZERO_CELSIUS
    reference = REFERENCE + ZERO_CELSIUS
    basis = np.column_stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin / reference)])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(vbe), rcond=None)
    return tuple(float(value) for value in coefficients)


def vbe_curve(celsius, coefficients):
    a, b, c = coefficients
    kelvin = np.asarray(celsius) + ZERO_CELSIUS
    return a + b * kelvin + c * kelvin * np.log(kelvin / (REFERENCE + ZERO_CELSIUS))


def fit_tc(celsius, values):
    """value(T) = v0 (1 + tc1 dT + tc2 dT^2) about 27 C."""
    delta = np.asarray(celsius) - REFERENCE
    second, first, constant = np.polyfit(delta, np.asarray(values), 2)
    return float(constant), float(first / constant), float(second / constant)


def fit_line(celsius, values):
    """value(T) = v0 + slope dT about 27 C."""
    slope, constant = np.polyfit(np.asarray(celsius) - REFERENCE, np.asarray(values), 1)
    return float(constant), float(slope)


def cubic(celsius, values):
    """Coefficients of a cubic in dT about 27 C, lowest first, for the decks' poly()."""
    return [float(value) for value in np.polyfit(np.asarray(celsius) - REFERENCE, np.asarray(values), 3)[::-1]]


def crossing(x, y, target):
    """x where y reaches target, by linear interpolation on the one segment that brackets it."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    above = (y - target) >= 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise measure.MeasureError(f"the sweep crosses {target:.6g} {changes.size} times, not once")
    index = changes[0]
    share = (target - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + share * (x[index + 1] - x[index]))


def at(x, y, where):
    return float(np.interp(where, x, y)) if x[0] < x[-1] else float(np.interp(where, x[::-1], y[::-1]))


def blocks(table, columns, count=len(TEMPERATURES)):
    """Splits a nested .dc sweep (gate inner, temperature outer) into one table per temperature."""
    rows = len(table[columns[0]])
    if rows % count:
        raise measure.MeasureError(f"{rows} rows do not split into {count} temperatures")
    size = rows // count
    split = [{name: table[name][index * size:(index + 1) * size] for name in columns} for index in range(count)]
    for block in split:
        if not np.all(np.diff(block[columns[0]]) > 0):
            raise measure.MeasureError("a sweep block is not in rising order")
    return split


def read_core(path):
    core = measure.read_table(path, CORE_COLUMNS, least_rows=len(TEMPERATURES))
    if not np.allclose(core["temperature"], TEMPERATURES):
        raise measure.MeasureError(f"{path} does not hold -40 to 85 C by 5 C")
    if np.any(core["ip"] <= 0) or np.any(core["dvbe"] <= 0) or np.any(core["r2"] <= 0) or np.any(core["r34"] <= 0) or np.any(core["r5"] <= 0):
        raise measure.MeasureError(f"{path} holds a non-positive current, drop or resistance")
    return core


def core_params(core):
    """Drain voltages and currents for the mirror and bias decks."""
    temperature = core["temperature"]
    series = {"va": core["vbe"], "vt0": core["vt0"], "ip": core["ip"]}
    lines = []
    for name, values in series.items():
        coefficients = cubic(temperature, values)
        lines.append(".param " + " ".join(f"{name}_{order}={value:.10g}" for order, value in enumerate(coefficients)))
    return "\n".join(lines) + "\n"


def mirror_ratios(path, core):
    """k1 = D1 copy / D2 copy and kp = string copy / D2 copy at the D2 copy's core current;
    kc = string copy / R2 copy at VBE / R2."""
    table = measure.read_table(path, MIRROR_COLUMNS, least_rows=len(TEMPERATURES) * 3)
    ratios = {"k1": [], "kp": [], "kc": []}
    for block, current, ctat in zip(blocks(table, MIRROR_COLUMNS), core["ip"], core["vbe"] / core["r2"]):
        gate = block["v-sweep"]
        ptat = crossing(gate, block["i(vt0p)"], current)
        ratios["k1"].append(at(gate, block["i(vap)"], ptat) / current)
        ratios["kp"].append(at(gate, block["i(vtopp)"], ptat) / current)
        ctat_gate = crossing(gate, block["i(vr2tc)"], ctat)
        ratios["kc"].append(at(gate, block["i(vtopc)"], ctat_gate) / ctat)
    ratios = {name: np.array(values) for name, values in ratios.items()}
    for name, values in ratios.items():
        if np.any(values < MIRROR_SPAN[0]) or np.any(values > MIRROR_SPAN[1]):
            raise measure.MeasureError(f"mirror ratio {name} leaves {MIRROR_SPAN[0]} to {MIRROR_SPAN[1]}")
    return ratios


def bias_terms(path, core):
    """IBIAS = 4 (VREF / R_B + share ip): R_B and share from IBIAS at two levels of R_B's top."""
    table = measure.read_table(path, BIAS_COLUMNS, least_rows=len(TEMPERATURES) * 3)
    resistance, share = [], []
    for block, current in zip(blocks(table, BIAS_COLUMNS), core["ip"]):
        gate = block["v-sweep"]
        low, high = (at(gate, block["i(vibias)"], crossing(gate, block["v(rb)"], level)) for level in BIAS_LEVELS)
        slope = (high - low) / (BIAS_LEVELS[1] - BIAS_LEVELS[0])
        if slope <= 0:
            raise measure.MeasureError("IBIAS does not rise with the top of R_B")
        intercept = low - slope * BIAS_LEVELS[0]
        resistance.append(SHARE_UNITS / slope)
        share.append(intercept / (SHARE_UNITS * current))
    return np.array(resistance), np.array(share)


def fit(place, vdd):
    core = read_core(place / "core.dat")
    temperature = core["temperature"]
    ratios = mirror_ratios(place / "mirror.dat", core)
    line = mirror_ratios(place / "mirror_line.dat", core)
    resistance, share = bias_terms(place / "bias.dat", core)

    thermal = thermal_voltage(temperature)
    reference = int(np.argmin(np.abs(temperature - REFERENCE)))
    r1_fit = fit_tc(temperature, core["r1_4"])
    params = {}
    params.update(zip(("VBE_A", "VBE_B", "VBE_C"), fit_vbe(temperature, core["vbe"])))
    params.update(zip(("LNN_0", "LNN_1"), fit_line(temperature, core["dvbe"] / thermal)))
    for code in range(CODES):
        scale = core[f"r1_{code}"] / core["r1_4"]
        params[f"R1_{code}"] = r1_fit[0] * float(np.mean(scale))
    params["R1_TC1"], params["R1_TC2"] = r1_fit[1:]
    params.update(zip(("R2_0", "R2_TC1", "R2_TC2"), fit_tc(temperature, core["r2"])))
    params.update(zip(("R34_0", "R34_TC1", "R34_TC2"), fit_tc(temperature, core["r34"])))
    params.update(zip(("R5_0", "R5_TC1", "R5_TC2"), fit_tc(temperature, core["r5"])))
    params.update(zip(("K1_0", "K1_1"), fit_line(temperature, ratios["k1"])))
    params.update(zip(("KP_0", "KP_1"), fit_line(temperature, ratios["kp"])))
    params.update(zip(("KC_0", "KC_1"), fit_line(temperature, ratios["kc"])))
    params["KP_LINE"] = float(np.mean(line["kp"] - ratios["kp"]) / 0.1)
    params["KC_LINE"] = float(np.mean(line["kc"] - ratios["kc"]) / 0.1)
    params["VDD_FIT"] = vdd
    params.update(zip(("RB_0", "RB_TC1", "RB_TC2"), fit_tc(temperature, resistance)))
    params.update(zip(("SHARE_0", "SHARE_1"), fit_line(temperature, share)))
    # the blocks hold A1's phases; its residual with the clock running comes from the clocked runs
    params.update(dict.fromkeys(RESIDUAL_NAMES, 0.0))
    for name, value in params.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"the fit of {name} is not a number")
    residual = np.max(np.abs(vbe_curve(temperature, (params["VBE_A"], params["VBE_B"], params["VBE_C"])) - core["vbe"]))
    print(f"note: VBE fit residual {residual * 1e3:.3f} mV, ip {core['ip'][reference] * 1e6:.4f} uA at 27 C")
    return params


def write_params(params, path, source):
    lines = [f"// parameters of the halfvolt model, {source}"]
    names = list(params)
    for index, name in enumerate(names):
        separator = "," if index < len(names) - 1 else ""
        lines.append(f"parameter real {name} = {params[name]:.10g}{separator}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The first line and the parameters of a file that write_params wrote."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("// parameters of the halfvolt model"):
        raise measure.MeasureError(f"{path} is not a parameter set of the halfvolt model")
    params = {}
    for line in lines[1:]:
        words = line.rstrip(",").split()
        if len(words) != 5 or words[:2] != ["parameter", "real"] or words[3] != "=":
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
        try:
            params[words[2]] = float(words[4])
        except ValueError:
            raise measure.MeasureError(f"{path}: {words[2]} is not a number") from None
    return lines[0], params


def read_model(path):
    model = measure.read_table(path, ["temperature", "vref", "ibias"], least_rows=len(TEMPERATURES))
    if not np.allclose(model["temperature"], TEMPERATURES):
        raise measure.MeasureError(f"{path} does not hold -40 to 85 C by 5 C")
    return model


def fit_residual(plain_path, probe_path, clocked):
    """A1's residual offset with its own clock, referred to its inputs, as a quadratic in dT about
    27 C through the clocked runs ({celsius: path}, three of them): at each, the offset that moves
    the model's VREF without it (plain) onto the run's, by the model's response to the probe offset.
    None where a run had its clock stopped or left its working state."""
    plain, probe = read_model(plain_path), read_model(probe_path)
    sensitivity = (probe["vref"] - plain["vref"]) / RESIDUAL_PROBE
    if np.any(sensitivity <= 0):
        raise measure.MeasureError("the model's VREF does not rise with A1's residual offset")
    if len(clocked) != 3:
        raise measure.MeasureError(f"the residual is fitted through three clocked runs, not {len(clocked)}")
    temperatures, levels, _, failing = read_clocked(clocked)
    if failing:
        return None
    if not np.all(np.isin(temperatures, TEMPERATURES)):
        raise measure.MeasureError("a clocked run lies off the model's 5 C grid")
    at = np.searchsorted(TEMPERATURES, temperatures)
    offsets = (levels - plain["vref"][at]) / sensitivity[at]
    second, first, constant = np.polyfit(temperatures - REFERENCE, offsets, 2)
    return dict(zip(RESIDUAL_NAMES, (float(constant), float(first), float(second))))


def read_comparison(model_path, circuit_path):
    """The model's table and the circuit's over -40 to 85 C by 5 C."""
    model = read_model(model_path)
    circuit = measure.read_table(circuit_path, ["temperature", "vref", "id1", "tap", "ibias"], least_rows=len(TEMPERATURES))
    if not np.allclose(circuit["temperature"], TEMPERATURES):
        raise measure.MeasureError(f"{circuit_path} does not hold -40 to 85 C by 5 C")
    return model, circuit


CLOCKED_WINDOW = (15e-6, 30e-6)


def read_clocked(paths, window=CLOCKED_WINDOW):
    """VREF and IBIAS of the circuit with its own clock, one run a temperature ({celsius: path}), each
    averaged over the window, and whether any run had its clock stopped or left its working state."""
    start, end = window
    temperatures, levels, currents, failing = [], [], [], False
    for celsius in sorted(paths):
        table = measure.read_table(paths[celsius], ["time", "v(vdd)", "v(vref)", "id1", "tap", "p1", "ibias"])
        level, frequency, works, _ = measure.clocked_window(table, start, end, str(paths[celsius]))
        if frequency == 0:
            print(f"note: the chopper's clock does not run at {celsius:g} C, so the errors are the failing ones")
            failing = True
        if not works:
            print(f"note: at {celsius:g} C the circuit's 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA, so the errors are the failing ones")
            failing = True
        temperatures.append(float(celsius))
        levels.append(level)
        currents.append(measure.mean_over(table["time"], table["ibias"], start, end))
    if len(temperatures) < 2:
        raise measure.MeasureError("the clocked comparison needs runs at two temperatures at least")
    return np.array(temperatures), np.array(levels), np.array(currents), failing


def compare(model_path, room_path, circuit_path, clocked=None, held=None):
    """Largest distance in mV between the model's VREF and the circuit's, the largest distance of IBIAS
    in percent of the circuit's, and the model's VREF at 27 C. With clocked runs ({celsius: path}) the
    distances are taken at their temperatures, the circuit as it runs with its own clock, and the
    sweep with the phases held gives held_vref_error_mv beside them, against the model without A1's
    residual (held, a model table) where one is given; without, the sweep gives them."""
    # the sweep with the phases held is compared with the model without the residual where there is one
    held_model = held if clocked is not None and held is not None else model_path
    model, circuit = read_comparison(held_model, circuit_path)
    room = measure.read_table(room_path, ["temperature", "vref"], least_rows=1)
    if room["temperature"].size != 1 or room["temperature"][0] != REFERENCE:
        raise measure.MeasureError(f"{room_path} does not hold one row at {REFERENCE:g} C")
    error = float(np.max(np.abs(model["vref"] - circuit["vref"]))) * 1e3
    if np.any(circuit["ibias"] <= 0):
        raise measure.MeasureError(f"{circuit_path} holds an IBIAS that is not positive")
    current_error = float(np.max(np.abs(model["ibias"] - circuit["ibias"]) / circuit["ibias"])) * 100
    if measure.zero_state(circuit["tap"], circuit["id1"]):
        print("note: the circuit's 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA, so the errors are the failing ones")
        error = current_error = measure.FAILING["max"]
    figures = {
        "vref_error_mv": error,
        "ibias_error_pct": current_error,
        "vref_mv": float(room["vref"][0]) * 1e3,
        "circuit_vref_mv": float(np.interp(REFERENCE, TEMPERATURES, circuit["vref"])) * 1e3,
    }
    if clocked is None:
        return figures
    temperatures, levels, currents, failing = read_clocked(clocked)
    if not np.all(np.isin(temperatures, TEMPERATURES)):
        raise measure.MeasureError("a clocked run lies off the model's 5 C grid")
    at = np.searchsorted(TEMPERATURES, temperatures)
    model = read_model(model_path)
    if np.any(currents <= 0):
        raise measure.MeasureError("a clocked run holds an IBIAS that is not positive")
    clocked_error = float(np.max(np.abs(model["vref"][at] - levels))) * 1e3
    clocked_current = float(np.max(np.abs(model["ibias"][at] - currents) / currents)) * 100
    if failing:
        clocked_error = clocked_current = measure.FAILING["max"]
    figures["held_vref_error_mv"] = figures["vref_error_mv"]
    figures["held_ibias_error_pct"] = figures["ibias_error_pct"]
    figures["vref_error_mv"] = clocked_error
    figures["ibias_error_pct"] = clocked_current
    figures["circuit_vref_mv"] = float(np.interp(REFERENCE, temperatures, levels)) * 1e3
    # the chip's drift at code 100 as it runs, box method over the clocked runs
    figures["clocked_drift_ppm"] = measure.FAILING["max"] if failing else measure.box_ppm(temperatures, levels)
    for celsius, level in zip(temperatures, levels):
        figures[f"clocked_vref_{int(celsius)}c_mv".replace("-", "m")] = level * 1e3
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="model_fit")
    commands = parser.add_subparsers(dest="command", required=True)
    core = commands.add_parser("core")
    core.add_argument("place", type=Path)
    fitting = commands.add_parser("fit")
    fitting.add_argument("place", type=Path)
    fitting.add_argument("--vdd", type=float, required=True)
    fitting.add_argument("--corner", required=True)
    comparing = commands.add_parser("compare")
    comparing.add_argument("model", type=Path)
    comparing.add_argument("room", type=Path)
    comparing.add_argument("circuit", type=Path)
    comparing.add_argument("--clocked", type=lambda text: [float(item) for item in text.split(",")],
                           help="temperatures of the clocked runs clocked_T.dat beside the circuit's sweep")
    comparing.add_argument("--held", type=Path,
                           help="the model's table without A1's residual, for the comparison with the phases held")
    residual = commands.add_parser("residual")
    residual.add_argument("place", type=Path)
    options = parser.parse_args(arguments)
    try:
        if options.command == "core":
            (options.place / "core.inc").write_text(core_params(read_core(options.place / "core.dat")))
        elif options.command == "fit":
            params = fit(options.place, options.vdd)
            source = f"fitted by the model bench at {options.corner} from its block simulations"
            write_params(params, options.place / "fit.svh", source)
            write_params({**params, RESIDUAL_NAMES[0]: RESIDUAL_PROBE}, options.place / "fit_probe.svh",
                         source + ", with a probe offset at A1's inputs")
        elif options.command == "residual":
            first, params = read_params(options.place / "fit.svh")
            clocked = {celsius: options.place / f"clocked_{celsius:g}.dat" for celsius in RESIDUAL_FIT}
            residual = fit_residual(options.place / "plain.dat", options.place / "probe.dat", clocked)
            fitted = ", ".join(f"{celsius:g}" for celsius in RESIDUAL_FIT)
            source = first.removeprefix("// parameters of the halfvolt model, ")
            if residual is None:
                print("note: a clocked run failed, so A1's residual is left at zero")
                residual = dict.fromkeys(RESIDUAL_NAMES, 0.0)
                source += f"; A1's residual left at zero, as a clocked run at {fitted} C failed"
            else:
                print(f"note: A1's residual offset with its own clock {residual[RESIDUAL_NAMES[0]] * 1e3:.4f} mV at 27 C,"
                      f" fitted to the clocked runs at {fitted} C")
                source += f"; A1's residual offset from its clocked runs at {fitted} C"
            params.update(residual)
            write_params(params, options.place / "fit.svh", source)
        else:
            clocked = None
            if options.clocked:
                clocked = {celsius: options.circuit.parent / f"clocked_{celsius:g}.dat" for celsius in options.clocked}
            for name, value in compare(options.model, options.room, options.circuit, clocked, options.held).items():
                print(f"{name} = {value:.6g}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
