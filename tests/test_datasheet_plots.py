import numpy as np
import pytest

from doc import datasheet_plots as plots

FS = 100e6
FIN = 1.015625e9
COUNT = 32
STEP = 10e-12
FIRST_EDGE = 20e-9 + STEP / 2


def write_capture(folder, samples):
    """A capture run whose held output shows each sample for the 5 ns before its track edge."""
    folder.mkdir(parents=True, exist_ok=True)
    edges = FIRST_EDGE + np.arange(len(samples) + 1) / FS
    time = np.arange(0, edges[-1] + 6e-9, STEP)
    phase = (time - FIRST_EDGE) * FS % 1
    clock = np.where(phase < 0.5, 1.0, -1.0)
    clock[time < FIRST_EDGE - 5e-9] = -1.0
    index = np.clip(np.searchsorted(edges, time, side="right"), 0, len(samples) - 1)
    output = np.asarray(samples)[index]
    columns = {"time": time, "v(outp)": 1.5 + output / 2, "v(outn)": 1.5 - output / 2,
               "v(clkp)": 0.6 + 0.2 * clock, "v(clkn)": 0.6 - 0.2 * clock}
    np.savetxt(folder / "capture.txt", np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")
    (folder / "capture.params").write_text(
        f"fin {FIN}\nfs {FS}\nnsamples {COUNT}\nt_start {FIRST_EDGE - 0.5e-9}\n")


def test_held_spectrum_has_the_known_harmonic(tmp_path):
    instants = FIRST_EDGE - 0.5e-9 + np.arange(COUNT) / FS
    angle = 2 * np.pi * FIN * instants
    noise = 1e-9 * np.random.default_rng(1).standard_normal(COUNT)
    write_capture(tmp_path, 0.25 * np.sin(angle) + 0.0025 * np.sin(3 * angle) + noise)
    frequency, levels, result, fin, count = plots.held_spectrum(tmp_path)

    # 1.015625 GHz folds onto bin 5 of 32 and its third harmonic onto bin 15
    assert count == COUNT and fin == FIN
    assert frequency[4] == pytest.approx(15.625e6)
    assert levels[4] == pytest.approx(0.0, abs=1e-9)
    assert levels[14] == pytest.approx(-40.0, abs=0.01)
    assert result.thd_dbc == pytest.approx(-40.0, abs=0.01)
    assert np.max(np.delete(levels, [4, 14])) < -100


def test_held_spectrum_needs_its_params(tmp_path):
    write_capture(tmp_path, np.zeros(COUNT) + 0.1)
    (tmp_path / "capture.params").unlink()
    with pytest.raises(plots.PlotError, match="capture.params is missing"):
        plots.held_spectrum(tmp_path)


def test_model_record_by_corner(tmp_path):
    path = tmp_path / "spectra.txt"
    path.write_text("# made for the test\ncorner fin_hz thd_dbc sfdr_db\n"
                    "tt 1e9 -57 59\ntt 1e7 -75 78\nff 1e9 -54 56\n")
    curves = plots.read_model_spectra(path)
    assert sorted(curves) == ["ff", "tt"]
    assert list(curves["tt"]["frequency"]) == [1e7, 1e9]
    assert list(curves["tt"]["thd"]) == [-75, -57]
    assert list(curves["tt"]["sfdr"]) == [78, 59]


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    ("fin_hz thd_dbc\n1e9 -57\n", "sfdr"),
    ("fin_hz thd_dbc sfdr_db\n1e9 -57\n", "2 fields"),
    ("fin_hz thd_dbc sfdr_db\n1e9 -57 x\n", "not a number"),
    ("fin_hz thd_dbc sfdr_db\n-1e9 -57 59\n", "positive"),
])
def test_garbled_model_record_fails(tmp_path, text, message):
    path = tmp_path / "spectra.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_model_spectra(path)


def test_missing_model_record_skips_the_plot(tmp_path, capsys):
    plots.plot_thd(tmp_path, tmp_path / "spectra.txt", tmp_path)
    assert capsys.readouterr().out == "runs/spectra.txt: not there, THD plot not drawn\n"
    assert not list(tmp_path.glob("*.png"))


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none"), "--output", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err
