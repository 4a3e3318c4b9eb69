import pytest
from conftest import run_post

# script, data file and a case that it reads without error
SCRIPTS = [
    ("stage_figures.py", "stage.dat", "stage_worst_plus.dat"),
    ("mdac_figures.py", "mdac.dat", "mdac_worst_plus.dat"),
    ("avg_figures.py", "avg.dat", "avg_worst_plus.dat"),
    ("adc_figures.py", "adc.dat", "adc_ideal.dat"),
]


@pytest.mark.parametrize("script, data, case", SCRIPTS)
def test_good_case_reads(tmp_path, script, data, case):
    code, figures, _ = run_post(script, tmp_path, data, case)
    assert code == 0 and figures


@pytest.mark.parametrize("script, data, case", SCRIPTS)
def test_missing_file_fails(tmp_path, script, data, case):
    code, figures, error = run_post(script, tmp_path, data)
    assert code != 0 and not figures
    assert "cannot read" in error


@pytest.mark.parametrize("script, data, case", SCRIPTS)
def test_garbled_file_fails(tmp_path, script, data, case):
    code, figures, _ = run_post(script, tmp_path, data, text="0 1 2 3\nnot numbers at all\n")
    assert code != 0 and not figures


@pytest.mark.parametrize("script, data, case", SCRIPTS)
def test_missing_supply_fails(tmp_path, script, data, case):
    code, figures, error = run_post(script, tmp_path, data, case, vdd="")
    assert code != 0 and not figures
    assert "SIGNOFF_VDD" in error
