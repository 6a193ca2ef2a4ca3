"""Held-sample output noise: track-mode noise at the hold nodes and the output buffer in hold."""

import os
import sys
from collections import defaultdict

import numpy as np

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, spice_number

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
LISTED_TRACK = 5
LISTED_HOLD = 3

# ngspice prints onoise_total in V rms and so are the parts of each device, but the
# device line of an OSDI model (the kit's MOS and poly resistors) holds some other
# quantity. Devices are therefore rebuilt from their parts, and their sum must give
# the total back.
TOTAL_TOLERANCE = 0.01

# The held sample keeps the track-mode noise of the instant it was taken, so the track
# spectrum is integrated until it has settled, past the follower's emitter pole near
# 27 GHz. That integral already holds the follower's own noise on the hold capacitance,
# its kT/C, which is therefore not added again. The limit of the specification's
# estimate (20 GHz, plus kT/C) is printed beside it.
TRACK_SETTLED_FROM = 100e9
SPEC_LIMIT = 20e9

# The output buffer's density in hold falls only as f^-0.5 to f^-0.9 from 10 GHz to 2 THz,
# because the gate, junction and well resistances of its hv PMOS devices reach the
# outputs through their own capacitances. We sweep it to 2 THz and print it at 1 THz too.
HOLD_SETTLED_FROM = 1e12


def read_spectrum(path):
    table = read_table(path)
    frequency = table.column("frequency")
    density = table.column("onoise_spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path.name}: frequencies are not increasing")
    if np.any(density < 0):
        raise MeasureError(f"{path.name}: onoise_spectrum has a negative value")
    return frequency, density


def integrated(frequency, density, limit=None):
    """Mean-square noise from the first frequency up to limit (default: the last), trapezoid rule."""
    if limit is not None:
        if not frequency[0] < limit <= frequency[-1]:
            raise MeasureError(f"the spectrum ({frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz) "
                               f"does not reach {limit:.3g} Hz")
        power = np.interp(limit, frequency, density ** 2)
        inside = frequency < limit
        frequency = np.append(frequency[inside], limit)
        squared = np.append(density[inside] ** 2, power)
    else:
        squared = density ** 2
    return float(np.sum((squared[1:] + squared[:-1]) * np.diff(frequency)) / 2)


