#!/usr/bin/env python3
"""Squarer sizing sweep on the kit model.

usage: studies/squarer_sizing/sweep.py [--kit sg13g2|sky130] [--corners tt,ss_hot] [--jobs N] [--out FILE]
"""

import argparse
import itertools
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
import kit  # noqa: E402

RUNS = ROOT / "build" / "squarer_sizing"

CURRENTS_MA = [0.2, 0.25, 0.35, 0.5, 0.75, 1.0]
COUPLING_FF = [250, 300, 350, 400]
FINGER_WIDTH = 3.0

# device line, total widths and lengths (um), and the drain voltage that the cascode holds
KITS = {
    "sg13g2": dict(device="xm d g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}",
                   widths=[48, 72, 96, 144], lengths=[0.13, 0.18, 0.25], drain=0.3),
    # the sky130 models set scale=1u, so sizes carry no suffix and w is the total width of the nf fingers
    # 0.4 V keeps the drain 0.2 V above vdsat at 48 um / 0.25 um and 1 mA, and leaves 1.2 V of 1.62 V above it
    "sky130": dict(device="xm d g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}",
                   widths=[48, 96, 144], lengths=[0.15, 0.18, 0.25], drain=0.4),
}

# peak blocking at the pins, differential peak
TX_V = 0.178
CW_V = 0.020
BANDWIDTH_HZ = 3.84e6


def device(task):
    name, corner, width, length = task
    setup = KITS[name]
    folder = RUNS / f"{'' if name == 'sg13g2' else name + '_'}{corner}_w{width}_l{length}"
    values = dict(vds=setup["drain"], width=width, length=length, fingers=int(round(width / FINGER_WIDTH)))
    values["device"] = setup["device"].format(**values)
    kit.simulate((HERE / "curve.sp").read_text().format(**values), folder, corner, name="curve", kit=name)
    data = np.loadtxt(folder / "transfer.txt")
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 700:
        raise kit.StudyError(f"transfer curve in {folder} is garbled")
    vgs, current = data[:, 0], data[:, 1]

    rows = []
    for current_ma in CURRENTS_MA:
        target = current_ma * 1e-3
        if not current[0] < target < current[-1]:
            continue
        bias = float(np.interp(target, current, vgs))
        text = (HERE / "point.sp").read_text().format(vgs=f"{bias:.6f}", **values)
        log = kit.simulate(text, folder, corner, name="point", kit=name)
        cgg, sid = kit.printed(log, "cgg"), kit.printed(log, "sid")
        rows.append(dict(corner=corner, width=width, length=length, current_ma=current_ma, vgs=bias,
                         cgg=cgg, sid=sid, curve=(vgs, current)))
    return rows


def derivative(vgs, current, bias, order):
    step = vgs[1] - vgs[0]
    slope = np.gradient(current, step)
    if order == 2:
        slope = np.gradient(slope, step)
    return float(np.interp(bias, vgs, slope))


def cycle(vgs, current, bias, amplitude, points=256):
    """Mean current, mean slope and first Fourier term of the slope over one cycle of the TX swing."""
    theta = 2 * math.pi * np.arange(points) / points
    swing = bias + amplitude * np.cos(theta)
    slope = np.gradient(current, vgs[1] - vgs[0])
    mean_current = float(np.mean(np.interp(swing, vgs, current)))
    mean_slope = float(np.mean(np.interp(swing, vgs, slope)))
    first = float(2 * np.mean(np.interp(swing, vgs, slope) * np.cos(theta)))
    return mean_current, mean_slope, first


def two_tone(vgs, current, bias, tx, cw):
    """Beat and its second harmonic in the pair current, from the transfer curve, over one 50 ns window."""
    time = np.arange(20000) * 2.5e-12
    drive = tx * np.cos(2 * np.pi * 1980e6 * time) + cw * np.cos(2 * np.pi * 2060e6 * time)
    pair = np.interp(bias + drive, vgs, current) + np.interp(bias - drive, vgs, current)
    tone = [abs(2 * np.mean(pair * np.exp(-2j * np.pi * hz * time))) for hz in (80e6, 160e6)]
    return tone[0], tone[1] / tone[0]


def figures(row, coupling):
    vgs, current = row["curve"]
    bias = row["vgs"]
    gate = row["cgg"]
    share = coupling / (coupling + gate)
    input_capacitance = coupling + coupling * gate / (coupling + gate)
    gm = derivative(vgs, current, bias, 1)
    k = 0.5 * derivative(vgs, current, bias, 2)
    tx = share * TX_V / 2
    cw = share * CW_V / 2
    mean_current, mean_slope, first = cycle(vgs, current, bias, tx)
    beat, second = two_tone(vgs, current, bias, tx, cw)
    ratio = mean_slope / gm
    noise = row["sid"] * (2 * ratio + 2)
    inr = beat**2 / (2 * noise * BANDWIDTH_HZ * (1 + (TX_V / CW_V) ** 2))
    return dict(gm_ms=gm * 1e3, k=k * 1e3, k_eff=first / (2 * tx) * 1e3, cg_ff=gate * 1e15,
                cc_ff=coupling * 1e15, cin_ff=input_capacitance * 1e15, share=share,
                step_pct=100 * (mean_current / (row["current_ma"] * 1e-3) - 1), gm_ratio=ratio,
                beat_ua=beat * 1e6, second_pct=100 * second, inr_db=10 * math.log10(inr))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kit", choices=list(KITS), default="sg13g2")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    out = args.out or RUNS / ("sweep.txt" if args.kit == "sg13g2" else f"sweep_{args.kit}.txt")
    corners = args.corners.split(",")
    for corner in corners:
        if corner not in kit.KITS[args.kit]:
            sys.exit(f"sweep.py: unknown corner {corner} (known: {', '.join(kit.KITS[args.kit])})")

    setup = KITS[args.kit]
    tasks = list(itertools.product([args.kit], corners, setup["widths"], setup["lengths"]))
    with ProcessPoolExecutor(args.jobs) as pool:
        results = [row for rows in pool.map(device, tasks) for row in rows]

    columns = ["corner", "width", "length", "current_ma", "vgs", "gm_ms", "k", "k_eff", "cg_ff", "sid", "cc_ff",
               "cin_ff", "share", "step_pct", "gm_ratio", "beat_ua", "second_pct", "inr_db"]
    lines = [" ".join(columns)]
    for row in results:
        for coupling in COUPLING_FF:
            values = {**row, **figures(row, coupling * 1e-15)}
            lines.append(" ".join(f"{values[name]:.4g}" if isinstance(values[name], float) else str(values[name])
                                  for name in columns))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"sweep = {out}")


if __name__ == "__main__":
    try:
        main()
    except kit.StudyError as error:
        sys.exit(f"sweep.py: {error}")
