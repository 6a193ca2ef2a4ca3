import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.data import MeasureError

CASES = Path(__file__).parent / "cases"
KELVIN = 300.15
F_PROBE = 10e6


def spectrum(path, frequency, density):
    np.savetxt(path, np.column_stack((frequency, density)), fmt="%.10e",
               header="frequency onoise_spectrum", comments="")


def probe_lines(c_p=1.2e-12, c_n=1.0e-12, gain=0.9, current=1.0):
    """What the probe runs print for hold nodes of c_p and c_n behind a buffer of the given gain."""
    omega = 2 * np.pi * F_PROBE
    lines = []
    for side, capacitance in (("p", c_p), ("n", c_n)):
        driven = current / (1e-6 + 1j * omega * capacitance)
        other = 1e-3 * driven
        values = {"h_p": driven if side == "p" else other, "h_n": other if side == "p" else driven}
        values["outp"] = gain * values["h_p"]
        values["outn"] = gain * values["h_n"]
        for node, value in values.items():
            lines.append(f"{side}_{node}_re = {value.real:.12e}")
            lines.append(f"{side}_{node}_im = {value.imag:.12e}")
    return lines


def write_noise(folder, lines=None, temperature="temp_c 27"):
    spectrum(folder / "noise_track.txt", [1e6, 1e9, 1e10, 2e10, 1e11, 2e11],
             [2e-8, 2e-8, 1e-8, 1e-8, 2e-9, 0.0])
    spectrum(folder / "noise_hold.txt", [1e6, 2e10, 1e12, 2e12], [5e-9, 5e-9, 1e-9, 0.0])
    lines = probe_lines() if lines is None else lines
    text = "\n".join(lines + [f"f_probe {F_PROBE:g}", "i_probe 1", temperature]) + "\n"
    (folder / "noise.params").write_text(text)
    shutil.copy(CASES / "noise_contrib_osdi.txt", folder / "noise_track_contrib.txt")
    shutil.copy(CASES / "noise_contrib.txt", folder / "noise_hold_contrib.txt")


def test_known_answer(tmp_path):
    write_noise(tmp_path)
    figures = noise.measure(tmp_path).figures
    to_20ghz = 4e-16 * (1e9 - 1e6) + 2.5e-16 * 9e9 + 1e-16 * 1e10
    to_100ghz = to_20ghz + 0.52e-16 * 8e10
    track = to_100ghz + 0.02e-16 * 1e11
    ktc = 1.380649e-23 * KELVIN * (1 / 1.2e-12 + 1 / 1.0e-12)
    hold_20ghz = 25e-18 * (2e10 - 1e6)
    hold_1thz = hold_20ghz + 13e-18 * 9.8e11
    hold = hold_1thz + 0.5e-18 * 1e12
    assert figures["c_hold_p_pf"] == pytest.approx(1.2, rel=1e-6)
    assert figures["c_hold_n_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain_hold_to_out"] == pytest.approx(0.9, rel=1e-9)
    assert figures["track_noise_uv"] == pytest.approx(1e6 * 0.9 * np.sqrt(track), rel=1e-6)
    assert figures["track_noise_100ghz_uv"] == pytest.approx(1e6 * 0.9 * np.sqrt(to_100ghz), rel=1e-6)
    assert figures["ktc_noise_uv"] == pytest.approx(1e6 * 0.9 * np.sqrt(ktc), rel=1e-6)
    assert figures["hold_noise_uv"] == pytest.approx(1e6 * np.sqrt(hold), rel=1e-6)
    assert figures["hold_noise_1thz_uv"] == pytest.approx(1e6 * np.sqrt(hold_1thz), rel=1e-6)
    # kT/C is part of the settled track-mode sum, so it counts once
    expected = 1e6 * np.sqrt(0.81 * track + hold)
    assert figures["output_noise_uv"] == pytest.approx(expected, rel=1e-6)
    # the specification's estimate takes both spectra to 20 GHz
    literal = 1e6 * np.sqrt(0.81 * (to_20ghz + ktc) + hold_20ghz)
    assert figures["noise_20ghz_ktc_uv"] == pytest.approx(literal, rel=1e-6)


def test_limit_inside_a_segment():
    frequency = np.array([0.0, 10.0])
    density = np.array([1.0, 3.0])
    # density squared runs from 1 to 9, so 5 at the limit of 5
    assert noise.integrated(frequency, density, 5.0) == pytest.approx((1 + 5) / 2 * 5)
    assert noise.integrated(frequency, density) == pytest.approx((1 + 9) / 2 * 10)


def test_short_sweep_fails(tmp_path):
    write_noise(tmp_path)
    spectrum(tmp_path / "noise_track.txt", [1e6, 1e9, 2e10], [2e-8, 2e-8, 1e-8])
    with pytest.raises(MeasureError, match="noise_track.txt ends at 2e.10 Hz, short of"):
        noise.measure(tmp_path)


@pytest.mark.parametrize("end", [2e10, 2e11, 1e12])
def test_short_hold_sweep_fails(tmp_path, end):
    write_noise(tmp_path)
    spectrum(tmp_path / "noise_hold.txt", [1e6, end], [5e-9, 5e-9])
    with pytest.raises(MeasureError, match="noise_hold.txt ends at .* short of 1e.12 Hz"):
        noise.measure(tmp_path)


