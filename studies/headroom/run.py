#!/usr/bin/env python3
"""Saturation margins of every MOSFET of the generator, at rest and in the peak blocking transient, and its mirrored
currents against their ratios to ibias, at every corner.

usage: studies/headroom/run.py [--corners tt ss_hot ff_cold] [--folder build/headroom] [--data ratios.toml]
                               [--reuse] [--table rst]
"""

import argparse
import importlib.util
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

REST_LIMIT_MV = 50.0
WINDOW_LIMIT_MV = 0.0
RATIO_LIMIT_PCT = 5.0
WINDOW = (100e-9, 200e-9)
SAVES = "* saved device quantities\n"
OP_DECK = HERE.parent / "operating_point" / "op.sp"
EPILOG = ("A device that misses a limit is listed and counted, and the exit status stays 0, because a miss is a "
          "design finding. The exit status is 1 when a run fails, a raw file or the data file can't be read, or "
          "the data file and the circuit disagree on the devices.")

spec = importlib.util.spec_from_file_location("operating_point", HERE.parent / "operating_point" / "run.py")
operating_point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(operating_point)


# judging

def margin_mv(vds, vdss):
    return (np.abs(vds) - np.abs(vdss)) * 1e3


def window_minimum(time, margin, start=WINDOW[0], stop=WINDOW[1]):
    """Least margin over the window, which the uniformly sampled record must hold."""
    indices, _ = tones.window(time, start, stop)
    return float(np.min(np.asarray(margin)[indices]))


def ratio_error_pct(current, ratio, ibias):
    return (current / (ratio * ibias) - 1) * 100


def rest_ok(margin):
    return margin >= REST_LIMIT_MV


def window_ok(minimum):
    return minimum >= WINDOW_LIMIT_MV


def ratio_ok(error):
    return abs(error) <= RATIO_LIMIT_PCT


def least(values):
    """(device, value) of the least value."""
    if not values:
        raise kit.StudyError("no values to pick the least from")
    return min(values.items(), key=lambda item: item[1])


def largest(values):
    """(device, value) of the value of largest magnitude."""
    if not values:
        raise kit.StudyError("no values to pick the largest from")
    return max(values.items(), key=lambda item: abs(item[1]))


def misses(results, saturated, ratios, ibias):
    """{device: [each limit it misses, with the value and the corner]}."""
    found = {}
    for corner, devices in results.items():
        for device, values in sorted(devices.items()):
            texts = found.setdefault(device, [])
            if device in saturated and not rest_ok(values["rest"]):
                texts.append(f"rest margin {values['rest']:.1f} mV at {corner}")
            if device in saturated and not window_ok(values["window"]):
                texts.append(f"window minimum {values['window']:.1f} mV at {corner}")
            if device in ratios:
                error = ratio_error_pct(values["current"], ratios[device], ibias)
                if not ratio_ok(error):
                    texts.append(f"current {error:+.1f}% off its ratio at {corner}")
    return {device: texts for device, texts in found.items() if texts}


# data file

def design(path):
    """(ibias, saturated devices, {exception: reason}, {device: ratio}) of the data file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise kit.StudyError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise kit.StudyError(f"{path}: {error}") from None
    unknown = set(data) - {"ibias_ua", "saturated", "exceptions", "ratios"}
    if unknown:
        raise kit.StudyError(f"{path}: unknown keys {', '.join(sorted(unknown))}")

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0

    ibias = data.get("ibias_ua")
    saturated = data.get("saturated", [])
    exceptions = data.get("exceptions", {})
    ratios = data.get("ratios", {})
    if not number(ibias):
        raise kit.StudyError(f"{path}: ibias_ua must be a positive number")
    if not isinstance(saturated, list) or not all(isinstance(name, str) for name in saturated):
        raise kit.StudyError(f"{path}: saturated must be a list of device names")
    if len(set(saturated)) != len(saturated):
        raise kit.StudyError(f"{path}: saturated names a device twice")
    if not all(isinstance(reason, str) and reason.strip() for reason in exceptions.values()):
        raise kit.StudyError(f"{path}: every exception needs its reason")
    if not all(number(ratio) for ratio in ratios.values()):
        raise kit.StudyError(f"{path}: every ratio must be a positive number")
    both = set(saturated) & set(exceptions)
    if both:
        raise kit.StudyError(f"{path}: {', '.join(sorted(both))} both saturated and excepted")
    return ibias * 1e-6, set(saturated), exceptions, ratios


def check(devices, saturated, exceptions, ratios):
    """Refuse a data file that names a device the circuit lacks, or that leaves a MOSFET of the circuit out."""
    absent = sorted((saturated | set(exceptions) | set(ratios)) - set(devices))
    if absent:
        raise kit.StudyError(f"the data file names {', '.join(absent)}, not in the circuit")
    loose = sorted(set(devices) - saturated - set(exceptions))
    if loose:
        raise kit.StudyError(f"the circuit's {', '.join(loose)} is neither saturated nor an exception in the data file")


# runs

def short(name):
    """xsq.xma for n.xdut.xsq.xma.nsg13_lv_nmos, the last part being the kit's device inside its wrapper."""
    found = re.fullmatch(r"n\.xdut\.(.+)\.[^.]+", name)
    if not found:
        raise kit.StudyError(f"{name} is not a device of xdut")
    return found[1]


