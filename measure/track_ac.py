"""Track-mode bandwidth and peaking from the ac bench."""

import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_table

REFERENCE_HZ = 10e6
PEAKING_LIMIT_HZ = 20e9
DROP_DB = 3.0


def relative_gain(frequency, magnitude, name):
    """Gain in dB against the value at 10 MHz, from 10 MHz up."""
    if np.any(magnitude <= 0):
        raise MeasureError(f"{name} has a magnitude that is not positive")
    decibels = 20 * np.log10(magnitude)
    log_frequency = np.log10(frequency)
    reference = np.interp(np.log10(REFERENCE_HZ), log_frequency, decibels)
    above = frequency > REFERENCE_HZ
    return (np.concatenate(([REFERENCE_HZ], frequency[above])),
            np.concatenate(([0.0], decibels[above] - reference)))


def bandwidth(frequency, gain):
    below = np.flatnonzero(gain <= -DROP_DB)
    if below.size == 0:
        raise MeasureError(f"mag_h never falls {DROP_DB:g} dB below its 10 MHz value "
                           f"up to {frequency[-1]:.4g} Hz")
    index = below[0]
    low, high = np.log10(frequency[index - 1 : index + 1])
    fraction = (-DROP_DB - gain[index - 1]) / (gain[index] - gain[index - 1])
    return 10 ** (low + fraction * (high - low))


def peaking(frequency, gain):
    """Largest gain over the 10 MHz value up to 20 GHz, and where it is."""
    inside = frequency <= PEAKING_LIMIT_HZ
    index = np.argmax(gain[inside])
    return gain[inside][index], frequency[inside][index]


def measure(folder):
    table = read_table(folder / "track_ac.txt")
    frequency = table.column("frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("track_ac.txt: frequencies must be positive and increasing")
    if not frequency[0] <= REFERENCE_HZ < frequency[-1]:
        raise MeasureError("track_ac.txt: the sweep does not include 10 MHz")
    if frequency[-1] < PEAKING_LIMIT_HZ * (1 - 1e-9):
        raise MeasureError(f"track_ac.txt: the sweep stops at {frequency[-1]:.4g} Hz, below 20 GHz")

    report = Report()
    curves = {name: relative_gain(frequency, table.column(name), name)
              for name in ("mag_h", "mag_out")}
    report.figures["bandwidth_ghz"] = bandwidth(*curves["mag_h"]) / 1e9

    peaks = {name: peaking(*curve) for name, curve in curves.items()}
    report.figures["peaking_db"] = max(0.0, max(level for level, _ in peaks.values()))
    for name, (level, where) in peaks.items():
        report.notes.append(f"{name} largest gain over 10 MHz {level:.3f} dB at {where / 1e9:.4g} GHz")
    return report


if __name__ == "__main__":
    sys.exit(main("track_ac", measure))
