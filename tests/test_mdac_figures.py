import pytest
from conftest import run_post


def run(tmp_path, case=None, text=None, vdd="1.8"):
    return run_post("mdac_figures.py", tmp_path, "mdac.dat", case, text, vdd)


@pytest.mark.parametrize("case, worst", [("mdac_worst_plus.dat", 0.2), ("mdac_worst_minus.dat", 0.15)])
def test_worst_digit_in_either_order(tmp_path, case, worst):
    code, figures, _ = run(tmp_path, case)
    assert code == 0
    assert figures["gain_err_pct"] == pytest.approx(worst, abs=1e-4)


def test_mean_of_both_residues(tmp_path):
    code, figures, _ = run(tmp_path, "mdac_worst_plus.dat")
    assert code == 0
    assert figures["gain_dp1"] == pytest.approx(2.004, abs=1e-6)
    assert figures["gain_d0"] == pytest.approx(1.999, abs=1e-6)
    assert figures["gain_dm1"] == pytest.approx(2.001, abs=1e-6)
    assert figures["v1a_gain_dp1"] == pytest.approx(2.014, abs=1e-6)
    assert figures["v1a_gain_err_pct"] == pytest.approx(0.7, abs=1e-4)


def test_missing_trial_fails(tmp_path):
    code, figures, error = run(tmp_path, "mdac_five_trials.dat")
    assert code != 0 and "gain_err_pct" not in figures
    assert "digit -1 has 1 trials" in error
