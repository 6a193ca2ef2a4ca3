import json
import math

import numpy as np
import pytest

from measure import spectrum
from measure.data import MeasureError, read_params
from model import fit, spectra
from model.equations import BOLTZMANN, Parameters, Tone, held_samples, ktc_rms

RATE = 100e6
EDGES = np.arange(4096) / RATE + 5.025e-9


def ideal(**changes):
    """A linear, noiseless model with a flat track-mode response."""
    values = dict(static=[0.0, 1.0], static_range=1.0,
                  transfer_frequency=[1e6, 30e9], transfer_real=[1.0, 1.0], transfer_imag=[0.0, 0.0],
                  sampling_frequency=[1e9], sampling_real=[1.0], sampling_imag=[0.0],
                  aperture_delay=0.0, slew=[],
                  pedestal=[0.0], droop_rate=0.0,
                  feedthrough_frequency=[1e9], feedthrough_real=[0.0], feedthrough_imag=[0.0],
                  noise_rms=0.0, hold_time=4.5e-9)
    values.update(changes)
    return Parameters.from_dict(values)


def test_cubic_gives_its_hd3():
    amplitude, cubic = 0.25, -0.05
    frequency = spectra.coherent_frequency(1.0e9)
    samples = held_samples(ideal(static=[0.0, 1.0, 0.0, cubic]), [Tone(frequency, amplitude)], EDGES)
    result = spectrum.analyse(samples, frequency, RATE)

    # a x + c x**3 of A sin: fundamental A + 3 c A**3 / 4, third harmonic c A**3 / 4
    expected = 20 * math.log10(abs(cubic) * amplitude ** 3 / 4
                               / (amplitude + 3 * cubic * amplitude ** 3 / 4))
    assert result.thd_dbc == pytest.approx(expected, abs=0.01)
    assert result.harmonics[0][0] == 3


def test_slew_cube_gives_its_hd3():
    amplitude, cubic = 0.2, 0.02
    frequency = spectra.coherent_frequency(2.0e9)
    samples = held_samples(ideal(slew=[[0, 3, cubic]]), [Tone(frequency, amplitude)], EDGES)
    result = spectrum.analyse(samples, frequency, RATE)
    slope = amplitude * frequency / 1e9
    expected = 20 * math.log10(cubic * slope ** 3 / 4 / amplitude)
    assert result.thd_dbc == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("jitter", [300e-15, 1e-12])
def test_jitter_alone_follows_its_limit(jitter):
    frequency = spectra.coherent_frequency(3.0e9)
    rng = np.random.default_rng(1)
    samples = spectra.record(ideal(), frequency, jitter, rng)
    figures = spectra.metrics(samples, frequency, RATE)
    assert figures["snr_db"] == pytest.approx(spectra.jitter_limit_db(frequency, jitter), abs=0.3)


def test_noise_sets_snr():
    noise = 1e-3
    frequency = spectra.coherent_frequency(0.5e9)
    samples = spectra.record(ideal(noise_rms=noise), frequency, 0.0, np.random.default_rng(2))
    expected = 20 * math.log10(spectra.AMPLITUDE / math.sqrt(2) / noise)
    assert spectra.metrics(samples, frequency, RATE)["snr_db"] == pytest.approx(expected, abs=0.3)


def test_ktc_of_known_capacitors():
    assert ktc_rms(1e-12, 1e-12, 26.85) == pytest.approx(math.sqrt(2 * BOLTZMANN * 300 / 1e-12), rel=1e-9)
    assert ktc_rms(1e-12, 1e-12, 26.85) == pytest.approx(91.0e-6, rel=2e-3)
    assert ktc_rms(2e-12, 0.5e-12, -20) == pytest.approx(
        math.sqrt(BOLTZMANN * 253.15 * (0.5e12 + 2e12)), rel=1e-9)
    with pytest.raises(ValueError):
        ktc_rms(0.0, 1e-12, 27)


def test_aperture_delay_samples_later():
    delay = 20e-12
    frequency = 1.3e9
    edges = EDGES[:16]
    samples = held_samples(ideal(aperture_delay=delay), [Tone(frequency, 0.1)], edges)
    assert samples == pytest.approx(0.1 * np.sin(2 * math.pi * frequency * (edges + delay)), abs=1e-12)


