"""Tone phasors of a uniformly sampled transient record."""

import numpy as np

import post


class ToneError(post.PostError):
    pass


def window(time, start, stop):
    """Indices of the samples in [start, stop), after checking that the whole record is uniform."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ToneError("the record holds fewer than two samples")
    if stop <= start:
        raise ToneError(f"the window {start:g} s to {stop:g} s is empty")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=step * 1e-6):
        raise ToneError("the record is not uniformly sampled (linearize it first)")
    first = int(round((start - time[0]) / step))
    last = int(round((stop - time[0]) / step))
    if first < 0 or last > len(time) - 1:
        raise ToneError(f"the window {start:g} s to {stop:g} s lies outside the record "
                        f"({time[0]:g} s to {time[-1]:g} s)")
    for edge, index in ((start, first), (stop, last)):
        if abs(time[index] - edge) > step * 1e-3:
            raise ToneError(f"the window edge {edge:g} s is not a sample time")
    return np.arange(first, last), step


def whole_periods(frequency, length, tolerance=1e-6):
    """True when a window of this length holds a whole number of periods of the tone."""
    cycles = frequency * length
    return cycles >= 1 and abs(cycles - round(cycles)) <= tolerance * max(1.0, cycles)


def phasor(time, signal, frequency, start, stop, driven=(), hann=True):
    """Complex peak amplitude of one tone over the window, a cos(2 pi f t + phase) reading a e^(j phase).

    The window must hold a whole number of periods of the tone and of every driven tone.
    By default the samples are weighted by a Hann window, which reads a tone on the grid
    exactly and keeps a slowly settling residue from leaking into the bin. A Hann window
    reads half of a tone one bin away, so it is refused when a driven tone lies there.
    """
    indices, step = window(time, start, stop)
    length = len(indices) * step
    for tone in (frequency, *driven):
        if not whole_periods(tone, length):
            raise ToneError(f"the window of {length * 1e9:.6g} ns holds {tone * length:.6g} periods "
                            f"of {tone / 1e6:.6g} MHz, not a whole number")
    if hann:
        for tone in driven:
            if round(abs(tone - frequency) * length) == 1:
                raise ToneError(f"{tone / 1e6:.6g} MHz lies one bin from {frequency / 1e6:.6g} MHz in a "
                                f"{length * 1e9:.6g} ns window, where a Hann window reads half of it")
    samples = np.asarray(signal)[indices]
    times = np.asarray(time, dtype=float)[indices]
    if hann:
        weight = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(indices)) / len(indices))
    else:
        weight = np.ones(len(indices))
    return 2 * np.sum(weight * samples * np.exp(-2j * np.pi * frequency * times)) / np.sum(weight)


def mean(time, signal, start, stop):
    indices, _ = window(time, start, stop)
    return float(np.mean(np.asarray(signal)[indices]))


def settling(earlier, later):
    """How far two windows' phasors differ, as a fraction of the later one; infinite when the later is zero."""
    return abs(later - earlier) / abs(later) if later != 0 else float("inf")
