import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from analysis import measure, model_fit, post

CORNERS = ("tt", "ss_cold", "ff_hot")
# run folder suffixes that signoff sim gives a row's at = {...}
HIGH_MODE = "_vsel_1"
BARE_PIN = "_rload_1000000000000000.0"
MODE_STYLES = {"": "-", HIGH_MODE: "--"}
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LOOP_COLOURS = {"a1": "tab:blue", "a2": "tab:orange", "a3": "tab:green"}
TEMPERATURES = np.arange(-40, 86, 5.0)
LOADS = np.array([0.3, 0.6, 0.9, 1.2])
UNTRIMMED = 4
SOURCE = "hv_core extracted from its layout, other blocks schematic"

# windows of the decks and of their posts in signoff/halfvolt.toml
EN_LOW = ((0.0, 60.1e-6), (120e-6, 122.1e-6), (182e-6, 382.1e-6))
POWERUP_TAIL = (140e-6, 150e-6)
ENABLE_TAIL = (432e-6, 442e-6)


def out_folder(root, bench, corner):
    """ROOT/BENCH of `signoff sim CONFIG BENCH --out ROOT/BENCH`, ROOT/BENCH_bare for the bare-pin runs."""
    return Path(root) / (bench + "_bare" if corner.endswith(BARE_PIN) else bench)


def run_folder(root, bench, corner):
    """Folder of one run that make plots leaves."""
    place = out_folder(root, bench, corner) / "spec" / bench / corner
    if not place.is_dir():
        raise measure.MeasureError(f"no run folder {place}; make plots runs the benches first")
    return place


def working(place, vref, current):
    if measure.zero_state(vref, current):
        raise measure.MeasureError(f"{place}: the 0.5 V tap left 450 to 550 mV or D1 carried under 0.5 uA")


def operating_point(place, name):
    point = measure.read_table(place / name, ["tap", "id1"], least_rows=1)
    working(place, point["tap"], point["id1"])


def drift_curves(place):
    """VREF at each temperature, a column per code 0 to 7, and the power-ups that confirm the best code."""
    vref, current, tap, _, solved = post.drift_table(place, TEMPERATURES)
    if not np.all(solved == 1):
        raise measure.MeasureError(f"{place} screened the codes; the plots need every code swept (screen=0)")
    working(place, tap, current)
    confirm = measure.read_table(place / "drift_confirm.dat", ["temperature", "code", "vref", "id1", "tap"])
    working(place, confirm["tap"], confirm["id1"])
    return vref, confirm


def ibias_curves(place):
    """IBIAS at each temperature, a column per load node voltage of LOADS."""
    table = measure.read_table(place / "ibias.dat", ["v-sweep", "tap", "id1", "iload"])
    if table["v-sweep"].size != TEMPERATURES.size * LOADS.size:
        raise measure.MeasureError(f"{place / 'ibias.dat'} has {table['v-sweep'].size} rows, not {LOADS.size} loads at {TEMPERATURES.size} temperatures")
    sweep = table["v-sweep"].reshape(TEMPERATURES.size, LOADS.size)
    if not np.allclose(sweep, LOADS):
        raise measure.MeasureError(f"{place / 'ibias.dat'} does not sweep the load node over {LOADS.tolist()} V at each temperature")
    working(place, table["tap"], table["id1"])
    return table["iload"].reshape(TEMPERATURES.size, LOADS.size)


def waveform(place, name, tail):
    """Time and VREF of a transient, the block working over the tail window."""
    table = measure.read_table(place / name, ["time", "v(vref)", "id1", "tap"])
    time = table["time"]
    if not np.all(np.diff(time) > 0) or time[-1] < tail[1] * (1 - 1e-6):
        raise measure.MeasureError(f"{place / name} does not run to {tail[1] * 1e6:g} us")
    window = (time >= tail[0]) & (time <= tail[1])
    if window.sum() < 2:
        raise measure.MeasureError(f"{place / name} has too few samples in its final window")
    working(place, table["tap"][window], table["id1"][window])
    return time, table["v(vref)"]


def line_curve(place):
    """VDD and VREF at the line bench's supplies, with the block's own clock running."""
    points = post.line_levels(place)
    for name, _, _, frequency, works in points:
        if frequency == 0 or not works:
            raise measure.MeasureError(f"{place}: at {name} V the clock stopped or the block left its working state")
    supply = np.array([point[1] for point in points])
    if supply.min() > 1.621 or supply.max() < 1.979:
        raise measure.MeasureError(f"{place}: the line bench's supplies do not span 1.62 to 1.98 V")
    return supply, np.array([point[2] for point in points])


