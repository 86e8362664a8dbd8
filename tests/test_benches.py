import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import raw  # noqa: E402
import tones  # noqa: E402


def script(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


blocking = script("blocking")
cmrr = script("cmrr")
feedthrough = script("feedthrough")
ifresp = script("ifresp")
bench_input = script("input")

STEP = 10e-12
TX_HZ = 1980e6
CW_HZ = 2060e6
BEAT_HZ = 80e6
IM3_HZ = 2140e6
IMAGE_HZ = 1900e6
TX_V = 0.178
CW_V = 0.020
BANDWIDTH_HZ = 3.84e6
LATER_WINDOW_INDEX = 15000
KINDS = (("time", "time"), ("frequency", "frequency"), ("v(", "voltage"), ("i(", "current"),
         ("onoise", "voltage-density"), ("inoise", "current-density"))


# raw files

def write_raw(path, plot, vectors, ascii=False, count=None):
    """Write the vectors as one ngspice plot, the first vector being the scale."""
    names = list(vectors)
    columns = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
    complex_values = any(np.iscomplexobj(column) for column in columns)
    table = np.column_stack([column.astype(complex if complex_values else float) for column in columns])
    kinds = [next(kind for prefix, kind in KINDS if name.lower().startswith(prefix)) for name in names]
    lines = ["Title: * holquad bench test", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             f"Plotname: {plot}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if ascii:
        def number(value):
            return f"{value.real:.16e},{value.imag:.16e}" if complex_values else f"{value:.16e}"

        lines.append("Values:")
        body = "".join(f" {point}" + "".join(f"\t{number(value)}\n" for value in row) + "\n"
                       for point, row in enumerate(table)).encode("ascii")
    else:
        lines.append("Binary:")
        if complex_values:
            table = np.stack([table.real, table.imag], axis=-1)
        body = np.ascontiguousarray(table, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + body)
    return path


def record(stop):
    return np.arange(round(stop / STEP) + 1) * STEP


def tone(time, phasor, frequency):
    return np.real(phasor * np.exp(2j * np.pi * frequency * np.asarray(time)))


def sample_vectors():
    time = record(1e-9)
    return {"time": time, "V(out)": 0.3 * np.cos(2 * np.pi * 2e9 * time), "I(VSUP)": -5e-3 - time * 1e3}


def sample_ac_vectors():
    frequency = np.array([1e6, 1e7, 1e8])
    return {"frequency": frequency.astype(complex), "v(out)": 1 / (1 + 1j * frequency / 1e7),
            "i(vin)": np.array([-1e-3 + 2e-4j, 0.5e-3j, 3e-6])}


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
@pytest.mark.parametrize("plot,make", [("Transient Analysis", sample_vectors), ("AC Analysis", sample_ac_vectors)],
                         ids=["real", "complex"])
def test_raw_round_trip(tmp_path, ascii, plot, make):
    vectors = make()
    path = write_raw(tmp_path / "plot.raw", plot, vectors, ascii=ascii)
    found_plot, found = raw.read(path)
    assert found_plot == plot
    assert list(found) == [name.lower() for name in vectors]
    for name, values in vectors.items():
        assert np.array_equal(raw.vector(found, name), values)


def missing_file(folder):
    return folder / "absent.raw"


def header_only(folder):
    path = write_raw(folder / "plot.raw", "Transient Analysis", sample_vectors())
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"Binary:")])
    return path


def short_body(folder):
    path = write_raw(folder / "plot.raw", "Transient Analysis", sample_vectors())
    path.write_bytes(path.read_bytes()[:-8])
    return path


def long_body(folder):
    path = write_raw(folder / "plot.raw", "AC Analysis", sample_ac_vectors())
    path.write_bytes(path.read_bytes() + bytes(16))
    return path


def wrong_count(folder):
    return write_raw(folder / "plot.raw", "Transient Analysis", sample_vectors(), count=4)


def text_value(folder):
    path = write_raw(folder / "plot.raw", "Transient Analysis", sample_vectors(), ascii=True)
    text = path.read_bytes().split(b"Values:\n")
    words = text[1].split(b"\t", 3)
    words[2] = b"abc\n"
    path.write_bytes(text[0] + b"Values:\n" + b"\t".join(words))
    return path


def not_finite_binary(folder):
    vectors = sample_vectors()
    vectors["V(out)"][7] = np.nan
    return write_raw(folder / "plot.raw", "Transient Analysis", vectors)


def not_finite_ascii(folder):
    vectors = sample_ac_vectors()
    vectors["v(out)"][1] = complex(np.inf, 0)
    return write_raw(folder / "plot.raw", "AC Analysis", vectors, ascii=True)


def trailing_text(folder):
    path = write_raw(folder / "plot.raw", "AC Analysis", sample_ac_vectors(), ascii=True)
    path.write_bytes(path.read_bytes() + b" 3\n")
    return path


@pytest.mark.parametrize("make,message", [pytest.param(make, message, id=make.__name__) for make, message in (
    (missing_file, "absent.raw: No such file"), (header_only, "no 'Binary:' or 'Values:' section"),
    (short_body, "2416 bytes of values for 101 points of 3 variables"),
    (long_body, "160 bytes of values for 3 points of 3 variables"), (wrong_count, "lists 3 variables for 4"),
    (text_value, "'abc' is not a number"), (trailing_text, "text follows the last point"),
    (not_finite_binary, "not finite"), (not_finite_ascii, "not finite"))])
def test_raw_refuses_bad_file(tmp_path, make, message):
    with pytest.raises(raw.RawError, match=message):
        raw.read(make(tmp_path))


def test_raw_refuses_a_name_given_twice(tmp_path):
    path = write_raw(tmp_path / "plot.raw", "Transient Analysis", sample_vectors())
    data = path.read_bytes().replace(b"\t2\tI(VSUP)\t", b"\t2\tv(out)\t")
    path.write_bytes(data)
    plot, found = raw.read(path)
    assert np.array_equal(raw.vector(found, "time"), sample_vectors()["time"])
    with pytest.raises(raw.RawError, match="given twice"):
        raw.vector(found, "v(out)")


def test_raw_keeps_a_name_that_holds_spaces(tmp_path):
    path = write_raw(tmp_path / "plot.raw", "Transient Analysis", sample_vectors())
    path.write_bytes(path.read_bytes().replace(b"\tI(VSUP)\t", b"\tnr1_body thermal noise\t"))
    plot, found = raw.read(path)
    assert np.array_equal(raw.vector(found, "nr1_body thermal noise"), sample_vectors()["I(VSUP)"])


def test_raw_vector_names_the_missing_vector():
    with pytest.raises(raw.RawError, match=r"no vector v\(in\)"):
        raw.vector({"v(out)": np.zeros(2)}, "v(in)")


# tone phasors

