"""Harmonic analysis of a coherent record of held samples."""

from dataclasses import dataclass, field

import numpy as np

from measure.data import MeasureError

HARMONICS = range(2, 10)


def fold(bin_index, count):
    """Alias a DFT bin into 0..count/2."""
    bin_index %= count
    return min(bin_index, count - bin_index)


@dataclass
class Spectrum:
    thd_dbc: float
    sinad_db: float
    fundamental_bin: int
    amplitude: float
    harmonics: list = field(default_factory=list)
    skipped: list = field(default_factory=list)
    # one-sided power of every bin, Nyquist counted once
    power: np.ndarray = None


# ngspice echoes parameters with six significant digits, so fin can be off by 5e-6
COHERENCE_TOLERANCE = 1e-5


def analyse(samples, fin, fs):
    count = len(samples)
    cycles = fin * count / fs
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE * max(1.0, cycles):
        raise MeasureError(f"the record is not coherent: fin*N/fs is {cycles:.6f} cycles")
    fundamental = fold(round(cycles), count)
    if fundamental == 0 or 2 * fundamental == count:
        raise MeasureError(f"the fundamental aliases onto bin {fundamental}, DC or Nyquist")

    # rectangular window, one-sided power per bin
    power = np.abs(np.fft.rfft(samples) / count) ** 2
    power[1:(count + 1) // 2] *= 2

    # harmonics that land on DC or the fundamental cannot be told apart
    bins = {}
    skipped = []
    for order in HARMONICS:
        target = fold(order * round(cycles), count)
        if target in (0, fundamental):
            skipped.append((order, target))
        else:
            bins.setdefault(target, order)

    signal = power[fundamental]
    if signal <= 0:
        raise MeasureError("the samples hold nothing at the fundamental")
    distortion = sum(power[target] for target in bins)
    noise = np.sum(power) - power[0] - signal
    harmonics = sorted(
        ((order, target, 10 * np.log10(power[target] / signal)) for target, order in bins.items()),
        key=lambda item: -item[2])
    return Spectrum(
        thd_dbc=float(10 * np.log10(distortion / signal)),
        sinad_db=float(10 * np.log10(signal / noise)),
        fundamental_bin=fundamental,
        amplitude=float(np.sqrt(2 * signal)),
        harmonics=harmonics,
        skipped=skipped,
        power=power)
