"""Hold-mode feedthrough against the track-mode output, from sine fits in one run."""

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


def window(params, time, frequency, phase):
    start = params.number(f"t_{phase}_start")
    stop = params.number(f"t_{phase}_stop")
    periods = (stop - start) * frequency
    if periods < MIN_PERIODS - 1e-9:
        raise MeasureError(f"the {phase} window spans {periods:.2f} periods of ftest, "
                           f"at least {MIN_PERIODS} are needed")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the {phase} window is not inside feedthrough.txt")
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"feedthrough.txt has {points} points in the {phase} window, "
                           f"too few for {periods:.1f} periods")
    return start, stop


def measure(folder):
    table = read_table(folder / "feedthrough.txt")
    params = read_params(folder / "feedthrough.params")
    frequency = params.positive("ftest")
    time = table.column("time")
    track = window(params, time, frequency, "track")
    hold = window(params, time, frequency, "hold")
    if track[1] > hold[0]:
        raise MeasureError("the track window must end before the hold window starts")

    output = differential(table, "outp", "outn")
    source = differential(table, "inp", "inn")
    tracked, _ = fit_sine(time, output, frequency, *track)
    held, slope = fit_sine(time, output, frequency, *hold)
    source_amplitude, _ = fit_sine(time, source, frequency, *hold)
    if source_amplitude <= 0:
        raise MeasureError("no input signal at ftest in the hold window")
    if tracked <= 0:
        raise MeasureError("no output signal at ftest in the track window")

    report = Report()
    report.figures["feedthrough_db"] = 20 * np.log10(held / tracked)
    report.notes.append(f"held output amplitude {held * 1e6:.4g} uV against {tracked * 1e3:.4g} mV "
                        f"tracked at the output, droop {slope * 1e-6:.4g} mV/ns")
    report.notes.append(f"input amplitude {source_amplitude * 1e3:.4g} mV in hold, "
                        f"track-mode gain {tracked / source_amplitude:.4f} from the input pins")
    return report


if __name__ == "__main__":
    sys.exit(main("hold_feedthrough", measure))
