"""Supply current and SOA count through a wake, a run and a return to power-down."""

import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, supply_currents, window_mean
from measure.sampling import SAMPLE_LEAD, clock_edges
from measure.soa import count_violations

LIMIT_UA = 5.0
PERIOD = 10e-9

# sample clock levels below vcc
CLOCK_HIGH = 1.75
CLOCK_LOW = 2.15
CLOCK_TOLERANCE = 0.05
CLOCK_GRID = 0.1e-9
# the 50 ps edges and their settling take a few percent of each period
MIN_SHARE_AT_LEVEL = 0.3
MAX_SHARE_BETWEEN = 0.1

# The gain from the input pins to the held output is about 0.6 at every corner. The band
# refuses a dead sampler (near 0), a swapped sign and a factor of 2. A sampler stuck in
# track passes the gain but not the residual, because 4.5 ns after the hold edge its
# output is some 45 mV rms off at 15.625 MHz, where a holding sampler is near 1 mV.
GAIN_RANGE = (0.45, 0.8)
MAX_RESIDUAL = 10e-3
MIN_SAMPLES = 4
MIN_INPUT_SPAN = 0.2

# input pair tails 6 mA and switch tails 9 mA are mirror-set, so a dead switch pair
# draws about half of the 17.7 mA of the capture bench
ACTIVE_CURRENT_RANGE = (14e-3, 22e-3)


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


def first_rise(time, values, level, after):
    """First instant after a given time at which values pass level going up, or None."""
    above = values > level
    rising = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after))
    return None if rising.size == 0 else float(time[rising[0] + 1])


def check_cycle(time, enable, ready, wake_at, sleep_at):
    """The block must have woken, become ready and gone back to power-down.
    Returns the instants at which en and ready rose."""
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
    enable_at = first_rise(time, enable, level, wake_at)
    ready_at = first_rise(time, ready, level, wake_at)
    if enable_at is None or ready_at is None or not enable_at <= ready_at < sleep_at:
        raise MeasureError("en and ready do not rise in turn before the sleep")
    return enable_at, ready_at


def check_clock(time, positive, negative, vdd, start, stop):
    """The sample clock at clkp and clkn must sit at its two levels, in antiphase, from start
    to stop. Returns each pin's median high and low level below vcc."""
    grid = np.arange(start, stop, CLOCK_GRID)
    targets = {"high": vdd - CLOCK_HIGH, "low": vdd - CLOCK_LOW}
    states = {}
    levels = {}
    for pin, values in (("clkp", positive), ("clkn", negative)):
        values = np.interp(grid, time, values)
        at = {name: np.abs(values - target) <= CLOCK_TOLERANCE for name, target in targets.items()}
        for name, target in targets.items():
            share = float(np.mean(at[name]))
            if share < MIN_SHARE_AT_LEVEL:
                raise MeasureError(
                    f"{pin} is within {1e3 * CLOCK_TOLERANCE:g} mV of its {name} level "
                    f"({target:.3f} V) for {100 * share:.0f} % of the time awake, so the sample "
                    f"clock did not run")
        between = float(np.mean(~(at["high"] | at["low"])))
        if between > MAX_SHARE_BETWEEN:
            raise MeasureError(f"{pin} is off both clock levels for {100 * between:.0f} % of the "
                               f"time awake")
        states[pin] = at
        levels[pin] = tuple(vdd - float(np.median(values[at[name]])) for name in targets)

    for name in targets:
        if np.any(states["clkp"][name] & states["clkn"][name]):
            raise MeasureError(f"clkp and clkn are both at the {name} level while awake, so the "
                               f"clock is not complementary")
    return levels


def held_samples(table, start, stop):
    """Differential input at each hold edge after start, and the held differential output
    0.5 ns before the next track edge, for samples before stop."""
    time = table.column("time")
    clock = table.column("clkp") - table.column("clkn")
    signal = table.column("inp") - table.column("inn")
    output = table.column("outp") - table.column("outn")
    track = clock_edges(time, clock, rising=True)
    hold = clock_edges(time, clock, rising=False)

    inputs, outputs = [], []
    for edge in hold[hold >= start]:
        following = track[track > edge]
        if following.size == 0 or following[0] - edge > PERIOD:
            continue
        instant = following[0] - SAMPLE_LEAD
        if instant >= stop:
            break
        inputs.append(np.interp(edge, time, signal))
        outputs.append(np.interp(instant, time, output))
    return np.array(inputs), np.array(outputs)


