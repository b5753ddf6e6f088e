from pathlib import Path

import pytest

from analysis import measure, plain

CASES = Path(__file__).resolve().parent / "cases"


def test_counts_by_bin_and_parameter():
    figures, warnings, owners = plain.read_log(CASES / "plain_run.log")
    assert figures == {"vref_mv": pytest.approx(498.83), "ibias_ua": pytest.approx(10.08017)}
    assert warnings[("pshort_model.4", "Eta0", "is negative")] == 2
    assert warnings[("nshort_model.48", "Eta0", "is negative")] == 1
    assert sum(warnings.values()) == 4
    assert owners["pshort_model.4"] == {"xbias", "xmirror"}
    assert "nshort_model.45" not in owners


def test_report_counts_every_warning():
    text = plain.report("ss_cold", *plain.read_log(CASES / "plain_run.log"))
    assert text.splitlines()[0] == "ss_cold: vref_mv = 498.83, ibias_ua = 10.080, 4 parameter warnings on 3 bins"


@pytest.mark.parametrize("text", ["vref_mv = 4.9e-01\n", "vref_mv = 0.5\nibias_ua = failed\n",
                                  "Error: could not find model\nvref_mv = 0.5\nibias_ua = 1e-5\n",
                                  "Warning: Eta0 = -1 is negative.\nvref_mv = 0.5\nibias_ua = 1e-5\n", ""])
def test_garbled_or_failed_runs_fail(tmp_path, text):
    (tmp_path / "plain.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        plain.read_log(tmp_path / "plain.log")


def test_missing_log_fails(tmp_path):
    assert plain.main([f"tt={tmp_path / 'none.log'}"]) == 1