def test_pedestal_droop_and_feedthrough():
    gain = 1e-3 * np.exp(0.5j)
    model = ideal(pedestal=[2e-3, 0.01], droop_rate=1e3,
                  feedthrough_real=[gain.real], feedthrough_imag=[gain.imag])
    frequency, edges = 1e9, EDGES[:16]
    tone = Tone(frequency, 0.2)
    held = held_samples(model, [tone], edges)
    signal = 0.2 * np.sin(2 * math.pi * frequency * edges)
    moved = (gain * tone.phasor() * (np.exp(2j * math.pi * frequency * (edges + 4.5e-9))
                                     - np.exp(2j * math.pi * frequency * edges))).real
    assert held == pytest.approx(1.01 * signal + 2e-3 + 1e3 * 4.5e-9 + moved, abs=1e-12)


def test_hold_edge_response():
    response = 1.1 * np.exp(0.2j)
    model = ideal(sampling_frequency=[0.5e9, 2e9], sampling_real=[1.0, response.real],
                  sampling_imag=[0.0, response.imag])
    edges = EDGES[:16]
    for frequency, expected_response in ((0.1e9, 1.0), (1e9, np.sqrt(1.1) * np.exp(0.1j)),
                                         (3e9, response)):
        held = held_samples(model, [Tone(frequency, 0.1)], edges)
        wave = Tone(frequency, 0.1).phasor() * np.exp(2j * math.pi * frequency * edges)
        assert held == pytest.approx((expected_response * wave).real, abs=1e-12)


def test_noise_and_jitter_need_a_generator():
    with pytest.raises(ValueError):
        held_samples(ideal(noise_rms=1e-3), [Tone(1e9, 0.1)], EDGES[:4], noise=True)


def test_parameters_refuse_garbled_or_missing_values():
    values = ideal().to_dict()
    with pytest.raises(ValueError):
        Parameters.from_dict({key: value for key, value in values.items() if key != "droop_rate"})
    with pytest.raises(ValueError):
        Parameters.from_dict(dict(values, noise_rms=float("nan")))
    with pytest.raises(ValueError):
        Parameters.from_dict(dict(values, transfer_frequency=[30e9, 1e6]))
    with pytest.raises(ValueError):
        Parameters.from_dict(dict(values, slew=[[0, 3]]))
    with pytest.raises(ValueError):
        Parameters.from_dict(dict(values, extra=1))


def test_static_beyond_its_range_fails():
    with pytest.raises(ValueError):
        held_samples(ideal(static_range=0.1), [Tone(1.234e9, 0.2)], EDGES[:8])


# synthetic bench files

