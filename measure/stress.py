"""HBT safe-operating-area count, high-voltage MOS gate stress and wake timing from the stress bench."""

import sys
from collections import Counter

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError
from measure.sampling import clock_edges, differential
from measure.soa import count_violations, hv_gate_stress

LATE_NODE = "xdut.xbias.en_late"
PERIOD = 10e-9


def breakdown(folder):
    """Report of the SOA count and the largest hv gate voltage, and the run's table."""
    soa = count_violations(folder, "stress.txt")
    gates = hv_gate_stress(soa.devices, soa.voltage)

    report = Report()
    report.figures["soa_violations"] = soa.count
    report.notes.extend(soa.notes)
    cells = Counter(device.cell for device in soa.devices)
    listing = ", ".join(f"{cell} {count}" for cell, count in sorted(cells.items()))
    report.notes.append(f"leaf cells: {listing}")
    report.notes.append(soa.summary)

    if gates:
        worst = max(gates, key=lambda path: gates[path][0])
        volts, terminal = gates[worst]
        report.figures["hv_gate_max"] = volts
        report.notes.append(f"largest hv MOS gate voltage at {worst}, gate to {terminal}")
    else:
        report.notes.append("no hv MOS instance, so hv_gate_max is not reported")
    return report, soa.voltage.table


def rises(time, signal, supply):
    """Rising crossings of half the supply."""
    level = signal - supply / 2
    if np.max(level) <= 0 or np.min(level) >= 0:
        return np.array([])
    return clock_edges(time, level, rising=True)


def running_wake_phase(table):
    """Time from the last track edge of the running sample clock to the rise of en_late.

    Every wake must start the switch tails, so en_late rises once after each rise of
    en. Exactly one wake of the stress bench comes with the clock running, which is a
    clock that made a track and a hold edge in the period before the rise.
    """
    time = table.column("time")
    supply = table.column("vcc")
    enable = table.column("en")
    wakes = rises(time, enable, np.max(enable))
    late = rises(time, table.column(LATE_NODE), supply)
    if wakes.size == 0:
        raise MeasureError("en never rises, so the block never woke")
    for start, stop in zip(wakes, np.append(wakes[1:], np.inf)):
        if np.count_nonzero((late > start) & (late < stop)) != 1:
            raise MeasureError(f"en_late does not rise exactly once after the wake at {start * 1e9:.2f} ns")

    clock = differential(table, "clkp", "clkn")
    track = clock_edges(time, clock, rising=True)
    hold = clock_edges(time, clock, rising=False)
    running = [moment for moment in late
               if np.any((track < moment) & (track > moment - PERIOD))
               and np.any((hold < moment) & (hold > moment - PERIOD))]
    if len(running) != 1:
        raise MeasureError(f"{len(running)} rises of en_late come with the sample clock running, "
                           f"one is needed")
    moment = running[0]
    return moment - track[track < moment][-1]


def measure(folder):
    report, table = breakdown(folder)
    phase = running_wake_phase(table)
    report.figures["late_phase_ns"] = 1e9 * phase
    state = "track" if phase < PERIOD / 2 else "hold"
    report.notes.append(f"en_late rose {1e9 * phase:.3f} ns after a track edge of the running clock, in {state}")
    return report


if __name__ == "__main__":
    sys.exit(main("stress", measure))