def test_phasor_reads_amplitude_and_phase_of_a_tone():
    time = record(60e-9)
    signal = tone(time, 0.3 * np.exp(0.7j), IM3_HZ)
    alone = tones.phasor(time, signal, IM3_HZ, 0, 50e-9)
    assert abs(alone) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(alone) == pytest.approx(0.7, abs=1e-9)

    signal = signal + tone(time, 0.5 * np.exp(-2j), CW_HZ)
    beside = tones.phasor(time, signal, IM3_HZ, 10e-9, 60e-9, driven=(CW_HZ,))
    assert abs(beside) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(beside) == pytest.approx(0.7, abs=1e-9)


def test_phasor_separates_tones_4_mhz_apart_in_250_ns():
    time = record(250e-9)
    phasors = {2132e6: 0.1 * np.exp(1.1j), 2136e6: 0.1 * np.exp(-0.4j), IM3_HZ: 0.1 * np.exp(2.5j)}
    signal = sum(tone(time, phasor, frequency) for frequency, phasor in phasors.items())
    found = tones.phasor(time, signal, IM3_HZ, 0, 250e-9, driven=(2132e6, 2136e6), hann=False)
    assert abs(20 * math.log10(abs(found) / 0.1)) < 0.01
    assert abs(math.degrees(np.angle(found / phasors[IM3_HZ]))) < 0.1


def test_phasor_refuses_a_hann_window_with_a_tone_one_bin_away():
    time = record(250e-9)
    signal = sum(tone(time, 0.1, frequency) for frequency in (2132e6, 2136e6, IM3_HZ))
    with pytest.raises(tones.ToneError, match="one bin"):
        tones.phasor(time, signal, IM3_HZ, 0, 250e-9, driven=(2132e6, 2136e6))
    assert abs(tones.phasor(time, signal, IM3_HZ, 0, 250e-9, driven=(2132e6,))) > 0


def test_phasor_refuses_a_window_without_whole_periods_of_a_driven_tone():
    time = record(250e-9)
    signal = sum(tone(time, 0.1, frequency) for frequency in (2132e6, 2136e6, IM3_HZ))
    assert abs(tones.phasor(time, signal, IM3_HZ, 0, 50e-9)) > 0
    with pytest.raises(tones.ToneError, match="106.6 periods of 2132 MHz"):
        tones.phasor(time, signal, IM3_HZ, 0, 50e-9, driven=(2132e6, 2136e6))
    with pytest.raises(tones.ToneError, match="106.8 periods of 2136 MHz"):
        tones.phasor(time, signal, IM3_HZ, 0, 50e-9, driven=(2136e6,))


def test_phasor_refuses_a_non_uniform_record():
    time = record(50e-9)
    time[1000] += 0.3 * STEP
    with pytest.raises(tones.ToneError, match="uniform"):
        tones.phasor(time, np.cos(2 * np.pi * IM3_HZ * time), IM3_HZ, 0, 50e-9)


@pytest.mark.parametrize("span", [(-10e-9, 40e-9), (10e-9, 60e-9)], ids=["before", "after"])
def test_phasor_refuses_a_window_outside_the_record(span):
    time = record(50e-9)
    with pytest.raises(tones.ToneError, match="outside"):
        tones.phasor(time, np.cos(2 * np.pi * IM3_HZ * time), IM3_HZ, *span)


@pytest.mark.parametrize("direction", [1, -1, 1j, -1j], ids=["earlier_larger", "earlier_smaller",
                                                            "ahead", "behind"])
def test_settling_is_a_fraction_of_the_later_phasor(direction):
    later = 4e-6 * np.exp(0.6j)
    assert tones.settling(later * (1 + 0.0099 * direction), later) == pytest.approx(0.0099, rel=1e-9)
    assert tones.settling(later * (1 + 0.0101 * direction), later) == pytest.approx(0.0101, rel=1e-9)


def test_settling_of_a_zero_later_phasor_is_infinite():
    assert tones.settling(1e-6, 0) == math.inf


# blocking bench

BLOCKING = {
    "gain": 0.01, "a1": 1.0, "a3": 0.0, "beat": 0.2, "beat_phase": 0.4,
    "residue": 0.0, "low_residue": 0.0, "low_db": 30.0, "low_degrees": 0.0,
    "vdd_ma": 9.0, "output_ma": (1.0, 1.0),
    "replica_rest": 1e-3, "gm_ratio": 1.5, "gate": (0.0652, 0.0073), "gate_phase": (2.2, -0.7),
    "balun_rest": 0.2e-3, "balun_shift": -0.3e-3,
    "inr_db": 40.0, "shares": {"out": 0.25, "cw": 0.125, "tx": 0.5, "lower": 0.125},
    "scaled_for": None, "squarer_share": (0.4, 0.2), "line_share": (0.1, 0.05),
    "inner": (10e-6 * np.exp(0.3j), 8e-6 * np.exp(-2.1j)), "outer_db": -30.0, "outer_split": 0.7,
    "two_residue": (0.0, 0.0), "two_drive": (TX_V / math.sqrt(2), TX_V / math.sqrt(2), 0.0), "flat_db": (-0.3, 0.1),
}
BLOCKING_FILES = ("op.raw", "noise_if.raw", "noise_out.raw", "noise_lower.raw", "ac_lower.raw", "ac_flat.raw",
                  "tran_peak.raw", "tran_low.raw", "tran_two.raw")
PAIR_HZ = blocking.PAIR_HZ
INNER_HZ = blocking.INNER_HZ
OUTER_HZ = blocking.OUTER_HZ
SEVENTH_HZ = (blocking.OUTER_HZ[0] - blocking.DELTA_HZ, blocking.OUTER_HZ[1] + blocking.DELTA_HZ)
TWO_LATER_WINDOW_INDEX = round(blocking.TWO_LATE[0] / STEP)


def rf_amplitudes(a1, a3):
    """Amplitudes at 1980 and 2060 MHz of f(v) = a1 v + a3 v^3 for v = A cos x + C cos y.

    v^3 = A^3 cos^3 x + 3 A^2 C cos^2 x cos y + 3 A C^2 cos x cos^2 y + C^3 cos^3 y.
    cos^3 x holds 3/4 cos x, and cos^2 y holds 1/2, so the 1980 MHz part of v^3 is
    3/4 A^3 + 3/2 A C^2 and the 2060 MHz part is 3/4 C^3 + 3/2 A^2 C. The output
    G v_if f(v) with v_if = B cos(2 pi 80M t) then holds G B / 2 times each of them at
    1900 MHz and 2140 MHz, and no other product of f lands there.
    """
    return (a1 * TX_V + a3 * (0.75 * TX_V**3 + 1.5 * TX_V * CW_V**2),
            a1 * CW_V + a3 * (0.75 * CW_V**3 + 1.5 * TX_V**2 * CW_V))


def conversions(case):
    """CW and TX conversion in siemens, from the beat at if_p, if_n to the output."""
    tx_amplitude, cw_amplitude = rf_amplitudes(case["a1"], case["a3"])
    return case["gain"] / 2 * cw_amplitude, case["gain"] / 2 * tx_amplitude


def im3_phasor(case):
    return conversions(case)[0] * case["beat"] * np.exp(1j * case["beat_phase"])


