import argparse
from pathlib import Path

import numpy as np
import pytest

from analysis import split
from analysis.measure import MeasureError

CASES = Path(__file__).parent / "cases"
TEMPLATE = (CASES / "powerup_run.log").read_text()


def run_log(folder, vref):
    folder.mkdir(parents=True, exist_ok=True)
    text = TEMPLATE.replace("vref_mv = 4.9364880000e+02", f"vref_mv = {vref:.10e}")
    (folder / "powerup.log").write_text(text)


def runs(folder, nominal, values, corner="ss_cold"):
    run_log(folder / corner, nominal)
    for index, value in enumerate(values, 1):
        run_log(folder / f"{corner}_sample_{index}", value)
    return folder


def copy(root, name, cells, silenced, nominal, values):
    for cell in cells:
        lines = [f".subckt {cell} A B"]
        if cell in silenced:
            lines.append(split.SWITCH)
        lines += ["xm A B A B sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends"]
        (root / name / "cells").mkdir(parents=True, exist_ok=True)
        (root / name / "cells" / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    runs(root / name / split.RUNS, nominal, values, corner="ss_cold_vsel_0.0")
    return root / name


# reading the runs

def test_reads_a_real_log(tmp_path):
    run_log(tmp_path / "ss_cold", 493.6488)
    assert split.vref_mv(tmp_path / "ss_cold") == pytest.approx(493.6488)
    assert "vref_mv = 4.9364880000e+02" in TEMPLATE


def test_reads_nominal_and_samples_in_order(tmp_path):
    runs(tmp_path, 500.0, [501.0, 499.0, 503.0])
    nominal, values = split.read_runs(tmp_path, "ss_cold", 3)
    assert nominal == 500.0
    assert values.tolist() == [501.0, 499.0, 503.0]


def test_missing_sample_fails(tmp_path):
    runs(tmp_path, 500.0, [501.0, 499.0, 503.0])
    with pytest.raises(MeasureError):
        split.read_runs(tmp_path, "ss_cold", 4)


def test_sample_without_log_fails(tmp_path):
    runs(tmp_path, 500.0, [501.0, 499.0])
    (tmp_path / "ss_cold_sample_2" / "powerup.log").unlink()
    with pytest.raises(MeasureError):
        split.read_runs(tmp_path, "ss_cold", 2)


@pytest.mark.parametrize("text", [
    "vref_mv = nan0\n",
    "vref_mv = abc\n",
    "Error: fatal error in ngspice\n",
    "vref_mv = 5.0e+02\nvref_mv = 5.0e+02\n",
])
def test_garbled_log_fails(tmp_path, text):
    (tmp_path / "powerup.log").write_text(text)
    with pytest.raises(MeasureError):
        split.vref_mv(tmp_path)


@pytest.mark.parametrize("vref", [0.0, 440.0, 560.0])
def test_zero_state_fails(tmp_path, vref):
    run_log(tmp_path, vref)
    with pytest.raises(MeasureError):
        split.vref_mv(tmp_path)


def test_varying_cells_leave_out_silenced_and_empty_cells(tmp_path):
    copy(tmp_path, "diodes", ["hv_a1", "hv_diodes"], {"hv_a1"}, 500.0, [500.0, 500.0])
    (tmp_path / "diodes" / "cells" / "hv_core.spice").write_text(".subckt hv_core A\nxa1 A hv_a1\n.ends\n")
    assert split.varying_cells(tmp_path / "diodes") == ["hv_diodes"]


# statistics

def test_sigma_is_the_sample_sigma():
    mean, sigma = split.spread([496.0, 500.0, 504.0])
    assert mean == pytest.approx(500.0)
    assert sigma == pytest.approx(4.0)


def test_one_sample_has_no_sigma():
    with pytest.raises(MeasureError):
        split.spread([500.0])


def test_root_sum_square():
    assert split.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


def test_summary_of_two_independent_groups(tmp_path):
    first = 500.0 + np.array([-4.0, 0.0, 4.0, 0.0])
    second = 500.0 + np.array([0.0, 3.0, 0.0, -3.0])
    whole = 500.0 + np.array([-4.0, 3.0, 4.0, -3.0])
    groups = {"amplifiers": (["hv_a1"], 500.0, first), "diodes": (["hv_diodes"], 500.0, second)}
    lines, sigmas, total, whole_sigma = split.summary(groups, (["hv_a1", "hv_diodes"], 500.0, whole))
    assert sigmas["amplifiers"] == pytest.approx(np.sqrt(32 / 3))
    assert sigmas["diodes"] == pytest.approx(np.sqrt(6))
    assert total == pytest.approx(np.sqrt(50 / 3))
    assert whole_sigma == pytest.approx(np.sqrt(50 / 3))
    assert any(line.startswith("amplifiers") and "64%" in line for line in lines)
    assert any("differ from the whole run's by 0.00 mV rms" in line for line in lines)


def test_summary_with_unequal_sample_counts_fails():
    groups = {"amplifiers": (["hv_a1"], 500.0, np.array([499.0, 501.0, 500.0]))}
    with pytest.raises(MeasureError):
        split.summary(groups, (["hv_a1"], 500.0, np.array([499.0, 501.0])))


# command

def test_main_writes_the_record(tmp_path, capsys):
    cells = ["hv_a1", "hv_diodes"]
    amplifiers = copy(tmp_path, "amplifiers", cells, {"hv_diodes"}, 500.0, [496.0, 500.0, 504.0])
    diodes = copy(tmp_path, "diodes", cells, {"hv_a1"}, 500.0, [497.0, 500.0, 503.0])
    whole = copy(tmp_path, "whole", cells, set(), 500.0, [493.0, 500.0, 507.0])
    record = tmp_path / "split.txt"
    assert split.main([str(amplifiers), str(diodes), "--whole", str(whole), "--samples", "3",
                       "--record", str(record), "--command", "make split SPLIT_SAMPLES=3"]) == 0
    text = record.read_text()
    assert text.splitlines()[0].startswith("Generated by `make split SPLIT_SAMPLES=3`")
    assert "root sum of squares of the group sigmas: 5.00 mV, against the whole run's 7.00 mV" in text
    assert "amplifiers      500.00      4.00" in capsys.readouterr().out


def test_main_with_a_missing_run_fails(tmp_path):
    cells = ["hv_a1"]
    amplifiers = copy(tmp_path, "amplifiers", cells, set(), 500.0, [496.0, 500.0, 504.0])
    whole = copy(tmp_path, "whole", cells, set(), 500.0, [496.0, 500.0])
    record = tmp_path / "split.txt"
    assert split.main([str(amplifiers), "--whole", str(whole), "--samples", "3", "--record", str(record)]) == 1
    assert not record.exists()


def test_run_name_joins_corner_and_mode():
    options = argparse.Namespace(corner="ss_cold", mode="vsel_0.0")
    assert split.run_name(options) == "ss_cold_vsel_0.0"
    options.mode = ""
    assert split.run_name(options) == "ss_cold"