def test_hold_limits_printed(tmp_path):
    write_noise(tmp_path)
    notes = noise.measure(tmp_path).notes
    assert "hold-mode part up to 2e+10 Hz 707.1 uV, up to 1e+12 Hz 3639 uV, up to 2e+12 Hz 3707 uV" in notes


def test_capacitance_printed(tmp_path):
    write_noise(tmp_path)
    notes = noise.measure(tmp_path).notes
    assert "h_p 1.2000 pF, h_n 1.0000 pF, at 27 C" in notes[1]


def test_contributors_in_the_unit_of_the_total(tmp_path):
    # The OSDI resistor's own line in the case file reads 224.8 uV against a 58.34 uV
    # total; its parts give 45.04 uV.
    write_noise(tmp_path)
    notes = noise.measure(tmp_path).notes
    assert notes[2].startswith("track at the output 52.5 uV rms")
    assert notes[3] == "  track n.xr1.nr1 40.54 uV rms"
    assert notes[4] == "  track r2 33.36 uV rms"
    assert notes[5].startswith("hold at the output 57.49 uV rms")
    assert notes[6:8] == ["  hold r1 46.94 uV rms", "  hold r2 33.19 uV rms"]


def test_repeated_part_names_both_count():
    entries = [("onoise_total", 5e-5), ("onoise_total_m1", 9e-3),
               ("onoise_total_m1_flicker", 0.0), ("onoise_total_m1_flicker", 3e-5),
               ("onoise_total_m1_thermal", 4e-5)]
    total, devices = noise.contributors(entries)
    assert devices == [("onoise_total_m1", pytest.approx(5e-5, rel=1e-12))]


def test_similar_names_kept_apart():
    entries = [("onoise_total", 5e-5), ("onoise_total_q1", 3e-5), ("onoise_total_q1_rb", 3e-5),
               ("onoise_total_q10", 4e-5), ("onoise_total_q10_rb", 4e-5)]
    _, devices = noise.contributors(entries)
    assert [name for name, _ in devices] == ["onoise_total_q10", "onoise_total_q1"]


def test_devices_that_miss_the_total_fail():
    entries = [("onoise_total", 5e-5), ("onoise_total_r1", 3e-5), ("onoise_total_r2", 3e-5)]
    with pytest.raises(MeasureError, match="add up to"):
        noise.contributors(entries)


def test_swapped_probe_current_fails(tmp_path):
    write_noise(tmp_path, probe_lines(current=-1.0))
    with pytest.raises(MeasureError, match="not a capacitance"):
        noise.measure(tmp_path)


def test_inverted_outputs_fail(tmp_path):
    write_noise(tmp_path, probe_lines(gain=-0.9))
    with pytest.raises(MeasureError, match="real part must be positive"):
        noise.measure(tmp_path)


def test_capacitance_follows_the_probe(tmp_path):
    write_noise(tmp_path, probe_lines(c_p=2.4e-12, c_n=2.0e-12))
    halved = noise.measure(tmp_path).figures["ktc_noise_uv"]
    write_noise(tmp_path)
    assert noise.measure(tmp_path).figures["ktc_noise_uv"] == pytest.approx(np.sqrt(2) * halved, rel=1e-9)


@pytest.mark.parametrize("missing", ["noise_track.txt", "noise_hold.txt", "noise.params",
                                     "noise_track_contrib.txt", "noise_hold_contrib.txt"])
def test_missing_file_fails(tmp_path, missing):
    write_noise(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match=f"{missing} is missing"):
        noise.measure(tmp_path)


def test_missing_probe_value_fails(tmp_path):
    write_noise(tmp_path, probe_lines()[1:])
    with pytest.raises(MeasureError, match="no parameter p_h_p_re"):
        noise.measure(tmp_path)


@pytest.mark.parametrize("contributions, message", [
    ("onoise_total = 3e-5\nonoise_total_q2 = lots\n", "no number"),
    ("onoise_total_q1 3e-5 extra\n", "name and a value"),
    ("onoise_total_q1 = -3e-5\n", "bad value"),
    ("inoise_total = 1e-3\n", "no output noise"),
    ("onoise_total_q1 = 3e-5\n", "0 onoise_total lines"),
])
def test_garbled_contributions_fail(tmp_path, contributions, message):
    write_noise(tmp_path)
    (tmp_path / "noise_track_contrib.txt").write_text(contributions)
    with pytest.raises(MeasureError, match=message):
        noise.measure(tmp_path)


def test_garbled_spectrum_fails(tmp_path):
    write_noise(tmp_path)
    spectrum(tmp_path / "noise_hold.txt", [1e6, 2e10, 2e12], [5e-9, -5e-9, 0.0])
    with pytest.raises(MeasureError, match="negative"):
        noise.measure(tmp_path)


def test_temperature_from_corner_environment(tmp_path, monkeypatch):
    write_noise(tmp_path, temperature="")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    hot = noise.measure(tmp_path).figures["ktc_noise_uv"]
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    cold = noise.measure(tmp_path).figures["ktc_noise_uv"]
    assert hot / cold == pytest.approx(np.sqrt(378.15 / 253.15), rel=1e-9)


def test_no_temperature_fails(tmp_path, monkeypatch):
    write_noise(tmp_path, temperature="")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="no temperature"):
        noise.measure(tmp_path)
