import argparse
import sys
from pathlib import Path

import numpy as np

from analysis import measure, post
from analysis.measure import MeasureError

TEMPERATURES = np.arange(-40, 86, 5.0)
READING_C = 27.0
UNTRIMMED = 4
TARGET_MV = 500.0


def level_mv(curve, at=READING_C):
    """VREF of one code's curve at a temperature inside the sweep, in mV, interpolated between points."""
    temperature, values = curve
    if not temperature[0] <= at <= temperature[-1]:
        raise MeasureError(f"{at} C lies outside the sweep")
    return float(np.interp(at, temperature, values)) * 1e3


def step_table(curves):
    """VREF of each code at the reading temperature less that of code 100, in mV."""
    if sorted(curves) != list(range(8)):
        raise MeasureError(f"the curves hold the codes {sorted(curves)}, not all eight")
    untrimmed = level_mv(curves[UNTRIMMED])
    return {code: level_mv(curves[code]) - untrimmed for code in range(8)}


def pick_code(reading, steps, target=TARGET_MV):
    """The code whose predicted VREF, the reading at code 100 plus its step, lies nearest the target."""
    if not np.isfinite(reading):
        raise MeasureError(f"the reading {reading} is not a number")
    return min(steps, key=lambda code: (abs(reading + steps[code] - target), abs(code - UNTRIMMED)))


def worst(values):
    """The value furthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


def evaluate(curves, steps):
    """The procedure applied to one sample's curves, against its own flattest code."""
    reading = level_mv(curves[UNTRIMMED])
    code = pick_code(reading, steps)
    flattest, flattest_ppm = measure.best_code(curves)
    slope = (level_mv(curves[UNTRIMMED], 85.0) - level_mv(curves[UNTRIMMED], -40.0)) / 125.0
    return {
        "reading_mv": reading,
        "code": code,
        "flattest": flattest,
        "ppm": measure.box_ppm(*curves[code]),
        "flattest_ppm": flattest_ppm,
        "untrimmed_ppm": measure.box_ppm(*curves[UNTRIMMED]),
        "error_mv": level_mv(curves[code]) - TARGET_MV,
        "untrimmed_error_mv": reading - TARGET_MV,
        "slope_uv": slope * 1e3,
    }


def read_runs(folder, corner, samples):
    """Curves of the run without mismatch and of samples 1 to N, from signoff's drift run folders."""
    nominal, sampled = measure.sample_runs(folder, corner, samples)
    runs = []
    for place in [nominal] + sampled:
        curves, stuck = post.drift_curves(place, TEMPERATURES)
        if stuck:
            raise MeasureError(f"{place} left the working state in its sweep")
        runs.append(curves)
    return runs[0], runs[1:]


def code_name(code):
    return format(code, "03b")


def summary(typical, samples):
    steps = step_table(typical)
    results = [evaluate(curves, steps) for curves in samples]
    column = {key: np.array([result[key] for result in results]) for key in results[0]}
    agree = int(np.sum(column["code"] == column["flattest"]))

    lines = ["Step table from the run without mismatch, at 27 C",
             f"{'code':<6}{'VREF mV':>9}{'step mV':>9}{'drift ppm/C':>13}"]
    for code in range(8):
        lines.append(f"{code_name(code):<6}{level_mv(typical[code]):9.2f}{steps[code]:+9.2f}"
                     f"{measure.box_ppm(*typical[code]):13.1f}")
    lines += ["", "Samples",
              f"{'sample':<8}{'reading mV':>11}{'code':>6}{'flattest':>10}{'drift ppm/C':>13}"
              f"{'at flattest':>13}{'at 100':>8}{'error mV':>10}"]
    for index, result in enumerate(results, 1):
        lines.append(f"{index:<8}{result['reading_mv']:11.2f}{code_name(result['code']):>6}"
                     f"{code_name(result['flattest']):>10}{result['ppm']:13.1f}{result['flattest_ppm']:13.1f}"
                     f"{result['untrimmed_ppm']:8.1f}{result['error_mv']:+10.2f}")
    lines += ["",
              f"procedure's code equal to the flattest: {agree} of {len(results)} samples",
              "drift, ppm/C        mean   worst   over 80",
              *(f"{name:<18}{column[key].mean():6.1f}{column[key].max():8.1f}{int(np.sum(column[key] > 80)):10d}"
                for name, key in (("procedure", "ppm"), ("code 100", "untrimmed_ppm"), ("flattest code", "flattest_ppm"))),
              "VREF - 500 mV at 27 C, mV   mean   sigma   worst",
              *(f"{name:<26}{column[key].mean():+7.2f}{column[key].std(ddof=1):8.2f}{worst(column[key]):+8.2f}"
                for name, key in (("procedure", "error_mv"), ("code 100", "untrimmed_error_mv"))),
              f"correlation of the reading with the slope at code 100: "
              f"{np.corrcoef(column['reading_mv'], column['slope_uv'])[0, 1]:+.2f}"]
    return lines, results


PROCEDURE = """Procedure
1. Power the block up with TRIM = 100 at 27 C and VDD = 1.8 V, and read VREF once.
2. Add each code's step from the table below to that reading, and set the code whose sum lies
   nearest 500 mV."""


def main(arguments=None):
    parser = argparse.ArgumentParser(description="trim code from one VREF reading at 27 C, tried on mismatch samples")
    parser.add_argument("folder", type=Path, help="signoff's run folder of the drift bench, spec/drift")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", type=Path, help="file for the procedure and its results, with its first line")
    parser.add_argument("--command", default="make trim", help="what made the runs, for the record")
    parser.add_argument("--core", choices=["extracted", "schematic"], default="extracted",
                        help="how hv_core was simulated, for the record")
    options = parser.parse_args(arguments)
    try:
        typical, samples = read_runs(options.folder, options.corner, options.samples)
        lines, _ = summary(typical, samples)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if options.record:
        head = [f"Generated by `{options.command}` (analysis/trim.py); do not edit.",
                f"Drift bench at {options.corner}, {measure.CORE_WORDS[options.core]}, the run without mismatch and "
                f"{options.samples} mismatch samples with signoff's fixed seeds. VREF at 27 C is read "
                "between the sweep's points at 25 and 30 C; drift is the box method over -40 to 85 C.",
                "", PROCEDURE, ""]
        options.record.write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
