#!/usr/bin/env python3
"""Figures of the blocking bench from the raw files that benches/blocking.sp writes.

usage: benches/blocking.py [FOLDER]   (default $SIGNOFF_DIR)
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ifresp  # noqa: E402
import post  # noqa: E402
import raw  # noqa: E402
import tones  # noqa: E402

TX_HZ = 1980e6
CW_HZ = 2060e6
IM3_HZ = 2 * CW_HZ - TX_HZ
BEAT_HZ = CW_HZ - TX_HZ
TX_IMAGE_HZ = TX_HZ - BEAT_HZ
TX_V = 0.178
CW_V = 0.020
LOW_DB = 10.0
BANDWIDTH_HZ = 3.84e6
EARLY = (100e-9, 150e-9)
LATE = (150e-9, 200e-9)
SETTLE_LIMIT = 0.01
SQUARER_DEVICES = (r"\.xsq\.xma\d*\.", r"\.xsq\.xmb\d*\.")
GATE_LINES = (r"\.xsq\.xrp\d+\.", r"\.xsq\.xrn\d+\.")

# two-tone TX run at 1980 MHz and delta above it, so that every tone and product lies on a grid of delta and a
# window of one envelope period holds whole periods of all of them
DELTA_HZ = 2e6
PAIR_HZ = (TX_HZ, TX_HZ + DELTA_HZ)
INNER_HZ = (IM3_HZ - DELTA_HZ, IM3_HZ)
OUTER_HZ = (IM3_HZ - 2 * DELTA_HZ, IM3_HZ + DELTA_HZ)
ENVELOPE_PERIOD = 1 / DELTA_HZ
TWO_EARLY = (200e-9, 200e-9 + ENVELOPE_PERIOD)
TWO_LATE = (200e-9 + ENVELOPE_PERIOD, 200e-9 + 2 * ENVELOPE_PERIOD)
TWO_DRIVEN = (*PAIR_HZ, CW_HZ)
DRIVE_TOLERANCE = 0.01
FLAT_HZ = (BEAT_HZ - 3 * DELTA_HZ / 2, BEAT_HZ + 3 * DELTA_HZ / 2)
FLAT_LIMIT_DB = 0.5

# normalised envelope power variance of the two tones and of the WCDMA TX leakage, and the share of its regrowth
# in the channel
TWO_TONE_VARIANCE = 0.5
ENVELOPE_VARIANCE = 0.1
IN_CHANNEL = 0.6
LOWER_PAIR = (r"\.xgil\.xml1\.", r"\.xgil\.xml2\.", r"\.xgil\.xrs1\.", r"\.xgil\.xrs2\.")
DRIVEN = (TX_HZ, CW_HZ)


class BenchError(post.PostError):
    pass


def contribution(vectors, pattern, path):
    """Summed noise density of the devices whose names hold the pattern.

    A device's total is the vector whose name no other contribution extends by '_' and a part name.
    """
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    chosen = [name for name in totals if re.search(pattern, name)]
    if not chosen:
        raise BenchError(f"{path}: no noise contribution of a device matching '{pattern}'")
    return sum(np.abs(vectors[name]) ** 2 for name in chosen)


PLOTS = {"noise": "Noise Spectral Density Curves", "ac": "AC Analysis", "tran": "Transient Analysis", "op": "Operating Point"}


def load(folder, name):
    return raw.load(folder, name, PLOTS[re.match(r"[a-z]+", name)[0]])


def conversion(folder):
    path, peak = load(folder, "tran_peak.raw")
    time = raw.vector(peak, "time", path)
    output = raw.vector(peak, "i(vop)", path) - raw.vector(peak, "i(von)", path)
    intermediate = raw.vector(peak, "v(xdut.if_p)", path) - raw.vector(peak, "v(xdut.if_n)", path)

    def phasor(signal, frequency, span):
        return tones.phasor(time, signal, frequency, *span, driven=DRIVEN)

    found = {"early": phasor(output, IM3_HZ, EARLY), "im3": phasor(output, IM3_HZ, LATE),
             "tx_image": phasor(output, TX_IMAGE_HZ, LATE), "beat": phasor(intermediate, BEAT_HZ, LATE)}

    # supply current, counting what enters the outputs
    into_vdd = -tones.mean(time, raw.vector(peak, "i(vsup)", path), *LATE)
    into_outputs = -tones.mean(time, raw.vector(peak, "i(vop)", path) + raw.vector(peak, "i(von)", path), *LATE)
    found["idd"] = into_vdd + into_outputs
    found["iout"] = into_outputs

    # squarer gate tones and the balun gate offset
    gate = raw.vector(peak, "v(xdut.xsq.g_p)", path)
    found["gate_tx"] = abs(phasor(gate, TX_HZ, LATE))
    found["gate_cw"] = abs(phasor(gate, CW_HZ, LATE))
    balun = raw.vector(peak, "v(xdut.xbal.bg_p)", path) - raw.vector(peak, "v(xdut.xbal.bg_n)", path)
    found["balun_dc"] = tones.mean(time, balun, *LATE)

    # mean transconductance of the replica squarer device over the TX swing
    replica = raw.vector(peak, "i(vrp)", path) - raw.vector(peak, "i(vrn)", path)
    found["replica_mean"] = tones.mean(time, replica, *LATE)

    path, low = load(folder, "tran_low.raw")
    output = raw.vector(low, "i(vop)", path) - raw.vector(low, "i(von)", path)
    time = raw.vector(low, "time", path)
    found["early_low"] = tones.phasor(time, output, IM3_HZ, *EARLY, driven=DRIVEN)
    found["im3_low"] = tones.phasor(time, output, IM3_HZ, *LATE, driven=DRIVEN)
    return found


def noise(folder):
    path, vectors = load(folder, "noise_if.raw")
    total = np.abs(raw.vector(vectors, "onoise_spectrum", path)) ** 2
    squarer = sum(contribution(vectors, pattern, path) for pattern in SQUARER_DEVICES)
    lines = sum(contribution(vectors, pattern, path) for pattern in GATE_LINES)
    found = {}
    for hz in (80, 160):
        point = raw.index(vectors, hz * 1e6, path)
        found[f"if_{hz}"] = (total[point], squarer[point], lines[point])

    path, vectors = load(folder, "noise_out.raw")
    found["out"] = np.abs(raw.vector(vectors, "onoise_spectrum", path))[raw.index(vectors, IM3_HZ, path)] ** 2

    path, vectors = load(folder, "noise_lower.raw")
    lower = sum(contribution(vectors, pattern, path) for pattern in LOWER_PAIR)
    transfer_path, transfer = load(folder, "ac_lower.raw")
    gain = (raw.vector(transfer, "v(xdut.xgil.d_p)", transfer_path) - raw.vector(transfer, "v(xdut.xgil.d_n)", transfer_path)) / (
        raw.vector(transfer, "v(xdut.if_p)", transfer_path) - raw.vector(transfer, "v(xdut.if_n)", transfer_path))
    for hz in (160, 4120):
        found[f"lower_{hz}"] = lower[raw.index(vectors, hz * 1e6, path)] / abs(gain[raw.index(transfer, hz * 1e6, transfer_path)]) ** 2
    return found


def two_tone(folder):
    """Inner and outer pair phasors at 2140 MHz of the two-tone run, the inner pair in both windows."""
    path, vectors = load(folder, "tran_two.raw")
    time = raw.vector(vectors, "time", path)

    # the products of the run lie in neighbouring bins, so every tone is read with a plain window, which a
    # whole number of periods makes exact
    drive = raw.vector(vectors, "v(rf_p)", path) - raw.vector(vectors, "v(rf_n)", path)
    level = TX_V / math.sqrt(2)
    for hertz, expected in ((PAIR_HZ[0], level), (PAIR_HZ[1], level)):
        found = abs(tones.phasor(time, drive, hertz, *TWO_LATE, driven=TWO_DRIVEN, hann=False))
        if abs(found - expected) > DRIVE_TOLERANCE * level:
            raise BenchError(f"{path}: the drive holds {found * 1e3:.4g} mV at {hertz / 1e6:g} MHz, "
                             f"not {expected * 1e3:.4g} mV")

    output = raw.vector(vectors, "i(vop)", path) - raw.vector(vectors, "i(von)", path)

    def phasors(frequencies, span):
        return [tones.phasor(time, output, hertz, *span, driven=TWO_DRIVEN, hann=False) for hertz in frequencies]

    return {"inner_early": phasors(INNER_HZ, TWO_EARLY), "inner": phasors(INNER_HZ, TWO_LATE),
            "outer": phasors(OUTER_HZ, TWO_LATE)}


def flatness(folder):
    """The larger deviation in dB of the interstage gain at 80 MHz and three halves of delta either side from its
    gain at 80 MHz."""
    path = Path(folder) / "ac_flat.raw"
    frequency, ratio = ifresp.response(folder, "ac_flat.raw")
    points = {"frequency": frequency}

    def gain(hertz):
        return abs(ratio[raw.index(points, hertz, path)])

    centre = gain(BEAT_HZ)
    return max(abs(20 * math.log10(gain(hertz) / centre)) for hertz in FLAT_HZ)


def operating_point(folder):
    path, vectors = load(folder, "op.raw")
    replica = raw.vector(vectors, "i(vrp)", path) - raw.vector(vectors, "i(vrn)", path)
    balun = raw.vector(vectors, "v(xdut.xbal.bg_p)", path) - raw.vector(vectors, "v(xdut.xbal.bg_n)", path)
    return {"replica_rest": float(np.real(replica[0])), "balun_dc_rest": float(np.real(balun[0]))}


def gm_ratio(tone, rest):
    """Mean transconductance of the replica squarer device over the TX swing, against its value at rest."""
    if rest["replica_rest"] <= 0:
        raise BenchError("the replica squarer device has no transconductance at rest")
    return tone["replica_mean"] / rest["replica_rest"]


def carried_noise(tone, density, ratio):
    """Interstage densities at 80 and 160 MHz, and the density that the two conversions carry to 2140 MHz.

    The channel noise of the squarer devices rises with their mean transconductance, and the noise of their gate
    bias lines, which that transconductance carries, with its square. The CW blocker carries the 80 MHz noise to
    2140 MHz, and the TX leakage carries the 160 MHz noise and the lower pair's own noise at 160 and 4120 MHz.
    """
    def scaled(total, squarer, lines):
        return total + (ratio - 1) * squarer + (ratio**2 - 1) * lines

    if_80 = scaled(*density["if_80"])
    if_160 = scaled(*density["if_160"])
    beat = abs(tone["beat"])
    cw_gain = abs(tone["im3"]) / beat
    tx_gain = abs(tone["tx_image"]) / beat
    return if_80, if_160, cw_gain**2 * if_80 + tx_gain**2 * (if_160 + density["lower_160"] + density["lower_4120"])


def interference_to_error(inr, outer):
    """Compression error of a WCDMA TX leakage and the IER in dB, from the linear INR and the two-tone run's outer
    over inner pair power."""
    error = outer * ENVELOPE_VARIANCE / TWO_TONE_VARIANCE * IN_CHANNEL
    return error, -10 * math.log10(1 / inr + error)


def figures(folder):
    """name: value of every figure; only settle_error when the peak run has not settled, no im3_comp_db when
    the low run has not, and no ier figure when the two-tone run has not or the interstage is not flat."""
    tone = conversion(folder)
    rest = operating_point(folder)
    settle = tones.settling(tone["early"], tone["im3"])
    settle_low = tones.settling(tone["early_low"], tone["im3_low"])
    if settle >= SETTLE_LIMIT:
        return {"settle_error": settle}

    density = noise(folder)
    im3 = abs(tone["im3"])
    beat = abs(tone["beat"])
    cw_gain = im3 / beat
    tx_gain = abs(tone["tx_image"]) / beat
    ratio = gm_ratio(tone, rest)
    if_80, if_160, carried = carried_noise(tone, density, ratio)
    noise_power = BANDWIDTH_HZ * (carried + density["out"])
    inr = im3**2 / 2 / noise_power

    values = {
        "inr_db": 10 * math.log10(inr),
        "im3_ua": im3 * 1e6,
        "idd_ma": tone["idd"] * 1e3,
        "iout_dc_ma": tone["iout"] * 1e3,
        "settle_pct": settle * 100,
        "settle_low_pct": settle_low * 100,
        "beat_if_mv": beat * 1e3,
        "cw_conv_ms": cw_gain * 1e3,
        "tx_conv_ms": tx_gain * 1e3,
        "tx_conv_scaled_ms": cw_gain * TX_V / CW_V * 1e3,
        "gm_ratio": ratio,
        "gate_tx_mv": tone["gate_tx"] * 1e3,
        "gate_cw_mv": tone["gate_cw"] * 1e3,
        "gate_share": tone["gate_tx"] / (TX_V / 2),
        "balun_gate_dc_mv": (tone["balun_dc"] - rest["balun_dc_rest"]) * 1e3,
        "noise_if160_nv": math.sqrt(if_160) * 1e9,
        "noise_share_tx_pct": 100 * tx_gain**2 * if_160 * BANDWIDTH_HZ / noise_power,
        "noise_share_lower_pct": 100 * tx_gain**2 * (density["lower_160"] + density["lower_4120"]) * BANDWIDTH_HZ / noise_power,
        "noise_share_out_pct": 100 * density["out"] * BANDWIDTH_HZ / noise_power,
    }
    if settle_low >= SETTLE_LIMIT:
        values["settle_low_error"] = settle_low
    else:
        # complex deviation from the cubic extrapolation, so that a rotation of the IM3 counts too
        deviation = abs(1 - tone["im3"] / (tone["im3_low"] * 10 ** (3 * LOW_DB / 20)))
        values["im3_comp_db"] = -20 * math.log10(1 - deviation) if deviation < 1 else math.inf

    # compression error from the two-tone run
    pair = two_tone(folder)
    settle_two = max(tones.settling(early, late) for early, late in zip(pair["inner_early"], pair["inner"]))
    flat = flatness(folder)
    values["settle_two_pct"] = settle_two * 100
    values["ier_flat_db"] = flat
    if settle_two >= SETTLE_LIMIT:
        values["settle_two_error"] = settle_two
    if flat > FLAT_LIMIT_DB:
        values["ier_flat_error"] = flat
    if settle_two >= SETTLE_LIMIT or flat > FLAT_LIMIT_DB:
        return values

    outer = sum(abs(value) ** 2 for value in pair["outer"]) / sum(abs(value) ** 2 for value in pair["inner"])
    error, ier_db = interference_to_error(inr, outer)
    values["ier_outer_db"] = 10 * math.log10(outer)
    values["ier_error_db"] = 10 * math.log10(error)
    values["ier_db"] = ier_db
    return values


def main(argv=None):
    return post.report("blocking.py", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