def loop_curves(place):
    """Frequency, magnitude, phase in degrees and phase margin of each loop gain."""
    operating_point(place, "stability_op.dat")
    curves = {}
    for name in post.LOOPS:
        frequency, loop = post.loop_gain(place, name)
        shape = measure.polar(frequency, loop)
        if shape is None:
            raise measure.MeasureError(f"{place}: the loop gain of {name.upper()} starts below unity")
        curves[name] = (frequency, *shape, measure.phase_margin(frequency, loop))
    return curves


def noise_curve(place):
    operating_point(place, "noise_op.dat")
    table = measure.read_table(place / "noise.dat", ["frequency", "onoise_spectrum"])
    return table["frequency"], table["onoise_spectrum"]


def psrr_curves(place):
    operating_point(place, "psrr_op.dat")
    table = measure.read_table(place / "psrr.dat", ["frequency", "vref_db", "ibias_db"])
    return table["frequency"], table["vref_db"], table["ibias_db"]


def model_curves(place):
    """The model's VREF and the circuit's with the phases held over temperature at code 100, and the
    circuit's as it runs with its own clock at the clocked runs' temperatures, from one run of the
    model bench."""
    model, circuit = model_fit.read_comparison(place / "model.dat", place / "circuit.dat")
    working(place, circuit["tap"], circuit["id1"])
    temperatures, levels, _, failing = model_fit.read_clocked(
        {celsius: place / f"clocked_{celsius:g}.dat" for celsius in model_fit.CLOCKED})
    if failing:
        raise measure.MeasureError(f"{place}: a clocked run had its clock stopped or left its working state")
    return model["vref"], circuit["vref"], temperatures, levels


def code_name(code):
    return format(code, "03b")


def runs(root, bench, corners):
    groups = {}
    for corner in corners:
        groups.setdefault(out_folder(root, bench, corner), []).append(corner)
    places = []
    for out, names in groups.items():
        names = names[0] if len(names) == 1 else "{" + ",".join(names) + "}"
        places.append(str(out / "spec" / bench / names))
    return f"{SOURCE}; signoff sim, runs {' and '.join(places)}"


def figure(title, caption, rows=1, height=4.2):
    sheet, axes = plt.subplots(rows, 1, figsize=(7, height), sharex=True, squeeze=False)
    sheet.suptitle(title, fontsize=10)
    sheet.text(0.01, 0.005, textwrap.fill(caption, 150), fontsize=6.5, color="dimgray")
    return sheet, axes[:, 0]


def save(sheet, path):
    sheet.tight_layout(rect=(0, 0.06, 1, 1))
    sheet.savefig(path, dpi=100)
    plt.close(sheet)
    print(f"wrote {path}")


def draw_drift_corners(data, root, path):
    folders = runs(root, "drift", [corner + mode for mode in MODE_STYLES for corner in CORNERS])
    sheet, axes = figure(f"VREF against temperature, code 100, VSEL low and high, extracted core, {', '.join(CORNERS)}",
                         folders, rows=2, height=6.4)
    for axis, mode in zip(axes, MODE_STYLES):
        for corner in CORNERS:
            vref, confirm = data[corner + mode]
            axis.plot(TEMPERATURES, vref[:, UNTRIMMED] * 1e3, marker=".", color=COLOURS[corner], label=f"{corner}, sweep")
            confirmed = np.round(confirm["code"]) == UNTRIMMED
            axis.plot(confirm["temperature"][confirmed], confirm["vref"][confirmed] * 1e3, linestyle="none", marker="o",
                      markersize=8, markerfacecolor="none", color=COLOURS[corner], label=f"{corner}, power-up")
        axis.set_ylabel(f"VREF (mV), VSEL {'high' if mode else 'low'}")
        axis.legend(fontsize=7, ncol=3)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("temperature (C)")
    save(sheet, path)


def draw_drift_codes(vref, root, path):
    sheet, (axis,) = figure("VREF against temperature at each trim code, extracted core, tt", runs(root, "drift", ["tt"]))
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, 8))
    for code in range(8):
        width = 2.2 if code == UNTRIMMED else 1.0
        axis.plot(TEMPERATURES, vref[:, code] * 1e3, color=colours[code], linewidth=width, label=code_name(code))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(title="TRIM[2:0]", fontsize=7, title_fontsize=7, ncol=2, loc="best")
    axis.grid(alpha=0.3)
    save(sheet, path)


