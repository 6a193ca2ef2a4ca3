import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import sleep
from measure.data import MeasureError

CASES = Path(__file__).parent / "cases"
PARAMS = "t_sleep 100e-9\nt_measure 300e-9\nt_stop 400e-9\nvdd 3.3\n"
VDD = 3.3
FIN = 15.625e6


def square(time):
    """1 in the track half of each 10 ns clock period, 0 in the hold half, 50 ps edges."""
    return np.clip((2.5e-9 - np.abs(time % 10e-9 - 2.5e-9)) / 50e-12 + 0.5, 0, 1)


def clock(time, sleep_at=100e-9):
    # running until 10 ns after the sleep, then parked in hold
    track = np.where(time < sleep_at + 10e-9, square(time), 0.0)
    return VDD - 2.15 + 0.4 * track, VDD - 1.75 - 0.4 * track


def held(time, signal, gain, offset):
    """Output that follows gain times the input in track and keeps its value in hold."""
    hold_edge = np.floor((time - 5e-9) / 10e-9) * 10e-9 + 5e-9
    return np.where(square(time) > 0.5, gain * signal(time), gain * signal(hold_edge)) + offset


def sine(time):
    return 0.25 * np.sin(2 * np.pi * FIN * time)


def write_sleep(folder, vcc, logic=None, params=PARAMS, enable=None, ready=None,
                clocks=None, gain=0.6, output=None, log=None):
    """A run of 400 ns in 50 ps steps; vcc and logic give the current drawn at each instant."""
    time = np.arange(8001) * 50e-12
    awake = (time > 10e-9) & (time < 100e-9)
    enable = np.where(awake, 1.2, 0.0) if enable is None else enable
    ready = np.where(awake & (time > 30e-9), 1.2, 0.0) if ready is None else ready
    logic = np.zeros_like(time) if logic is None else logic(time)
    clkp, clkn = clock(time) if clocks is None else clocks(time)
    signal = sine(time)
    difference = held(time, sine, gain, 5e-3) if output is None else output(time, signal)

    # the HBT nodes of the stress case held inside their limits
    columns = {
        "time": time, "i(vcc)": -vcc(time), "i(vlogic)": -logic, "v(en)": enable,
        "v(ready)": ready, "v(clkp)": clkp, "v(clkn)": clkn,
        "v(inp)": 1.5 + signal / 2, "v(inn)": 1.5 - signal / 2,
        "v(outp)": 2.9 + difference / 2, "v(outn)": 2.9 - difference / 2,
        "v(vcc)": np.full_like(time, 2.5), "v(bias)": np.full_like(time, 0.8),
        "v(em)": np.zeros_like(time), "v(x1.mid)": np.full_like(time, 0.1)}
    np.savetxt(folder / "sleep.txt", np.column_stack(list(columns.values())), fmt="%.10e",
               header=" ".join(columns), comments="")
    (folder / "sleep.params").write_text(params)

    # the stress case's log warns of Vce on two HBTs
    for name in ("run.sp", "cells.spice", "run.log"):
        shutil.copy(CASES / "stress" / name, folder)
    (folder / "run.log").write_text("no warnings\n" if log is None else log)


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


def test_awake_checks_known_answer(tmp_path):
    write_sleep(tmp_path, decaying)
    report = sleep.measure(tmp_path)
    assert report.figures["held_gain"] == pytest.approx(0.6, rel=1e-3)
    assert report.figures["held_residual_mv"] < 0.1
    assert report.figures["active_current_ma"] == pytest.approx(18, rel=1e-3)
    assert report.figures["soa_violations"] == 0
    assert "clkp awake at vcc - 1.750 V and vcc - 2.150 V" in report.notes
    assert "clkn awake at vcc - 1.750 V and vcc - 2.150 V" in report.notes
    # hold edges from 35 ns to 95 ns, each read 0.5 ns before the next track edge
    assert any(note.startswith("7 held samples from 30.0 ns: gain 0.6000, offset 5.00 mV")
               for note in report.notes)


def test_soa_warnings_are_counted(tmp_path):
    write_sleep(tmp_path, decaying, log=(CASES / "stress" / "run.log").read_text())
    assert sleep.measure(tmp_path).figures["soa_violations"] == 2


def test_soa_count_needs_warn(tmp_path):
    write_sleep(tmp_path, decaying)
    deck = (tmp_path / "run.sp").read_text().replace(".option warn=1", ".option")
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(MeasureError, match="warn=1"):
        sleep.measure(tmp_path)


def test_slower_decay_takes_longer(tmp_path):
    write_sleep(tmp_path, lambda time: np.where(
        time <= 100e-9, 18e-3, 1e-6 + 40e-6 * np.exp(-(time - 100e-9) / 40e-9)))
    # 5.79 uA over 80 to 90 ns, 4.73 uA over 90 to 100 ns
    assert sleep.measure(tmp_path).figures["sleep_decay_ns"] == pytest.approx(90, abs=0.1)


def test_current_that_never_falls(tmp_path):
    write_sleep(tmp_path, lambda time: np.where(time <= 100e-9, 18e-3, 8e-6))
    report = sleep.measure(tmp_path)
    assert report.figures["sleep_current_ua"] == pytest.approx(8)
    assert "sleep_decay_ns" not in report.figures
    assert report.notes[-1] == "the current is still over 5 uA at the end of the run"


def test_block_that_never_woke_fails(tmp_path):
    write_sleep(tmp_path, decaying, enable=np.zeros(8001), ready=np.zeros(8001))
    with pytest.raises(MeasureError, match="never woke"):
        sleep.measure(tmp_path)


