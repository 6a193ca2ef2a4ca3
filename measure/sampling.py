"""Clock edges and held output samples of the track-and-hold."""

import numpy as np

from measure.data import MeasureError

SAMPLE_LEAD = 0.5e-9

# An event "at or after" a time from a .params file is accepted up to this much early,
# because interpolated edges carry timestep noise and ngspice echoes six digits.
TIME_SLACK = 10e-12

# Edges need the clock to pass through this fraction of its half swing on both sides
# of zero, so ringing near the crossing cannot make extra edges.
HYSTERESIS = 0.1


def clock_edges(time, clock, rising=True):
    """Zero crossings of a differential clock, interpolated between time points."""
    half_swing = 0.5 * (np.max(clock) - np.min(clock))
    if half_swing <= 0:
        raise MeasureError("the clock never toggles")
    band = HYSTERESIS * half_swing
    level = np.where(clock > band, 1, np.where(clock < -band, -1, 0))
    settled = np.flatnonzero(level)
    states = level[settled]
    step = 2 if rising else -2
    changes = np.flatnonzero(np.diff(states) == step)

    # crossings of zero in the wanted direction, on the segment i to i+1
    if rising:
        zeros = np.flatnonzero((clock[:-1] < 0) & (clock[1:] >= 0))
    else:
        zeros = np.flatnonzero((clock[:-1] > 0) & (clock[1:] <= 0))

    # the last crossing before the clock leaves the band is the edge
    ends = settled[changes + 1]
    picks = zeros[np.searchsorted(zeros, ends, side="left") - 1]
    before, after = clock[picks], clock[picks + 1]
    return time[picks] + (time[picks + 1] - time[picks]) * (-before) / (after - before)


def differential(table, positive, negative):
    return table.column(positive) - table.column(negative)


def output_samples(table):
    """Instants and values of the held differential output, one per track edge."""
    time = table.column("time")
    clock = differential(table, "clkp", "clkn")
    output = differential(table, "outp", "outn")
    instants = clock_edges(time, clock, rising=True) - SAMPLE_LEAD
    instants = instants[instants >= time[0]]
    if instants.size == 0:
        raise MeasureError(f"{table.path.name}: no track edge found on clkp-clkn")
    return instants, np.interp(instants, time, output)


def record_samples(table, start, count):
    """Instants and values of the first count held samples at or after start."""
    instants, values = output_samples(table)
    chosen = instants >= start - TIME_SLACK
    found = np.count_nonzero(chosen)
    if found < count:
        raise MeasureError(f"{table.path.name}: only {found} samples at or after t_start, "
                           f"{count} are needed")
    return instants[chosen][:count], values[chosen][:count]
