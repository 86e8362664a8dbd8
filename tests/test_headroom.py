import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "headroom" / "run.py"
DATA = ROOT / "studies" / "headroom" / "ratios.toml"

spec = importlib.util.spec_from_file_location("headroom", SCRIPT)
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

import kit  # noqa: E402
import post  # noqa: E402

IBIAS = 50e-6


def study(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """The study run once at tt, its folder and its printed lines."""
    folder = tmp_path_factory.mktemp("headroom")
    result = study("--corners", "tt", "--folder", folder)
    assert result.returncode == 0, result.stderr
    return folder, result.stdout


@pytest.fixture
def copy(tt_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(tt_run[0], folder)
    return folder


def show_table(log):
    """{device: {field: value}} read from every block of the 'show' table of the names run's log."""
    found = {}
    for header in re.finditer(r"(?m)^\s+device\s+(n\.xdut\..*)$", log):
        rows = log[header.end():].split("\n\n")[0]
        for field in ("ids", "vds", "vdss"):
            values = re.search(rf"(?m)^\s+{field}\s+(.*)$", rows)[1].split()
            for name, value in zip(header[1].split(), values):
                if value != "?????????":
                    found.setdefault(name, {})[field] = float(value)
    return found


def shorten(path, points):
    """Keep the first points of a binary raw file, its header counting them."""
    head, body = path.read_bytes().split(b"Binary:\n", 1)
    count = int(re.search(rb"No. Variables: (\d+)", head)[1])
    head = re.sub(rb"No. Points: \d+", b"No. Points: %d" % points, head)
    path.write_bytes(head + b"Binary:\n" + body[:points * count * 8])


# against the show table of the operating point

@pytest.mark.parametrize("device, ratio", [("xsq.xma", 4), ("xbias.xmp0", 1)])
def test_margin_and_ratio_match_the_show_table(tt_run, device, ratio):
    folder, text = tt_run
    table = show_table((folder / "names" / "run.log").read_text())
    values = next(values for name, values in table.items() if name.startswith(f"n.xdut.{device}."))
    margin = (abs(values["vds"]) - abs(values["vdss"])) * 1e3
    error = (values["ids"] / (ratio * IBIAS) - 1) * 100
    assert printed(text, f"tt.{device}.rest_margin_mv") == pytest.approx(margin, abs=0.06)
    assert printed(text, f"tt.{device}.ratio_error_pct") == pytest.approx(error, abs=0.06)


def test_every_mosfet_is_printed(tt_run):
    devices = set(re.findall(r"(?m)^tt\.(\S+)\.rest_margin_mv = ", tt_run[1]))
    saturated = headroom.design(DATA)[1]
    assert devices == saturated
    assert re.search(r"(?m)^misses = \d+$", tt_run[1])


def test_table_holds_a_row_for_every_device_and_ratio(tt_run):
    result = study("--corners", "tt", "--folder", tt_run[0], "--reuse", "--table", "rst")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(".. printed by studies/headroom/run.py --table rst at tt\n")
    _, saturated, _, ratios = headroom.design(DATA)
    rows = re.findall(r"(?m)^   \* - (\S+)$", result.stdout)
    assert rows == ["Device", *sorted(saturated), "Device", *sorted(ratios)]


# limits

def test_rest_limit():
    assert not headroom.rest_ok(49.9)
    assert headroom.rest_ok(50.0)


def test_window_limit():
    assert not headroom.window_ok(-0.1)
    assert headroom.window_ok(0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_limit(sign):
    assert not headroom.ratio_ok(headroom.ratio_error_pct(4 * IBIAS * (1 + sign * 0.0501), 4, IBIAS))
    assert headroom.ratio_ok(headroom.ratio_error_pct(4 * IBIAS * (1 + sign * 0.0499), 4, IBIAS))


def test_misses_list_each_limit():
    results = {"tt": {"a": {"rest": 49.9, "window": 0.0, "current": 1.0499 * IBIAS},
                      "b": {"rest": 50.0, "window": -0.1, "current": IBIAS},
                      "c": {"rest": 50.0, "window": 0.0, "current": 0.9499 * IBIAS}}}
    found = headroom.misses(results, {"a", "b", "c"}, {"a": 1, "c": 1}, IBIAS)
    assert list(found) == ["a", "b", "c"]
    assert found["a"] == ["rest margin 49.9 mV at tt"]
    assert found["b"] == ["window minimum -0.1 mV at tt"]
    assert found["c"] == ["current -5.0% off its ratio at tt"]


def test_exception_is_not_judged_for_saturation():
    results = {"tt": {"a": {"rest": -10.0, "window": -20.0, "current": IBIAS}}}
    assert headroom.misses(results, set(), {}, IBIAS) == {}


# least and largest

def test_window_minimum_either_order():
    time = np.arange(201) * 1e-9
    for early, late in ((-3.0, -2.0), (-2.0, -3.0)):
        margin = np.full(201, 10.0)
        margin[50] = -50.0
        margin[120] = early
        margin[180] = late
        assert headroom.window_minimum(time, margin) == min(early, late)


def test_worst_device_either_order():
    assert headroom.least({"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert headroom.least({"a": 2.0, "b": 1.0}) == ("b", 1.0)
    assert headroom.largest({"a": -6.0, "b": 5.0}) == ("a", -6.0)
    assert headroom.largest({"a": 5.0, "b": -6.0}) == ("b", -6.0)


def test_record_ending_before_the_window_is_refused():
    time = np.arange(15001) * 10e-12
    with pytest.raises(post.PostError, match="outside the record"):
        headroom.window_minimum(time, np.zeros(len(time)))


# inputs that must fail

def test_missing_raw_file(copy):
    (copy / "tt" / "tran.raw").unlink()
    result = study("--corners", "tt", "--folder", copy, "--reuse")
    assert result.returncode != 0 and "tran.raw" in result.stderr


def test_truncated_raw_file(copy):
    path = copy / "tt" / "tran.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    result = study("--corners", "tt", "--folder", copy, "--reuse")
    assert result.returncode != 0 and "bytes of values" in result.stderr


def test_short_transient_record(copy):
    shorten(copy / "tt" / "tran.raw", 15001)
    result = study("--corners", "tt", "--folder", copy, "--reuse")
    assert result.returncode != 0 and "outside the record" in result.stderr


def test_data_file_device_missing_from_the_circuit(copy, tmp_path):
    data = tmp_path / "ratios.toml"
    data.write_text(DATA.read_text().replace('"xbias.xm1" = 1.0', '"xbias.xm9" = 1.0'))
    result = study("--corners", "tt", "--folder", copy, "--reuse", "--data", data)
    assert result.returncode != 0 and "xbias.xm9, not in the circuit" in result.stderr


def test_circuit_mosfet_missing_from_the_data_file(copy, tmp_path):
    data = tmp_path / "ratios.toml"
    data.write_text(DATA.read_text().replace('"xsq.xma", ', ""))
    result = study("--corners", "tt", "--folder", copy, "--reuse", "--data", data)
    assert result.returncode != 0 and "xsq.xma is neither saturated nor an exception" in result.stderr


def test_exception_without_reason(tmp_path):
    data = tmp_path / "ratios.toml"
    data.write_text('ibias_ua = 50.0\nsaturated = []\n\n[exceptions]\n"xsq.xma" = ""\n')
    with pytest.raises(kit.StudyError, match="reason"):
        headroom.design(data)
