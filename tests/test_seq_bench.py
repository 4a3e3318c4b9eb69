import sys

import pytest

from conftest import CASES, SCRIPTS

sys.path.insert(0, str(SCRIPTS))
from seq_bench import BenchError, combine, model_figures, reset_figures, run  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_known_answer():
    reset = reset_figures(read("seq_reset_clean.txt"))
    assert reset == {"x_outputs": 0, "failures": 0, "checks": 5}
    clean = model_figures(read("seq_model_clean.txt"))
    failing = model_figures(read("seq_model_failing.txt"))
    assert failing == {"failures": 38, "checks": 630}
    assert combine(reset, [clean, failing]) == {"x_outputs": 0, "failures": 38, "checks": 1265}


def test_sums_in_both_orders():
    reset = reset_figures(read("seq_reset_unknowns.txt"))
    clean = model_figures(read("seq_model_clean.txt"))
    failing = model_figures(read("seq_model_failing.txt"))
    expected = {"x_outputs": 3, "failures": 39, "checks": 1265}
    assert combine(reset, [clean, failing]) == expected
    assert combine(reset, [failing, clean]) == expected


def test_reset_test_without_x_outputs_fails():
    with pytest.raises(BenchError, match="x_outputs"):
        reset_figures(read("seq_reset_timeout.txt"))


def test_reset_test_without_counts_fails():
    with pytest.raises(BenchError, match="pass and fail"):
        reset_figures("x_outputs = 0\n")


@pytest.mark.parametrize("case, message", [
    ("seq_model_truncated.txt", "no checks"),
    ("seq_model_garbled.txt", "unreadable"),
    ("seq_model_no_checks.txt", "no check"),
    ("seq_model_excess.txt", "12 failures in 10 checks"),
])
def test_broken_model_log_fails(case, message):
    with pytest.raises(BenchError, match=message):
        model_figures(read(case))


def test_no_model_run_fails():
    with pytest.raises(BenchError, match="no run"):
        combine(reset_figures(read("seq_reset_clean.txt")), [])


def test_simulation_that_exits_with_an_error_fails(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); print('checks = 5'); raise SystemExit(1)"]
    with pytest.raises(BenchError, match="exited with 1"):
        run(command, tmp_path / "run.txt")
    assert "checks = 5" in (tmp_path / "run.txt").read_text()


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(BenchError, match="could not start"):
        run([str(tmp_path / "no_such_simulator")], tmp_path / "run.txt")
