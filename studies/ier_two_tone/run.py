#!/usr/bin/env python3
"""Compression error of the ier row from a two-tone TX leakage 2 MHz apart, against the blocking bench.

usage: studies/ier_two_tone/run.py [--corner tt] [--folder build/ier_two_tone]
"""

import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import blocking  # noqa: E402
import kit  # noqa: E402
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

# a 1 us window is one period of the envelope of two tones 2 MHz apart
DELTA_HZ = 2e6
WINDOW = (0.2e-6, 1.2e-6)
DRIVEN = (blocking.TX_HZ - DELTA_HZ / 2, blocking.TX_HZ + DELTA_HZ / 2, blocking.CW_HZ)
INNER_HZ = (blocking.IM3_HZ - DELTA_HZ / 2, blocking.IM3_HZ + DELTA_HZ / 2)
OUTER_HZ = (blocking.IM3_HZ - 3 * DELTA_HZ / 2, blocking.IM3_HZ + 3 * DELTA_HZ / 2)
LOW_POWER = 10 ** (-blocking.LOW_DB / 10)
AGREEMENT_DB = 0.5


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=HERE.parents[1] / "build" / "ier_two_tone")
    args = parser.parse_args()
    folder = args.folder / args.corner

    # the bench's own figures, and the signed deviation of its peak IM3 from the cubic extrapolation of its low run
    bench = folder / "bench"
    kit.run(HERE.parents[1] / "benches" / "blocking.sp", bench, args.corner)
    figures = blocking.figures(bench)
    if "inr_db" not in figures:
        raise kit.StudyError(f"the blocking bench did not settle: {figures}")
    tone = blocking.conversion(bench)
    deviation = abs(tone["im3"]) / (abs(tone["im3_low"]) * 10 ** (3 * blocking.LOW_DB / 20))

    # the earlier formula took the IM3 gain as 1 - b P in the TX power, so the low run carries a tenth of the loss
    loss = (1 - deviation) / (1 - LOW_POWER * deviation)
    predicted = (loss / 2) / (1 - 1.5 * loss)
    formula = 0.5 * (1 - 10 ** (-abs(20 * math.log10(deviation)) / 20)) ** 2

    kit.run(HERE / "two_tone.sp", folder / "two_tone", args.corner)
    path = folder / "two_tone" / "two_tone.raw"
    _, vectors = raw.read(path)
    time = raw.vector(vectors, "time", path)
    output = raw.vector(vectors, "i(vop)", path) - raw.vector(vectors, "i(von)", path)

    def power(frequencies):
        return sum(abs(tones.phasor(time, output, hertz, *WINDOW, driven=DRIVEN)) ** 2 for hertz in frequencies)

    outer = power(OUTER_HZ) / power(INNER_HZ)
    error, ier_db = blocking.interference_to_error(10 ** (figures["inr_db"] / 10), outer)

    print(f"corner = {args.corner}")
    print(f"ier_outer_db = {10 * math.log10(outer):.2f}")
    print(f"ier_error_db = {10 * math.log10(error):.2f}")
    print(f"inr_db = {figures['inr_db']:.2f}")
    print(f"ier_db = {ier_db:.2f}")

    # the earlier finding: the formula's error against twice the outer pair's power, both for this envelope
    print(f"bench_deviation_db = {20 * math.log10(deviation):.4f}")
    print(f"predicted_sideband_db = {20 * math.log10(abs(predicted)):.2f}")
    print(f"formula_error_db = {10 * math.log10(formula):.2f}")
    print(f"sideband_error_db = {10 * math.log10(2 * outer):.2f}")

    if "ier_db" not in figures:
        withheld = ", ".join(name for name in figures if name.endswith("_error"))
        raise kit.StudyError(f"the bench printed no ier_db ({withheld}), so there is nothing to compare")
    difference = figures["ier_db"] - ier_db
    print(f"bench_ier_db = {figures['ier_db']:.2f}")
    print(f"ier_difference_db = {difference:.2f}")
    if abs(difference) > AGREEMENT_DB:
        raise kit.StudyError(f"the bench's ier_db and this study's differ by {difference:.2f} dB, "
                             f"more than {AGREEMENT_DB} dB")


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, post.PostError) as error:
        sys.exit(f"run.py: {error}")
