import numpy as np
import pytest

from measure import hold_feedthrough
from measure.data import MeasureError

FTEST = 1e9


def write_hold(folder, periods=6.0, step=5e-12):
    time = np.arange(0, 10e-9, step)
    phase = 2 * np.pi * FTEST * time
    source = 0.25 * np.sin(phase + 0.2)
    # 1 mV offset, 2 mV/ns droop and -60 dB of the input
    output = 1e-3 - 2e6 * time + 0.25e-3 * np.cos(phase - 0.7)
    columns = {"time": time, "v(outp)": 1.5 + output / 2, "v(outn)": 1.5 - output / 2,
               "v(inp)": 1.2 + source / 2, "v(inn)": 1.2 - source / 2}
    np.savetxt(folder / "feedthrough.txt", np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")
    start = 2.1e-9
    (folder / "feedthrough.params").write_text(
        f"ftest 1E+09\nt_hold_start {start}\nt_hold_stop {start + periods / FTEST}\n")


def test_feedthrough_and_droop(tmp_path):
    write_hold(tmp_path)
    report = hold_feedthrough.measure(tmp_path)
    assert report.figures["feedthrough_db"] == pytest.approx(-60.0, abs=0.01)
    assert "250 uV" in report.notes[0] and "droop -2 mV/ns" in report.notes[0]


@pytest.mark.parametrize("change, message", [
    ({"periods": 3.5}, "at least 4"),
    ({"step": 0.2e-9}, "too few"),
])
def test_window_checks(tmp_path, change, message):
    write_hold(tmp_path, **change)
    with pytest.raises(MeasureError, match=message):
        hold_feedthrough.measure(tmp_path)


def test_missing_input_column(tmp_path):
    write_hold(tmp_path)
    path = tmp_path / "feedthrough.txt"
    path.write_text(path.read_text().replace("v(inn)", "v(in2)", 1))
    with pytest.raises(MeasureError, match="no column inn"):
        hold_feedthrough.measure(tmp_path)