def check_held_output(inputs, outputs):
    """The held output must follow the input with the block's gain. Returns the gain,
    the offset and the rms residual of a straight-line fit."""
    if inputs.size < MIN_SAMPLES:
        raise MeasureError(f"{inputs.size} held samples while ready, at least {MIN_SAMPLES} "
                           f"are needed")
    span = float(np.ptp(inputs))
    if span < MIN_INPUT_SPAN:
        raise MeasureError(f"the input spans {1e3 * span:.0f} mV over the held samples, at "
                           f"least {1e3 * MIN_INPUT_SPAN:.0f} mV are needed for the fit")
    gain, offset = np.polyfit(inputs, outputs, 1)
    residual = float(np.sqrt(np.mean((outputs - gain * inputs - offset) ** 2)))
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise MeasureError(f"the held output follows the input with a gain of {gain:.3f}, "
                           f"outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}, so the block did "
                           f"not sample")
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"the held output is {1e3 * residual:.1f} mV rms off a straight "
                           f"line through the input, over {1e3 * MAX_RESIDUAL:g} mV, so the "
                           f"block did not hold")
    return float(gain), float(offset), residual


def check_active_current(time, current, start, stop):
    """Mean current from vcc while ready must be near its active value."""
    mean = -window_mean(time, current, start, stop)
    low, high = ACTIVE_CURRENT_RANGE
    if not low <= mean <= high:
        raise MeasureError(f"vcc draws {1e3 * mean:.2f} mA while ready, outside "
                           f"{1e3 * low:g} to {1e3 * high:g} mA, so part of the block was off")
    return mean


def measure(folder):
    # the SOA check reads sleep.txt, a large file, and hands its table on
    soa = count_violations(folder, "sleep.txt")
    table = soa.voltage.table
    params = read_params(folder / "sleep.params")
    sleep_at = params.number("t_sleep")
    measure_at = params.number("t_measure")
    stop = params.number("t_stop")
    vdd = params.positive("vdd")
    if not 0 < sleep_at < measure_at < stop:
        raise MeasureError("sleep.params: need 0 < t_sleep < t_measure < t_stop")
    time = table.column("time")
    enable_at, ready_at = check_cycle(time, table.column("en"), table.column("ready"), 0.0, sleep_at)

    # awake block
    levels = check_clock(time, table.column("clkp"), table.column("clkn"), vdd, enable_at, sleep_at)
    inputs, outputs = held_samples(table, ready_at, sleep_at)
    gain, offset, residual = check_held_output(inputs, outputs)
    active = check_active_current(time, table.column("i(vcc)"), ready_at, sleep_at)

    currents = supply_currents(table, measure_at, stop)
    total = -sum(values for _, values in table.supplies())

    report = Report()
    report.figures["sleep_current_ua"] = 1e6 * sum(currents.values())
    for name, current in currents.items():
        report.notes.append(f"supply {name} {1e6 * current:.4g} uA from {1e6 * measure_at:.3g} us")

    # awake checks
    for pin, (high, low) in levels.items():
        report.notes.append(f"{pin} awake at vcc - {high:.3f} V and vcc - {low:.3f} V")
    report.notes.append(f"{inputs.size} held samples from {1e9 * ready_at:.1f} ns: gain "
                        f"{gain:.4f}, offset {1e3 * offset:.2f} mV, residual {1e3 * residual:.3f} "
                        f"mV rms")
    report.notes.append(f"vcc {1e3 * active:.3f} mA while ready")
    report.figures["held_gain"] = gain
    report.figures["held_residual_mv"] = 1e3 * residual
    report.figures["active_current_ma"] = 1e3 * active

    report.notes.extend(soa.notes)
    report.notes.append(soa.summary)
    report.figures["soa_violations"] = soa.count

    decay = settling_time(time, total, sleep_at, stop, LIMIT_UA * 1e-6)
    if decay is None:
        report.notes.append(f"the current is still over {LIMIT_UA:g} uA at the end of the run")
    else:
        report.figures["sleep_decay_ns"] = 1e9 * decay
    return report


if __name__ == "__main__":
    sys.exit(main("sleep", measure))
