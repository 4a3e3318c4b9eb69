import os
import sys

import pytest
from conftest import run_post

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

from adc_figures import ideal_code  # noqa: E402


def run(tmp_path, case=None, text=None):
    return run_post("adc_figures.py", tmp_path, "adc.dat", case, text)


def test_ideal_code_rounds_half_up():
    lsb = 1.2 / 1024
    assert ideal_code(0.0) == 512
    assert ideal_code(0.5 * lsb) == 513
    assert ideal_code(-0.5 * lsb) == 512
    assert ideal_code(-0.5705) == 25
    assert ideal_code(0.5705) == 999
    assert ideal_code(0.7) == 1023 and ideal_code(-0.7) == 0


def test_ideal_codes_give_zero_errors(tmp_path):
    code, figures, _ = run(tmp_path, "adc_ideal.dat")
    assert code == 0
    assert [figures[f"code{k}"] for k in range(1, 7)] == [25, 332, 626, 999, 173, 813]
    assert figures["code_err_lsb"] == 0
    assert figures["line_err_lsb"] < 0.7
    assert figures["idd_ma"] == pytest.approx(0.5, abs=1e-3)
    assert figures["idd_slow_ma"] == pytest.approx(0.2, abs=1e-3)


def test_known_errors(tmp_path):
    code, figures, _ = run(tmp_path, "adc_errors.dat")
    assert code == 0
    assert figures["code_err_lsb"] == 4
    # line through (-0.5705, 27) and (+0.5705, 1001): the code at -0.3971 is 3.02 below it
    assert figures["line_err_lsb"] == pytest.approx(3.0205, abs=2e-3)
    assert figures["offset_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gain_err_pct"] == pytest.approx((974 / 1.141 * 1.2 / 1024 - 1) * 100, abs=1e-4)
    assert figures["gain_err_pct"] > 0
    # the window of each speed starts just before a current step, so it sees both levels
    assert figures["idd_ma"] == pytest.approx(0.501, abs=1e-3)
    assert figures["idd_slow_ma"] == pytest.approx(0.1005, abs=1e-3)


def test_missing_conversion_fails(tmp_path):
    code, figures, error = run(tmp_path, "adc_five_codes.dat")
    assert code != 0 and "code_err_lsb" not in figures
    assert "5 valid codes" in error




def run_single(tmp_path, case):
    return run_post("adc_figures.py", tmp_path, "adc.dat", case, arguments=["--single"])


def test_single_code_error(tmp_path):
    code, figures, _ = run_single(tmp_path, "powerup_one_code.dat")
    assert code == 0
    assert figures["code1"] == 679 and figures["ideal1"] == 683
    assert figures["code_err_lsb"] == 4
    assert "line_err_lsb" not in figures


def test_single_rejects_several_codes(tmp_path):
    code, figures, error = run_single(tmp_path, "adc_ideal.dat")
    assert code != 0 and "code_err_lsb" not in figures
    assert "6 valid codes, expected 1" in error


def test_stuck_converter_fails(tmp_path):
    code, figures, error = run(tmp_path, "adc_stuck.dat")
    assert code != 0 and "line_err_lsb" not in figures
    assert "span less than half" in error
