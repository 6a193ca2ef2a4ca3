"""Hold-mode feedthrough from a sine fit over a long hold phase."""

import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table
from measure.sampling import differential

MIN_PERIODS = 4
MIN_POINTS_PER_PERIOD = 8

# The fit runs on an even grid, so the dense timesteps that ngspice takes near
# edges do not weigh more than the rest of the window.
GRID_PER_PERIOD = 200


def fit_sine(time, values, frequency, start, stop):
    """Amplitude and slope of offset + slope*t + a*sin + b*cos over a window."""
    periods = (stop - start) * frequency
    grid = np.linspace(start, stop, int(np.ceil(periods * GRID_PER_PERIOD)) + 1)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.ones_like(grid), grid - start, np.sin(phase), np.cos(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, np.interp(grid, time, values), rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3])), float(coefficients[1])


def measure(folder):
    table = read_table(folder / "feedthrough.txt")
    params = read_params(folder / "feedthrough.params")
    frequency = params.positive("ftest")
    start = params.number("t_hold_start")
    stop = params.number("t_hold_stop")
    time = table.column("time")

    periods = (stop - start) * frequency
    if periods < MIN_PERIODS - 1e-9:
        raise MeasureError(f"the hold window spans {periods:.2f} periods of ftest, "
                           f"at least {MIN_PERIODS} are needed")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the hold window is not inside feedthrough.txt")
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"feedthrough.txt has {points} points in the hold window, "
                           f"too few for {periods:.1f} periods")

    output, slope = fit_sine(time, differential(table, "outp", "outn"), frequency, start, stop)
    source, _ = fit_sine(time, differential(table, "inp", "inn"), frequency, start, stop)
    if source <= 0:
        raise MeasureError("no input signal at ftest in the hold window")

    report = Report()
    report.figures["feedthrough_db"] = 20 * np.log10(output / source)
    report.notes.append(f"output amplitude {output * 1e6:.4g} uV against {source * 1e3:.4g} mV "
                        f"input, droop {slope * 1e-6:.4g} mV/ns")
    return report


if __name__ == "__main__":
    sys.exit(main("hold_feedthrough", measure))
