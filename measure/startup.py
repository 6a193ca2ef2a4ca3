"""SOA count and power-down current after vcc ramps up with en low."""

import sys

from measure.cli import Report, main
from measure.data import read_params, read_table, supply_currents
from measure.soa import count_violations


def measure(folder):
    soa = count_violations(folder, "startup.txt")
    params = read_params(folder / "startup.params")
    start = params.number("t_start")
    stop = params.number("t_stop")
    currents = supply_currents(read_table(folder / "startup_supply.txt"), start, stop)

    report = Report()
    report.figures["startup_soa_violations"] = soa.count
    report.figures["startup_current_ua"] = 1e6 * sum(currents.values())
    report.notes.extend(soa.notes)
    report.notes.append(soa.summary)
    for name, current in currents.items():
        report.notes.append(f"supply {name} {1e6 * current:.4g} uA after the ramp")
    return report


if __name__ == "__main__":
    sys.exit(main("startup", measure))
