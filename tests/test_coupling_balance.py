import subprocess
import sys

import pytest
from conftest import CASES, SCRIPTS


def run(netlist):
    done = subprocess.run([sys.executable, str(SCRIPTS / "coupling_balance.py"), str(netlist)],
                          capture_output=True, text=True)
    figures, table = {}, {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = value
        elif line.split()[0] != "net":
            net, sp, sn = line.split()
            table[net] = (float(sp), float(sn))
    return done.returncode, figures, table, done.stderr


def test_known_couplings():
    code, figures, table, _ = run(CASES / "coupling_known.spice")
    assert code == 0
    assert table["vip"] == pytest.approx((0.3, 0.1))
    assert table["vin"] == pytest.approx((0.05, 0.3))
    assert float(figures["sp_cross_fF"]) == pytest.approx(0.25, abs=1e-4)
    assert float(figures["sn_cross_fF"]) == pytest.approx(0.2, abs=1e-4)
    assert float(figures["worst_mirror_fF"]) == pytest.approx(0.08, abs=1e-4)
    assert figures["worst_mirror_net"] == "vrefp"


def test_supplies_left_out():
    code, _, table, _ = run(CASES / "coupling_known.spice")
    assert code == 0
    assert "vss" not in table and "vdd" not in table


@pytest.mark.parametrize("case", ["coupling_worst_first.spice", "coupling_worst_last.spice"])
def test_worst_in_either_order(case):
    code, figures, _, _ = run(CASES / case)
    assert code == 0
    assert float(figures["worst_mirror_fF"]) == pytest.approx(-0.09, abs=1e-4)
    assert figures["worst_mirror_net"] == "vrefp"


def test_missing_file_fails(tmp_path):
    code, figures, _, error = run(tmp_path / "absent.spice")
    assert code != 0 and not figures
    assert "cannot read" in error


def test_garbled_value_fails():
    code, figures, _, error = run(CASES / "coupling_garbled.spice")
    assert code != 0 and not figures
    assert "not a number" in error


def test_missing_summing_node_fails():
    code, figures, _, error = run(CASES / "coupling_no_sn.spice")
    assert code != 0 and not figures
    assert "no net sn" in error
