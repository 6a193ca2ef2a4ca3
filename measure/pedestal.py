"""Pedestal between the tracked and the held output at several DC input levels."""

import re
import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, spice_number, window_mean
from measure.sampling import SAMPLE_LEAD, clock_edges, differential

TRACK_AVERAGE = 0.3e-9


def levels(params):
    text = params.text("levels")
    values = [spice_number(item) for item in re.split(r"[,\s]+", text.strip()) if item]
    if not values or None in values:
        raise MeasureError(f"pedestal.params: levels is not a list of numbers ({text})")
    return values


def level_windows(params, count):
    """Start and stop of each level's window, numbered from 0 or from 1."""
    first = 0 if params.has("t_level_0_start") else 1
    windows = []
    for index in range(first, first + count):
        start = params.number(f"t_level_{index}_start")
        stop = params.number(f"t_level_{index}_stop")
        if stop <= start:
            raise MeasureError(f"pedestal.params: window {index} ends before it starts")
        windows.append((start, stop))
    if params.has(f"t_level_{first + count}_start"):
        raise MeasureError("pedestal.params has more windows than levels")
    return windows


def offset_and_gain(inputs, tracks, pedestals):
    """Pedestal offset at 0 V input and the change of gain from track to hold, by straight-line fits."""
    inputs = np.asarray(inputs, dtype=float)
    if np.ptp(inputs) <= 0:
        raise MeasureError("every level is the same, so offset and gain change cannot be told apart")
    track_gain, _ = np.polyfit(inputs, tracks, 1)
    if track_gain <= 0:
        raise MeasureError(f"the tracked output falls as the input rises (gain {track_gain:.4g})")
    gain_change, offset = np.polyfit(inputs, pedestals, 1)
    residual = np.max(np.abs(np.polyval((gain_change, offset), inputs) - pedestals))
    return offset, gain_change / track_gain, track_gain, residual


def measure(folder):
    table = read_table(folder / "pedestal.txt")
    params = read_params(folder / "pedestal.params")
    values = levels(params)
    windows = level_windows(params, len(values))

    time = table.column("time")
    clock = differential(table, "clkp", "clkn")
    output = differential(table, "outp", "outn")
    common = (table.column("outp") + table.column("outn")) / 2
    hold_edges = clock_edges(time, clock, rising=False)
    track_edges = clock_edges(time, clock, rising=True)

    report = Report()
    tracks = []
    pedestals = []
    for level, (start, stop) in zip(values, windows):
        inside = hold_edges[(hold_edges > start) & (hold_edges < stop)]
        if inside.size == 0:
            raise MeasureError(f"no hold edge in the window of level {level:g} V")
        hold = inside[0]
        if hold - TRACK_AVERAGE < start:
            raise MeasureError(f"the hold edge of level {level:g} V is too close to its window start")
        following = track_edges[track_edges > hold]
        if following.size == 0:
            raise MeasureError(f"no track edge after the hold edge of level {level:g} V")

        if following[0] - SAMPLE_LEAD <= hold:
            raise MeasureError(f"the track phase of level {level:g} V is too short to take the held sample")

        sample = following[0] - SAMPLE_LEAD
        tracked = window_mean(time, output, hold - TRACK_AVERAGE, hold)
        held = float(np.interp(sample, time, output))
        step = float(np.interp(sample, time, common)) - window_mean(time, common, hold - TRACK_AVERAGE, hold)
        tracks.append(tracked)
        pedestals.append(held - tracked)
        report.notes.append(f"level {level:g} V: tracked {1e3 * tracked:.4f} mV, "
                            f"held {1e3 * held:.4f} mV, pedestal {1e3 * (held - tracked):.4f} mV, "
                            f"output common-mode step {1e3 * step:.3f} mV")

    report.figures["pedestal_mv"] = 1e3 * max(abs(value) for value in pedestals)
    offset, relative, track_gain, residual = offset_and_gain(values, tracks, pedestals)
    largest = max(abs(value) for value in values)
    report.notes.append(f"offset {1e3 * offset:.4f} mV at 0 V input, gain change from track to hold "
                        f"{100 * relative:.4f} % of the track gain {track_gain:.4f} "
                        f"({1e3 * relative * track_gain * largest:.4f} mV at {largest:g} V input), "
                        f"largest fit residual {1e3 * residual:.4f} mV")
    return report


if __name__ == "__main__":
    sys.exit(main("pedestal", measure))
