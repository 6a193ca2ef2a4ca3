import numpy as np
import pytest

from measure import hold_feedthrough
from measure.data import MeasureError

FTEST = 1e9
EDGE = 10e-9
WINDOWS = {"track": (4e-9, 9e-9), "hold": (13e-9, 29e-9)}


def write_run(folder, windows=None, step=5e-12, track_gain=0.6):
    time = np.arange(0, 29.5e-9, step)
    phase = 2 * np.pi * FTEST * time
    source = 0.25 * np.sin(phase + 0.2)
    # track: 150 mV at the output; hold: 1 mV offset, 2 mV/ns droop, 150 uV of feedthrough
    tracked = track_gain * 0.25 * np.sin(phase - 0.4)
    held = 1e-3 - 2e6 * (time - EDGE) + 0.15e-3 * np.cos(phase - 0.7)
    output = np.where(time < EDGE, tracked, held)
    columns = {"time": time, "v(outp)": 2.8 + output / 2, "v(outn)": 2.8 - output / 2,
               "v(inp)": 1.5 + source / 2, "v(inn)": 1.5 - source / 2}
    np.savetxt(folder / "feedthrough.txt", np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")
    windows = WINDOWS if windows is None else windows
    lines = ["ftest = 1.000000000000e+09"]
    for phase_name, (start, stop) in windows.items():
        lines.append(f"t_{phase_name}_start {start:.6e}")
        lines.append(f"t_{phase_name}_stop {stop:.6e}")
    (folder / "feedthrough.params").write_text("\n".join(lines) + "\n")


def test_referred_to_the_tracked_output(tmp_path):
    # referred to the input pins, the same run would read -64.44 dB
    write_run(tmp_path)
    report = hold_feedthrough.measure(tmp_path)
    assert report.figures["feedthrough_db"] == pytest.approx(-60.0, abs=0.01)
    assert "held output amplitude 150 uV against 150 mV tracked" in report.notes[0]
    assert "droop -2 mV/ns" in report.notes[0]
    assert "input amplitude 250 mV in hold, track-mode gain 0.6000" in report.notes[1]


def test_follows_the_track_gain(tmp_path):
    write_run(tmp_path, track_gain=0.3)
    assert hold_feedthrough.measure(tmp_path).figures["feedthrough_db"] == pytest.approx(-60 + 20 * np.log10(2), abs=0.01)


def test_swapped_windows_fail(tmp_path):
    write_run(tmp_path, windows={"track": WINDOWS["hold"], "hold": WINDOWS["track"]})
    with pytest.raises(MeasureError, match="must end before"):
        hold_feedthrough.measure(tmp_path)


@pytest.mark.parametrize("windows, step, message", [
    ({"track": (5.5e-9, 9e-9), "hold": WINDOWS["hold"]}, 5e-12, "track window spans 3.50"),
    ({"track": WINDOWS["track"], "hold": (13e-9, 16.5e-9)}, 5e-12, "hold window spans 3.50"),
    (WINDOWS, 0.2e-9, "too few"),
    ({"track": WINDOWS["track"], "hold": (13e-9, 31e-9)}, 5e-12, "not inside"),
])
def test_window_checks(tmp_path, windows, step, message):
    write_run(tmp_path, windows=windows, step=step)
    with pytest.raises(MeasureError, match=message):
        hold_feedthrough.measure(tmp_path)


def test_missing_track_window_fails(tmp_path):
    write_run(tmp_path, windows={"hold": WINDOWS["hold"]})
    with pytest.raises(MeasureError, match="no parameter t_track_start"):
        hold_feedthrough.measure(tmp_path)


def test_missing_input_column(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "feedthrough.txt"
    path.write_text(path.read_text().replace("v(inn)", "v(in2)", 1))
    with pytest.raises(MeasureError, match="no column inn"):
        hold_feedthrough.measure(tmp_path)
