"""Wake-up error of the first sample after a power-down release."""

import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table
from measure.sampling import TIME_SLACK, clock_edges, output_samples

WAKE_DELAY = 50e-9


def ready_delay(table, release, vdd_logic):
    """Time from the rise of wake to the rise of ready."""
    time = table.column("time")
    wake = clock_edges(time, table.column("wake") - vdd_logic / 2)
    wake = wake[np.abs(wake - release) < 1e-9]
    if wake.size == 0:
        raise MeasureError("wake does not rise at t_release")
    ready = table.column("ready") - vdd_logic / 2
    if np.max(ready) <= 0:
        raise MeasureError("ready never rises after wake")
    ready = clock_edges(time, ready)
    ready = ready[ready > wake[0]]
    if ready.size == 0:
        raise MeasureError("ready never rises after wake")
    return ready[0] - wake[0]


def measure(folder):
    table = read_table(folder / "wake.txt")
    params = read_params(folder / "wake.params")
    release = params.number("t_release")
    settled = params.number("t_settled")
    vdd_logic = params.positive("vdd_logic")

    instants, values = output_samples(table)
    later = np.flatnonzero(instants >= release + WAKE_DELAY - TIME_SLACK)
    if later.size == 0:
        raise MeasureError("no sample 50 ns or more after t_release")
    first = later[0]

    # a sample later than 50 ns would flatter the wake-up error
    delay = instants[first] - release
    if delay > WAKE_DELAY + TIME_SLACK:
        raise MeasureError(f"the first sample comes {delay * 1e9:.4f} ns after t_release, "
                           f"it must come exactly 50 ns after it")
    last = instants.size - 1
    if instants[last] < settled - TIME_SLACK:
        raise MeasureError(f"the last sample ({instants[last]:.4g} s) comes before t_settled")
    if last == first:
        raise MeasureError("the first sample after wake-up is also the last one in wake.txt")

    report = Report()
    report.figures["wake_error_mv"] = 1e3 * abs(values[first] - values[last])
    report.figures["ready_ns"] = 1e9 * ready_delay(table, release, vdd_logic)
    report.notes.append(f"first sample {1e3 * values[first]:.4f} mV at {instants[first] * 1e9:.3f} ns, "
                        f"{delay * 1e9:.4f} ns after the release at {release * 1e9:.3f} ns")
    report.notes.append(f"settled sample {1e3 * values[last]:.4f} mV at {instants[last] * 1e9:.3f} ns")
    return report


if __name__ == "__main__":
    sys.exit(main("wake", measure))
