import os
import subprocess
import sys
from pathlib import Path

import pytest

from holquad import wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SQR = ROOT / "descriptions" / "sqr.toml"
FIXTURE = ROOT / "tests" / "fixtures" / "wiring_sqr_sg13g2_magic.spice"


def measure(capsys, netlist, description=SQR):
    status = wiring.main(["--description", str(description), "--netlist", str(netlist)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = value
    return status, figures, err


def test_sqr_fixture_against_hand_sum(capsys):
    # Cw1, Cw5, Cw9, Cw10, Cw11 touch rf_p and Cw0, Cw5, Cw6, Cw7, Cw8 touch rf_n
    rf_p = 0.39069 + 10.582 + 0.12134 + 1.2114 + 9.68657
    rf_n = 10.9542 + 10.582 + 0.12134 + 1.2114 + 6.46388
    status, figures, _ = measure(capsys, FIXTURE)
    assert status == 0
    assert figures == {
        "rf_p_ff": f"{rf_p:.3f}",
        "rf_n_ff": f"{rf_n:.3f}",
        "rf_p_rf_n_ff": "10.582",
        "rf_p_rf_n_pct": f"{100 * (rf_n - rf_p) / rf_p:.2f}",
    }
    assert figures["rf_p_rf_n_pct"] == "33.38"


def test_unequal_wiring_both_orders(capsys):
    _, p_larger, _ = measure(capsys, CASES / "wiring_rf_p_larger.spice")
    _, n_larger, _ = measure(capsys, CASES / "wiring_rf_n_larger.spice")
    assert (p_larger["rf_p_ff"], p_larger["rf_n_ff"]) == ("28.000", "20.000")
    assert (n_larger["rf_p_ff"], n_larger["rf_n_ff"]) == ("20.000", "28.000")
    assert p_larger["rf_p_rf_n_pct"] == n_larger["rf_p_rf_n_pct"] == "40.00"


@pytest.mark.parametrize("case, percent", [("wiring_below_limit", "1.99"), ("wiring_above_limit", "2.01")])
def test_percentage_near_two_percent(capsys, case, percent):
    status, figures, _ = measure(capsys, CASES / f"{case}.spice")
    assert status == 0
    assert figures["rf_p_rf_n_pct"] == percent


@pytest.mark.parametrize("case", ["exponent", "femto", "pico", "unit", "forms"])
def test_value_forms_agree(capsys, case):
    status, figures, _ = measure(capsys, CASES / f"wiring_value_{case}.spice")
    assert status == 0
    assert figures == {"rf_p_ff": "15.000", "rf_n_ff": "25.000",
                       "rf_p_rf_n_ff": "5.000", "rf_p_rf_n_pct": "66.67"}


def test_pieces_of_a_resistive_extraction(capsys):
    _, figures, _ = measure(capsys, CASES / "wiring_pieces.spice")
    assert figures == {"rf_p_ff": "15.000", "rf_n_ff": "25.000",
                       "rf_p_rf_n_ff": "5.000", "rf_p_rf_n_pct": "66.67"}


def test_missing_net_fails(capsys):
    status, figures, err = measure(capsys, CASES / "wiring_missing_net.spice")
    assert status != 0 and not figures
    assert "rf_n is in no capacitor" in err


@pytest.mark.parametrize("case, message", [
    ("wiring_absent.spice", "No such file"),
    ("wiring_empty.spice", "no capacitor"),
    ("wiring_garbled.spice", "'C2 rf_n vss 1.0e-1x4'"),
    ("wiring_binary.spice", "binary"),
])
def test_unreadable_netlists_fail(capsys, case, message):
    status, figures, err = measure(capsys, CASES / case)
    assert status != 0 and not figures
    assert message in err and err.count("\n") == 1


def test_no_netlist_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main(["--description", str(SQR)]) != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_description_without_pair_fails(capsys):
    status, figures, err = measure(capsys, FIXTURE, CASES / "wiring_sqr_no_pair.toml")
    assert status != 0 and not figures
    assert "no matched pair" in err


def test_module_reads_signoff_netlist():
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_NETLIST=str(FIXTURE))
    result = subprocess.run([sys.executable, "-m", "holquad.wiring", "--description", str(SQR)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "rf_p_rf_n_pct = 33.38" in result.stdout.splitlines()
