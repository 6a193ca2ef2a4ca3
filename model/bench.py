"""Model bench: fit the error-and-noise model at one corner, then hold it against the transistor capture."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import capture as capture_bench
from measure import spectrum
from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table
from model import decks, fit
from model.equations import SLOPE_SCALE, Tone, feedthrough, held_samples, slew, tracked

ROOT = decks.ROOT
DECKS = {
    "track": ROOT / "benches" / "model_track.sp",
    "sines": ROOT / "benches" / "model_sines.sp",
    "noise": ROOT / "benches" / "noise.sp",
    "capture": ROOT / "benches" / "capture.sp",
}
PARAMETERS_FILE = "model_parameters.json"

# the capture deck drives 0.5 Vppd differential, sine phase zero at t = 0
CAPTURE_AMPLITUDE = 0.25

# a larger gap in the fundamental means the capture ran at some other amplitude
FUNDAMENTAL_TOLERANCE = 0.05


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return Path(value)


def simulate(folder):
    """Run every deck in a folder of its own, one at a time, and record the total analysis time."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    runs = {name: decks.run(deck, folder / name, header, netlist) for name, deck in DECKS.items()}
    seconds = sum(decks.analysis_seconds(run) for run in runs.values())
    (folder / "cputime.txt").write_text(f"Total analysis time (seconds) = {seconds:.2f}\n")
    return runs, seconds


def circle(model, tone, points=256):
    """Input value and slope over one period of a tone, at the hold nodes."""
    instants = np.arange(points) / (points * tone.frequency)
    value, slope = tracked(model, [tone], instants)
    return value, slope / SLOPE_SCALE


def fit_all(runs):
    static_fit = fit.static(runs["track"] / "model_dc.txt")
    frequency, response, track_info = fit.transfer(runs["track"] / "model_ac.txt")

    table, params = fit.read_sines(runs["sines"])
    tones = fit.sines_tones(params)
    fit.check_source(table, tones)
    hold_fit = fit.hold(table, params, tones)
    hold_edges, instants, values = fit.held_record(table, params, params.count("nsamples"))
    noise_rms, noise_parts, noise_info = fit.noise(runs["noise"])

    base = fit.model_parameters(static_fit, frequency, response, hold_fit, tones,
                                float(np.mean(instants - hold_edges)), noise_rms)
    model, slew_fit = fit.dynamic(base, tones, hold_edges, values)
    value, slope = tracked(model, tones, hold_edges + model.aperture_delay)
    quality = {
        "slew_range_x": float(np.max(np.abs(value))),
        "slew_range_u": float(np.max(np.abs(slope))) / SLOPE_SCALE,
        "static": static_fit, "hold": hold_fit, "slew": slew_fit,
        "track": track_info, "noise": dict(noise_parts, **noise_info),
        "tones": [tone.frequency for tone in tones],
    }
    return model, quality


def record(folder, model, quality, seconds, agreement=None):
    def plain(item):
        if isinstance(item, fit.Fit):
            return {"values": item.values, "standard_errors": item.errors,
                    "residual_rms": item.residual_rms, "residual_max": item.residual_max,
                    "points": item.points}
        return item

    fits = {name: plain(item) for name, item in quality.items()}
    data = {
        "generated_by": "python3 -m model.bench, the model bench of signoff/tha.toml",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "ngspice_seconds": seconds,
        "parameters": model.to_dict(),
        "fit": fits,
    }
    if agreement:
        data["agreement"] = agreement
    (folder / PARAMETERS_FILE).write_text(json.dumps(data, indent=1) + "\n")


