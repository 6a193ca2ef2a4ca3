"""Power-down current drawn from every supply and the reference pin."""

import sys

from measure.cli import Report, main
from measure.data import read_params, read_table, supply_currents


def measure(folder):
    table = read_table(folder / "powerdown.txt")
    params = read_params(folder / "powerdown.params")
    start = params.number("t_start")
    stop = params.number("t_stop")
    currents = supply_currents(table, start, stop)
    total = sum(currents.values())

    report = Report()
    report.figures["supply_current_ua"] = 1e6 * total
    for name, current in currents.items():
        share = f", {100 * current / total:.1f} % of the total" if total > 0 else ""
        report.notes.append(f"supply {name} {1e6 * current:.4g} uA{share}")
    return report


if __name__ == "__main__":
    sys.exit(main("powerdown", measure))
