import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "avg_inputs.py"
sys.path.insert(0, str(ROOT / "scripts"))
import avg_inputs  # noqa: E402
from stage_controls import CLK  # noqa: E402


def test_inputs_are_current():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "benches" / "avg_inputs.inc").read_text() == result.stdout


def test_levels_one_percent_apart_around_the_mean():
    (v1a, v1b), (w1a, w1b) = avg_inputs.levels([(0.4, 1), (-0.2, -1)], 0.01)
    assert (v1a, v1b) == pytest.approx((0.402, 0.398))
    assert (w1a, w1b) == pytest.approx((-0.199, -0.201))


def test_ramps_start_one_clk_into_p2_p3_and_q1():
    points = avg_inputs.steps([(0.4, 1)], 0.01, 8)
    assert [round(time / CLK) for time, _ in points] == [89, 97, 105]
    assert [value for _, value in points] == pytest.approx([0.402, 0.398, 0.0])


def test_no_lead_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "--lead", "0"], capture_output=True, text=True)
    assert result.returncode != 0 and not result.stdout