def draw_ibias(current, root, path):
    sheet, (axis,) = figure("IBIAS against temperature and load node voltage, extracted core, tt",
                            runs(root, "ibias", ["tt"]))
    colours = plt.get_cmap("plasma")(np.linspace(0, 0.8, LOADS.size))
    for index, load in enumerate(LOADS):
        axis.plot(TEMPERATURES, current[:, index] * 1e6, marker=".", color=colours[index], label=f"{load:.1f} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("IBIAS (uA)")
    axis.legend(title="load node", fontsize=8, title_fontsize=8)
    axis.grid(alpha=0.3)
    save(sheet, path)


def draw_powerup(data, root, path):
    sheet, (axis,) = figure(f"VREF at power-up, 10 us supply ramp from zero, extracted core, {', '.join(CORNERS)}",
                            runs(root, "powerup", [corner + mode for mode in MODE_STYLES for corner in CORNERS]))
    for mode, style in MODE_STYLES.items():
        for corner in CORNERS:
            time, vref = data[corner + mode]
            axis.plot(time * 1e6, vref * 1e3, color=COLOURS[corner], linestyle=style,
                      label=f"{corner}, VSEL {'high' if mode else 'low'}")
    axis.set_xlim(0, 50)
    axis.set_xlabel("time (us), the first 50 us of 150 us")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(sheet, path)


def draw_enable(data, root, path):
    sheet, (axis,) = figure(f"VREF as EN rises, falls for 2 us and for 200 us, extracted core, {', '.join(CORNERS)}",
                            runs(root, "enable", CORNERS))
    for start, end in EN_LOW:
        axis.axvspan(start * 1e6, end * 1e6, color="lightgray", alpha=0.6, linewidth=0)
    for corner in CORNERS:
        time, vref = data[corner]
        axis.plot(time * 1e6, vref * 1e3, color=COLOURS[corner], label=corner)
    axis.set_xlabel("time (us), EN low where shaded")
    axis.set_ylabel("VREF (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(sheet, path)


def draw_loops(curves, root, path):
    sheet, (upper, lower) = figure("Loop gain of A1, A2 and A3 (voltage and current injection), extracted core, tt",
                                   runs(root, "stability", ["tt"]), rows=2, height=5.2)
    for name, (frequency, magnitude, phase, margin) in curves.items():
        label = f"{name.upper()}, phase margin {margin:.1f} deg"
        upper.semilogx(frequency, 20 * np.log10(magnitude), color=LOOP_COLOURS[name], label=label)
        lower.semilogx(frequency, phase, color=LOOP_COLOURS[name])
    upper.axhline(0, color="gray", linewidth=0.8)
    lower.axhline(-180, color="gray", linewidth=0.8)
    upper.set_ylabel("magnitude (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(alpha=0.3, which="both")
    save(sheet, path)


def draw_noise(data, root, path):
    sheet, (axis,) = figure(f"VREF noise density, extracted core, {', '.join(CORNERS)}",
                            runs(root, "noise", [corner + mode for mode in (*MODE_STYLES, BARE_PIN) for corner in CORNERS]))
    for mode, style, words in (("", "-", "VSEL low"), (HIGH_MODE, "--", "VSEL high"), (BARE_PIN, ":", "VSEL low, bare pin")):
        for corner in CORNERS:
            frequency, density = data[corner + mode]
            axis.loglog(frequency, density * 1e9, color=COLOURS[corner], linestyle=style, label=f"{corner}, {words}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.legend(fontsize=6.5, ncol=3)
    axis.grid(alpha=0.3, which="both")
    save(sheet, path)


def draw_line(data, root, path):
    sheet, (axis,) = figure(f"VREF against supply with the own clock, change from 1.62 V, extracted core, {', '.join(CORNERS)}",
                            runs(root, "line", CORNERS))
    for corner in CORNERS:
        supply, vref = data[corner]
        start = vref[np.argmin(supply)]
        label = f"{corner}, {start * 1e3:.2f} mV at 1.62 V"
        axis.plot(supply, (vref - start) * 1e6, color=COLOURS[corner], marker="o", label=label)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("VREF change (uV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(sheet, path)


def draw_psrr(data, root, path):
    sheet, (axis,) = figure(f"Supply rejection, 20 log10 |vdd / vref|, extracted core, {', '.join(CORNERS)}",
                            runs(root, "psrr", [corner + mode for mode in ("", BARE_PIN) for corner in CORNERS]))
    for corner in CORNERS:
        frequency, vref_db, ibias_db = data[corner]
        axis.semilogx(frequency, vref_db, color=COLOURS[corner], label=f"VREF, {corner}")
        axis.semilogx(frequency, data[corner + BARE_PIN][1], color=COLOURS[corner], linestyle=":",
                      label=f"VREF bare pin, {corner}")
        axis.semilogx(frequency, ibias_db, color=COLOURS[corner], linestyle="--", label=f"IBIAS, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=6.5, ncol=3)
    axis.grid(alpha=0.3, which="both")
    axis.text(0.99, 0.97, "IBIAS: its ripple relative to IBIAS, referred to VREF's level", transform=axis.transAxes,
              ha="right", va="top", fontsize=6.5, color="dimgray")
    save(sheet, path)


def draw_model(data, root, path):
    sheet, axes = figure(f"Real-number model in Icarus against the transistors, code 100, {', '.join(CORNERS)}",
                         runs(root, "model", [corner + mode for mode in MODE_STYLES for corner in CORNERS]), rows=2, height=5.6)
    for corner in CORNERS:
        model, held, temperatures, levels = data[corner]
        axes[0].plot(temperatures, levels * 1e3, color=COLOURS[corner], marker="o", linestyle="none",
                     label=f"circuit, own clock, {corner}")
        axes[0].plot(TEMPERATURES, held * 1e3, color=COLOURS[corner], linestyle=":", label=f"circuit, phases held, {corner}")
        axes[0].plot(TEMPERATURES, model * 1e3, color=COLOURS[corner], linestyle="--", label=f"model, {corner}")
        for mode, style in MODE_STYLES.items():
            model, _, temperatures, levels = data[corner + mode]
            axes[1].plot(temperatures, (np.interp(temperatures, TEMPERATURES, model) - levels) * 1e3, color=COLOURS[corner],
                         marker="o", linestyle=style, label=f"{corner}, VSEL {'high' if mode else 'low'}")
    axes[0].set_ylabel("VREF (mV), VSEL low")
    axes[0].legend(fontsize=6, ncol=3)
    axes[1].set_ylabel("model - circuit, own clock (mV)")
    axes[1].set_xlabel("temperature (C)")
    axes[1].legend(fontsize=7, ncol=3)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(sheet, path)


def read_all(root):
    def each(bench, reader, corners=CORNERS):
        return {corner: reader(run_folder(root, bench, corner)) for corner in corners}

    both = [corner + mode for mode in MODE_STYLES for corner in CORNERS]
    return {
        "drift": each("drift", drift_curves, both),
        "ibias": each("ibias", ibias_curves, ["tt"]),
        "powerup": each("powerup", lambda place: waveform(place, "powerup.dat", POWERUP_TAIL), both),
        "enable": each("enable", lambda place: waveform(place, "enable.dat", ENABLE_TAIL)),
        "stability": each("stability", loop_curves, ["tt"]),
        "noise": each("noise", noise_curve, both + [corner + BARE_PIN for corner in CORNERS]),
        "line": each("line", line_curve),
        "psrr": each("psrr", psrr_curves, [*CORNERS, *(corner + BARE_PIN for corner in CORNERS)]),
        "model": each("model", model_curves, both),
    }


def draw_all(data, root, to):
    to = Path(to)
    to.mkdir(parents=True, exist_ok=True)
    draw_drift_corners(data["drift"], root, to / "vref_temperature_corners.png")
    draw_drift_codes(data["drift"]["tt"][0], root, to / "vref_temperature_codes.png")
    draw_ibias(data["ibias"]["tt"], root, to / "ibias_temperature.png")
    draw_powerup(data["powerup"], root, to / "powerup.png")
    draw_enable(data["enable"], root, to / "enable.png")
    draw_loops(data["stability"]["tt"], root, to / "loop_gain.png")
    draw_noise(data["noise"], root, to / "noise.png")
    draw_line(data["line"], root, to / "line.png")
    draw_psrr(data["psrr"], root, to / "psrr.png")
    draw_model(data["model"], root, to / "model_agreement.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots of halfvolt from the runs of make plots")
    parser.add_argument("--runs", default="build/plots", help="folder holding one signoff sim folder a bench")
    parser.add_argument("--to", default="doc", help="folder for the PNG files")
    parser.add_argument("--only-model", action="store_true",
                        help="draw the model's figure alone, from the model bench's runs that make model-params leaves")
    options = parser.parse_args(arguments)
    # every file is read before any plot is drawn, so a bad run leaves the old plots in place
    try:
        if options.only_model:
            both = [corner + mode for mode in MODE_STYLES for corner in CORNERS]
            models = {corner: model_curves(run_folder(options.runs, "model", corner)) for corner in both}
        else:
            data = read_all(options.runs)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if options.only_model:
        Path(options.to).mkdir(parents=True, exist_ok=True)
        draw_model(models, options.runs, Path(options.to) / "model_agreement.png")
    else:
        draw_all(data, options.runs, options.to)
    return 0


if __name__ == "__main__":
    sys.exit(main())
