"""Model parameters fitted from the whole-circuit runs at one corner."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from measure import noise as noise_bench
from measure.data import MeasureError, read_params, read_table
from measure.sampling import clock_edges, differential, record_samples
from model.decks import transient
from model.equations import Parameters, Tone, held_samples, ktc_rms

STATIC_DEGREE = 7
MIN_STATIC_POINTS = 40
MIN_STATIC_SPAN = 0.3

# x**i u**j of the slew term: the odd ones make HD3, the even ones HD2 when the sides differ
# Only odd terms are fitted. The sides match at the corner where the model is fitted, and
# even terms there fitted the held samples' numerical noise, with errors as large as their
# values, and predicted an HD2 near -78 dBc that the transistor capture does not show.
SLEW_TERMS = ((2, 1), (1, 2), (0, 3))
ALL_SLEW_TERMS = SLEW_TERMS + ((1, 1), (0, 2))

# the source of the sines run is rebuilt from its parameters and must match its record
SOURCE_TOLERANCE = 1e-4

# a hold edge must come this long before each sample (4.5 ns in the capture clock)
MIN_HOLD_TIME = 2e-9
MAX_HOLD_TIME = 5e-9

HOLD_GRID_STEP = 5e-12
MAX_APERTURE = 1e-9

PEDESTAL_ORDER = 3


@dataclass
class Fit:
    """Fitted values with their standard errors, and how well the data were met."""
    values: dict
    errors: dict
    residual_rms: float
    residual_max: float
    points: int
    extra: dict = field(default_factory=dict)


def least_squares_errors(jacobian, residual):
    points, count = jacobian.shape
    if points <= count:
        raise MeasureError(f"{points} points cannot fit {count} parameters")
    variance = float(np.sum(residual ** 2)) / (points - count)

    # Columns are scaled to unit length first, because a time in seconds next to a
    # constant would fall below the pseudo-inverse's cut-off. A parameter that the data
    # cannot tell apart then gets a large error rather than a crash.
    norms = np.linalg.norm(jacobian, axis=0)
    norms[norms == 0] = 1.0
    scaled = jacobian / norms
    covariance = np.linalg.pinv(scaled.T @ scaled) * variance
    return np.sqrt(np.maximum(np.diag(covariance), 0.0)) / norms


def static(path):
    """Polynomial of the differential output against the differential DC input, in track."""
    table = read_table(path, min_rows=MIN_STATIC_POINTS)
    x = differential(table, "sig_p", "sig_n")
    y = differential(table, "outp", "outn")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{table.path.name}: the differential input does not sweep upward")
    span = min(-x[0], x[-1])
    if span < MIN_STATIC_SPAN:
        raise MeasureError(f"{table.path.name} sweeps +-{span:.3g} V, at least "
                           f"+-{MIN_STATIC_SPAN} V is needed")

    basis = np.polynomial.polynomial.polyvander(x, STATIC_DEGREE)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coefficients
    if coefficients[1] <= 0:
        raise MeasureError(f"{table.path.name}: the output falls as the input rises")
    errors = least_squares_errors(basis, residual)
    names = [f"a{power}" for power in range(STATIC_DEGREE + 1)]
    return Fit(values=dict(zip(names, coefficients)), errors=dict(zip(names, errors)),
               residual_rms=float(np.sqrt(np.mean(residual ** 2))),
               residual_max=float(np.max(np.abs(residual))), points=x.size,
               extra={"range": float(span)})


def transfer(path):
    """Track-mode response from the source to the hold nodes, against its lowest frequency."""
    table = read_table(path, min_rows=10)
    frequency = table.column("frequency")
    response = table.column("gain_re") + 1j * table.column("gain_im")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table.path.name}: frequencies are not increasing")
    if frequency[0] > 10e6:
        raise MeasureError(f"{table.path.name} starts at {frequency[0]:.4g} Hz, above 10 MHz")
    if abs(response[0]) <= 0 or response[0].real <= 0:
        raise MeasureError(f"{table.path.name}: the low-frequency gain is {response[0]:.4g}")
    normalised = response / response[0]
    below = np.flatnonzero(np.abs(normalised) < 1 / math.sqrt(2))
    bandwidth = float(frequency[below[0]]) if below.size else None
    return frequency, normalised, {"dc_gain": float(abs(response[0])), "bandwidth": bandwidth}


SINES_TONES = 4


def sines_tones(params):
    """The differential tones of the sines run."""
    return [Tone(params.positive(f"f{index}"), 2 * params.positive(f"a{index}"))
            for index in range(1, SINES_TONES + 1)]


def check_source(table, tones):
    time = table.column("time")
    recorded = differential(table, "sig_p", "sig_n")
    rebuilt = sum(tone.amplitude * np.sin(2 * math.pi * tone.frequency * time + tone.phase)
                  for tone in tones)
    worst = float(np.max(np.abs(recorded - rebuilt)))
    if worst > SOURCE_TOLERANCE:
        raise MeasureError(f"{table.path.name}: the recorded source is {worst * 1e3:.3g} mV off "
                           f"the tones in its parameters")


def hold(table, params, tones):
    """Droop and feedthrough from the long hold at the end of the sines run."""
    time = table.column("time")
    start = params.number("t_long")
    stop = params.number("t_stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the long hold {start:.4g} s to {stop:.4g} s is not inside "
                           f"{table.path.name}")
    clock = differential(table, "clkp", "clkn")
    inside = (time >= params.number("t_park")) & (time <= stop)
    if np.any(clock[inside] >= 0):
        raise MeasureError("the clock leaves hold during the long hold")

    # even grid, so ngspice's dense steps near events do not weigh more
    grid = np.linspace(start, stop, int(round((stop - start) / HOLD_GRID_STEP)) + 1)
    output = np.interp(grid, time, differential(table, "outp", "outn"))
    columns = [np.ones_like(grid), grid - start]
    for tone in tones:
        phase = 2 * math.pi * tone.frequency * grid
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, output, rcond=None)
    residual = output - basis @ coefficients
    errors = least_squares_errors(basis, residual)

    # a sin + b cos is Re((b - j a) exp(j omega t))
    gains = []
    for index, tone in enumerate(tones):
        sine, cosine = coefficients[2 + 2 * index], coefficients[3 + 2 * index]
        gains.append((cosine - 1j * sine) / tone.phasor())
    return Fit(values={"droop_rate": float(coefficients[1]), "held": float(coefficients[0])},
               errors={"droop_rate": float(errors[1]), "held": float(errors[0])},
               residual_rms=float(np.sqrt(np.mean(residual ** 2))),
               residual_max=float(np.max(np.abs(residual))), points=grid.size,
               extra={"frequencies": [tone.frequency for tone in tones], "gains": gains})


def held_record(table, params, count):
    """Hold edges, sample instants and held values of the sampled part of a run."""
    instants, values = record_samples(table, params.number("t_start"), count)

    time = table.column("time")
    edges = clock_edges(time, differential(table, "clkp", "clkn"), rising=False)
    index = np.searchsorted(edges, instants) - 1
    if np.any(index < 0):
        raise MeasureError(f"{table.path.name}: a sample has no hold edge before it")
    hold_edges = edges[index]
    waits = instants - hold_edges
    if np.any(waits < MIN_HOLD_TIME) or np.any(waits > MAX_HOLD_TIME):
        raise MeasureError(f"{table.path.name}: samples come {np.min(waits) * 1e9:.3g} to "
                           f"{np.max(waits) * 1e9:.3g} ns after their hold edges")
    return hold_edges, instants, values


def model_parameters(static_fit, frequency, response, hold_fit, tones, hold_time, noise_rms):
    """Parameters from the fits that come before the held samples; the rest start neutral."""
    coefficients = [static_fit.values[f"a{power}"] for power in range(STATIC_DEGREE + 1)]
    gains = hold_fit.extra["gains"]
    return Parameters(
        static=[float(value) for value in coefficients],
        static_range=static_fit.extra["range"],
        transfer_frequency=[float(value) for value in frequency],
        transfer_real=[float(value) for value in response.real],
        transfer_imag=[float(value) for value in response.imag],
        sampling_frequency=[float(tone.frequency) for tone in tones],
        sampling_real=[1.0] * len(tones),
        sampling_imag=[0.0] * len(tones),
        aperture_delay=0.0,
        slew=[],
        pedestal=[0.0] * (PEDESTAL_ORDER + 1),
        droop_rate=hold_fit.values["droop_rate"],
        feedthrough_frequency=[float(value) for value in hold_fit.extra["frequencies"]],
        feedthrough_real=[float(gain.real) for gain in gains],
        feedthrough_imag=[float(gain.imag) for gain in gains],
        noise_rms=float(noise_rms),
        hold_time=float(hold_time))


def dynamic(parameters, tones, hold_edges, values, terms=SLEW_TERMS):
    """Aperture delay, hold edge response, pedestal and slew term, by least squares on held samples.

    The hold edge's response is fitted at each tone but the first, where it is unity, so the
    aperture delay is set by the first tone's phase and the pedestal's gain by its amplitude.
    Everything else in the parameters stays as given. The result is a copy.
    """
    frequencies = [tone.frequency for tone in tones]
    if frequencies != sorted(frequencies) or len(set(frequencies)) != len(frequencies):
        raise MeasureError("the tones must come in increasing frequency")
    sampling_names = [f"sampling_{part}_{index}" for index in range(1, len(tones))
                      for part in ("real", "imag")]
    pedestal_names = [f"pedestal_{order}" for order in range(PEDESTAL_ORDER + 1)]
    slew_names = [f"slew_x{i}_u{j}" for i, j in terms]
    names = ["aperture_delay"] + sampling_names + pedestal_names + slew_names
    # picoseconds and millivolts keep the unknowns near unity
    scales = np.array([1e-12] + [1.0] * len(sampling_names) + [1e-3]
                      + [1.0] * (PEDESTAL_ORDER + len(terms)))
    start = np.zeros(len(names))
    start[1:1 + len(sampling_names):2] = 1.0
    lower = np.full(len(names), -np.inf)
    upper = np.full(len(names), np.inf)
    lower[0], upper[0] = -MAX_APERTURE / scales[0], MAX_APERTURE / scales[0]
    if values.size <= len(names):
        raise MeasureError(f"{values.size} held samples cannot fit {len(names)} parameters")

    def build(scaled):
        fitted = dict(zip(names, scaled * scales))
        trial = Parameters.from_dict(parameters.to_dict())
        trial.aperture_delay = fitted["aperture_delay"]
        trial.sampling_frequency = [float(value) for value in frequencies]
        trial.sampling_real = [1.0] + [float(fitted[f"sampling_real_{index}"])
                                       for index in range(1, len(tones))]
        trial.sampling_imag = [0.0] + [float(fitted[f"sampling_imag_{index}"])
                                       for index in range(1, len(tones))]
        trial.pedestal = [float(fitted[name]) for name in pedestal_names]
        trial.slew = [[i, j, float(fitted[name])] for (i, j), name in zip(terms, slew_names)]
        return trial

    def residual(scaled):
        return held_samples(build(scaled), tones, hold_edges) - values

    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=400)
    if result.status <= 0:
        raise MeasureError(f"the held-sample fit did not converge: {result.message}")
    touching = [name for name, value, low, high in zip(names, result.x, lower, upper)
                if np.isfinite(low) and (value <= low * 0.999 or value >= high * 0.999)]
    if touching:
        raise MeasureError(f"the held-sample fit runs into the bound of {', '.join(touching)}")

    errors = least_squares_errors(result.jac, result.fun) * scales
    fitted = result.x * scales
    return build(result.x), Fit(values={name: float(value) for name, value in zip(names, fitted)},
                                errors={name: float(error) for name, error in zip(names, errors)},
                                residual_rms=float(np.sqrt(np.mean(result.fun ** 2))),
                                residual_max=float(np.max(np.abs(result.fun))), points=values.size)


def noise(folder):
    """Sampled output noise from the noise run, as the noise bench takes it: track-mode noise
    at the hold nodes, settled, through the hold-to-output gain, plus the output buffer's own
    noise in hold, settled too. The settled track noise holds kT/C, which is given apart but
    not added. An estimate, since ngspice has no periodic noise analysis."""
    figures = noise_bench.measure(folder).figures
    celsius = noise_bench.corner_temperature(read_params(folder / "noise.params"))
    ktc = ktc_rms(1e-12 * figures["c_hold_p_pf"], 1e-12 * figures["c_hold_n_pf"], celsius)
    parts = {"track": 1e-6 * figures["track_noise_uv"], "ktc": figures["gain_hold_to_out"] * ktc,
             "hold": 1e-6 * figures["hold_noise_uv"]}
    total = 1e-6 * figures["output_noise_uv"]
    return total, parts, {"c_hold_p": 1e-12 * figures["c_hold_p_pf"],
                          "c_hold_n": 1e-12 * figures["c_hold_n_pf"],
                          "gain_hold_to_out": figures["gain_hold_to_out"]}


def read_sines(folder):
    params = read_params(folder / "model_sines.params")
    table = transient(folder / "model_sines.txt", params.positive("t_stop"))
    return table, params
