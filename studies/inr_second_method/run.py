#!/usr/bin/env python3
"""Interference to noise by transient noise, against the blocking bench's method, at one corner.

usage: studies/inr_second_method/run.py [--corner tt] [--folder build/inr_second_method] [--reuse]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parents[1] / "benches"))
import blocking  # noqa: E402
import kit  # noqa: E402
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

STEP = 20e-12
WINDOW = (0.2e-6, 4.2e-6)
BAND_HZ = 19e6
GUARD_BINS = 3


def density(na):
    """One-sided density of a trnoise source of rms na held for STEP."""
    return 2 * na**2 * STEP


def amplitude(target):
    return math.sqrt(target / (2 * STEP))


def spectrum(time, signal, start, stop):
    """One-sided density of a record over a window, through a Hann window."""
    indices, step = tones.window(time, start, stop)
    samples = np.asarray(signal)[indices] - np.mean(np.asarray(signal)[indices])
    weight = np.hanning(len(samples) + 1)[:-1]
    transform = np.fft.rfft(samples * weight)
    frequency = np.fft.rfftfreq(len(samples), step)
    return frequency, 2 * np.abs(transform) ** 2 * step / np.sum(weight**2)


def band_density(frequency, power, centre):
    """Mean density within BAND_HZ of the centre, leaving out the tone bin and its neighbours."""
    resolution = frequency[1] - frequency[0]
    offset = np.abs(frequency - centre)
    chosen = (offset <= BAND_HZ) & (offset > GUARD_BINS * resolution * 1.01)
    if np.count_nonzero(chosen) < 20:
        raise kit.StudyError("too few bins in the noise band")
    return float(np.mean(power[chosen])), int(np.count_nonzero(chosen))


def calibrate(folder, run):
    """Check the trnoise density formula on a one-ohm load."""
    na = 1e-3
    run(HERE / "calibrate.sp", folder / "calibrate", "tt", replace=(("na=1m", f"na={na}"),))
    plot, vectors = raw.read(folder / "calibrate" / "calibrate.raw")
    frequency, power = spectrum(vectors["time"], vectors["v(load)"], 0.2e-6, 2e-6)
    chosen = (frequency > 100e6) & (frequency < 3e9)
    return float(np.mean(power[chosen])) / density(na)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=HERE.parents[1] / "build" / "inr_second_method")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder")
    args = parser.parse_args()
    folder = args.folder / args.corner
    run = (lambda *arguments, **options: None) if args.reuse else kit.run

    # the bench's own figures at this corner
    bench = folder / "bench"
    run(HERE.parents[1] / "benches" / "blocking.sp", bench, args.corner)
    figures = blocking.figures(bench)
    if "inr_db" not in figures:
        raise kit.StudyError(f"the blocking bench did not settle: {figures}")
    tone = blocking.conversion(bench)
    noise = blocking.noise(bench)
    ratio = blocking.gm_ratio(tone, blocking.operating_point(bench))
    if_80, if_160, carried = blocking.carried_noise(tone, noise, ratio)
    inr_carried = abs(tone["im3"]) ** 2 / 2 / (blocking.BANDWIDTH_HZ * carried)

    # transfers from the test currents to if_p, if_n
    run(HERE / "transfer.sp", folder / "transfer", args.corner)
    plot, squarer = raw.read(folder / "transfer" / "transfer_squarer.raw")
    plot, intermediate = raw.read(folder / "transfer" / "transfer_if.raw")
    squarer_z = np.abs(squarer["v(xdut.if_p)"] - squarer["v(xdut.if_n)"])
    if_z = np.abs(intermediate["v(xdut.if_p)"] - intermediate["v(xdut.if_n)"])
    squarer_density = if_160 / squarer_z[2] ** 2
    if_density = noise["lower_160"] / if_z[0] ** 2

    # transient noise under peak blocking
    gain = calibrate(folder, run)
    values = (("squarer_na=1p", f"squarer_na={amplitude(squarer_density):.6g}"),
              ("if_na=1p", f"if_na={amplitude(if_density):.6g}"))
    run(HERE / "noise.sp", folder / "noise", args.corner, replace=values)
    plot, vectors = raw.read(folder / "noise" / "noise_tran.raw")
    time = vectors["time"]
    output = vectors["i(vop)"] - vectors["i(von)"]
    im3 = abs(tones.phasor(time, output, blocking.IM3_HZ, *WINDOW, driven=blocking.DRIVEN))
    frequency, power = spectrum(time, output, *WINDOW)
    measured, bins = band_density(frequency, power, blocking.IM3_HZ)
    offset = np.abs(frequency - blocking.IM3_HZ)
    inner = float(np.mean(power[(offset <= BAND_HZ / 2) & (offset > GUARD_BINS * 0.25e6 * 1.01)]))
    outer = float(np.mean(power[(offset > BAND_HZ / 2) & (offset <= BAND_HZ)]))
    inr_transient = im3**2 / 2 / (measured * blocking.BANDWIDTH_HZ)

    print(f"corner = {args.corner}")
    print(f"trnoise_density_ratio = {gain:.4g}")
    print(f"bench_inr_db = {figures['inr_db']:.3f}")
    print(f"bench_inr_carried_db = {10 * math.log10(inr_carried):.3f}")
    print(f"transient_inr_db = {10 * math.log10(inr_transient):.3f}")
    print(f"difference_db = {10 * math.log10(inr_transient / inr_carried):.3f}")
    print(f"bench_im3_ua = {abs(tone['im3']) * 1e6:.4f}")
    print(f"transient_im3_ua = {im3 * 1e6:.4f}")
    print(f"if_density_80_nv = {math.sqrt(if_80) * 1e9:.3f}")
    print(f"if_density_160_nv = {math.sqrt(if_160) * 1e9:.3f}")
    print(f"injected_density_80_nv = {math.sqrt(squarer_density) * squarer_z[0] * 1e9:.3f}")
    print(f"lower_density_160_nv = {math.sqrt(noise['lower_160']) * 1e9:.3f}")
    print(f"lower_density_4120_nv = {math.sqrt(noise['lower_4120']) * 1e9:.3f}")
    print(f"injected_lower_4120_nv = {math.sqrt(if_density) * if_z[2] * 1e9:.3f}")
    print(f"noise_bins = {bins}")
    print(f"inner_over_outer_db = {10 * math.log10(inner / outer):.3f}")
    print(f"output_density_pa = {math.sqrt(measured) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.StudyError, post.PostError) as error:
        sys.exit(f"run.py: {error}")