def write_dc(path, coefficients, span=0.4, count=161, garble=False):
    x = np.linspace(-span, span, count)
    y = np.polynomial.polynomial.polyval(x, coefficients)
    rows = np.column_stack((x / 2 + 1.5, x / 2 + 1.5, 1.5 - x / 2, 2.8 + y / 2, 2.8 - y / 2))
    lines = ["v-sweep v(sig_p) v(sig_n) v(outp) v(outn)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    if garble:
        lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_static_fit_recovers_its_polynomial(tmp_path):
    coefficients = [1e-3, 0.6, 0.02, -0.3, 0.0, 0.4]
    write_dc(tmp_path / "model_dc.txt", coefficients)
    result = fit.static(tmp_path / "model_dc.txt")
    for power, value in enumerate(coefficients):
        assert result.values[f"a{power}"] == pytest.approx(value, abs=1e-7)
    assert result.extra["range"] == pytest.approx(0.4)
    assert result.residual_rms < 1e-9


def test_static_fit_fails_on_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        fit.static(tmp_path / "model_dc.txt")
    write_dc(tmp_path / "model_dc.txt", [0.0, 0.6], garble=True)
    with pytest.raises(MeasureError):
        fit.static(tmp_path / "model_dc.txt")
    write_dc(tmp_path / "model_dc.txt", [0.0, 0.6], span=0.1)
    with pytest.raises(MeasureError):
        fit.static(tmp_path / "model_dc.txt")
    write_dc(tmp_path / "model_dc.txt", [0.0, -0.6])
    with pytest.raises(MeasureError):
        fit.static(tmp_path / "model_dc.txt")


def test_dynamic_fit_recovers_known_parameters():
    tones = [Tone(114e6, 0.05), Tone(440.8e6, 0.1), Tone(907.1e6, 0.1), Tone(1440.5e6, 0.1)]
    edges = np.arange(3, 27) * 10e-9 + 5.025e-9
    static = [0.0, 0.6, 0.0, -0.05]
    response = [1.0, 1.02 * np.exp(0.05j), 1.05 * np.exp(0.1j), 1.08 * np.exp(0.12j)]
    truth = ideal(static=static, aperture_delay=-7e-12,
                  sampling_frequency=[tone.frequency for tone in tones],
                  sampling_real=[float(np.real(value)) for value in response],
                  sampling_imag=[float(np.imag(value)) for value in response],
                  pedestal=[1.5e-3, -0.04, 0.002, -0.03],
                  slew=[[2, 1, 0.01], [1, 2, -0.004], [0, 3, 0.006], [1, 1, 0.0], [0, 2, 0.001]])
    values = held_samples(truth, tones, edges)
    fitted, result = fit.dynamic(ideal(static=static, pedestal=[0.0] * 4), tones, edges, values,
                                 terms=fit.ALL_SLEW_TERMS)
    assert fitted.aperture_delay == pytest.approx(-7e-12, abs=1e-15)
    assert fitted.sampling_real == pytest.approx(truth.sampling_real, abs=1e-7)
    assert fitted.sampling_imag == pytest.approx(truth.sampling_imag, abs=1e-7)
    assert fitted.pedestal == pytest.approx(truth.pedestal, abs=1e-7)
    for (i, j, c), (fi, fj, fc) in zip(truth.slew, fitted.slew):
        assert (fi, fj) == (i, j)
        assert fc == pytest.approx(c, abs=1e-6)
    assert result.residual_rms < 1e-9
    assert result.errors["slew_x0_u3"] < 1e-6


def test_default_slew_terms_are_odd():
    # a fully differential circuit with matched sides has no even-order held error
    assert fit.SLEW_TERMS
    assert all((i + j) % 2 == 1 for i, j in fit.SLEW_TERMS)
    assert set(fit.SLEW_TERMS) < set(fit.ALL_SLEW_TERMS)


def test_dynamic_fit_needs_more_samples_than_unknowns():
    tones = [Tone(440.8e6, 0.1)]
    edges = np.arange(6) * 10e-9
    with pytest.raises(MeasureError):
        fit.dynamic(ideal(), tones, edges, held_samples(ideal(), tones, edges))


def write_sines(folder, tones_ok=True, droop=2e3, gain=3e-3 * np.exp(1j)):
    """A sines run: held samples of a linear sampler, then a long hold with droop and feedthrough."""
    amplitudes, frequencies = (0.025, 0.05, 0.05, 0.05), (114e6, 440.8e6, 907.1e6, 1440.5e6)
    park, long_start, stop = 266e-9, 267e-9, 279e-9
    time = np.arange(0, stop + 1e-13, 5e-12)
    phase = np.mod(time, 10e-9)
    clock = np.where((phase < 5.025e-9) & (time < park), 0.2, -0.2)
    clock = np.where((phase < 0.05e-9) & (time < park), -0.2 + 8 * phase / 1e-9, clock)
    source = sum(2 * a * np.sin(2 * math.pi * f * time) for a, f in zip(amplitudes, frequencies))
    output = np.zeros_like(time)
    for index, value in enumerate(time):
        if clock[index] > 0:
            output[index] = 0.6 * source[index]
        else:
            output[index] = output[index - 1]
    hold = time >= 265.025e-9
    for a, f in zip(amplitudes, frequencies):
        tone = Tone(f, 2 * a)
        output[hold] += (gain * tone.phasor() * (np.exp(2j * math.pi * f * time[hold])
                                                 - np.exp(2j * math.pi * f * 265.025e-9))).real
    output[hold] += droop * (time[hold] - 265.025e-9)
    recorded = source if tones_ok else 1.01 * source
    columns = {"time": time, "v(outp)": 1.5 + output / 2, "v(outn)": 1.5 - output / 2,
               "v(clkp)": 1.5 + clock / 2, "v(clkn)": 1.5 - clock / 2,
               "v(sig_p)": 1.5 + recorded / 2, "v(sig_n)": 1.5 - recorded / 2}
    lines = [" ".join(columns)]
    lines += [" ".join(f"{columns[name][row]:.12e}" for name in columns) for row in range(time.size)]
    (folder / "model_sines.txt").write_text("\n".join(lines) + "\n")
    lines = [f"a{index} = {a}" for index, a in enumerate(amplitudes, start=1)]
    lines += [f"f{index} = {f}" for index, f in enumerate(frequencies, start=1)]
    lines += ["fs = 1e8", "nsamples = 24", "t_start 25e-9", f"t_park {park}", f"t_long {long_start}",
              f"t_stop {stop}"]
    (folder / "model_sines.params").write_text("\n".join(lines) + "\n")


def test_sines_run_gives_droop_feedthrough_and_samples(tmp_path):
    gain = 3e-3 * np.exp(1j)
    write_sines(tmp_path, gain=gain)
    table, params = fit.read_sines(tmp_path)
    tones = fit.sines_tones(params)
    fit.check_source(table, tones)
    result = fit.hold(table, params, tones)
    assert result.values["droop_rate"] == pytest.approx(2e3, rel=1e-3)
    for value in result.extra["gains"]:
        assert abs(value - gain) < 1e-3 * abs(gain)

    edges, instants, held = fit.held_record(table, params, 24)
    assert len(held) == 24
    assert np.all(np.abs(instants - edges - 4.5e-9) < 10e-12)


def test_sines_run_fails_on_bad_input(tmp_path):
    write_sines(tmp_path, tones_ok=False)
    table, params = fit.read_sines(tmp_path)
    with pytest.raises(MeasureError):
        fit.check_source(table, fit.sines_tones(params))

    text = (tmp_path / "model_sines.params").read_text()
    (tmp_path / "model_sines.params").write_text(text.replace("f2 = ", "f_two = "))
    with pytest.raises(MeasureError):
        fit.sines_tones(read_params(tmp_path / "model_sines.params"))

    (tmp_path / "model_sines.txt").unlink()
    with pytest.raises(MeasureError):
        fit.read_sines(tmp_path)


def test_spectra_command_fails_on_garbled_parameters(tmp_path):
    (tmp_path / "model.json").write_text(json.dumps({"parameters": {"static": [0, 1]}}))
    assert spectra.main([str(tmp_path / "model.json"), str(tmp_path / "out"), "test"]) == 1
    assert spectra.main([str(tmp_path / "missing.json"), str(tmp_path / "out"), "test"]) == 1


def test_coherent_frequency_is_odd_and_near():
    for target in spectra.FREQUENCIES:
        frequency = spectra.coherent_frequency(target)
        cycles = frequency * spectra.COUNT / spectra.SAMPLE_RATE
        assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 1
        assert abs(frequency - target) <= spectra.SAMPLE_RATE / spectra.COUNT


def test_distortion_error_leaves_out_the_fundamental():
    from model.bench import distortion_error
    phase = 2 * math.pi * np.arange(32) / 32
    model = np.sin(5 * phase)
    transistor = 1.01 * np.sin(5 * phase + 0.01) + 1e-3 * np.sin(15 * phase)
    assert distortion_error(model, transistor, 5) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)
    assert distortion_error(transistor, transistor, 5) == pytest.approx(0.0, abs=1e-15)


