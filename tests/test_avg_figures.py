import pytest
from conftest import run_post


def run(tmp_path, case=None, text=None, vdd="1.8"):
    return run_post("avg_figures.py", tmp_path, "avg.dat", case, text, vdd)


@pytest.mark.parametrize("case", ["avg_worst_plus.dat", "avg_worst_minus.dat"])
def test_worst_pair_in_either_order(tmp_path, case):
    code, figures, _ = run(tmp_path, case)
    assert code == 0
    assert figures["gain_err_pct"] == pytest.approx(0.08, abs=1e-4)


def test_slope_of_each_pair(tmp_path):
    code, figures, _ = run(tmp_path, "avg_worst_plus.dat")
    assert code == 0
    assert figures["gain_pair1"] == pytest.approx(1.0008, abs=1e-6)
    assert figures["gain_pair2"] == pytest.approx(0.9995, abs=1e-6)
    assert figures["gain_pair3"] == pytest.approx(1.0003, abs=1e-6)


def test_missing_trial_fails(tmp_path):
    code, figures, error = run(tmp_path, "avg_five_trials.dat")
    assert code != 0 and "gain_err_pct" not in figures
    assert "5 trials" in error


def test_close_means_fail(tmp_path):
    code, figures, error = run(tmp_path, "avg_close_means.dat")
    assert code != 0 and not figures
    assert "10.0 mV apart" in error
