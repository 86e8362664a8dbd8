#!/usr/bin/env python3
"""Common-mode rejection from the raw files that benches/cmrr.sp writes.

usage: benches/cmrr.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

BEAT_HZ = 80e6
DRIVEN = (1980e6, 2060e6)
EARLY = (100e-9, 150e-9)
WINDOW = (150e-9, 200e-9)
# the differential beat must settle within 1%, and the common-mode beat within 0.3% of the
# differential one or 3% of itself, whichever is larger, which bounds the error of a reading
# at or below 20 dB to about 0.3 dB
DIFFERENTIAL_LIMIT = 0.01
COMMON_LIMIT = 0.003
COMMON_OWN_LIMIT = 0.03


class CmrrError(post.PostError):
    pass


def beat(folder, name, spans=(EARLY, WINDOW)):
    """Beat phasors at if_p, if_n over each window, by default the earlier and the later one."""
    path, vectors = raw.load(folder, name, "Transient Analysis")
    time = raw.vector(vectors, "time", path)
    intermediate = raw.vector(vectors, "v(xdut.if_p)", path) - raw.vector(vectors, "v(xdut.if_n)", path)
    return [tones.phasor(time, intermediate, BEAT_HZ, *span, driven=DRIVEN) for span in spans]


def figures(folder):
    """cmrr_db and the beats, or only settle_error when either beat has not settled."""
    differential_early, differential = beat(folder, "tran_dm.raw")
    common_early, common = beat(folder, "tran_cm.raw")
    if abs(differential) == 0:
        raise CmrrError("the differential drive gives no beat at if_p, if_n")
    if abs(common) == 0:
        raise CmrrError("the common-mode beat is exactly zero, which no circuit gives")
    allowed = max(COMMON_LIMIT * abs(differential), COMMON_OWN_LIMIT * abs(common))
    moved = max(abs(differential - differential_early) / (DIFFERENTIAL_LIMIT * abs(differential)),
                abs(common - common_early) / allowed)
    if moved >= 1:
        return {"settle_error": moved}
    return {"cmrr_db": 20 * math.log10(abs(differential) / abs(common)), "beat_dm_mv": abs(differential) * 1e3,
            "beat_cm_mv": abs(common) * 1e3}


def main(argv=None):
    return post.report("cmrr.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
