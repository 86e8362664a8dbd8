#!/usr/bin/env python3
"""Squarer pair checks against hand calculations: gate share of the pin level, and DC rise over beat.

usage: studies/squarer_checks/run.py [--corner tt] [--folder build/squarer_checks]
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

TX_V = blocking.TX_V
CW_V = blocking.CW_V
WINDOW = blocking.LATE
DRIVEN = blocking.DRIVEN
# cap_cmim: 1.5 fF/um2 and 40 aF/um of perimeter at the typical corner
MIM_AREA = 1.5e-15
MIM_PERIMETER = 40e-18
COUPLING_UM = 14.2
# rppd end capacitance of the first 48 um bias segment: half its area at 90 aF/um2, half its perimeter at 25 aF/um
BIAS_END = 90e-18 * 0.5 * (48.0 + 0.86) * 0.5 + 25e-18 * (48.0 + 0.86 + 0.5)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=HERE.parents[1] / "build" / "squarer_checks")
    # the squarer's gate voltage at tt in the operating-point study
    parser.add_argument("--bias", type=float, default=0.4615, help="gate bias that sets the rest current")
    args = parser.parse_args()
    folder = args.folder / args.corner
    log = kit.run(HERE / "pair.sp", folder, args.corner,
                  replace=(("vsq 0 0.4615", f"vsq 0 {args.bias}"), ("gm 0 dc 0.4615", f"gm 0 dc {args.bias}")))

    # gate share: coupling capacitor against the gate capacitance of one main device
    coupling = MIM_AREA * COUPLING_UM**2 + MIM_PERIMETER * 4 * COUPLING_UM
    gate = kit.printed(log, "cgg") + BIAS_END
    hand = coupling / (coupling + gate)

    plot, vectors = raw.read(folder / "pair.raw")
    time = vectors["time"]
    current = -vectors["i(vd)"]
    gate_tx = abs(tones.phasor(time, vectors["v(g_p)"], blocking.TX_HZ, *WINDOW, driven=DRIVEN))
    beat = abs(tones.phasor(time, current, blocking.BEAT_HZ, *WINDOW, driven=DRIVEN))
    rise = tones.mean(time, current, *WINDOW) - kit.printed(log, "id_rest")

    # square law: mean rise k(a2 + c2) over beat 2kac, a and c the single-ended gate amplitudes
    ratio_hand = (TX_V**2 + CW_V**2) / (2 * TX_V * CW_V)
    print(f"corner = {args.corner}")
    print(f"rest_current_ua = {kit.printed(log, 'id_rest') * 1e6:.2f}")
    print(f"coupling_ff = {coupling * 1e15:.2f}")
    print(f"gate_node_ff = {gate * 1e15:.2f}")
    print(f"share_hand = {hand:.4f}")
    print(f"share_ac = {kit.printed(log, 'share_ac'):.4f}")
    print(f"share_transient = {gate_tx / (TX_V / 2):.4f}")
    print(f"share_error_db = {20 * math.log10(gate_tx / (TX_V / 2) / hand):.3f}")
    print(f"rise_ua = {rise * 1e6:.3f}")
    print(f"beat_ua = {beat * 1e6:.3f}")
    print(f"rise_over_beat = {rise / beat:.3f}")
    print(f"rise_over_beat_hand = {ratio_hand:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, post.PostError) as error:
        sys.exit(f"run.py: {error}")