def device_noise(name, power, parts=("_idid", "_flicker", "_igig")):
    """Total of one device and sub-parts whose powers add up to it."""
    power = np.asarray(power, dtype=float)
    vectors = {name: np.sqrt(power)}
    for part, share in zip(parts, (0.7, 0.3, 0.0)):
        vectors[name + part] = np.sqrt(share * power)
    return vectors


def write_blocking_noise(folder, case):
    """Noise files whose interstage densities give the case's shares once scaled for the ratio scaled_for."""
    cw, tx = conversions(case)
    shares = case["shares"]
    channel = abs(im3_phasor(case)) ** 2 / 2 / 10 ** (case["inr_db"] / 10) / BANDWIDTH_HZ
    interstage = np.array([shares["cw"] * channel / cw**2, shares["tx"] * channel / tx**2])
    squarer = np.array(case["squarer_share"]) * interstage
    lines = np.array(case["line_share"]) * interstage
    ratio = case["gm_ratio"] if case["scaled_for"] is None else case["scaled_for"]
    total = interstage - (ratio - 1) * squarer - (ratio**2 - 1) * lines

    vectors = {"frequency": [80e6, 160e6], "inoise_spectrum": [1e-9, 1e-9]}
    resistor_parts = ("_body thermal noise", "_end 1 resistance thermal noise", "_body 1/f noise")
    for device in ("xma1", "xma2", "xmb1", "xmb2"):
        vectors.update(device_noise(f"onoise_n.xdut.xsq.{device}.nsg13_lv_nmos", squarer / 4))
    for device in ("xrp1", "xrp2", "xrp3", "xrp4", "xrn1", "xrn2", "xrn3", "xrn4"):
        vectors.update(device_noise(f"onoise_n.xdut.xsq.{device}.nr1", lines / 8, resistor_parts))
        vectors.update(device_noise(f"onoise_n.xdut.xdm.{device}.nr1", 0.1 * total, resistor_parts))
    vectors.update(device_noise("onoise_n.xdut.xsq.xrl.nr1", 0.1 * total, resistor_parts))
    vectors.update(device_noise("onoise_n.xdut.xsq.xmk.nsg13_lv_nmos", 0.2 * total))
    vectors.update(device_noise("onoise_n.xdut.xdm.xmc1.nsg13_lv_nmos", 0.2 * total))
    vectors.update(device_noise("onoise_n.xdut.xist.xm1.nsg13_lv_nmos", 0.3 * total))
    vectors["onoise_spectrum"] = np.sqrt(total)
    write_raw(folder / "noise_if.raw", "Noise Spectral Density Curves", vectors)

    output = shares["out"] * channel
    vectors = {"frequency": [2138.08e6, 2140e6, 2141.92e6], "inoise_spectrum": [1e-9] * 3}
    vectors.update(device_noise("onoise_n.xdut.xgil.xmu1.nsg13_lv_nmos", [output, 0.5 * output, output]))
    vectors["onoise_spectrum"] = np.sqrt([9 * output, output, 4 * output])
    write_raw(folder / "noise_out.raw", "Noise Spectral Density Curves", vectors)

    gain = np.array([2.0 * np.exp(0.5j), 50.0, 4.0 * np.exp(-1j)])
    lower = shares["lower"] * channel / tx**2 * np.array([0.25, 0.75]) * np.abs(gain[[0, 2]]) ** 2
    vectors = {"frequency": [160e6, 4120e6], "inoise_spectrum": [1e-9, 1e-9]}
    for device in ("xml1", "xml2"):
        vectors.update(device_noise(f"onoise_n.xdut.xgil.{device}.nsg13_lv_nmos", 0.35 * lower))
    for device in ("xrs1", "xrs2"):
        vectors.update(device_noise(f"onoise_n.xdut.xgil.{device}.nr1", 0.15 * lower,
                                    ("_body thermal noise", "_end 1 resistance thermal noise", "_body 1/f noise")))
    vectors.update(device_noise("onoise_n.xdut.xgil.xmu1.nsg13_lv_nmos", 3 * lower + 1e-18))
    vectors.update(device_noise("onoise_n.xdut.xgil.xrqp.nr1", 2 * lower + 1e-18))
    vectors.update(device_noise("onoise_n.xdut.xist.xm1.nsg13_lv_nmos", 50 * lower + 1e-16))
    vectors["onoise_spectrum"] = np.sqrt(60 * lower + 2e-16)
    write_raw(folder / "noise_lower.raw", "Noise Spectral Density Curves", vectors)

    drive = 1e-3 * np.exp(0.3j)
    write_raw(folder / "ac_lower.raw", "AC Analysis", {
        "frequency": np.array([160e6, 2140e6, 4120e6], dtype=complex),
        "v(xdut.if_p)": np.full(3, 0.5 * drive), "v(xdut.if_n)": np.full(3, -0.5 * drive),
        "v(xdut.xgil.d_p)": (0.5 * gain + 0.1) * drive, "v(xdut.xgil.d_n)": (-0.5 * gain + 0.1) * drive})


def write_blocking_transients(folder, case):
    time = record(200e-9)
    early = np.arange(len(time)) < LATER_WINDOW_INDEX
    intermediate = tone(time, case["beat"] * np.exp(1j * case["beat_phase"]), BEAT_HZ)
    rf = TX_V * np.cos(2 * np.pi * TX_HZ * time) + CW_V * np.cos(2 * np.pi * CW_HZ * time)
    output = case["gain"] * intermediate * (case["a1"] * rf + case["a3"] * rf**3)
    output += early * tone(time, case["residue"] * im3_phasor(case), IM3_HZ)
    into_p, into_n = (current * 1e-3 for current in case["output_ma"])
    supply = -case["vdd_ma"] * 1e-3 + 0.5e-3 * np.cos(2 * np.pi * 160e6 * time)
    replica = case["gm_ratio"] * case["replica_rest"] + 0.2e-3 * np.cos(2 * np.pi * 2 * TX_HZ * time)
    (gate_tx, gate_cw), (phase_tx, phase_cw) = case["gate"], case["gate_phase"]
    gate = 0.5 + tone(time, gate_tx * np.exp(1j * phase_tx), TX_HZ) + tone(time, gate_cw * np.exp(1j * phase_cw), CW_HZ)
    balun = case["balun_rest"] + case["balun_shift"] + 1e-3 * np.cos(2 * np.pi * 2 * TX_HZ * time)
    write_raw(folder / "tran_peak.raw", "Transient Analysis (linearized)", {
        "time": time, "i(von)": -into_n - output / 2, "i(vop)": -into_p + output / 2,
        "i(vrn)": 2e-3 - replica / 2, "i(vrp)": 2e-3 + replica / 2, "i(vsup)": supply,
        "v(xdut.if_n)": 0.55 - intermediate / 2, "v(xdut.if_p)": 0.55 + intermediate / 2,
        "v(xdut.xbal.bg_n)": 0.45 - balun / 2, "v(xdut.xbal.bg_p)": 0.45 + balun / 2, "v(xdut.xsq.g_p)": gate})

    low_im3 = im3_phasor(case) * 10 ** (-case["low_db"] / 20) * np.exp(1j * math.radians(case["low_degrees"]))
    output = tone(time, low_im3, IM3_HZ) + tone(time, 3 * low_im3, IMAGE_HZ) + tone(time, 1e-4, TX_HZ)
    output += early * tone(time, case["low_residue"] * low_im3, IM3_HZ)
    intermediate = 0.1 * intermediate
    write_raw(folder / "tran_low.raw", "Transient Analysis (linearized)", {
        "time": time, "i(von)": -into_n - output / 2, "i(vop)": -into_p + output / 2, "i(vsup)": supply,
        "v(xdut.if_n)": 0.55 - intermediate / 2, "v(xdut.if_p)": 0.55 + intermediate / 2})


