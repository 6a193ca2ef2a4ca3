"""HBT safe-operating-area count and high-voltage MOS gate stress from the stress bench."""

import sys
from collections import Counter

from measure.cli import Report, main
from measure.data import MeasureError, read_table
from measure.netlist import flatten, read_netlist, tokens
from measure.soa import NodeVoltages, hbt_stress, hv_gate_source, log_warnings


def soa_enabled(netlist):
    return any("warn=1" in tokens(line) for line in netlist.options)


def measure(folder):
    netlist = read_netlist(folder / "run.sp", folder)
    if not soa_enabled(netlist):
        raise MeasureError("run.sp does not set warn=1, so ngspice checked no SOA limits")
    warnings = log_warnings(folder / "run.log")
    devices = flatten(netlist)
    voltage = NodeVoltages(read_table(folder / "stress.txt"))
    hbts = hbt_stress(devices, voltage)
    if not hbts:
        raise MeasureError("the netlist has no HBT instance")
    gate_source = hv_gate_source(devices, voltage)

    report = Report()
    violators = [item for item in hbts if item.violates]
    report.figures["soa_violations"] = len(warnings) + len(violators)
    for (instance, limit), first in warnings.items():
        report.notes.append(f"ngspice warning {instance} over {limit}, first {first}")
    for item in violators:
        report.notes.append(f"hbt {item.device.path} reverse vbe {item.reverse_vbe:.3f} V, "
                            f"vcb {item.vcb:.3f} V")
    cells = Counter(device.cell for device in devices)
    listing = ", ".join(f"{cell} {count}" for cell, count in sorted(cells.items()))
    report.notes.append(f"leaf cells: {listing}")
    report.notes.append(f"{len(hbts)} HBTs checked, {len(warnings)} ngspice SOA warnings, "
                        f"{len(violators)} HBTs over the reverse Vbe or Vcb limit")

    if gate_source:
        worst = max(gate_source, key=gate_source.get)
        report.figures["hv_vgs_max"] = gate_source[worst]
        report.notes.append(f"largest hv MOS gate-source voltage at {worst}")
    else:
        report.notes.append("no hv MOS instance, so hv_vgs_max is not reported")
    return report


if __name__ == "__main__":
    sys.exit(main("stress", measure))
