import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rules" / "expect_results.py"
CONFIG = ROOT / "rules" / "guard_ring.toml"
PAIRS = {"listed": CASES / "guard_ring_pairs.toml",
         "reversed": CASES / "guard_ring_pairs_reversed.toml"}
NO_ENTRY_POINT = ROOT / "tests" / "faults" / "guard_ring_no_entry_point.patch"
CHECK_NO_ENTRY_POINT = ROOT / "tests" / "faults" / "expect_results_no_entry_point.patch"

QUAD_PASS = ["guard_ring.sqr.gates = 132", "guard_ring.sqr.rings = 1",
             "guard_ring.sqr.quad.gates = 132", "guard_ring.sqr.quad = pass"]


def expect(results, config=CONFIG, cell="sqr"):
    return subprocess.run([sys.executable, str(SCRIPT), "--config", str(config), "--cell", cell,
                           "--results", str(results)], capture_output=True, text=True)


def results_file(tmp_path, lines):
    path = tmp_path / "sqr.guard_ring.txt"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# results

def test_all_groups_passing_pass(tmp_path):
    done = expect(results_file(tmp_path, QUAD_PASS))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["guard_ring.sqr.groups_passed = 1"]


@pytest.mark.parametrize("order", PAIRS)
def test_two_groups_passing_pass(tmp_path, order):
    done = expect(results_file(tmp_path, ["guard_ring.sqr.main = pass",
                                          "guard_ring.sqr.dummy = pass"]), PAIRS[order])
    assert done.returncode == 0, done.stderr
    assert "guard_ring.sqr.groups_passed = 2" in done.stdout


def test_listed_group_missing_fails(tmp_path):
    done = expect(results_file(tmp_path, QUAD_PASS[:-1]))
    assert done.returncode != 0
    assert "group 'quad' printed no result line" in done.stderr


@pytest.mark.parametrize("order", PAIRS)
@pytest.mark.parametrize("printed, missing", [("main", "dummy"), ("dummy", "main")])
def test_two_groups_with_one_printed_fail(tmp_path, order, printed, missing):
    done = expect(results_file(tmp_path, [f"guard_ring.sqr.{printed} = pass"]), PAIRS[order])
    assert done.returncode != 0
    assert f"group '{missing}' printed no result line" in done.stderr
    assert f"'{printed}'" not in done.stderr


def test_group_that_failed_fails(tmp_path):
    done = expect(results_file(tmp_path, QUAD_PASS[:-1] + ["guard_ring.sqr.quad = fail"]))
    assert done.returncode != 0
    assert "group 'quad' is fail, not pass" in done.stderr


@pytest.mark.parametrize("case", ["missing", "empty", "blank"])
def test_empty_or_missing_results_fail(tmp_path, case):
    path = tmp_path / "sqr.guard_ring.txt"
    if case == "empty":
        path.write_text("")
    elif case == "blank":
        path.write_text("\n  \n")
    done = expect(path)
    assert done.returncode != 0
    if case == "missing":
        assert "No such file" in done.stderr and "group 'quad' is unknown" in done.stderr
    else:
        assert "empty, so group 'quad' printed no result line" in done.stderr


@pytest.mark.parametrize("case", ["binary", "traceback", "twice"])
def test_garbled_results_fail(tmp_path, case):
    if case == "binary":
        path = tmp_path / "sqr.guard_ring.txt"
        path.write_bytes(b"\x00\x06\x00\x02\xff\xfe")
        words = "garbled"
    elif case == "traceback":
        path = results_file(tmp_path, ["Traceback (most recent call last):", *QUAD_PASS])
        words = "not a 'name = value' line"
    else:
        path = results_file(tmp_path, [*QUAD_PASS, "guard_ring.sqr.quad = fail"])
        words = "printed twice"
    done = expect(path)
    assert done.returncode != 0
    assert words in done.stderr and "'quad'" in done.stderr


# configuration

@pytest.mark.parametrize("config, words", [
    (CASES / "guard_ring_garbled.toml", "garbled"),
    (CASES / "absent.toml", "absent.toml"),
    (CASES / "guard_ring_other_cell.toml", "[sqr] needs a non-empty list 'groups'"),
], ids=["garbled", "missing", "other_cell"])
def test_garbled_configuration_fails(tmp_path, config, words):
    done = expect(results_file(tmp_path, QUAD_PASS), config)
    assert done.returncode != 0
    assert "configuration" in done.stderr and words in done.stderr


# the make target, on a copy of the project

def make(copy, venv, *targets):
    # -o keeps make from reinstalling the shared venv when the copy's pyproject.toml is newer
    return subprocess.run(["make", f"VENV={venv}", "-o", f"{venv}/ready", *targets], cwd=copy,
                          capture_output=True, text=True, timeout=600)


def passing_copy(tmp_path):
    venv = (ROOT / ".venv").resolve()
    assert (venv / "bin" / "python").exists(), f"no venv at {venv}"
    copy = tmp_path / "project"
    for name in ["rules", "holquad", "descriptions", "sizes", "schematics"]:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ["Makefile", "pyproject.toml", "tests/cases/sqr_tail.toml"]:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)

    clean = make(copy, venv, "guard-ring")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert clean.stdout.count("guard_ring.sqr.quad = pass") == 2
    assert clean.stdout.count("guard_ring.sqr.groups_passed = 1") == 2
    assert clean.stdout.count("guard_ring.pmirror.mirror = pass") == 2
    return copy, venv


def plant(copy, fault):
    with open(fault) as stream:
        patched = subprocess.run(["patch", "-p1"], cwd=copy, stdin=stream,
                                 capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr


def test_guard_ring_target_fails_when_the_rule_prints_nothing(tmp_path):
    copy, venv = passing_copy(tmp_path)
    plant(copy, NO_ENTRY_POINT)
    done = make(copy, venv, "guard-ring")
    assert done.returncode != 0
    assert "group 'quad' printed no result line" in done.stderr
    assert "guard_ring.sqr.quad =" not in done.stdout


def test_guard_ring_target_fails_when_the_results_check_prints_nothing(tmp_path):
    copy, venv = passing_copy(tmp_path)
    plant(copy, CHECK_NO_ENTRY_POINT)
    done = make(copy, venv, "guard-ring")
    assert done.returncode != 0
    assert "guard_ring.sqr.quad = pass" in done.stdout
    assert not [line for line in done.stdout.splitlines() if line.startswith("guard_ring.sqr.groups_passed")]
    assert "expect_results.py printed no guard_ring.sqr.groups_passed line" in done.stderr
