import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "startup_figures.py"
CASES = ROOT / "tests" / "cases"


def run(path, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, env=env)


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_known_answer():
    # amp1 ramps from 80 to 96 us, so it is last within 2% at 96.0 us on the
    # 0.5 us grid, and t0 is 90 us at 1.8 V
    result = run(CASES / "startup_known.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["t_start_us"] - 6.0) < 0.05
    assert abs(values["i_amp1_ua"] - 5.0) < 1e-3
    assert abs(values["i_hi_ua"] - 2.5) < 1e-3


def test_worst_output_in_both_orders():
    for name, last in (("startup_hi_last.txt", "i_hi_ua"), ("startup_amp1_last.txt", "i_amp1_ua")):
        result = run(CASES / name)
        assert result.returncode == 0, result.stderr
        assert abs(figures(result.stdout)["t_start_us"] - 7.0) < 0.05
        assert last in result.stderr


def test_settled_before_crossing_reads_zero():
    result = run(CASES / "startup_early.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_start_us"] == 0.0


def test_quarter_bias_and_high_supply():
    # t0 = 100 us x 1.62 / 1.98 = 81.82 us, lo settles at 88.0 us
    result = run(CASES / "startup_slow.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["t_start_us"] - 6.182) < 0.01
    assert abs(values["i_lo_ua"] - 0.625) < 1e-3


def test_dead_bias_fails():
    result = run(CASES / "startup_dead.txt")
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout


def test_negative_currents_fail():
    assert run(CASES / "startup_negative.txt").returncode != 0


def test_speed_pin_ignored_fails():
    assert run(CASES / "startup_slow_unswitched.txt").returncode != 0


def test_garbled_input_fails():
    result = run(CASES / "startup_garbled.txt")
    assert result.returncode != 0
    assert "t_start_us" not in result.stdout


def test_missing_input_fails(tmp_path):
    assert run(tmp_path / "startup.txt").returncode != 0


def test_missing_run_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