def instances(folder, corner):
    """ngspice names of the MOSFETs of xdut: the devices of the show table, named in full by the listing."""
    log = kit.run(OP_DECK, folder, corner, replace=[("print all", "listing e")])
    listed = re.findall(r"(?m)^\s*\d+ : (n\.xdut\.\S+)", log)
    names = []
    for shown in operating_point.devices(log):
        found = [name for name in listed if name.startswith(shown)]
        if len(found) != 1:
            raise kit.StudyError(f"{folder}: the show table's {shown} matches {len(found)} listed devices")
        names.append(found[0])
    if not names:
        raise kit.StudyError(f"{folder}: no MOSFET in the show table")
    return sorted(names)


def simulate(folder, corner, names):
    lines = "".join(f".save @{name}[ids] @{name}[vds] @{name}[vdss]\n" for name in names)
    kit.run(HERE / "headroom.sp", folder, corner, replace=[(SAVES, SAVES + lines)])


def quantity(vectors, name, field, path):
    # ngspice writes a saved device current as i(...) and every other quantity as v(...)
    kind = "i" if field == "ids" else "v"
    return raw.vector(vectors, f"{kind}(@{name}[{field}])", path)


def read(folder):
    """{device: {rest, window, current}} from the raw files of one corner."""
    rest_path, rest = raw.load(folder, "op.raw", "Operating Point")
    peak_path, peak = raw.load(folder, "tran.raw", "Transient Analysis")
    names = sorted(found[1] for found in map(re.compile(r"v\(@(\S+)\[vds\]\)").fullmatch, rest) if found)
    if not names:
        raise post.PostError(f"{rest_path}: no MOSFET quantities")
    time = raw.vector(peak, "time", peak_path)
    values = {}
    for name in names:
        vds, vdss, ids = (float(quantity(rest, name, field, rest_path)[0]) for field in ("vds", "vdss", "ids"))
        margin = margin_mv(quantity(peak, name, "vds", peak_path), quantity(peak, name, "vdss", peak_path))
        values[short(name)] = {"rest": float(margin_mv(vds, vdss)), "window": window_minimum(time, margin),
                               "current": abs(ids)}
    return values


# report

def list_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def tables(results, exceptions, ratios, ibias):
    corners = list(results)
    devices = sorted(results[corners[0]])
    rows = [["Device", *(f"Rest {corner}" for corner in corners), *(f"Window {corner}" for corner in corners)]]
    for device in devices:
        label = f"{device} (exception)" if device in exceptions else device
        rows.append([label, *(f"{results[corner][device]['rest']:.1f}" for corner in corners),
                     *(f"{results[corner][device]['window']:.1f}" for corner in corners)])
    margins = list_table("Vds minus Vdsat at rest and least over the settled window (mV)", rows)

    rows = [["Device", "Ratio to ibias", *(f"Error {corner} (%)" for corner in corners)]]
    for device in sorted(ratios):
        errors = (ratio_error_pct(results[corner][device]["current"], ratios[device], ibias) for corner in corners)
        rows.append([device, f"{ratios[device]:g}", *(f"{error:+.1f}" for error in errors)])
    source = f".. printed by studies/headroom/run.py --table rst at {', '.join(corners)}\n\n"
    return source + margins + "\n" + list_table("Mirrored currents against their ratios", rows)


def lines(results, saturated, ratios, ibias):
    for corner, devices in results.items():
        for device, values in sorted(devices.items()):
            print(f"{corner}.{device}.rest_margin_mv = {values['rest']:.1f}")
            print(f"{corner}.{device}.window_min_mv = {values['window']:.1f}")
            if device in ratios:
                print(f"{corner}.{device}.current_ua = {values['current'] * 1e6:.1f}")
                print(f"{corner}.{device}.ratio_error_pct = "
                      f"{ratio_error_pct(values['current'], ratios[device], ibias):.1f}")
        judged = {device: values for device, values in devices.items() if device in saturated}
        print(f"{corner}.worst_rest_device = {least({device: values['rest'] for device, values in judged.items()})[0]}")
        print(f"{corner}.worst_window_device = "
              f"{least({device: values['window'] for device, values in judged.items()})[0]}")
        errors = {device: ratio_error_pct(devices[device]["current"], ratio, ibias) for device, ratio in ratios.items()}
        if errors:
            print(f"{corner}.worst_ratio_device = {largest(errors)[0]}")

    found = misses(results, saturated, ratios, ibias)
    for device, texts in found.items():
        print(f"miss {device}: {'; '.join(texts)}")
    print(f"misses = {len(found)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0], epilog=EPILOG)
    parser.add_argument("--corners", nargs="+", choices=list(kit.CORNERS), default=list(kit.CORNERS))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "headroom")
    parser.add_argument("--data", type=Path, default=HERE / "ratios.toml", help="devices and ratios of the design")
    parser.add_argument("--reuse", action="store_true", help="read the raw files of an earlier run, no simulation")
    parser.add_argument("--table", choices=("rst",), help="print the design report's tables instead of the lines")
    args = parser.parse_args(argv)
    corners = list(dict.fromkeys(args.corners))
    ibias, saturated, exceptions, ratios = design(args.data)

    # names first, so that a stale data file fails before the transients
    if not args.reuse:
        names = instances(args.folder / "names", corners[0])
        check({short(name) for name in names}, saturated, exceptions, ratios)
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(lambda corner: simulate(args.folder / corner, corner, names), corners))

    results = {corner: read(args.folder / corner) for corner in corners}
    for corner in corners:
        if set(results[corner]) != set(results[corners[0]]):
            raise kit.StudyError(f"the raw files of {corner} and {corners[0]} hold different devices")
    check(set(results[corners[0]]), saturated, exceptions, ratios)

    if args.table:
        print(tables(results, exceptions, ratios, ibias), end="")
    else:
        lines(results, saturated, ratios, ibias)


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, post.PostError) as error:
        sys.exit(f"run.py: {error}")
