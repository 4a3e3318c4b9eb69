import pytest
from conftest import run_post


def run(tmp_path, case=None, text=None, vdd="1.8"):
    return run_post("stage_figures.py", tmp_path, "stage.dat", case, text, vdd)


@pytest.mark.parametrize("case", ["stage_worst_plus.dat", "stage_worst_minus.dat"])
def test_worst_digit_in_either_order(tmp_path, case):
    code, figures, _ = run(tmp_path, case)
    assert code == 0
    assert figures["gain_err_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["raw_gain_err_pct"] == pytest.approx(1.0, abs=1e-4)


def test_slope_of_each_digit(tmp_path):
    code, figures, _ = run(tmp_path, "stage_worst_plus.dat")
    assert code == 0
    assert figures["gain_dp1"] == pytest.approx(2.006, abs=1e-6)
    assert figures["gain_d0"] == pytest.approx(1.999, abs=1e-6)
    assert figures["gain_dm1"] == pytest.approx(2.002, abs=1e-6)
    assert figures["raw_gain_dp1"] == pytest.approx(1.98, abs=1e-6)


def test_missing_trial_fails(tmp_path):
    code, figures, error = run(tmp_path, "stage_five_trials.dat")
    assert code != 0 and "gain_err_pct" not in figures
    assert "digit -1 has 1 trials" in error
