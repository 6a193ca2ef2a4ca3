"""Supply current after a return to power-down, and how long it takes to fall."""

import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, supply_currents, window_mean

LIMIT_UA = 5.0
PERIOD = 10e-9


def settling_time(time, total, start, stop, limit):
    """Time after start from which every clock-period mean of total stays at or below limit."""
    edges = np.arange(start, stop - PERIOD / 2, PERIOD)
    means = np.array([window_mean(time, total, edge, min(edge + PERIOD, stop)) for edge in edges])
    above = np.nonzero(means > limit)[0]
    if len(above) == 0:
        return 0.0
    if above[-1] == len(means) - 1:
        return None
    return float(edges[above[-1] + 1] - start)


def check_cycle(time, enable, ready, wake_at, sleep_at):
    """The block must have woken, become ready and gone back to power-down."""
    level = max(float(np.max(enable)), float(np.max(ready))) / 2
    if level < 0.3:
        raise MeasureError("en and ready never rose, so the block never woke")
    awake = (time > wake_at) & (time < sleep_at)
    if not np.any(enable[awake] > level):
        raise MeasureError("en never rose before the sleep")
    if not np.any(ready[awake] > level):
        raise MeasureError("ready never rose before the sleep, so the block did not run")
    asleep = time > sleep_at + 5e-9
    if np.any(enable[asleep] > level) or np.any(ready[asleep] > level):
        raise MeasureError("en or ready is still high after the sleep")


def measure(folder):
    table = read_table(folder / "sleep.txt")
    params = read_params(folder / "sleep.params")
    sleep_at = params.number("t_sleep")
    measure_at = params.number("t_measure")
    stop = params.number("t_stop")
    if not 0 < sleep_at < measure_at < stop:
        raise MeasureError("sleep.params: need 0 < t_sleep < t_measure < t_stop")
    time = table.column("time")
    check_cycle(time, table.column("en"), table.column("ready"), 0.0, sleep_at)

    currents = supply_currents(table, measure_at, stop)
    total = -sum(values for _, values in table.supplies())

    report = Report()
    report.figures["sleep_current_ua"] = 1e6 * sum(currents.values())
    for name, current in currents.items():
        report.notes.append(f"supply {name} {1e6 * current:.4g} uA from {1e6 * measure_at:.3g} us")

    decay = settling_time(time, total, sleep_at, stop, LIMIT_UA * 1e-6)
    if decay is None:
        report.notes.append(f"the current is still over {LIMIT_UA:g} uA at the end of the run")
    else:
        report.figures["sleep_decay_ns"] = 1e9 * decay
    return report


if __name__ == "__main__":
    sys.exit(main("sleep", measure))
