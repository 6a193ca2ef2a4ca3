"""Held-sample output noise from track-mode .noise plus the kT/C of the hold capacitors."""

import os
import sys

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, spice_number

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
LISTED_CONTRIBUTORS = 5


def read_contributions(path):
    """Integrated output noise by name, from "name value" or "name = value" lines."""
    values = {}
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    for position, (number, line) in enumerate(lines):
        # ngspice names a device's parts with spaces ("nr1_body thermal noise = 1e-18")
        if "=" in line:
            name, text = line.rsplit("=", 1)
            fields = ["_".join(name.split()), text.strip()]
        else:
            fields = line.split()
        if len(fields) != 2 or not fields[0] or not fields[1]:
            raise MeasureError(f"{path.name} line {number} does not hold a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            # a header line may come first
            if position > 0:
                raise MeasureError(f"{path.name} line {number} has no number: {line.strip()}") from None
            continue
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{path.name} line {number} has a bad value {fields[1]}")
        values[fields[0].lower()] = value
    if not values:
        raise MeasureError(f"{path.name} lists nothing")
    return values


def contributors(values):
    """Output noise of each device, largest first.

    ngspice "print all" of the noise2 plot also lists input-referred noise, the total
    and each device's parts (onoise_total_r1_thermal under onoise_total_r1), which
    are left out here so a device is listed once.
    """
    names = {name for name in values if not name.startswith("inoise") and name != "onoise_total"}

    def is_part(name):
        return any(name[:cut] in names for cut, char in enumerate(name) if char == "_")

    devices = [name for name in names if not is_part(name)]
    return sorted(((name, values[name]) for name in devices), key=lambda item: -item[1])


def corner_temperature(params):
    """The run's temperature in C: temp_c of the params file, else SIGNOFF_TEMP."""
    if params.has("temp_c"):
        return params.number("temp_c")
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("no temperature: noise.params has no temp_c and SIGNOFF_TEMP is unset")
    value = spice_number(text)
    if value is None:
        raise MeasureError(f"SIGNOFF_TEMP is not a number ({text})")
    return value


def measure(folder):
    table = read_table(folder / "noise.txt")
    params = read_params(folder / "noise.params")
    frequency = table.column("frequency")
    density = table.column("onoise_spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise.txt: frequencies are not increasing")
    if np.any(density < 0):
        raise MeasureError("noise.txt: onoise_spectrum has a negative value")

    track = float(np.sum((density[1:] ** 2 + density[:-1] ** 2) * np.diff(frequency)) / 2)
    kelvin = corner_temperature(params) + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError("noise.params: temp_c is below absolute zero")
    sampled = 2 * BOLTZMANN * kelvin / params.positive("c_hold") * params.number("gain_hold_to_out") ** 2

    report = Report()
    report.figures["output_noise_uv"] = 1e6 * np.sqrt(track + sampled)
    report.figures["track_noise_uv"] = 1e6 * np.sqrt(track)
    report.figures["ktc_noise_uv"] = 1e6 * np.sqrt(sampled)
    report.notes.append(f"estimate from track-mode .noise over {frequency[0]:.3g} Hz to "
                        f"{frequency[-1]:.3g} Hz plus kT/C of both hold capacitors")

    contributions_file = folder / "noise_contrib.txt"
    if contributions_file.exists():
        values = read_contributions(contributions_file)
        if "onoise_total" in values:
            report.notes.append(f"ngspice onoise_total {values['onoise_total'] * 1e6:.4g} uV rms")
        for name, value in contributors(values)[:LISTED_CONTRIBUTORS]:
            report.notes.append(f"contributor {name} {value * 1e6:.4g} uV rms")
    return report


if __name__ == "__main__":
    sys.exit(main("noise", measure))
