import argparse
import re
import sys
from pathlib import Path

import numpy as np

from analysis.measure import MeasureError, sample_runs

# where `make split` has signoff write the runs inside each copy
RUNS = Path("build/powerup/spec/powerup")
SWITCH = ".param MC_MM_SWITCH=0"
# the ngspice log of the powerup command bench
LOG = "powerup.log"
FIGURE = re.compile(r"^vref_mv = (\S+)\s*$", re.MULTILINE)
WORKING = (450.0, 550.0)


def vref_mv(run):
    """The deck's own vref_mv from one run's log, in mV."""
    try:
        text = (run / LOG).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the log of {run}: {error}") from None
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{run / LOG} prints vref_mv {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{run / LOG} prints vref_mv = {found[0]}, not a number") from None
    if not WORKING[0] <= value <= WORKING[1]:
        raise MeasureError(f"{run} left the working state: VREF {value} mV")
    return value


def read_runs(folder, corner, samples):
    """VREF of the run without mismatch and of samples 1 to N, each from its own run folder."""
    nominal, sampled = sample_runs(folder, corner, samples)
    return vref_mv(nominal), np.array([vref_mv(place) for place in sampled])


def varying_cells(copy):
    """Cells of a project copy that hold kit devices and whose mismatch is left on."""
    cells = []
    for path in sorted((Path(copy) / "cells").glob("*.spice")):
        text = path.read_text()
        if "sky130_fd_pr__" in text and SWITCH not in text:
            cells.append(path.stem)
    return cells


def spread(values):
    """Mean and sample sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a sigma needs two samples or more")
    return float(values.mean()), float(values.std(ddof=1))


def root_sum_square(sigmas):
    return float(np.sqrt(np.sum(np.square(sigmas))))


def summary(groups, whole):
    """Lines of the split; groups maps a name to (cells, nominal, values), whole is one such tuple."""
    whole_cells, whole_nominal, whole_values = whole
    rows, sigmas, deviation = [], [], np.zeros_like(whole_values)
    for name, (cells, nominal, values) in groups.items():
        if values.shape != whole_values.shape:
            raise MeasureError(f"group {name} has {values.size} samples, the whole run {whole_values.size}")
        mean, sigma = spread(values)
        rows.append((name, mean, sigma, " ".join(cells)))
        sigmas.append(sigma)
        deviation += values - nominal
    total = root_sum_square(sigmas)
    whole_mean, whole_sigma = spread(whole_values)
    difference = deviation - (whole_values - whole_nominal)

    lines = [f"{'group':<12}{'mean mV':>10}{'sigma mV':>10}{'share':>8}  cells whose mismatch is on"]
    for name, mean, sigma, cells in rows:
        lines.append(f"{name:<12}{mean:10.2f}{sigma:10.2f}{(sigma / total) ** 2:8.0%}  {cells}")
    lines.append(f"{'whole run':<12}{whole_mean:10.2f}{whole_sigma:10.2f}{'':8}  {' '.join(whole_cells)}")
    lines.append("share: the group's variance over the sum of the groups' variances")
    lines.append("")
    lines.append(f"root sum of squares of the group sigmas: {total:.2f} mV, against the whole run's {whole_sigma:.2f} mV "
                 f"({total / whole_sigma:.2f} times)")
    lines.append(f"run without mismatch: {whole_nominal:.2f} mV")
    lines.append(f"sample by sample, the group deviations from that run added up differ from the whole run's by "
                 f"{np.sqrt(np.mean(difference ** 2)):.2f} mV rms")
    return lines, dict(zip(groups, sigmas)), total, whole_sigma


def run_name(options):
    """Folder name of the runs without mismatch: the corner and the --at suffix."""
    return f"{options.corner}_{options.mode}" if options.mode else options.corner


def main(arguments=None):
    parser = argparse.ArgumentParser(description="VREF spread split into groups of cells, from copies of the project")
    parser.add_argument("copies", nargs="+", type=Path, help="one copy a group, named after it")
    parser.add_argument("--whole", type=Path, required=True, help="the copy in which every cell varies")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--mode", default="vsel_0.0", help="the runs' --at suffix of their folder names, empty for none")
    parser.add_argument("--record", type=Path, help="file for the split, with its first line")
    parser.add_argument("--command", default="make split", help="what made the runs, for the record")
    options = parser.parse_args(arguments)
    try:
        groups = {copy.name: (varying_cells(copy), *read_runs(copy / RUNS, run_name(options), options.samples))
                  for copy in options.copies}
        whole = (varying_cells(options.whole), *read_runs(options.whole / RUNS, run_name(options), options.samples))
        lines, _, _, _ = summary(groups, whole)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if options.record:
        head = [f"Generated by `{options.command}` (analysis/split.py); do not edit.",
                f"VREF at {options.corner} with VSEL low, trim code 100, powerup bench, hv_core from its schematics (--schematic), "
                f"{options.samples} mismatch samples a run with signoff's fixed seeds.",
                "Each group's run varies only the cells named; the kit's mismatch is switched off in all other cells.",
                ""]
        options.record.write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
