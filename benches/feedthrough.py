#!/usr/bin/env python3
"""Feedthrough rejection from the raw files that benches/feedthrough.sp writes.

usage: benches/feedthrough.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

IM3_HZ = 2140e6
INPUT_HZ = 2145e6
INPUT_V = 1e-3
DRIVEN = (1980e6, 2060e6)
EARLY = (100e-9, 150e-9)
LATE = (150e-9, 200e-9)
SETTLE_LIMIT = 0.01


class FeedthroughError(post.PostError):
    pass


def im3(folder):
    """IM3 phasors of the earlier and the later window."""
    path, vectors = raw.load(folder, "tran_peak.raw", "Transient Analysis")
    time = raw.vector(vectors, "time", path)
    output = raw.vector(vectors, "i(vop)", path) - raw.vector(vectors, "i(von)", path)
    return [tones.phasor(time, output, IM3_HZ, *span, driven=DRIVEN) for span in (EARLY, LATE)]


def feedthrough(folder):
    """Output current for the lone input, scaled to exactly 1 mV differential."""
    path, vectors = raw.load(folder, "ac_feedthrough.raw", "AC Analysis")
    index = raw.index(vectors, INPUT_HZ, path)
    drive = raw.vector(vectors, "v(rf_p)", path)[index] - raw.vector(vectors, "v(rf_n)", path)[index]
    if abs(drive) == 0:
        raise FeedthroughError(f"{path}: the input is not driven")
    output = raw.vector(vectors, "i(vop)", path)[index] - raw.vector(vectors, "i(von)", path)[index]
    return abs(output) * INPUT_V / abs(drive)


def figures(folder):
    early, late = im3(folder)
    settle = tones.settling(early, late)
    if settle >= SETTLE_LIMIT:
        return {"settle_error": settle}
    leak = feedthrough(folder)
    if leak == 0:
        raise FeedthroughError("the feedthrough is exactly zero, which no circuit gives")
    return {"ft_rej_db": 20 * math.log10(abs(late) / leak), "im3_ua": abs(late) * 1e6, "ft_ua": leak * 1e6,
            "settle_pct": settle * 100}


def main(argv=None):
    return post.report("feedthrough.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
