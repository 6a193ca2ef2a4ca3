import numpy as np
import pytest

from measure import sleep
from measure.data import MeasureError

PARAMS = "t_sleep 100e-9\nt_measure 300e-9\nt_stop 400e-9\n"


def write_sleep(folder, vcc, logic=None, params=PARAMS, enable=None, ready=None):
    """A run of 400 ns in 1 ns steps; vcc and logic give the current drawn at each instant."""
    time = np.arange(401) * 1e-9
    awake = (time > 10e-9) & (time < 100e-9)
    enable = np.where(awake, 1.2, 0.0) if enable is None else enable
    ready = np.where(awake & (time > 80e-9), 1.2, 0.0) if ready is None else ready
    logic = np.zeros_like(time) if logic is None else logic(time)
    columns = np.column_stack((time, -vcc(time), -logic, enable, ready))
    np.savetxt(folder / "sleep.txt", columns, fmt="%.10e",
               header="time i(vcc) i(vlogic) v(en) v(ready)", comments="")
    (folder / "sleep.params").write_text(params)


def decaying(time):
    # 18 mA awake, then 40 uA falling by 20 ns time constants onto 1 uA
    return np.where(time <= 100e-9, 18e-3, 1e-6 + 40e-6 * np.exp(-(time - 100e-9) / 20e-9))


def test_known_answer(tmp_path):
    write_sleep(tmp_path, decaying, logic=lambda time: np.full_like(time, 0.5e-6))
    report = sleep.measure(tmp_path)
    assert report.figures["sleep_current_ua"] == pytest.approx(1.5, rel=1e-3)
    # the mean over 40 to 50 ns after the sleep is 5.26 uA, over 50 to 60 ns 3.58 uA
    assert report.figures["sleep_decay_ns"] == pytest.approx(50, abs=0.1)
    assert report.notes[1] == "supply vlogic 0.5 uA from 0.3 us"


def test_slower_decay_takes_longer(tmp_path):
    write_sleep(tmp_path, lambda time: np.where(
        time <= 100e-9, 18e-3, 1e-6 + 40e-6 * np.exp(-(time - 100e-9) / 40e-9)))
    # 5.79 uA over 80 to 90 ns, 4.73 uA over 90 to 100 ns
    assert sleep.measure(tmp_path).figures["sleep_decay_ns"] == pytest.approx(90, abs=0.1)


def test_current_that_never_falls(tmp_path):
    write_sleep(tmp_path, lambda time: np.full_like(time, 8e-6))
    report = sleep.measure(tmp_path)
    assert report.figures["sleep_current_ua"] == pytest.approx(8)
    assert "sleep_decay_ns" not in report.figures
    assert report.notes[-1] == "the current is still over 5 uA at the end of the run"


def test_block_that_never_woke_fails(tmp_path):
    write_sleep(tmp_path, decaying, enable=np.zeros(401), ready=np.zeros(401))
    with pytest.raises(MeasureError, match="never woke"):
        sleep.measure(tmp_path)


def test_block_that_never_got_ready_fails(tmp_path):
    write_sleep(tmp_path, decaying, ready=np.zeros(401))
    with pytest.raises(MeasureError, match="ready never rose"):
        sleep.measure(tmp_path)


def test_block_still_enabled_fails(tmp_path):
    write_sleep(tmp_path, decaying, enable=np.full(401, 1.2))
    with pytest.raises(MeasureError, match="still high"):
        sleep.measure(tmp_path)


@pytest.mark.parametrize("params, message", [
    ("t_sleep 100e-9\nt_stop 400e-9\n", "no parameter t_measure"),
    ("t_sleep 350e-9\nt_measure 300e-9\nt_stop 400e-9\n", "need 0 < t_sleep"),
    ("t_sleep 100e-9\nt_measure 300e-9\nt_stop 500e-9\n", "not inside"),
])
def test_bad_parameters_fail(tmp_path, params, message):
    write_sleep(tmp_path, decaying, params=params)
    with pytest.raises(MeasureError, match=message):
        sleep.measure(tmp_path)


def test_missing_table_fails(tmp_path):
    (tmp_path / "sleep.params").write_text(PARAMS)
    with pytest.raises(MeasureError):
        sleep.measure(tmp_path)