def read_contributions(path):
    """(name, value) of every output-noise line, in file order, repeats kept."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    entries = []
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
        name = fields[0].lower()
        if name.startswith("onoise_total"):
            entries.append((name, value))
    if not entries:
        raise MeasureError(f"{path.name} lists no output noise")
    return entries


def contributors(entries):
    """Total and each device's rms output noise, largest first, both in V rms.

    A device's parts are named after it (onoise_total_q1_rb under onoise_total_q1),
    and a device without parts counts with its own line.
    """
    totals = [value for name, value in entries if name == "onoise_total"]
    if len(totals) != 1:
        raise MeasureError(f"the contributions hold {len(totals)} onoise_total lines, one is needed")
    names = {name for name, _ in entries if name != "onoise_total"}

    def owner(name):
        cuts = [cut for cut, char in enumerate(name) if char == "_" and name[:cut] in names]
        return name[:min(cuts)] if cuts else None

    own = {}
    parts = defaultdict(float)
    for name, value in entries:
        if name == "onoise_total":
            continue
        device = owner(name)
        if device is None:
            own[name] = value
        else:
            parts[device] += value ** 2
    devices = {name: (np.sqrt(parts[name]) if name in parts else value) for name, value in own.items()}

    total = totals[0]
    rebuilt = float(np.sqrt(sum(value ** 2 for value in devices.values())))
    if abs(rebuilt - total) > TOTAL_TOLERANCE * total:
        raise MeasureError(f"the devices add up to {rebuilt:.4g} V rms, "
                           f"but onoise_total is {total:.4g} V rms")
    return total, sorted(devices.items(), key=lambda item: -item[1])


def short(name):
    return name.removeprefix("onoise_total_")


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


def phasor(params, name):
    return complex(params.number(f"{name}_re"), params.number(f"{name}_im"))


def hold_probe(params):
    """Capacitance of each hold node and the differential gain to the outputs, in hold.

    The run drives an AC current into one hold node at a time (run p, then run n),
    so the differential drive of +i into h_p and -i into h_n is run p less run n.
    """
    omega = 2 * np.pi * params.positive("f_probe")
    current = params.positive("i_probe")
    nodes = ("h_p", "h_n", "outp", "outn")
    runs = {side: {node: phasor(params, f"{side}_{node}") for node in nodes} for side in "pn"}

    capacitance = {}
    for side in "pn":
        voltage = runs[side][f"h_{side}"]
        if voltage == 0:
            raise MeasureError(f"hold node h_{side} does not respond to its probe current")
        capacitance[side] = (current / voltage).imag / omega
        if capacitance[side] <= 0:
            raise MeasureError(f"hold node h_{side} comes out at {capacitance[side]:.4g} F, "
                               f"not a capacitance")

    def drive(node):
        return runs["p"][node] - runs["n"][node]

    gain = (drive("outp") - drive("outn")) / (drive("h_p") - drive("h_n"))
    if gain.real <= 0:
        raise MeasureError(f"the gain from the hold nodes to the outputs is {gain:.4g}, "
                           f"its real part must be positive")
    return capacitance, abs(gain)


def measure(folder):
    params = read_params(folder / "noise.params")
    frequency, density = read_spectrum(folder / "noise_track.txt")
    if frequency[-1] <= TRACK_SETTLED_FROM:
        raise MeasureError(f"noise_track.txt ends at {frequency[-1]:.3g} Hz, "
                           f"short of {TRACK_SETTLED_FROM:.3g} Hz")
    track = integrated(frequency, density)
    track_settling = integrated(frequency, density, TRACK_SETTLED_FROM)
    track_spec = integrated(frequency, density, SPEC_LIMIT)

    hold_frequency, hold_density = read_spectrum(folder / "noise_hold.txt")
    if hold_frequency[-1] <= HOLD_SETTLED_FROM:
        raise MeasureError(f"noise_hold.txt ends at {hold_frequency[-1]:.3g} Hz, "
                           f"short of {HOLD_SETTLED_FROM:.3g} Hz")
    hold = integrated(hold_frequency, hold_density)
    hold_settling = integrated(hold_frequency, hold_density, HOLD_SETTLED_FROM)
    hold_spec = integrated(hold_frequency, hold_density, SPEC_LIMIT)

    capacitance, gain = hold_probe(params)

    kelvin = corner_temperature(params) + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError("noise.params: temp_c is below absolute zero")
    sampled = BOLTZMANN * kelvin * (1 / capacitance["p"] + 1 / capacitance["n"])

    track_out = gain ** 2 * track
    ktc_out = gain ** 2 * sampled
    report = Report()
    report.figures["output_noise_uv"] = 1e6 * np.sqrt(track_out + hold)
    report.figures["track_noise_uv"] = 1e6 * np.sqrt(track_out)
    report.figures["track_noise_100ghz_uv"] = 1e6 * gain * np.sqrt(track_settling)
    report.figures["noise_20ghz_ktc_uv"] = 1e6 * np.sqrt(gain ** 2 * (track_spec + sampled) + hold_spec)
    report.figures["ktc_noise_uv"] = 1e6 * np.sqrt(ktc_out)
    report.figures["hold_noise_uv"] = 1e6 * np.sqrt(hold)
    report.figures["hold_noise_1thz_uv"] = 1e6 * np.sqrt(hold_settling)
    report.figures["c_hold_p_pf"] = 1e12 * capacitance["p"]
    report.figures["c_hold_n_pf"] = 1e12 * capacitance["n"]
    report.figures["gain_hold_to_out"] = gain

    report.notes.append(f"estimate: track-mode .noise at the hold nodes over {frequency[0]:.3g} Hz "
                        f"to {frequency[-1]:.3g} Hz times the hold-to-output gain {gain:.4f}, "
                        f"plus the outputs' own noise in hold over {hold_frequency[0]:.3g} Hz "
                        f"to {hold_frequency[-1]:.3g} Hz; all in uV rms at the output")
    report.notes.append(f"hold capacitance from the probe run: h_p {1e12 * capacitance['p']:.4f} pF, "
                        f"h_n {1e12 * capacitance['n']:.4f} pF, at {kelvin - ZERO_CELSIUS:g} C")

    total, devices = contributors(read_contributions(folder / "noise_track_contrib.txt"))
    report.notes.append(f"track at the output {1e6 * gain * total:.4g} uV rms (ngspice total), "
                        f"largest devices:")
    for name, value in devices[:LISTED_TRACK]:
        report.notes.append(f"  track {short(name)} {1e6 * gain * value:.4g} uV rms")
    total, devices = contributors(read_contributions(folder / "noise_hold_contrib.txt"))
    report.notes.append(f"hold at the output {1e6 * total:.4g} uV rms (ngspice total), largest devices:")
    for name, value in devices[:LISTED_HOLD]:
        report.notes.append(f"  hold {short(name)} {1e6 * value:.4g} uV rms")
    report.notes.append(f"track-mode part up to {TRACK_SETTLED_FROM:.3g} Hz "
                        f"{1e6 * gain * np.sqrt(track_settling):.4g} uV, "
                        f"up to {frequency[-1]:.3g} Hz {1e6 * np.sqrt(track_out):.4g} uV; "
                        f"kT/C ({1e6 * np.sqrt(ktc_out):.4g} uV) is part of it and not added")
    report.notes.append(f"hold-mode part up to {SPEC_LIMIT:.3g} Hz {1e6 * np.sqrt(hold_spec):.4g} uV, "
                        f"up to {HOLD_SETTLED_FROM:.3g} Hz {1e6 * np.sqrt(hold_settling):.4g} uV, "
                        f"up to {hold_frequency[-1]:.3g} Hz {1e6 * np.sqrt(hold):.4g} uV")
    report.notes.append(f"the specification's estimate, track-mode to {SPEC_LIMIT:.3g} Hz plus kT/C "
                        f"and the hold-mode part to the same limit, "
                        f"is {report.figures['noise_20ghz_ktc_uv']:.4g} uV")
    return report


if __name__ == "__main__":
    sys.exit(main("noise", measure))
