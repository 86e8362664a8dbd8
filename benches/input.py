#!/usr/bin/env python3
"""Input capacitance and conductance from the raw file that benches/input.sp writes.

usage: benches/input.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import raw  # noqa: E402

FREQUENCY_HZ = 2140e6


class InputError(post.PostError):
    pass


def admittances(folder):
    """Admittance of each input, the current into the pin over the pin voltage."""
    path, vectors = raw.load(folder, "ac_input.raw", "AC Analysis")
    index = raw.index(vectors, FREQUENCY_HZ, path)
    result = {}
    for pin in ("p", "n"):
        voltage = raw.vector(vectors, f"v(rf_{pin})", path)[index]
        if voltage == 0:
            raise InputError(f"{path}: rf_{pin} is not driven")
        # ngspice gives a source's current from its + terminal through it, so the pin draws the negative
        result[pin] = -raw.vector(vectors, f"i(vr{pin})", path)[index] / voltage
    return result


def figures(folder):
    found = admittances(folder)
    omega = 2 * math.pi * FREQUENCY_HZ
    capacitance = {pin: value.imag / omega for pin, value in found.items()}
    conductance = {pin: value.real for pin, value in found.items()}
    return {
        "cin_p_ff": capacitance["p"] * 1e15,
        "cin_n_ff": capacitance["n"] * 1e15,
        "cin_ff": max(capacitance.values()) * 1e15,
        "gin_p_us": conductance["p"] * 1e6,
        "gin_n_us": conductance["n"] * 1e6,
        "gin_us": max(conductance.values()) * 1e6,
    }


def main(argv=None):
    return post.report("input.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