def test_deck_is_assembled_on_the_supplied_cells(tmp_path):
    from model import decks
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tha_core a b\n.ends tha_core\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench: a title\n.include ../spice/tha.spice\n.include stimulus.spice\n"
                    "Vcc vcc 0 {vdd}\n.end\n")
    lines = decks.assemble(deck, header, netlist).splitlines()
    assert lines[:3] == ["* tt", ".lib models.lib mos_tt", ".param vdd=3.3"]
    assert lines[4] == f".include {netlist.resolve()}"
    assert any(line.startswith(".subckt tha ") for line in lines)
    assert not any(line.startswith(".include") and "tha_" in line for line in lines)
    assert lines[-3:] == [f".include {tmp_path.resolve() / 'stimulus.spice'}", "Vcc vcc 0 {vdd}", ".end"]

    deck.write_text("* bench without the top cell\nVcc vcc 0 {vdd}\n.end\n")
    with pytest.raises(MeasureError):
        decks.assemble(deck, header, netlist)
    with pytest.raises(MeasureError):
        decks.assemble(deck, header, tmp_path / "missing.spice")


def test_failed_run_is_reported(tmp_path):
    from model import decks
    clean = "Circuit: * run at tt\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 75192\n"
    assert decks.log_failures(clean) == []
    assert decks.log_failures(clean + "Error: no such vector v(outp)\n")
    assert decks.log_failures(clean + "doAnalyses: TRAN:  Timestep too small; time = 4.5e-08\n")
    with pytest.raises(MeasureError):
        decks.analysis_seconds(tmp_path)