def test_block_that_never_got_ready_fails(tmp_path):
    write_sleep(tmp_path, decaying, ready=np.zeros(8001))
    with pytest.raises(MeasureError, match="ready never rose"):
        sleep.measure(tmp_path)


def test_block_still_enabled_fails(tmp_path):
    write_sleep(tmp_path, decaying, enable=np.full(8001, 1.2))
    with pytest.raises(MeasureError, match="still high"):
        sleep.measure(tmp_path)


def unbracketed_clock(time):
    # v(park) * {vdd-2.15} read as v(park) * vdd - 2.15 while the clock runs
    clkp, clkn = clock(time)
    running = time < 110e-9
    return np.where(running, clkp - 2.15, clkp), np.where(running, clkn - 1.75, clkn)


def test_clock_that_never_ran_fails(tmp_path):
    # both switches off: the held output stands still and vcc draws about half
    write_sleep(tmp_path, lambda time: np.where(time <= 100e-9, 8.38e-3, 1e-6),
                clocks=unbracketed_clock, output=lambda time, signal: np.full_like(signal, 0.02))
    with pytest.raises(MeasureError, match="clkp is within 50 mV of its high level .* did not run"):
        sleep.measure(tmp_path)


@pytest.mark.parametrize("clocks, message", [
    (lambda time: (clock(time)[0], clock(time)[0]), "not complementary"),
    (lambda time: (clock(time)[0] + 0.08, clock(time)[1]), "clkp is within 50 mV"),
    (lambda time: (clock(time)[0], np.full_like(time, VDD - 1.75)), "clkn is within 50 mV of its low"),
    (lambda time: (0.5 * (clock(time)[0] + VDD - 2.15), clock(time)[1]), "clkp is within"),
])
def test_clock_off_its_levels_fails(tmp_path, clocks, message):
    write_sleep(tmp_path, decaying, clocks=clocks)
    with pytest.raises(MeasureError, match=message):
        sleep.measure(tmp_path)


@pytest.mark.parametrize("gain", [-0.6, 1.2, 0.3, 0.0])
def test_wrong_gain_fails(tmp_path, gain):
    write_sleep(tmp_path, decaying, gain=gain)
    with pytest.raises(MeasureError, match="gain of"):
        sleep.measure(tmp_path)


def test_output_that_does_not_hold_fails(tmp_path):
    # a sampler stuck in track: the output follows the input through the hold phase
    write_sleep(tmp_path, decaying, output=lambda time, signal: 0.6 * signal)
    with pytest.raises(MeasureError, match="mV rms off a straight line"):
        sleep.measure(tmp_path)


def test_dead_switch_pair_current_fails(tmp_path):
    write_sleep(tmp_path, lambda time: np.where(time <= 100e-9, 8.38e-3, 1e-6))
    with pytest.raises(MeasureError, match="vcc draws 8.38 mA while ready"):
        sleep.measure(tmp_path)


def test_too_few_samples_fail(tmp_path):
    time = np.arange(8001) * 50e-12
    write_sleep(tmp_path, decaying, ready=np.where((time > 75e-9) & (time < 100e-9), 1.2, 0.0))
    with pytest.raises(MeasureError, match="2 held samples while ready"):
        sleep.measure(tmp_path)


@pytest.mark.parametrize("params, message", [
    ("t_sleep 100e-9\nt_stop 400e-9\nvdd 3.3\n", "no parameter t_measure"),
    ("t_sleep 350e-9\nt_measure 300e-9\nt_stop 400e-9\nvdd 3.3\n", "need 0 < t_sleep"),
    ("t_sleep 100e-9\nt_measure 300e-9\nt_stop 500e-9\nvdd 3.3\n", "not inside"),
    ("t_sleep 100e-9\nt_measure 300e-9\nt_stop 400e-9\n", "no parameter vdd"),
    ("t_sleep 100e-9\nt_measure 300e-9\nt_stop 400e-9\nvdd 3.3 V\n", "vdd is not a number"),
])
def test_bad_parameters_fail(tmp_path, params, message):
    write_sleep(tmp_path, decaying, params=params)
    with pytest.raises(MeasureError, match=message):
        sleep.measure(tmp_path)


def test_missing_table_fails(tmp_path):
    (tmp_path / "sleep.params").write_text(PARAMS)
    with pytest.raises(MeasureError):
        sleep.measure(tmp_path)


def drop_column(folder, name):
    lines = (folder / "sleep.txt").read_text().splitlines()
    index = lines[0].split().index(name)
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != index)
            for line in lines]
    (folder / "sleep.txt").write_text("\n".join(rows) + "\n")


def garble(folder):
    lines = (folder / "sleep.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "sleep.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: drop_column(folder, "v(outn)"), "no column outn"),
    (lambda folder: drop_column(folder, "v(clkp)"), "no column clkp"),
    (lambda folder: drop_column(folder, "v(inp)"), "no column inp"),
    (lambda folder: drop_column(folder, "v(em)"), "no voltage of node em"),
    (garble, "garbled"),
    (lambda folder: (folder / "run.log").unlink(), "run.log is missing"),
    (lambda folder: (folder / "run.sp").unlink(), "run.sp is missing"),
])
def test_missing_or_garbled_input_fails(tmp_path, damage, message):
    write_sleep(tmp_path, decaying)
    damage(tmp_path)
    with pytest.raises(MeasureError, match=message):
        sleep.measure(tmp_path)