def outer_phasors(case):
    """Outer pair phasors whose power stands outer_db below the inner pair's, outer_split of it in the lower one."""
    power = sum(abs(value) ** 2 for value in case["inner"]) * 10 ** (case["outer_db"] / 10)
    split = case["outer_split"]
    return math.sqrt(split * power) * np.exp(-0.9j), math.sqrt((1 - split) * power) * np.exp(1.4j)


def write_two_tone(folder, case):
    """The two-tone run: inner and outer pairs, a seventh-order pair, TX feedthrough and an early residue on
    the inner pair, and the differential drive."""
    time = record(blocking.TWO_LATE[1])
    early = np.arange(len(time)) < TWO_LATER_WINDOW_INDEX
    output = tone(time, 0.2e-6, SEVENTH_HZ[0]) + tone(time, 0.1e-6j, SEVENTH_HZ[1]) + tone(time, 3e-6, PAIR_HZ[0])
    for hertz, phasor, residue in zip(INNER_HZ, case["inner"], case["two_residue"]):
        output += tone(time, phasor, hertz) + early * tone(time, residue * phasor, hertz)
    for hertz, phasor in zip(OUTER_HZ, outer_phasors(case)):
        output += tone(time, phasor, hertz)

    low, high, single = case["two_drive"]
    drive = (tone(time, low * np.exp(0.4j), PAIR_HZ[0]) + tone(time, high * np.exp(-0.4j), PAIR_HZ[1])
             + tone(time, single * np.exp(0.4j), TX_HZ) + tone(time, CW_V, CW_HZ))
    write_raw(folder / "tran_two.raw", "Transient Analysis (linearized)", {
        "time": time, "i(von)": -0.5e-3 - output / 2, "i(vop)": -0.5e-3 + output / 2, "v(rf_n)": 0.6 - drive / 2,
        "v(rf_p)": 0.6 + drive / 2})


def write_flatness(folder, case):
    """Interstage response at 80 MHz and three halves of delta either side, off by flat_db at the sides."""
    deviation_low, deviation_high = case["flat_db"]
    gain = 8.0 * np.exp(1j * np.array([0.5, 0.1, -0.3])) * 10 ** (np.array([deviation_low, 0.0, deviation_high]) / 20)
    write_ac(folder / "ac_flat.raw", [blocking.FLAT_HZ[0], BEAT_HZ, blocking.FLAT_HZ[1]], gain * 2e-3, main=1.5e-3, dummy=-0.5e-3)


def blocking_folder(folder, **changes):
    """Every raw file of the blocking deck for an ideal multiplier with a cubic RF port."""
    case = dict(BLOCKING, **changes)
    rest = case["replica_rest"]
    write_raw(folder / "op.raw", "Operating Point", {
        "v(vdd)": [1.2], "i(vrp)": [2e-3 + rest / 2], "i(vrn)": [2e-3 - rest / 2],
        "v(xdut.xbal.bg_p)": [0.45 + case["balun_rest"] / 2], "v(xdut.xbal.bg_n)": [0.45 - case["balun_rest"] / 2]})
    write_blocking_noise(folder, case)
    write_blocking_transients(folder, case)
    write_two_tone(folder, case)
    write_flatness(folder, case)
    return case


@pytest.mark.parametrize("direction", [1, 1j], ids=["in_phase", "quadrature"])
def test_blocking_prints_only_settle_error_above_one_percent(tmp_path, direction):
    blocking_folder(tmp_path, residue=0.0101 * direction)
    values = blocking.figures(tmp_path)
    assert list(values) == ["settle_error"]
    assert values["settle_error"] == pytest.approx(0.0101, rel=1e-6)


