#!/usr/bin/env python3
"""Common-mode rejection from the raw files that benches/cmrr.sp writes.

usage: benches/cmrr.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import raw  # noqa: E402
import tones  # noqa: E402

BEAT_HZ = 80e6
DRIVEN = (1980e6, 2060e6)
WINDOW = (150e-9, 200e-9)


class CmrrError(ValueError):
    pass


def beat(folder, name):
    path = Path(folder) / name
    plot, vectors = raw.read(path)
    if not plot.startswith("Transient Analysis"):
        raise CmrrError(f"{path}: holds the plot '{plot}', not a transient")
    time = raw.vector(vectors, "time", path)
    intermediate = raw.vector(vectors, "v(xdut.if_p)", path) - raw.vector(vectors, "v(xdut.if_n)", path)
    return abs(tones.phasor(time, intermediate, BEAT_HZ, *WINDOW, driven=DRIVEN))


def figures(folder):
    differential = beat(folder, "tran_dm.raw")
    common = beat(folder, "tran_cm.raw")
    if differential == 0:
        raise CmrrError("the differential drive gives no beat at if_p, if_n")
    if common == 0:
        raise CmrrError("the common-mode beat is exactly zero, which no circuit gives")
    return {"cmrr_db": 20 * math.log10(differential / common), "beat_dm_mv": differential * 1e3,
            "beat_cm_mv": common * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmrr.py: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except (raw.RawError, tones.ToneError, CmrrError) as error:
        print(f"cmrr.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
