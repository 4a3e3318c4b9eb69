import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases"

CLEAN = {
    "route": CASES / "flow_route_clean.json",
    "drc": CASES / "flow_drc_clean.lyrdb",
    "setup": CASES / "flow_setup_worst_first.rpt",
    "hold": CASES / "flow_hold_worst_first.rpt",
    "power": CASES / "flow_power.rpt",
}


def run(**changed):
    reports = dict(CLEAN, **changed)
    arguments = [f"--{name}={path}" for name, path in reports.items()]
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# KNOWN ANSWERS

def test_clean_flow():
    code, figures, error = run()
    assert code == 0, error
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(2.176, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1512, abs=1e-4)
    # 162.17 uW from 1.8 V
    assert figures["logic_ua"] == pytest.approx(90.09, abs=0.01)


def test_violations_add_up():
    # two routing errors, one antenna net and three DRC markers
    code, figures, error = run(route=CASES / "flow_route_dirty.json", drc=CASES / "flow_drc_three.lyrdb")
    assert code == 0, error
    assert figures["violations"] == 6


def test_negative_slack_kept():
    code, figures, error = run(setup=CASES / "flow_setup_violated.rpt")
    assert code == 0, error
    assert figures["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-4)


# WORST OF UNEQUAL ENDPOINTS

@pytest.mark.parametrize("case", ["flow_setup_worst_first.rpt", "flow_setup_worst_last.rpt"])
def test_worst_setup_in_either_order(case):
    code, figures, error = run(setup=CASES / case)
    assert code == 0, error
    assert figures["setup_slack_ns"] == pytest.approx(2.176, abs=1e-4)


@pytest.mark.parametrize("case", ["flow_hold_worst_first.rpt", "flow_hold_worst_last.rpt"])
def test_worst_hold_in_either_order(case):
    code, figures, error = run(hold=CASES / case)
    assert code == 0, error
    assert figures["hold_slack_ns"] == pytest.approx(0.1512, abs=1e-4)


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("name", sorted(CLEAN))
def test_missing_report_fails(tmp_path, name):
    code, figures, _ = run(**{name: tmp_path / "absent"})
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name", sorted(CLEAN))
def test_empty_report_fails(tmp_path, name):
    empty = tmp_path / "empty"
    empty.write_text("")
    code, figures, _ = run(**{name: empty})
    assert code != 0
    assert figures == {}


def test_truncated_drc_database_fails(tmp_path):
    path = tmp_path / "drc.lyrdb"
    path.write_text((CASES / "flow_drc_three.lyrdb").read_text()[:600])
    code, figures, _ = run(drc=path)
    assert code != 0 and figures == {}


def test_drc_database_without_items_fails(tmp_path):
    path = edited(tmp_path, "flow_drc_clean.lyrdb", " <items>\n </items>\n", "")
    code, figures, _ = run(drc=path)
    assert code != 0 and figures == {}


def test_route_metric_missing_fails(tmp_path):
    path = edited(tmp_path, "flow_route_clean.json", '"detailedroute__antenna__violating__nets": 0,', "")
    code, figures, _ = run(route=path)
    assert code != 0 and figures == {}


def test_route_metric_not_a_count_fails(tmp_path):
    # the router writes -1 where a step was skipped
    path = edited(tmp_path, "flow_route_clean.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1')
    code, figures, _ = run(route=path)
    assert code != 0 and figures == {}


def test_hold_report_as_setup_fails():
    code, figures, _ = run(setup=CASES / "flow_hold_worst_first.rpt")
    assert code != 0 and figures == {}


def test_setup_slack_off_its_delays_fails(tmp_path):
    path = edited(tmp_path, "flow_setup_worst_first.rpt", "2.5740    2.1760", "2.5740    4.3520")
    code, figures, _ = run(setup=path)
    assert code != 0 and figures == {}


def test_hold_slack_with_swapped_sign_fails(tmp_path):
    path = edited(tmp_path, "flow_hold_worst_first.rpt", "0.4536    0.1512", "0.4536   -0.1512")
    code, figures, _ = run(hold=path)
    assert code != 0 and figures == {}


def test_garbled_endpoint_line_fails(tmp_path):
    path = edited(tmp_path, "flow_setup_worst_last.rpt", "19.9959", "19.99x9")
    code, figures, _ = run(setup=path)
    assert code != 0 and figures == {}


def test_no_paths_fails(tmp_path):
    path = tmp_path / "setup.rpt"
    path.write_text("No paths found.\n")
    code, figures, _ = run(setup=path)
    assert code != 0 and figures == {}


def test_power_total_off_its_parts_fails(tmp_path):
    path = edited(tmp_path, "flow_power.rpt", "1.621691e-04 100.0%", "3.243382e-04 100.0%")
    code, figures, _ = run(power=path)
    assert code != 0 and figures == {}


def test_power_without_total_fails(tmp_path):
    text = (CASES / "flow_power.rpt").read_text()
    path = tmp_path / "power.rpt"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Total")))
    code, figures, _ = run(power=path)
    assert code != 0 and figures == {}


def test_setup_report_cut_in_a_line_fails(tmp_path):
    text = (CASES / "flow_setup_worst_last.rpt").read_text()
    path = tmp_path / "setup.rpt"
    path.write_text(text[:text.index("2.5740")])
    code, figures, _ = run(setup=path)
    assert code != 0 and figures == {}
