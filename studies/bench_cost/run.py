#!/usr/bin/env python3
"""CPU time of one run of each generator bench at every corner, one ngspice process pinned to one core.

usage: studies/bench_cost/run.py [--core 0] [--folder build/bench_cost]
"""

import argparse
import os
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import kit  # noqa: E402

BENCHES = ("blocking", "cmrr", "feedthrough", "ifresp", "input")
# runs of each bench in one signoff run of ctg_sg13g2, from its rows: corners, and mismatch samples at tt
RUNS = {"blocking": (3, 0), "cmrr": (3, 20), "feedthrough": (0, 20), "ifresp": (3, 0), "input": (3, 0)}
FAULT_RUNS = {"cmrr": 3}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--core", type=int, default=0)
    parser.add_argument("--folder", type=Path, default=HERE.parents[1] / "build" / "bench_cost")
    args = parser.parse_args()
    os.sched_setaffinity(0, {args.core})
    seconds = {}
    for bench in BENCHES:
        for corner in kit.CORNERS:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            kit.run(HERE.parents[1] / "benches" / f"{bench}.sp", args.folder / bench / corner, corner)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            seconds[bench, corner] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            print(f"{bench}.{corner}_s = {seconds[bench, corner]:.1f}")
    total = 0.0
    for bench in BENCHES:
        corners, samples = RUNS[bench]
        cost = corners / 3 * sum(seconds[bench, corner] for corner in kit.CORNERS) + samples * seconds[bench, "tt"]
        cost += FAULT_RUNS.get(bench, 0) / 3 * sum(seconds[bench, corner] for corner in kit.CORNERS)
        total += cost
        print(f"{bench}.runs = {corners + samples + FAULT_RUNS.get(bench, 0)}")
        print(f"{bench}.core_minutes = {cost / 60:.2f}")
    print(f"total.core_minutes = {total / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except kit.StudyError as error:
        sys.exit(f"run.py: {error}")