def measure(folder):
    runs, seconds = simulate(folder)
    try:
        model, quality = fit_all(runs)
    except ValueError as error:
        raise MeasureError(f"model: {error}") from None
    record(folder, model, quality, seconds)

    # transistors
    transistor = capture_bench.measure(runs["capture"])
    capture_table = read_table(runs["capture"] / "capture.txt")
    capture_params = read_params(runs["capture"] / "capture.params")
    fin = capture_params.positive("fin")
    fs = capture_params.positive("fs")
    count = capture_params.count("nsamples")
    hold_edges, _, held = fit.held_record(capture_table, capture_params, count)

    # the model on the capture's own clock edges, without noise, as the transient has none
    tone = Tone(fin, CAPTURE_AMPLITUDE)
    try:
        predicted = held_samples(model, [tone], hold_edges)
        without_slew = held_samples(type(model).from_dict(dict(model.to_dict(), slew=[])),
                                    [tone], hold_edges)
        value, u = circle(model, tone)
        slew_peak = float(np.max(np.abs(slew(model, value, u))))
    except ValueError as error:
        raise MeasureError(f"model: {error}") from None
    model_spectrum = spectrum.analyse(predicted, fin, fs)
    transistor_spectrum = spectrum.analyse(held, fin, fs)
    gap = model_spectrum.amplitude / transistor_spectrum.amplitude - 1
    if abs(gap) > FUNDAMENTAL_TOLERANCE:
        raise MeasureError(f"the model's fundamental is {100 * gap:+.1f} % off the transistors'; "
                           f"the capture must run at {2 * CAPTURE_AMPLITUDE:g} Vppd")
    without_slew_spectrum = spectrum.analyse(without_slew, fin, fs)
    transistor_thd = transistor.figures["thd_dbc"]

    slew_fit = quality["slew"]
    report = Report()
    report.figures["thd_error_db"] = abs(model_spectrum.thd_dbc - transistor_thd)
    report.figures["model_thd_dbc"] = model_spectrum.thd_dbc
    report.figures["transistor_thd_dbc"] = transistor_thd
    report.figures["no_slew_thd_dbc"] = without_slew_spectrum.thd_dbc
    report.figures["slew_peak_mv"] = 1e3 * slew_peak
    report.figures["slew_u3"] = slew_fit.values["slew_x0_u3"]
    report.figures["sample_error_uv"] = 1e6 * float(np.sqrt(np.mean((predicted - held) ** 2)))
    report.figures["distortion_error_uv"] = 1e6 * distortion_error(predicted, held,
                                                                   model_spectrum.fundamental_bin)
    report.figures["fundamental_error_pct"] = 100 * gap
    report.figures["fit_rms_uv"] = 1e6 * slew_fit.residual_rms
    report.figures["static_rms_uv"] = 1e6 * quality["static"].residual_rms
    report.figures["aperture_ps"] = 1e12 * model.aperture_delay
    report.figures["pedestal_mv"] = 1e3 * model.pedestal[0]
    report.figures["pedestal_gain_pct"] = 1e2 * model.pedestal[1]
    report.figures["droop_uv_per_ns"] = 1e-3 * model.droop_rate
    report.figures["feedthrough_gain_db"] = 20 * math.log10(abs(feedthrough(model, fin)))
    report.figures["noise_uv"] = 1e6 * model.noise_rms

    report.notes.append(f"ngspice analysis time {seconds:.1f} s over {len(runs)} runs")
    report.notes.append(
        f"static transfer from the track run: degree {fit.STATIC_DEGREE} over +-"
        f"{model.static_range:.3g} V, gain {model.static[1]:.5f}, residual "
        f"{1e6 * quality['static'].residual_rms:.3g} uV rms")
    for name, value in quality["static"].values.items():
        report.notes.append(f"  {name} {value:.6g} (standard error {quality['static'].errors[name]:.2g})")
    report.notes.append(
        f"held-sample fit on {slew_fit.points} samples of {len(quality['tones'])} tones at once "
        f"({', '.join(f'{f / 1e9:.4g}' for f in quality['tones'])} GHz): residual "
        f"{1e6 * slew_fit.residual_rms:.3g} uV rms, {1e6 * slew_fit.residual_max:.3g} uV at most")
    for name, value in slew_fit.values.items():
        report.notes.append(f"  {name} {value:.6g} (standard error {slew_fit.errors[name]:.2g})")
    hold_fit = quality["hold"]
    report.notes.append(
        f"long hold: droop {1e-3 * model.droop_rate:.4g} uV/ns (standard error "
        f"{1e-3 * hold_fit.errors['droop_rate']:.2g}), residual {1e6 * hold_fit.residual_rms:.3g} uV rms")
    for frequency, gain in zip(model.feedthrough_frequency,
                               np.array(model.feedthrough_real) + 1j * np.array(model.feedthrough_imag)):
        report.notes.append(f"  feedthrough at {frequency / 1e9:.4g} GHz: {20 * math.log10(abs(gain)):.2f} dB, "
                            f"{math.degrees(np.angle(gain)):.1f} deg against the source")
    parts = quality["noise"]
    report.notes.append(
        f"sampled noise (an estimate from .noise): track {1e6 * parts['track']:.4g} (kT/C "
        f"{1e6 * parts['ktc']:.4g} of it), output buffer in hold {1e6 * parts['hold']:.4g} uV rms at the output")
    report.notes.append(f"model at {fin / 1e9:.7g} GHz: {harmonics_text(model_spectrum)}")
    report.notes.append(f"transistors at {fin / 1e9:.7g} GHz: {harmonics_text(transistor_spectrum)}")
    report.notes.append(f"parameters in {PARAMETERS_FILE}")
    record(folder, model, quality, seconds, agreement={
        name: report.figures[name] for name in
        ("model_thd_dbc", "transistor_thd_dbc", "thd_error_db", "distortion_error_uv")})
    return report


def distortion_error(predicted, held, fundamental_bin):
    """Rms difference of two coherent records once their fundamentals are made equal."""
    difference = np.fft.rfft(predicted - held)
    difference[fundamental_bin] = 0
    return float(np.sqrt(np.mean(np.fft.irfft(difference, n=len(held)) ** 2)))


def harmonics_text(result):
    return ", ".join(f"H{order} {level:.2f} dBc" for order, _, level in result.harmonics[:3])


if __name__ == "__main__":
    sys.exit(main("model", measure))
