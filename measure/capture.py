"""THD, SINAD and active power from the capture bench."""

import sys

import numpy as np

from measure import spectrum
from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, window_mean
from measure.sampling import record_samples

# supplies whose voltage has its own parameter name
SUPPLY_VOLTAGES = {"vcc": "vdd", "vlogic": "vdd_logic"}
REQUIRED_SUPPLIES = ("vcc", "vlogic")


def supply_power(table, params, start, stop):
    """Mean power of every supply over a window, in W, by source name."""
    time = table.column("time")
    supplies = dict(table.supplies())
    for name in REQUIRED_SUPPLIES:
        if name not in supplies:
            raise MeasureError(f"{table.path.name} has no current column i({name})")

    power = {}
    for name, current in supplies.items():
        key = f"v_{name}"
        if not params.has(key):
            key = SUPPLY_VOLTAGES.get(name, key)
        power[name] = params.number(key) * -window_mean(time, current, start, stop)
    return power


def output_headroom(table, params, start, stop):
    """Smallest voltage left across the output current sources, vcc less the higher output."""
    time = table.column("time")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"{table.path.name} has no point between {start:.4g} s and {stop:.4g} s")
    highest = np.maximum(table.column("outp")[inside], table.column("outn")[inside])
    return params.number("vdd") - float(np.max(highest))


def measure(folder):
    table = read_table(folder / "capture.txt")
    params = read_params(folder / "capture.params")
    fin = params.positive("fin")
    fs = params.positive("fs")
    count = params.count("nsamples")
    start = params.number("t_start")

    instants, values = record_samples(table, start, count)

    # a clock that does not run at fs would make the record incoherent
    periods = np.diff(instants) * fs
    if np.any(np.abs(periods - 1) > 0.01):
        raise MeasureError(f"the track edges are not spaced 1/fs apart ({np.min(periods):.3f} "
                           f"to {np.max(periods):.3f} periods)")

    result = spectrum.analyse(values, fin, fs)
    power = supply_power(table, params, start, start + count / fs)

    report = Report()
    report.figures["thd_dbc"] = result.thd_dbc
    report.figures["sinad_db"] = result.sinad_db
    report.figures["power_mw"] = 1e3 * sum(power.values())
    report.figures["output_headroom_v"] = output_headroom(table, params, start, start + count / fs)

    largest = ", ".join(f"H{order} {level:.2f} dBc (bin {target})"
                        for order, target, level in result.harmonics[:3])
    report.notes.append(f"fundamental {result.amplitude:.5g} V differential at bin "
                        f"{result.fundamental_bin} of {count}, largest harmonics: {largest}")
    for order, target in result.skipped:
        where = "DC" if target == 0 else "the fundamental"
        report.notes.append(f"H{order} aliases onto {where} and is left out of THD")
    for name, watts in power.items():
        report.notes.append(f"supply {name} {1e3 * watts:.4g} mW")
    return report


if __name__ == "__main__":
    sys.exit(main("capture", measure))
