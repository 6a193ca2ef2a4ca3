import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.data import MeasureError

CASES = Path(__file__).parent / "cases"
CONTRIBUTIONS = "name vrms\nxq1 3e-5\nrload 1e-5\nxq2 5e-5\nxq3 2e-5\nxq4 4e-5\nxq5 6e-6\n"


def write_noise(folder, contributions=None, gain=0.9):
    frequency = np.array([1e6, 1e9, 1e10, 2e10])
    density = np.array([2e-8, 2e-8, 1e-8, 1e-8])
    np.savetxt(folder / "noise.txt", np.column_stack((frequency, density)), fmt="%.10e",
               header="frequency onoise_spectrum", comments="")
    (folder / "noise.params").write_text(f"c_hold 1e-12\ntemp_c 27\ngain_hold_to_out {gain}\n")
    if contributions is not None:
        (folder / "noise_contrib.txt").write_text(contributions)


def test_track_noise_plus_ktc(tmp_path):
    write_noise(tmp_path)
    report = noise.measure(tmp_path)
    track = 4e-16 * (1e9 - 1e6) + 2.5e-16 * 9e9 + 1e-16 * 1e10
    sampled = 2 * 1.380649e-23 * 300.15 / 1e-12 * 0.81
    assert report.figures["output_noise_uv"] == pytest.approx(1e6 * np.sqrt(track + sampled), rel=1e-9)
    assert report.figures["track_noise_uv"] == pytest.approx(1e6 * np.sqrt(track), rel=1e-9)
    assert report.figures["ktc_noise_uv"] == pytest.approx(1e6 * np.sqrt(sampled), rel=1e-9)
    assert "estimate" in report.notes[0]
    assert len(report.notes) == 1


def test_five_largest_contributors(tmp_path):
    write_noise(tmp_path, CONTRIBUTIONS)
    names = [note.split()[1] for note in noise.measure(tmp_path).notes[1:]]
    assert names == ["xq2", "xq4", "xq1", "xq3", "rload"]


def test_contributors_printed_by_ngspice(tmp_path):
    # noise_contrib.txt is what ngspice-45 printed for noise_contrib.sp
    write_noise(tmp_path)
    shutil.copy(CASES / "noise_contrib.txt", tmp_path)
    notes = noise.measure(tmp_path).notes[1:]
    assert notes == ["ngspice onoise_total 57.49 uV rms",
                     "contributor onoise_total_r1 46.94 uV rms",
                     "contributor onoise_total_r2 33.19 uV rms"]


@pytest.mark.parametrize("contributions, message", [
    ("xq1 3e-5\nxq2 lots\n", "no number"),
    ("xq1 3e-5 extra\n", "name and a value"),
    ("xq1 = -3e-5\n", "bad value"),
    ("", "lists nothing"),
])
def test_garbled_contributions_fail(tmp_path, contributions, message):
    write_noise(tmp_path, contributions)
    with pytest.raises(MeasureError, match=message):
        noise.measure(tmp_path)


def test_missing_spectrum(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(MeasureError, match="noise.txt is missing"):
        noise.measure(tmp_path)


def test_temperature_from_corner_environment(tmp_path, monkeypatch):
    write_noise(tmp_path)
    params = tmp_path / "noise.params"
    params.write_text(params.read_text().replace("temp_c 27\n", ""))
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    hot = noise.measure(tmp_path).figures["ktc_noise_uv"]
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    cold = noise.measure(tmp_path).figures["ktc_noise_uv"]
    assert hot / cold == pytest.approx(np.sqrt(378.15 / 253.15), rel=1e-9)


def test_no_temperature_fails(tmp_path, monkeypatch):
    write_noise(tmp_path)
    params = tmp_path / "noise.params"
    params.write_text(params.read_text().replace("temp_c 27\n", ""))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="no temperature"):
        noise.measure(tmp_path)


def test_parts_with_spaces_and_similar_names(tmp_path):
    contributions = ("onoise_total = 9e-05\n"
                     "onoise_total_q1 = 3e-05\n"
                     "onoise_total_q1_ibe shot noise = 2e-05\n"
                     "onoise_total_q10 = 1e-05\n"
                     "onoise_total_q10_rb thermal noise = 8e-06\n"
                     "onoise_total_q1_rb thermal noise = 1e-05\n")
    write_noise(tmp_path, contributions)
    names = [note.split()[1] for note in noise.measure(tmp_path).notes[2:]]
    assert names == ["onoise_total_q1", "onoise_total_q10"]