@pytest.mark.parametrize("direction", [1, 1j], ids=["in_phase", "quadrature"])
def test_blocking_prints_the_figures_below_one_percent(tmp_path, direction):
    blocking_folder(tmp_path, residue=0.0099 * direction)
    values = blocking.figures(tmp_path)
    assert "settle_error" not in values
    assert values["settle_pct"] == pytest.approx(0.99, rel=1e-6)
    assert values["inr_db"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("direction", [1, 1j], ids=["in_phase", "quadrature"])
def test_blocking_withholds_compression_of_an_unsettled_low_run(tmp_path, direction):
    blocking_folder(tmp_path, low_residue=0.0101 * direction)
    values = blocking.figures(tmp_path)
    assert values["settle_low_error"] == pytest.approx(0.0101, rel=1e-6)
    assert "im3_comp_db" not in values
    assert "ier_db" in values
    assert values["inr_db"] == pytest.approx(40, abs=1e-6)
    assert values["idd_ma"] == pytest.approx(11, abs=1e-9)


def test_blocking_gives_compression_of_a_low_run_just_settled(tmp_path):
    blocking_folder(tmp_path, low_residue=0.0099)
    values = blocking.figures(tmp_path)
    assert "settle_low_error" not in values
    assert values["settle_low_pct"] == pytest.approx(0.99, rel=1e-6)
    assert values["im3_comp_db"] == pytest.approx(0, abs=1e-6)


def test_blocking_supply_current_counts_the_output_current(tmp_path):
    blocking_folder(tmp_path, vdd_ma=9.0, output_ma=(1.0, 1.0))
    values = blocking.figures(tmp_path)
    assert values["idd_ma"] == pytest.approx(11, abs=1e-9)
    assert values["iout_dc_ma"] == pytest.approx(2, abs=1e-9)


def test_blocking_tx_conversion_is_the_describing_function(tmp_path):
    case = blocking_folder(tmp_path, gain=0.01, a1=1.0, a3=-3.0)
    values = blocking.figures(tmp_path)
    cw, tx = conversions(case)
    assert abs(20 * math.log10(values["tx_conv_ms"] / (tx * 1e3))) < 0.1
    assert values["tx_conv_ms"] == pytest.approx(tx * 1e3, rel=1e-6)
    assert values["cw_conv_ms"] == pytest.approx(cw * 1e3, rel=1e-6)
    assert values["tx_conv_scaled_ms"] == pytest.approx(values["cw_conv_ms"] * TX_V / CW_V, rel=1e-9)
    assert abs(20 * math.log10(values["tx_conv_ms"] / values["tx_conv_scaled_ms"])) > 0.5


def test_blocking_tx_conversion_equals_the_scaled_one_without_a_cubic_term(tmp_path):
    case = blocking_folder(tmp_path, a3=0.0)
    values = blocking.figures(tmp_path)
    assert values["tx_conv_ms"] == pytest.approx(values["tx_conv_scaled_ms"], rel=1e-6)
    assert values["tx_conv_ms"] == pytest.approx(case["gain"] / 2 * TX_V * 1e3, rel=1e-6)


@pytest.mark.parametrize("low_db,compression", [(30.0, 0.0), (29.5, 0.5), (30.5, -20 * math.log10(2 - 10 ** (0.5 / 20)))],
                         ids=["exact", "peak_compressed", "peak_expanded"])
def test_blocking_im3_compression_is_unsigned(tmp_path, low_db, compression):
    blocking_folder(tmp_path, low_db=low_db)
    values = blocking.figures(tmp_path)
    assert values["im3_comp_db"] == pytest.approx(compression, abs=1e-6)
    assert values["im3_comp_db"] >= 0


@pytest.mark.parametrize("degrees", [8.0, -8.0], ids=["ahead", "behind"])
def test_blocking_im3_compression_counts_a_rotation(tmp_path, degrees):
    blocking_folder(tmp_path, low_db=30.0 + 0.5, low_degrees=degrees)
    values = blocking.figures(tmp_path)
    deviation = abs(1 - 10 ** (0.5 / 20) * np.exp(-1j * math.radians(degrees)))
    assert values["im3_comp_db"] == pytest.approx(-20 * math.log10(1 - deviation), abs=1e-6)
    assert values["im3_comp_db"] > 1


def test_blocking_inr_of_a_computed_case(tmp_path):
    case = blocking_folder(tmp_path, gm_ratio=1.5, inr_db=40.0)
    values = blocking.figures(tmp_path)
    assert values["inr_db"] == pytest.approx(40, abs=1e-6)
    assert values["noise_share_out_pct"] == pytest.approx(25, abs=1e-6)
    assert values["noise_share_tx_pct"] == pytest.approx(50, abs=1e-6)
    assert values["noise_share_lower_pct"] == pytest.approx(12.5, abs=1e-6)
    assert values["im3_ua"] == pytest.approx(20, rel=1e-9)
    assert values["gm_ratio"] == pytest.approx(1.5, rel=1e-9)

    tx = conversions(case)[1]
    channel = (20e-6) ** 2 / 2 / 1e4 / BANDWIDTH_HZ
    assert values["noise_if160_nv"] == pytest.approx(math.sqrt(0.5 * channel) / tx * 1e9, rel=1e-9)


def test_blocking_gate_lines_scale_by_the_square_of_the_ratio(tmp_path):
    blocking_folder(tmp_path, gm_ratio=1.5, scaled_for=1.0, squarer_share=(0.4, 0.2), line_share=(0.3, 0.2))
    values = blocking.figures(tmp_path)

    # the rest noise is 0.25 output, 0.125 lower pair, 0.125 CW-carried and 0.5 TX-carried, and the ratio of 1.5
    # raises the devices by 0.5 and the lines by 1.25
    cw = 0.125 * (1 + 0.5 * 0.4 + 1.25 * 0.3)
    tx = 0.5 * (1 + 0.5 * 0.2 + 1.25 * 0.2)
    assert values["inr_db"] == pytest.approx(40 - 10 * math.log10(0.25 + 0.125 + cw + tx), abs=1e-6)

    once = 0.25 + 0.125 + 0.125 * (1 + 0.5 * 0.4 + 0.5 * 0.3) + 0.5 * (1 + 0.5 * 0.2 + 0.5 * 0.2)
    assert abs(values["inr_db"] - (40 - 10 * math.log10(once))) > 0.3


def test_blocking_gate_lines_stand_at_a_ratio_of_one(tmp_path):
    blocking_folder(tmp_path, gm_ratio=1.0, scaled_for=1.0, line_share=(0.5, 0.5))
    values = blocking.figures(tmp_path)
    assert values["inr_db"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("outer_db,split", [(-30.0, 0.7), (-30.0, 0.3), (-18.0, 0.5)],
                         ids=["lower_larger", "upper_larger", "strong"])
def test_blocking_ier_reads_the_outer_over_inner_power(tmp_path, outer_db, split):
    blocking_folder(tmp_path, inr_db=38.0, outer_db=outer_db, outer_split=split)
    values = blocking.figures(tmp_path)
    assert abs(values["ier_outer_db"] - outer_db) < 0.1

    error = 10 ** (outer_db / 10) * 0.1 / 0.5 * 0.6
    assert values["ier_error_db"] == pytest.approx(10 * math.log10(error), abs=1e-6)
    assert values["ier_db"] == pytest.approx(-10 * math.log10(10 ** -3.8 + error), abs=1e-6)


def test_blocking_ier_does_not_need_the_low_run(tmp_path):
    blocking_folder(tmp_path, low_db=29.0, outer_db=-30.0)
    values = blocking.figures(tmp_path)
    assert values["im3_comp_db"] == pytest.approx(1, abs=1e-6)
    assert values["ier_db"] == pytest.approx(-10 * math.log10(1e-4 + 1.2e-4), abs=1e-6)


@pytest.mark.parametrize("share", [0.75, 0.995], ids=["three_quarters", "just_short"])
def test_blocking_refuses_a_two_tone_window_without_whole_periods(tmp_path, capsys, monkeypatch, share):
    blocking_folder(tmp_path)
    start, length = blocking.TWO_EARLY[0], share * blocking.ENVELOPE_PERIOD
    monkeypatch.setattr(blocking, "TWO_EARLY", (start, start + length))
    monkeypatch.setattr(blocking, "TWO_LATE", (start + length, start + 2 * length))
    with pytest.raises(tones.ToneError, match="not a whole number"):
        blocking.figures(tmp_path)
    assert blocking.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_blocking_refuses_a_two_tone_run_shorter_than_its_windows(tmp_path):
    blocking_folder(tmp_path)
    path = tmp_path / "tran_two.raw"
    _, vectors = raw.read(path)
    points = round((blocking.TWO_LATE[1] - 10e-9) / STEP) + 1
    write_raw(path, "Transient Analysis (linearized)", {name: values[:points] for name, values in vectors.items()})
    with pytest.raises(tones.ToneError, match="outside the record"):
        blocking.figures(tmp_path)


@pytest.mark.parametrize("residue", [(0.0101, 0.005), (0.005, 0.0101), (0.0101j, 0.0)],
                         ids=["lower", "upper", "quadrature"])
def test_blocking_withholds_ier_of_an_unsettled_two_tone_run(tmp_path, residue):
    blocking_folder(tmp_path, two_residue=residue)
    values = blocking.figures(tmp_path)
    assert values["settle_two_error"] == pytest.approx(0.0101, rel=1e-6)
    assert values["settle_two_pct"] == pytest.approx(1.01, rel=1e-6)
    assert not {"ier_db", "ier_outer_db", "ier_error_db"} & set(values)
    assert values["inr_db"] == pytest.approx(40, abs=1e-6)
    assert values["im3_comp_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("residue", [(0.0099, 0.005), (0.005, 0.0099)], ids=["lower", "upper"])
def test_blocking_gives_ier_of_a_two_tone_run_just_settled(tmp_path, residue):
    blocking_folder(tmp_path, two_residue=residue)
    values = blocking.figures(tmp_path)
    assert "settle_two_error" not in values
    assert values["settle_two_pct"] == pytest.approx(0.99, rel=1e-6)
    assert "ier_db" in values


@pytest.mark.parametrize("flat_db", [(-0.501, 0.2), (0.2, 0.501), (0.3, -0.501)], ids=["lower", "upper", "falling"])
def test_blocking_withholds_ier_when_the_interstage_is_not_flat(tmp_path, flat_db):
    blocking_folder(tmp_path, flat_db=flat_db)
    values = blocking.figures(tmp_path)
    assert values["ier_flat_error"] == pytest.approx(0.501, abs=1e-9)
    assert values["ier_flat_db"] == pytest.approx(0.501, abs=1e-9)
    assert not {"ier_db", "ier_outer_db", "ier_error_db"} & set(values)
    assert values["inr_db"] == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("flat_db", [(-0.499, 0.2), (0.2, 0.499), (-0.3, -0.499)], ids=["lower", "upper", "falling"])
def test_blocking_gives_ier_when_the_interstage_is_just_flat(tmp_path, flat_db):
    blocking_folder(tmp_path, flat_db=flat_db)
    values = blocking.figures(tmp_path)
    assert "ier_flat_error" not in values
    assert values["ier_flat_db"] == pytest.approx(0.499, abs=1e-9)
    assert "ier_db" in values


@pytest.mark.parametrize("drive", [(1.0101, 1.0, 0.0), (1.0, 0.9899, 0.0), (1.0, 1.0, 0.0101), (0.0, 0.0, math.sqrt(2))],
                         ids=["lower_high", "upper_low", "single_tone_left", "single_tone_only"])
def test_blocking_refuses_a_two_tone_run_with_another_drive(tmp_path, capsys, drive):
    level = TX_V / math.sqrt(2)
    blocking_folder(tmp_path, two_drive=tuple(level * share for share in drive))
    with pytest.raises(blocking.BenchError, match="the drive holds"):
        blocking.figures(tmp_path)
    assert blocking.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_blocking_takes_a_two_tone_drive_within_one_percent(tmp_path):
    level = TX_V / math.sqrt(2)
    blocking_folder(tmp_path, two_drive=(1.0049 * level, 0.9901 * level, 0.0049 * level))
    assert "ier_db" in blocking.figures(tmp_path)


def test_blocking_noiseless_lower_pair_adds_nothing(tmp_path):
    blocking_folder(tmp_path, shares={"out": 0.25, "cw": 0.125, "tx": 0.5, "lower": 0.0})
    values = blocking.figures(tmp_path)
    assert values["noise_share_lower_pct"] == 0
    assert values["inr_db"] == pytest.approx(40 - 10 * math.log10(0.875), abs=1e-6)


def test_blocking_gate_replica_and_balun_figures(tmp_path):
    case = blocking_folder(tmp_path)
    values = blocking.figures(tmp_path)
    assert values["gate_tx_mv"] == pytest.approx(65.2, rel=1e-9)
    assert values["gate_cw_mv"] == pytest.approx(7.3, rel=1e-9)
    assert values["gate_share"] == pytest.approx(0.0652 / 0.089, rel=1e-9)
    assert values["balun_gate_dc_mv"] == pytest.approx(-0.3, rel=1e-6)
    assert values["beat_if_mv"] == pytest.approx(200, rel=1e-9)
    assert values["cw_conv_ms"] == pytest.approx(conversions(case)[0] * 1e3, rel=1e-9)


@pytest.mark.parametrize("name", BLOCKING_FILES)
def test_blocking_fails_on_a_missing_file(tmp_path, capsys, name):
    blocking_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(raw.RawError, match=name):
        blocking.figures(tmp_path)
    assert blocking.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", BLOCKING_FILES)
def test_blocking_fails_on_a_garbled_file(tmp_path, capsys, name):
    blocking_folder(tmp_path)
    path = tmp_path / name
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(raw.RawError, match=name):
        blocking.figures(tmp_path)
    assert blocking.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_blocking_fails_on_a_plot_of_another_analysis(tmp_path, capsys):
    blocking_folder(tmp_path)
    path = tmp_path / "op.raw"
    path.write_bytes(path.read_bytes().replace(b"Plotname: Operating Point", b"Plotname: AC Analysis"))
    with pytest.raises(raw.RawError, match="Operating Point"):
        blocking.figures(tmp_path)
    assert blocking.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_blocking_main_prints_every_figure(tmp_path, capsys):
    blocking_folder(tmp_path)
    assert blocking.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines)
    assert len(printed) == len(lines) == 25
    assert float(printed["inr_db"]) == pytest.approx(40, abs=1e-4)


# interstage response

IF_GAIN = 10.0
HIGH_POLE_HZ = 41.8e6
LOW_POLE_HZ = 388e6
BALUN_HZ = 12e6
IFRESP_POINTS = {"ac_4.raw": 4e6, "ac_80.raw": 80e6, "ac_157.raw": 157.5e6, "ac_4040.raw": 4040e6}


def interstage(frequency, high=True, low=True):
    s = 1j * np.asarray(frequency, dtype=float)
    response = IF_GAIN * np.ones_like(s)
    if high:
        response = response * (s / (s + HIGH_POLE_HZ)) ** 2
    if low:
        response = response * (LOW_POLE_HZ / (s + LOW_POLE_HZ)) ** 2
    return response


def interstage_gain(frequency):
    square = frequency**2
    return IF_GAIN * square / (square + HIGH_POLE_HZ**2) * LOW_POLE_HZ**2 / (square + LOW_POLE_HZ**2)


def interstage_delay(frequency):
    square = frequency**2
    return (HIGH_POLE_HZ / (square + HIGH_POLE_HZ**2) + LOW_POLE_HZ / (square + LOW_POLE_HZ**2)) / math.pi


def crossing(function, level, low, high):
    """Frequency between low and high where a monotonic function passes the level, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) - level) * (function(low) - level) > 0:
            low = middle
        else:
            high = middle
    return low


def write_ac(path, frequency, response, coupling=None, main=1.0, dummy=0.0):
    frequency = np.asarray(frequency, dtype=float)
    vectors = {"frequency": frequency.astype(complex), "v(xdut.sq_main)": np.full(len(frequency), main, complex),
               "v(xdut.sq_dummy)": np.full(len(frequency), dummy, complex),
               "v(xdut.if_p)": 0.6 + response / 2, "v(xdut.if_n)": 0.6 - response / 2}
    if coupling is not None:
        vectors["v(xdut.xbal.bg_p)"] = coupling / 2
        vectors["v(xdut.xbal.bg_n)"] = -coupling / 2
    return write_raw(path, "AC Analysis", vectors)


def ifresp_folder(folder, response=interstage):
    wide = 10 ** (6 + np.arange(801) / 200)
    write_ac(folder / "ac_wide.raw", wide, response(wide), 1j * wide / (1j * wide + BALUN_HZ))
    band = np.linspace(50e6, 300e6, 401)
    write_ac(folder / "ac_band.raw", band, response(band))
    for name, hertz in IFRESP_POINTS.items():
        points = hertz + np.array([-10e3, 0, 10e3])
        write_ac(folder / name, points, response(points))


def test_ifresp_figures_of_two_high_and_two_low_poles(tmp_path):
    ifresp_folder(tmp_path)
    values = ifresp.figures(tmp_path)

    assert values["gd_ns"] == pytest.approx(1.21, abs=0.01)
    assert values["gd_80mhz_ns"] == pytest.approx(2.42, abs=0.01)
    assert values["gd_ns"] == pytest.approx(interstage_delay(157.5e6) * 1e9, abs=1e-5)
    assert values["gd_80mhz_ns"] == pytest.approx(interstage_delay(80e6) * 1e9, abs=1e-5)
    assert values["gd_max_ns"] == pytest.approx(interstage_delay(65e6) * 1e9, abs=1e-3)

    midband = interstage_gain(157.5e6)
    assert values["gain_db"] == pytest.approx(20 * math.log10(midband), abs=1e-6)
    assert values["gain_80mhz_db"] == pytest.approx(20 * math.log10(interstage_gain(80e6)), abs=1e-6)
    assert values["rej_4mhz_db"] == pytest.approx(20 * math.log10(midband / interstage_gain(4e6)), abs=1e-6)
    assert values["rej_4040mhz_db"] == pytest.approx(20 * math.log10(midband / interstage_gain(4040e6)), abs=1e-6)

    level = midband / math.sqrt(2)
    assert values["f_low_mhz"] == pytest.approx(crossing(interstage_gain, level, 1e6, 157.5e6) / 1e6, rel=1e-4)
    assert values["f_high_mhz"] == pytest.approx(crossing(interstage_gain, level, 157.5e6, 1e10) / 1e6, rel=1e-4)


def test_ifresp_balun_corner_of_a_one_pole_network(tmp_path):
    ifresp_folder(tmp_path)
    values = ifresp.figures(tmp_path)
    assert values["balun_corner_mhz"] == pytest.approx(BALUN_HZ / 1e6, rel=0.01)
    assert values["balun_tau_ns"] == pytest.approx(1e9 / (2 * math.pi * BALUN_HZ), rel=0.01)

    # read against the value at 157.5 MHz, which a one-pole network reaches to 0.3%
    def coupling(frequency):
        return frequency / math.hypot(frequency, BALUN_HZ)

    reference = crossing(coupling, coupling(157.5e6) / math.sqrt(2), 1e6, 157.5e6)
    assert values["balun_corner_mhz"] == pytest.approx(reference / 1e6, rel=1e-3)


@pytest.mark.parametrize("slope", [4e-9, -4e-9], ids=["rising", "falling"])
def test_ifresp_largest_delay_is_taken_inside_the_band(tmp_path, slope):
    ifresp_folder(tmp_path)
    band = np.linspace(50e6, 300e6, 401)
    start = 1e-9 if slope > 0 else 5e-9
    offset = band - 50e6
    phase = -2 * np.pi * (start * offset + slope / 250e6 * offset**2 / 2)
    write_ac(tmp_path / "ac_band.raw", band, np.exp(1j * phase))
    values = ifresp.figures(tmp_path)
    expected = start + slope * (200e6 if slope > 0 else 15e6) / 250e6
    assert values["gd_max_ns"] == pytest.approx(expected * 1e9, abs=1e-6)


@pytest.mark.parametrize("high,low", [(False, True), (True, False)], ids=["no_low_edge", "no_high_edge"])
def test_ifresp_refuses_a_response_without_an_edge(tmp_path, high, low):
    ifresp_folder(tmp_path, lambda frequency: interstage(frequency, high=high, low=low))
    with pytest.raises(ifresp.ResponseError, match="3 dB"):
        ifresp.figures(tmp_path)


def test_ifresp_refuses_a_point_file_off_its_frequency(tmp_path):
    ifresp_folder(tmp_path)
    points = 80e6 + np.array([10e3, 20e3, 30e3])
    write_ac(tmp_path / "ac_80.raw", points, interstage(points))
    with pytest.raises(ifresp.ResponseError, match="centred on 80 MHz"):
        ifresp.figures(tmp_path)


def test_ifresp_refuses_a_point_file_of_five_points(tmp_path):
    ifresp_folder(tmp_path)
    points = 157.5e6 + np.array([-20e3, -10e3, 0, 10e3, 20e3])
    write_ac(tmp_path / "ac_157.raw", points, interstage(points))
    with pytest.raises(ifresp.ResponseError, match="three points"):
        ifresp.figures(tmp_path)


def test_ifresp_refuses_an_undriven_sweep(tmp_path):
    ifresp_folder(tmp_path)
    points = 157.5e6 + np.array([-10e3, 0, 10e3])
    write_ac(tmp_path / "ac_157.raw", points, interstage(points), main=0.0, dummy=0.0)
    with pytest.raises(ifresp.ResponseError, match="nothing was driven"):
        ifresp.figures(tmp_path)


# common-mode rejection

def write_beat(path, beat, early=0.0):
    """A settled beat, plus a residue that only the earlier window holds."""
    time = record(200e-9)
    difference = tone(time, beat * np.exp(-0.8j), BEAT_HZ) + (time < 150e-9) * tone(time, early, BEAT_HZ)
    common = 0.55 + 0.02 * np.cos(2 * np.pi * TX_HZ * time) + 0.003 * np.cos(2 * np.pi * CW_HZ * time)
    write_raw(path, "Transient Analysis (linearized)", {
        "time": time, "v(xdut.if_n)": common - difference / 2, "v(xdut.if_p)": common + difference / 2})


@pytest.mark.parametrize("differential,common,expected", [(0.1, 1e-3, 40.0), (1e-3, 0.1, -40.0)],
                         ids=["dm_larger", "cm_larger"])
def test_cmrr_is_the_ratio_of_dm_to_cm_beat(tmp_path, differential, common, expected):
    write_beat(tmp_path / "tran_dm.raw", differential)
    write_beat(tmp_path / "tran_cm.raw", common)
    values = cmrr.figures(tmp_path)
    assert values["cmrr_db"] == pytest.approx(expected, abs=1e-6)
    assert values["beat_dm_mv"] == pytest.approx(differential * 1e3, rel=1e-9)
    assert values["beat_cm_mv"] == pytest.approx(common * 1e3, rel=1e-9)


@pytest.mark.parametrize("dm_early,cm_early,settled", [
    (0.0101 * 0.1, 0.0, False), (0.0099 * 0.1, 0.0, True),
    (0.0, 0.00301 * 0.1, False), (0.0, 0.00299 * 0.1, True), (0.0, 0.00299j * 0.1, True)],
    ids=["dm_over", "dm_under", "cm_over", "cm_under", "cm_under_quadrature"])
def test_cmrr_refuses_beats_that_have_not_settled(tmp_path, dm_early, cm_early, settled):
    write_beat(tmp_path / "tran_dm.raw", 0.1, early=dm_early * np.exp(-0.8j))
    write_beat(tmp_path / "tran_cm.raw", 0.005, early=cm_early)
    values = cmrr.figures(tmp_path)
    if settled:
        assert values["cmrr_db"] == pytest.approx(20 * math.log10(0.1 / 0.005), abs=1e-6)
    else:
        assert list(values) == ["settle_error"]
        assert values["settle_error"] > 1


@pytest.mark.parametrize("cm_early,settled", [(0.0301 * 0.05, False), (0.0299 * 0.05, True)],
                         ids=["over", "under"])
def test_cmrr_lets_a_large_common_mode_beat_settle_within_3_percent_of_itself(tmp_path, cm_early, settled):
    write_beat(tmp_path / "tran_dm.raw", 0.1)
    write_beat(tmp_path / "tran_cm.raw", 0.05, early=cm_early)
    values = cmrr.figures(tmp_path)
    if settled:
        assert values["cmrr_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    else:
        assert list(values) == ["settle_error"]


def test_cmrr_refuses_a_zero_cm_beat(tmp_path):
    write_beat(tmp_path / "tran_dm.raw", 0.1)
    write_beat(tmp_path / "tran_cm.raw", 0.0)
    with pytest.raises(cmrr.CmrrError, match="exactly zero"):
        cmrr.figures(tmp_path)


# input admittance

def write_input(folder, capacitance, conductance, frequency=(2139e6, 2140e6, 2141e6)):
    frequency = np.asarray(frequency, dtype=float)
    off = np.where(np.isclose(frequency, 2140e6), 1.0, 3.0)
    vectors = {"frequency": frequency.astype(complex)}
    for pin, voltage in (("p", 0.5), ("n", -0.5)):
        vectors[f"v(rf_{pin})"] = np.full(len(frequency), voltage, complex)
    for pin, voltage in (("p", 0.5), ("n", -0.5)):
        admittance = off * (conductance[pin] + 2j * np.pi * frequency * capacitance[pin])
        vectors[f"i(vr{pin})"] = -admittance * voltage
    write_raw(folder / "ac_input.raw", "AC Analysis", vectors)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_input_reports_the_greater_capacitance_and_conductance(tmp_path, larger):
    smaller = "n" if larger == "p" else "p"
    capacitance = {larger: 450e-15, smaller: 400e-15}
    conductance = {larger: 300e-6, smaller: 200e-6}
    write_input(tmp_path, capacitance, conductance)
    values = bench_input.figures(tmp_path)
    assert values["cin_ff"] == pytest.approx(450, rel=1e-9)
    assert values["gin_us"] == pytest.approx(300, rel=1e-9)
    assert values[f"cin_{smaller}_ff"] == pytest.approx(400, rel=1e-9)
    assert values[f"gin_{smaller}_us"] == pytest.approx(200, rel=1e-9)


def test_input_pin_draws_the_negative_source_current(tmp_path):
    write_input(tmp_path, {"p": 400e-15, "n": 420e-15}, {"p": 100e-6, "n": 120e-6})
    values = bench_input.figures(tmp_path)
    assert values["cin_p_ff"] == pytest.approx(400, rel=1e-9)
    assert values["cin_n_ff"] == pytest.approx(420, rel=1e-9)
    assert values["gin_p_us"] == pytest.approx(100, rel=1e-9)
    assert values["gin_n_us"] == pytest.approx(120, rel=1e-9)


def test_input_refuses_a_sweep_without_2140_mhz(tmp_path):
    write_input(tmp_path, {"p": 400e-15, "n": 420e-15}, {"p": 1e-4, "n": 1e-4}, frequency=(2139e6, 2139.5e6, 2141e6))
    with pytest.raises(raw.RawError, match="2140 MHz"):
        bench_input.figures(tmp_path)


# feedthrough

def feedthrough_folder(folder, residue=0.0, drive=1e-3, im3=10e-6, leak=0.1e-6):
    """IM3 amplitude and the feedthrough for exactly 1 mV, both in amperes."""
    time = record(200e-9)
    im3_phasor = im3 * np.exp(0.9j)
    output = tone(time, im3_phasor, IM3_HZ) + tone(time, 50e-6, TX_HZ) + tone(time, 5e-6 * np.exp(0.3j), CW_HZ)
    output += (np.arange(len(time)) < LATER_WINDOW_INDEX) * tone(time, residue * im3_phasor, IM3_HZ)
    write_raw(folder / "tran_peak.raw", "Transient Analysis (linearized)", {
        "time": time, "i(von)": -1e-3 - output / 2, "i(vop)": -1e-3 + output / 2})

    frequency = np.array([2144e6, 2145e6, 2146e6])
    pin = drive / 2 * np.exp(0.2j) * np.ones(3)
    current = leak * drive / 1e-3 * np.exp(-1.3j) * np.array([2.0, 1.0, 2.0])
    write_raw(folder / "ac_feedthrough.raw", "AC Analysis", {
        "frequency": frequency.astype(complex), "i(vop)": current / 2, "i(von)": -current / 2,
        "v(rf_p)": pin, "v(rf_n)": -pin})


def test_feedthrough_prints_only_settle_error_above_one_percent(tmp_path):
    feedthrough_folder(tmp_path, residue=0.0101j)
    values = feedthrough.figures(tmp_path)
    assert list(values) == ["settle_error"]
    assert values["settle_error"] == pytest.approx(0.0101, rel=1e-6)


@pytest.mark.parametrize("drive", [0.5e-3, 2e-3], ids=["half_mv", "two_mv"])
def test_feedthrough_rejection_is_referred_to_1_mv(tmp_path, drive):
    feedthrough_folder(tmp_path, residue=0.0099, drive=drive, im3=10e-6, leak=0.1e-6)
    values = feedthrough.figures(tmp_path)
    assert values["ft_rej_db"] == pytest.approx(20 * math.log10(10e-6 / 0.1e-6), abs=1e-6)
    assert values["ft_ua"] == pytest.approx(0.1, rel=1e-9)
    assert values["im3_ua"] == pytest.approx(10, rel=1e-6)


# command line

@pytest.mark.parametrize("module", [blocking, cmrr, feedthrough, ifresp, bench_input],
                         ids=["blocking", "cmrr", "feedthrough", "ifresp", "input"])
def test_post_processing_fails_on_an_empty_folder(tmp_path, capsys, monkeypatch, module):
    assert module.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert module.main([]) == 2
    assert capsys.readouterr().out == ""
