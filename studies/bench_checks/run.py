#!/usr/bin/env python3
"""One-off checks of the bench windows: cmrr's 80 ns run against a 200 ns run, and the blocking
windows read with and without the Hann weighting.

usage: studies/bench_checks/run.py [--seeds 20,7] [--folder build/bench_checks]
"""

import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(ROOT / "benches"))
import blocking  # noqa: E402
import cmrr  # noqa: E402
import kit  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

LONG = (("tran 10p 80n 0 10p", "tran 10p 200n 0 10p"),)


def beat(folder, name, window):
    plot, vectors = raw.read(Path(folder) / name)
    difference = vectors["v(xdut.if_p)"] - vectors["v(xdut.if_n)"]
    return abs(tones.phasor(vectors["time"], difference, cmrr.BEAT_HZ, *window, driven=cmrr.DRIVEN))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seeds", default="20,7", help="mismatch samples of the cmrr check")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bench_checks")
    args = parser.parse_args()

    # cmrr: the 80 ns run with its window from 30 ns against 200 ns with the window from 150 ns
    for seed in [int(seed) for seed in args.seeds.split(",")]:
        short = args.folder / f"cmrr_short_{seed}"
        long = args.folder / f"cmrr_long_{seed}"
        kit.run(ROOT / "benches" / "cmrr.sp", short, "tt", seed=seed)
        kit.run(ROOT / "benches" / "cmrr.sp", long, "tt", seed=seed, replace=LONG)
        values = []
        for folder, window in ((short, cmrr.WINDOW), (long, (150e-9, 200e-9))):
            values.append(20 * math.log10(beat(folder, "tran_dm.raw", window) / beat(folder, "tran_cm.raw", window)))
        print(f"cmrr_sample_{seed}_80ns_db = {values[0]:.3f}")
        print(f"cmrr_sample_{seed}_200ns_db = {values[1]:.3f}")
        print(f"cmrr_sample_{seed}_difference_db = {values[0] - values[1]:.3f}")

    # blocking at ss_hot: the settling test with and without the Hann weighting
    folder = args.folder / "blocking_ss_hot"
    kit.run(ROOT / "benches" / "blocking.sp", folder, "ss_hot")
    plot, vectors = raw.read(folder / "tran_peak.raw")
    time = vectors["time"]
    output = vectors["i(vop)"] - vectors["i(von)"]
    for name, hann in (("hann", True), ("plain", False)):
        early, late = (tones.phasor(time, output, blocking.IM3_HZ, *span, driven=blocking.DRIVEN, hann=hann)
                       for span in (blocking.EARLY, blocking.LATE))
        print(f"settle_{name}_pct = {abs(late - early) / abs(late) * 100:.3f}")
        print(f"im3_{name}_ua = {abs(late) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, raw.RawError, tones.ToneError) as error:
        sys.exit(f"run.py: {error}")
