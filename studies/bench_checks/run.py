#!/usr/bin/env python3
"""One-off checks of the benches: the cmrr beat read from 30, 150 and 350 ns of one 400 ns run,
the blocking windows read with and without the Hann weighting, and the blocking IM3 with and
without the replica squarer devices.

usage: studies/bench_checks/run.py [--seeds 13,3] [--folder build/bench_checks]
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
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

LONG = (("tran 10p 200n 0 10p", "tran 10p 400n 0 10p"),)
WITHOUT_REPLICAS = (("xrp rep_dp rep_gp 0 0 squarer_unit\nxrn rep_dn rep_gn 0 0 squarer_unit", "rrp rep_dp 0 1k\nrrn rep_dn 0 1k"),)
WINDOWS = {"plan_80ns": (30e-9, 80e-9), "bench_200ns": (150e-9, 200e-9), "long_400ns": (350e-9, 400e-9)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seeds", default="13,3", help="mismatch samples (seeds) of the cmrr check")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bench_checks")
    args = parser.parse_args()

    # cmrr: one 400 ns run a sample, read where the plan's 80 ns run, the bench's 200 ns run and a longer one end
    for seed in [int(seed) for seed in args.seeds.split(",")]:
        folder = args.folder / f"cmrr_{seed}"
        kit.run(ROOT / "benches" / "cmrr.sp", folder, "tt", seed=seed, replace=LONG)
        for name, window in WINDOWS.items():
            differential, = cmrr.beat(folder, "tran_dm.raw", (window,))
            common, = cmrr.beat(folder, "tran_cm.raw", (window,))
            value = 20 * math.log10(abs(differential) / abs(common))
            print(f"cmrr_sample_{seed}_{name}_db = {value:.3f}")

    # blocking at ss_hot: the settling test with and without the Hann weighting
    folder = args.folder / "blocking_ss_hot"
    kit.run(ROOT / "benches" / "blocking.sp", folder, "ss_hot")
    plot, vectors = raw.read(folder / "tran_peak.raw")
    time = vectors["time"]
    output = vectors["i(vop)"] - vectors["i(von)"]
    for name, hann in (("hann", True), ("plain", False)):
        early, late = (tones.phasor(time, output, blocking.IM3_HZ, *span, driven=blocking.DRIVEN, hann=hann)
                       for span in (blocking.EARLY, blocking.LATE))
        print(f"settle_{name}_pct = {tones.settling(early, late) * 100:.3f}")
        print(f"im3_{name}_ua = {abs(late) * 1e6:.4f}")

    # the replicas copy node voltages through controlled sources, so taking them out must not move the IM3
    bare = args.folder / "blocking_ss_hot_without_replicas"
    kit.run(ROOT / "benches" / "blocking.sp", bare, "ss_hot", replace=WITHOUT_REPLICAS)
    plot, vectors = raw.read(bare / "tran_peak.raw")
    alone = tones.phasor(vectors["time"], vectors["i(vop)"] - vectors["i(von)"], blocking.IM3_HZ, *blocking.LATE,
                         driven=blocking.DRIVEN)
    print(f"im3_without_replicas_ua = {abs(alone) * 1e6:.4f}")
    print(f"replica_effect_pct = {abs(alone - late) / abs(late) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, post.PostError) as error:
        sys.exit(f"run.py: {error}")
