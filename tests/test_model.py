import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_model_testbench(tmp_path, corner):
    """The self-checking Icarus testbench of the real-number model, on each corner's parameters."""
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), "-I", str(ROOT / "model"),
         f'-DHALFVOLT_PARAMS="halfvolt_{corner}.svh"',
         str(ROOT / "model" / "halfvolt.sv"), str(ROOT / "tests" / "model" / "halfvolt_tb.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "PASS halfvolt_tb" in run.stdout, run.stdout
    assert "FAIL" not in run.stdout, run.stdout
