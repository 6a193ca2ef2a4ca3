import numpy as np
import pytest

from measure import capture
from measure.data import MeasureError, read_params, read_table


def write_outputs(folder, outp, outn, vdd="3.135"):
    time = np.linspace(0, 10e-9, len(outp))
    np.savetxt(folder / "capture.txt", np.column_stack((time, outp, outn)), fmt="%.10e",
               header="time v(outp) v(outn)", comments="")
    (folder / "capture.params").write_text(f"vdd {vdd}\n")
    return read_table(folder / "capture.txt"), read_params(folder / "capture.params")


def test_headroom_from_the_higher_output(tmp_path):
    # outn peaks at 2.9 V inside the window, outp at 2.95 V only before it
    outp = np.array([2.95, 2.7, 2.8, 2.7, 2.7])
    outn = np.array([2.6, 2.8, 2.7, 2.9, 2.6])
    table, params = write_outputs(tmp_path, outp, outn)
    assert capture.output_headroom(table, params, 2e-9, 10e-9) == pytest.approx(0.235)
    table, params = write_outputs(tmp_path, outn, outp)
    assert capture.output_headroom(table, params, 2e-9, 10e-9) == pytest.approx(0.235)


def test_headroom_without_an_output_fails(tmp_path):
    time = np.linspace(0, 10e-9, 5)
    np.savetxt(tmp_path / "capture.txt", np.column_stack((time, time)), fmt="%.10e",
               header="time v(outp)", comments="")
    (tmp_path / "capture.params").write_text("vdd 3.3\n")
    table, params = read_table(tmp_path / "capture.txt"), read_params(tmp_path / "capture.params")
    with pytest.raises(MeasureError, match="outn"):
        capture.output_headroom(table, params, 0, 10e-9)


def test_headroom_outside_the_data_fails(tmp_path):
    table, params = write_outputs(tmp_path, np.full(5, 2.7), np.full(5, 2.7))
    with pytest.raises(MeasureError, match="no point"):
        capture.output_headroom(table, params, 20e-9, 30e-9)
