#!/usr/bin/env python3
"""Compression term of the ier row, measured with a two-tone TX leakage, against the bench's formula.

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

WINDOW = (0.2e-6, 1.2e-6)
DRIVEN = (1979e6, 1981e6, 2060e6)
LOW_POWER = 10 ** (-blocking.LOW_DB / 10)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=HERE.parents[1] / "build" / "ier_two_tone")
    args = parser.parse_args()
    folder = args.folder / args.corner

    # signed deviation of the bench's peak IM3 from the cubic extrapolation of its low run
    bench = folder / "bench"
    kit.run(HERE.parents[1] / "benches" / "blocking.sp", bench, args.corner)
    tone = blocking.conversion(bench)
    deviation = abs(tone["im3"]) / (abs(tone["im3_low"]) * 10 ** (3 * blocking.LOW_DB / 20))

    # the IM3 gain taken as 1 - b P in the TX power, so the low run carries a tenth of the loss
    loss = (1 - deviation) / (1 - LOW_POWER * deviation)
    predicted = (loss / 2) / (1 - 1.5 * loss)

    kit.run(HERE / "two_tone.sp", folder / "two_tone", args.corner)
    plot, vectors = raw.read(folder / "two_tone" / "two_tone.raw")
    time = vectors["time"]
    output = vectors["i(vop)"] - vectors["i(von)"]

    def amplitude(hertz):
        return abs(tones.phasor(time, output, hertz, *WINDOW, driven=DRIVEN))

    main_pair = math.hypot(amplitude(2139e6), amplitude(2141e6))
    side_pair = math.hypot(amplitude(2137e6), amplitude(2143e6))
    far_pair = math.hypot(amplitude(2135e6), amplitude(2145e6))
    measured = side_pair / main_pair

    # the formula's error power for this envelope (variance 0.5), all of the regrowth counted
    formula = 0.5 * (1 - 10 ** (-abs(20 * math.log10(deviation)) / 20)) ** 2
    print(f"corner = {args.corner}")
    print(f"bench_deviation_db = {20 * math.log10(deviation):.4f}")
    print(f"gain_loss_at_peak = {loss:.5f}")
    print(f"predicted_sideband_db = {20 * math.log10(abs(predicted)):.2f}")
    print(f"measured_sideband_db = {20 * math.log10(measured):.2f}")
    print(f"fifth_sideband_db = {20 * math.log10(far_pair / main_pair):.2f}")
    print(f"im3_two_tone_ua = {main_pair * 1e6:.4f}")
    print(f"formula_error_db = {10 * math.log10(formula):.2f}")
    print(f"sideband_error_db = {10 * math.log10(2 * measured**2):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, post.PostError) as error:
        sys.exit(f"run.py: {error}")
