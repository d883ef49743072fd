"""SFDR of a coherent record and the held-sample picker of the sampler bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import crossings  # noqa: E402


class SpectrumError(ValueError):
    pass


def sfdr_db(samples):
    """Fundamental power over the largest other bin, in dB.

    The record must be coherent, so no window is applied. DC is left out and the
    fundamental is taken as the largest remaining bin.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) < 8:
        raise SpectrumError("need a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record has values that are not finite")

    power = np.abs(np.fft.rfft(record)) ** 2
    power = power[1:]
    fundamental = int(np.argmax(power))
    if power[fundamental] <= 0:
        raise SpectrumError("record has no signal apart from DC")
    spurs = np.delete(power, fundamental)
    worst = spurs.max()
    if worst <= 0:
        return float("inf")
    return float(10 * np.log10(power[fundamental] / worst))


def held_samples(time, sample, signal, delay=1e-9):
    """Value of signal a fixed delay after each falling 50% crossing of sample.

    The 50% level is taken halfway between the lowest and highest value of sample,
    so the picker needs no supply voltage. Returns the instants and the values.
    """
    time = np.asarray(time, dtype=float)
    sample = np.asarray(sample, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (len(time) == len(sample) == len(signal)) or len(time) < 2:
        raise SpectrumError("time, sample and signal must be equally long")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not monotonic")
    low, high = sample.min(), sample.max()
    if high - low <= 0:
        raise SpectrumError("sample never switches")

    instants = crossings(time, sample, (low + high) / 2, -1) + delay
    instants = instants[instants <= time[-1]]
    if len(instants) == 0:
        raise SpectrumError("no falling edge of sample")
    return instants, np.interp(instants, time, signal)
