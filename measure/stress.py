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

# The overdrive is where the differential input swings past the 200 mV of the DC part.
# It must reach the pins at 0.9 Vppd or more, and meet the track edges at phases no
# more than 25 degrees apart.
OVERDRIVE_THRESHOLD = 0.3
OVERDRIVE_MIN_SWING = 0.9
OVERDRIVE_MAX_GAP = 25.0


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


def overdrive_phase_gap(table):
    """Largest gap in degrees between the phases of the overdrive at the track edges.

    A phase is the time from the input's first rising zero crossing over its mean
    period, from its rising zero crossings, and only edges between the first and the
    last crossing count.
    """
    signal = differential(table, "inp", "inn")
    over = np.flatnonzero(np.abs(signal) > OVERDRIVE_THRESHOLD)
    if over.size == 0:
        raise MeasureError(f"the differential input never passes {OVERDRIVE_THRESHOLD} V, "
                           f"so there was no overdrive")
    start = over[0]
    time, signal = table.column("time")[start:], signal[start:]
    clock = differential(table, "clkp", "clkn")[start:]
    swing = float(np.ptp(signal))
    if swing < OVERDRIVE_MIN_SWING:
        raise MeasureError(f"the overdrive reaches the pins at {swing:.3f} Vppd, "
                           f"less than {OVERDRIVE_MIN_SWING} Vppd")

    zeros = clock_edges(time, signal, rising=True)
    if zeros.size < 2:
        raise MeasureError("the overdrive has fewer than two rising zero crossings")
    period = float(np.mean(np.diff(zeros)))
    track = clock_edges(time, clock, rising=True)
    track = track[(track > zeros[0]) & (track < zeros[-1])]
    if track.size == 0:
        raise MeasureError("no track edge falls within the overdrive")
    phases = np.sort(np.mod((track - zeros[0]) / period, 1.0)) * 360.0
    gaps = np.diff(np.append(phases, phases[0] + 360.0))
    return float(np.max(gaps)), track.size


def measure(folder):
    report, table = breakdown(folder)
    gap, edges = overdrive_phase_gap(table)
    report.figures["overdrive_phase_gap_deg"] = gap
    report.notes.append(f"the overdrive met {edges} track edges, at phases at most {gap:.1f} degrees apart")
    if gap > OVERDRIVE_MAX_GAP:
        raise MeasureError(f"the overdrive meets the track edges with a gap of {gap:.1f} degrees "
                           f"in phase, more than {OVERDRIVE_MAX_GAP}")

    phase = running_wake_phase(table)
    report.figures["late_phase_ns"] = 1e9 * phase
    state = "track" if phase < PERIOD / 2 else "hold"
    report.notes.append(f"en_late rose {1e9 * phase:.3f} ns after a track edge of the running clock, in {state}")
    return report


if __name__ == "__main__":
    sys.exit(main("stress", measure))
