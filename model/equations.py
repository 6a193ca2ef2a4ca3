"""Held samples of the track-and-hold, as the input plus each of its error terms."""

import math
from dataclasses import asdict, dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# The slew term takes the slope as u = (ds/dt) / SLOPE_SCALE, in volts, which is the
# amplitude of a 1 GHz sine with that slope.
SLOPE_SCALE = 2 * math.pi * 1e9


@dataclass
class Tone:
    """amplitude * sin(2 pi frequency t + phase), differential at the source, in V."""
    frequency: float
    amplitude: float
    phase: float = 0.0

    def phasor(self):
        """Complex amplitude A with the tone equal to Re(A exp(j omega t))."""
        return self.amplitude * np.exp(1j * (self.phase - math.pi / 2))


@dataclass
class Parameters:
    # static transfer, output against DC input: sum of static[n] x**n
    static: list
    static_range: float
    # track-mode response, source to hold nodes, against its DC value
    transfer_frequency: list
    transfer_real: list
    transfer_imag: list
    # response of the hold edge itself at each fitted frequency, unity at the first
    sampling_frequency: list
    sampling_real: list
    sampling_imag: list
    aperture_delay: float
    # slew term: sum of c x**i u**j over [i, j, c]
    slew: list
    # pedestal: sum of pedestal[n] y**n, for the held value y before it
    pedestal: list
    droop_rate: float
    # hold-mode feedthrough, output against source, at each fitted frequency
    feedthrough_frequency: list
    feedthrough_real: list
    feedthrough_imag: list
    # sampled noise at the output (track-mode noise, kT/C, output buffer in hold), V rms
    noise_rms: float
    # from the clock's hold edge to the sample
    hold_time: float

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        missing = sorted(name for name in names if name not in values)
        if missing:
            raise ValueError(f"the model parameters lack {', '.join(missing)}")
        unknown = sorted(name for name in values if name not in names)
        if unknown:
            raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
        parameters = cls(**{name: values[name] for name in names})
        parameters.check()
        return parameters

    def check(self):
        """Refuse parameters that the equations below cannot use."""
        numbers = [self.static_range, self.aperture_delay, self.droop_rate, self.noise_rms,
                   self.hold_time]
        lists = [self.static, self.pedestal, self.transfer_frequency, self.transfer_real,
                 self.transfer_imag, self.sampling_frequency, self.sampling_real,
                 self.sampling_imag, self.feedthrough_frequency, self.feedthrough_real,
                 self.feedthrough_imag]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise ValueError("a scalar model parameter is not a finite number")
        for values in lists + [[c for *_, c in self.slew]]:
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ValueError("a model parameter list holds a value that is not a finite number")
        if len(self.static) < 2 or self.static_range <= 0:
            raise ValueError("the static transfer needs a range and at least a gain")
        if not len(self.transfer_frequency) == len(self.transfer_real) == len(self.transfer_imag) >= 2:
            raise ValueError("the track-mode response needs equal lists of two points or more")
        if np.any(np.diff(self.transfer_frequency) <= 0):
            raise ValueError("the track-mode response is not in increasing frequency")
        if not len(self.feedthrough_frequency) == len(self.feedthrough_real) == len(self.feedthrough_imag) >= 1:
            raise ValueError("the feedthrough needs equal lists of one point or more")
        if np.any(np.diff(self.feedthrough_frequency) <= 0) or self.feedthrough_frequency[0] <= 0:
            raise ValueError("the feedthrough frequencies must be positive and increasing")
        if any(len(term) != 3 or term[0] < 0 or term[1] < 0 for term in self.slew):
            raise ValueError("a slew term is not [power of x, power of u, coefficient]")
        if not len(self.sampling_frequency) == len(self.sampling_real) == len(self.sampling_imag) >= 1:
            raise ValueError("the hold edge's response needs equal lists of one point or more")
        if np.any(np.diff(self.sampling_frequency) <= 0) or self.sampling_frequency[0] <= 0:
            raise ValueError("the hold edge's frequencies must be positive and increasing")
        if self.noise_rms < 0 or self.hold_time <= 0:
            raise ValueError("noise must not be negative and the hold time must be positive")


