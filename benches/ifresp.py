#!/usr/bin/env python3
"""Figures of the interstage response from the raw files that benches/ifresp.sp writes.

usage: benches/ifresp.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import raw  # noqa: E402

MIDBAND_HZ = 157.5e6
BEAT_HZ = 80e6
DC_IM2_HZ = 4e6
SUM_HZ = 4040e6
BAND_HZ = (65e6, 250e6)
POINTS = {"ac_4.raw": DC_IM2_HZ, "ac_80.raw": BEAT_HZ, "ac_157.raw": MIDBAND_HZ, "ac_4040.raw": SUM_HZ}


class ResponseError(post.PostError):
    pass


def difference(vectors, first, second, path):
    return raw.vector(vectors, first, path) - raw.vector(vectors, second, path)


def response(folder, name, output=("v(xdut.if_p)", "v(xdut.if_n)")):
    """Frequencies and the complex ratio of an output pair to sq_main minus sq_dummy."""
    path, vectors = raw.load(folder, name, "AC Analysis")
    frequency = np.real(raw.vector(vectors, "frequency", path))
    drive = difference(vectors, "v(xdut.sq_main)", "v(xdut.sq_dummy)", path)
    if np.any(np.abs(drive) == 0):
        raise ResponseError(f"{path}: sq_main minus sq_dummy is zero, so nothing was driven")
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ResponseError(f"{path}: needs three or more rising frequency points")
    return frequency, difference(vectors, *output, path) / drive


def delay(frequency, ratio):
    """Group delay at each point, from the unwrapped phase."""
    phase = np.unwrap(np.angle(ratio))
    return -np.gradient(phase, 2 * np.pi * frequency)


def point(folder, name, hertz):
    """Gain and group delay at the middle of a three-point sweep centred on the frequency."""
    frequency, ratio = response(folder, name)
    middle = len(frequency) // 2
    if len(frequency) != 3 or not math.isclose(frequency[middle], hertz, rel_tol=1e-6):
        raise ResponseError(f"{Path(folder) / name}: is not three points centred on {hertz / 1e6:g} MHz")
    return abs(ratio[middle]), float(delay(frequency, ratio)[middle])


def edge(frequency, magnitude, level, start, direction):
    """First frequency, walking from the start index in one direction, where the magnitude falls to the level."""
    index = start
    while 0 <= index + direction < len(frequency):
        following = index + direction
        if magnitude[following] < level <= magnitude[index]:
            low, high = np.log(frequency[index]), np.log(frequency[following])
            share = (magnitude[index] - level) / (magnitude[index] - magnitude[following])
            return float(np.exp(low + share * (high - low)))
        index = following
    raise ResponseError("the response does not fall 3 dB below its midband gain within the sweep")


def figures(folder):
    found = {name: point(folder, name, hertz) for name, hertz in POINTS.items()}
    midband, midband_delay = found["ac_157.raw"]
    if midband <= 0:
        raise ResponseError("the midband gain is zero")

    frequency, ratio = response(folder, "ac_wide.raw")
    magnitude = np.abs(ratio)
    centre = int(np.argmin(np.abs(frequency - MIDBAND_HZ)))
    level = midband / math.sqrt(2)
    low = edge(frequency, magnitude, level, centre, -1)
    high = edge(frequency, magnitude, level, centre, 1)

    band, band_ratio = response(folder, "ac_band.raw")
    inside = (band >= BAND_HZ[0]) & (band <= BAND_HZ[1])
    if not np.any(inside):
        raise ResponseError("the band sweep holds no point between 65 and 250 MHz")
    largest = float(np.max(delay(band, band_ratio)[inside]))

    # balun coupling corner against its value at 157.5 MHz, and the time constant that the settling rule assumes
    _, coupling = response(folder, "ac_wide.raw", ("v(xdut.xbal.bg_p)", "v(xdut.xbal.bg_n)"))
    corner = edge(frequency, np.abs(coupling), abs(coupling[centre]) / math.sqrt(2), centre, -1)

    return {
        "gain_db": 20 * math.log10(midband),
        "f_low_mhz": low / 1e6,
        "f_high_mhz": high / 1e6,
        "rej_4mhz_db": 20 * math.log10(midband / found["ac_4.raw"][0]),
        "rej_4040mhz_db": 20 * math.log10(midband / found["ac_4040.raw"][0]),
        "gd_ns": midband_delay * 1e9,
        "gd_80mhz_ns": found["ac_80.raw"][1] * 1e9,
        "gd_max_ns": largest * 1e9,
        "gain_80mhz_db": 20 * math.log10(found["ac_80.raw"][0]),
        "balun_corner_mhz": corner / 1e6,
        "balun_tau_ns": 1e9 / (2 * math.pi * corner),
    }


def main(argv=None):
    return post.report("ifresp.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
