import math
import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from holquad import wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SQR = ROOT / "descriptions" / "sqr.toml"
FIXTURE = ROOT / "tests" / "fixtures" / "wiring_sqr_sg13g2_magic.spice"
LIMIT_PCT = 2


def measure(capsys, netlist, description=SQR):
    status = wiring.main(["--description", str(description), "--netlist", str(netlist)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = value
    return status, figures, err


def within_max(out, name, limit):
    # the sign-off comparison, made on the printed line
    for line in out.splitlines():
        printed, value = line.split(" = ")
        if printed == name:
            return float(value) <= limit
    raise AssertionError(f"no line {name} in {out!r}")


def test_sqr_fixture_against_hand_sum(capsys):
    # Cw1, Cw5, Cw9, Cw10, Cw11 touch rf_p and Cw0, Cw5, Cw6, Cw7, Cw8 touch rf_n
    rf_p = sum(map(Fraction, ["0.39069", "10.582", "0.12134", "1.2114", "9.68657"]))
    rf_n = sum(map(Fraction, ["10.9542", "10.582", "0.12134", "1.2114", "6.46388"]))
    status, figures, _ = measure(capsys, FIXTURE)
    assert status == 0
    assert figures == {
        "rf_p_ff": f"{float(rf_p):.3f}",
        "rf_n_ff": f"{float(rf_n):.3f}",
        "rf_p_rf_n_ff": "10.582",
        "rf_p_rf_n_pct": f"{math.ceil(100_000 * (rf_n - rf_p) / rf_p) / 1000:.3f}",
    }
    assert figures["rf_p_rf_n_pct"] == "33.380"


def test_unequal_wiring_both_orders(capsys):
    _, p_larger, _ = measure(capsys, CASES / "wiring_rf_p_larger.spice")
    _, n_larger, _ = measure(capsys, CASES / "wiring_rf_n_larger.spice")
    assert (p_larger["rf_p_ff"], p_larger["rf_n_ff"]) == ("28.000", "20.000")
    assert (n_larger["rf_p_ff"], n_larger["rf_n_ff"]) == ("20.000", "28.000")
    assert p_larger["rf_p_rf_n_pct"] == n_larger["rf_p_rf_n_pct"] == "40.000"


@pytest.mark.parametrize("case, percent", [
    ("wiring_below_limit", "1.990"),
    ("wiring_under_limit_1p9999", "2.000"),
    ("wiring_at_limit", "2.000"),
    ("wiring_above_limit_2p0001", "2.001"),
    ("wiring_above_limit_2p0001_reversed", "2.001"),
    ("wiring_above_limit_2p004", "2.004"),
    ("wiring_above_limit", "2.010"),
])
def test_percentage_near_two_percent(capsys, case, percent):
    status, figures, _ = measure(capsys, CASES / f"{case}.spice")
    assert status == 0
    assert figures["rf_p_rf_n_pct"] == percent


@pytest.mark.parametrize("case, passes", [
    ("wiring_below_limit", True),
    ("wiring_under_limit_1p9999", True),
    ("wiring_at_limit", True),
    ("wiring_above_limit_2p0001", False),
    ("wiring_above_limit_2p0001_reversed", False),
    ("wiring_above_limit_2p004", False),
])
def test_printed_percentage_against_the_limit(capsys, case, passes):
    status = wiring.main(["--description", str(SQR), "--netlist", str(CASES / f"{case}.spice")])
    out = capsys.readouterr().out
    assert status == 0
    assert within_max(out, "rf_p_rf_n_pct", LIMIT_PCT) is passes


def test_percentage_rounds_up():
    assert wiring.rounded_up(Fraction("2.004"), 3) == "2.004"
    assert wiring.rounded_up(Fraction("2.0004"), 3) == "2.001"
    assert wiring.rounded_up(Fraction("2.0000000000000001"), 3) == "2.001"
    assert wiring.rounded_up(Fraction(2), 3) == "2.000"
    assert wiring.rounded_up(Fraction("1.9999"), 3) == "2.000"
    assert wiring.rounded_up(Fraction(2, 3), 3) == "0.667"
    assert wiring.rounded_up(Fraction(10**40 + 1, 10**10), 3) == "1000000000000000000000000000000.001"


@pytest.mark.parametrize("case", ["exponent", "femto", "pico", "unit", "forms"])
def test_value_forms_agree(capsys, case):
    status, figures, _ = measure(capsys, CASES / f"wiring_value_{case}.spice")
    assert status == 0
    assert figures == {"rf_p_ff": "15.000", "rf_n_ff": "25.000",
                       "rf_p_rf_n_ff": "5.000", "rf_p_rf_n_pct": "66.667"}


def test_pieces_of_a_resistive_extraction(capsys):
    _, figures, _ = measure(capsys, CASES / "wiring_pieces.spice")
    assert figures == {"rf_p_ff": "15.000", "rf_n_ff": "25.000",
                       "rf_p_rf_n_ff": "5.000", "rf_p_rf_n_pct": "66.667"}


def test_missing_net_fails(capsys):
    status, figures, err = measure(capsys, CASES / "wiring_missing_net.spice")
    assert status != 0 and not figures
    assert "rf_n is in no capacitor" in err


@pytest.mark.parametrize("case, message", [
    ("wiring_absent.spice", "No such file"),
    ("wiring_empty.spice", "no capacitor"),
    ("wiring_garbled.spice", "'C2 rf_n vss 1.0e-1x4'"),
    ("wiring_value_huge_exponent.spice", "'C3 rf_n vss 1e99999999999'"),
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
    assert "rf_p_rf_n_pct = 33.380" in result.stdout.splitlines()