def transfer(parameters, frequency):
    """Track-mode response at a frequency, by interpolation in log frequency."""
    table = np.asarray(parameters.transfer_frequency)
    if frequency == 0 or frequency < table[0]:
        return 1.0 + 0j
    if frequency > table[-1]:
        raise ValueError(f"{frequency:.4g} Hz is above the track-mode response "
                         f"({table[-1]:.4g} Hz)")
    response = np.asarray(parameters.transfer_real) + 1j * np.asarray(parameters.transfer_imag)
    magnitude = np.interp(np.log(frequency), np.log(table), np.log(np.abs(response)))
    phase = np.interp(np.log(frequency), np.log(table), np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def sampling(parameters, frequency):
    """Response of the hold edge against the hold node in track, by interpolation in log
    frequency and held at its end values outside the fitted frequencies."""
    table = np.asarray(parameters.sampling_frequency)
    response = np.asarray(parameters.sampling_real) + 1j * np.asarray(parameters.sampling_imag)
    where = np.log(min(max(frequency, table[0]), table[-1]))
    magnitude = np.interp(where, np.log(table), np.log(np.abs(response)))
    phase = np.interp(where, np.log(table), np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def feedthrough(parameters, frequency):
    """Hold-mode feedthrough at a frequency: gain over frequency is interpolated, as of a capacitor."""
    if frequency == 0:
        return 0j
    table = np.asarray(parameters.feedthrough_frequency)
    per_hertz = (np.asarray(parameters.feedthrough_real)
                 + 1j * np.asarray(parameters.feedthrough_imag)) / table
    value = (np.interp(frequency, table, per_hertz.real)
             + 1j * np.interp(frequency, table, per_hertz.imag))
    return frequency * value


def tracked(parameters, tones, instants):
    """Sampled input value and slope, referred to the input, at each instant."""
    value = np.zeros_like(instants, dtype=float)
    slope = np.zeros_like(instants, dtype=float)
    for tone in tones:
        omega = 2 * math.pi * tone.frequency
        response = transfer(parameters, tone.frequency) * sampling(parameters, tone.frequency)
        wave = response * tone.phasor() * np.exp(1j * omega * instants)
        value += wave.real
        slope += (1j * omega * wave).real
    return value, slope


def static(parameters, x):
    if np.any(np.abs(x) > parameters.static_range):
        raise ValueError(f"an input of {np.max(np.abs(x)):.4g} V is beyond the static transfer's "
                         f"range of {parameters.static_range:.4g} V")
    return np.polynomial.polynomial.polyval(x, parameters.static)


def slew(parameters, x, u):
    return sum(coefficient * x ** i * u ** j for i, j, coefficient in parameters.slew) + 0 * x


def ktc_rms(capacitance_p, capacitance_n, celsius):
    """Differential kT/C noise of two hold nodes, V rms."""
    if capacitance_p <= 0 or capacitance_n <= 0:
        raise ValueError("a hold capacitance must be positive")
    kelvin = celsius + ZERO_CELSIUS
    return math.sqrt(BOLTZMANN * kelvin * (1 / capacitance_p + 1 / capacitance_n))


def held_samples(parameters, tones, hold_edges, jitter_rms=0.0, noise=False, rng=None):
    """Differential held output for each hold edge, taken hold_time after it."""
    hold_edges = np.asarray(hold_edges, dtype=float)
    if (jitter_rms > 0 or noise) and rng is None:
        raise ValueError("jitter and noise need a seeded random generator")
    apertures = hold_edges + parameters.aperture_delay
    samples = hold_edges + parameters.hold_time

    # aperture jitter
    value, slope = tracked(parameters, tones, apertures)
    timing_error = rng.normal(0.0, jitter_rms, hold_edges.size) if jitter_rms > 0 else 0.0
    x = value + slope * timing_error
    u = slope / SLOPE_SCALE

    # follower and buffers, then pedestal and droop
    held = static(parameters, x) + slew(parameters, x, u)
    held = held + np.polynomial.polynomial.polyval(held, parameters.pedestal)
    held = held + parameters.droop_rate * parameters.hold_time

    # feedthrough of the input's change since the hold edge
    for tone in tones:
        omega = 2 * math.pi * tone.frequency
        change = np.exp(1j * omega * samples) - np.exp(1j * omega * apertures)
        held = held + (feedthrough(parameters, tone.frequency) * tone.phasor() * change).real

    if noise:
        held = held + rng.normal(0.0, parameters.noise_rms, hold_edges.size)
    return held
