import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "stage_controls.py"
sys.path.insert(0, str(ROOT / "scripts"))
from stage_controls import CLK, EDGE, schedule, strobe_clk  # noqa: E402


def generated(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_stage_controls_are_current():
    assert (ROOT / "benches" / "stage_controls.inc").read_text() == generated()


def test_channel_controls_are_current():
    assert (ROOT / "benches" / "channel_controls.inc").read_text() == generated("--digits", "1,1,1")


def test_model_controls_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_controls.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "benches" / "model_controls.inc").read_text() == result.stdout


# COMPARATOR STROBE

SOURCE = """
  localparam logic [4:0] STROBE_FAST = 5'd4;
  localparam logic [4:0] STROBE_SLOW = 5'd16;
"""


def test_strobe_clk_read_from_the_sequencer():
    assert strobe_clk(SOURCE) == 4
    assert strobe_clk(SOURCE.replace("5'd4", "5'd6")) == 6


@pytest.mark.parametrize("source", [
    "",
    SOURCE.replace("STROBE_FAST", "STROBE_QUICK"),
    SOURCE.replace("5'd4", "5'dx"),
    SOURCE + "  localparam logic [4:0] STROBE_FAST = 5'd5;\n",
    SOURCE.replace("5'd4", "5'd8"),
    SOURCE.replace("5'd4", "5'd0"),
])
def test_strobe_clk_refuses_missing_or_garbled_source(source):
    with pytest.raises(ValueError):
        strobe_clk(source)


def test_latch_is_high_for_one_clk_of_each_p1():
    phases = [("t1", None), ("p1", 1), ("p2", 1), ("p3", 1), ("q1", None)]
    line = next(line for line in schedule(phases, strobe=5) if line.startswith("vlatch "))
    words = line.split("pwl(")[1].rstrip(")").replace("\n+", " ").split()
    points = [(float(words[index]), words[index + 1]) for index in range(0, len(words), 2)]
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == "0" and before == "{vdd}"]
    # p1 is phase 1 and q1 phase 4 of 8 clk each
    assert rises == pytest.approx([(8 + 5) * CLK + EDGE, (32 + 5) * CLK + EDGE], abs=1e-12)
    assert falls == pytest.approx([(8 + 6) * CLK + EDGE, (32 + 6) * CLK + EDGE], abs=1e-12)
