import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from analysis import measure

CHECKING = re.compile(r"^Checking parameters for BSIM [\d.]+ model (\S+):(\S+)\s*$")
WARNING = re.compile(r"^Warning: (\w+) = (\S+) (.+?)\.?\s*$")
FIGURE = re.compile(r"^(vref_mv|ibias_ua) = (\S+)\s*$")


def read_log(path):
    """Figures and parameter warnings of a plain ngspice run: ({name: value}, Counter of (bin, parameter, text),
    {bin: set of the instances above the warned devices})."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    figures, warnings, owners, device = {}, Counter(), {}, None
    for line in lines:
        if re.search(r"\b(fatal|error)\b", line, re.IGNORECASE):
            raise measure.MeasureError(f"{path}: {line.strip()}")
        checking = CHECKING.match(line)
        if checking:
            device = checking.group(2)
            path_names = checking.group(1).split(".")
            owner = path_names[-2] if len(path_names) > 1 else path_names[-1]
            continue
        warning = WARNING.match(line)
        if warning:
            if device is None:
                raise measure.MeasureError(f"{path}: a warning with no model before it: {line.strip()}")
            warnings[(device, warning.group(1), warning.group(3))] += 1
            owners.setdefault(device, set()).add(owner)
            continue
        figure = FIGURE.match(line)
        if figure:
            try:
                figures[figure.group(1)] = float(figure.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path}: {line.strip()} is not a number") from None
    missing = [name for name in ("vref_mv", "ibias_ua") if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    return figures, warnings, owners


def report(name, figures, warnings, owners):
    lines = [f"{name}: vref_mv = {figures['vref_mv']:.2f}, ibias_ua = {figures['ibias_ua']:.3f}, "
             f"{sum(warnings.values())} parameter warnings on {len({bin for bin, _, _ in warnings})} bins"]
    for (bin, parameter, text), count in sorted(warnings.items()):
        lines.append(f"  {count:3d} x {bin}: {parameter} {text} ({', '.join(sorted(owners[bin]))})")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures and BSIM4 parameter warnings of make plain's runs")
    parser.add_argument("runs", nargs="+", help="NAME=LOG for each corner")
    options = parser.parse_args(arguments)
    try:
        for run in options.runs:
            name, _, path = run.partition("=")
            if not path:
                raise measure.MeasureError(f"{run} is not NAME=LOG")
            print(report(name, *read_log(path)))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
