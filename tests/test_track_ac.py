import numpy as np
import pytest

from measure import track_ac
from measure.data import MeasureError

FREQUENCY = [1e6, 1e7, 1e8, 1e9, 2e9, 5e9, 1e10, 2e10, 3e10]
FLAT = [1.0, 1.0, 1.0, 1.0, 0.9, 0.5, 0.2, 0.1, 0.1]
PEAK_SMALL = [1.0, 1.0, 1.0, 1.05, 0.9, 0.5, 0.2, 0.1, 0.1]
# the rise at 30 GHz is beyond the peaking limit and must be ignored
PEAK_LARGE = [1.0, 1.0, 1.0, 1.2, 0.9, 0.5, 0.2, 0.1, 10.0]


def write_sweep(folder, mag_h, mag_out, frequency=FREQUENCY):
    columns = {"frequency": frequency, "mag_h": 0.8 * np.array(mag_h), "mag_out": 0.5 * np.array(mag_out)}
    np.savetxt(folder / "track_ac.txt", np.column_stack(list(columns.values())), fmt="%.10e",
               header=" ".join(columns), comments="")


def test_bandwidth_is_log_interpolated(tmp_path):
    write_sweep(tmp_path, FLAT, FLAT)
    report = track_ac.measure(tmp_path)
    low, high = 20 * np.log10([0.9, 0.5])
    fraction = (-3 - low) / (high - low)
    expected = 2e9 * (5e9 / 2e9) ** fraction
    assert report.figures["bandwidth_ghz"] == pytest.approx(expected / 1e9, rel=1e-6)
    assert report.figures["peaking_db"] == 0.0


@pytest.mark.parametrize("mag_h, mag_out", [(PEAK_SMALL, PEAK_LARGE), (PEAK_LARGE, PEAK_SMALL)])
def test_peaking_is_worst_of_both_columns(tmp_path, mag_h, mag_out):
    write_sweep(tmp_path, mag_h, mag_out)
    assert track_ac.measure(tmp_path).figures["peaking_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-6)


@pytest.mark.parametrize("mag_h, frequency, message", [
    ([1.0] * 9, FREQUENCY, "never falls"),
    (FLAT[:8], FREQUENCY[:8], None),
    (FLAT[:7], FREQUENCY[:7], "below 20 GHz"),
    ([1.0, 0.0] + FLAT[2:], FREQUENCY, "not positive"),
    (FLAT, FREQUENCY[:3] + FREQUENCY[2:8], "increasing"),
])
def test_sweep_checks(tmp_path, mag_h, frequency, message):
    write_sweep(tmp_path, mag_h, FLAT[:len(mag_h)], frequency)
    if message is None:
        assert track_ac.measure(tmp_path).figures["bandwidth_ghz"] > 2
    else:
        with pytest.raises(MeasureError, match=message):
            track_ac.measure(tmp_path)


def test_missing_column(tmp_path):
    (tmp_path / "track_ac.txt").write_text("frequency mag_h\n1e6 1\n1e7 1\n3e10 0.1\n")
    with pytest.raises(MeasureError, match="no column mag_out"):
        track_ac.measure(tmp_path)
