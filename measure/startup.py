"""SOA count and power-down current after vcc ramps up with en low."""

import sys

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, window_mean
from measure.soa import count_violations


def measure(folder):
    soa = count_violations(folder, "startup.txt")
    params = read_params(folder / "startup.params")
    start = params.number("t_start")
    stop = params.number("t_stop")
    table = read_table(folder / "startup_supply.txt")
    time = table.column("time")

    supplies = table.supplies()
    if not supplies:
        raise MeasureError("startup_supply.txt has no supply current column")
    currents = {name: -window_mean(time, values, start, stop) for name, values in supplies}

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
