"""HBT safe-operating-area count and high-voltage MOS gate stress from the stress bench."""

import sys
from collections import Counter

from measure.cli import Report, main
from measure.soa import count_violations, hv_gate_stress


def measure(folder):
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
    return report


if __name__ == "__main__":
    sys.exit(main("stress", measure))
