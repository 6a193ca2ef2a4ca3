import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import capture, pedestal, wake
from measure.data import MeasureError, read_table
from measure.sampling import clock_edges, output_samples

PERIOD = 10e-9
TRACK_TIME = 5e-9
RISE = 20e-12
STEP = 1e-14


def write_table(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.15e",
               header="  ".join(columns), comments="")


def write_params(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))


def clock_corners(edges, end):
    """Differential clock of +-1 with the given track edges and 5 ns track phases."""
    times, levels = [0.0], [-1.0]
    for edge in edges:
        for centre, direction in ((edge, 1.0), (edge + TRACK_TIME, -1.0)):
            times += [centre - RISE / 2, centre + RISE / 2]
            levels += [-direction, direction]
    return times + [end], levels + [-1.0]


def step_corners(changes, default, end):
    """Piecewise constant output from default and (time, new value) changes."""
    times, levels = [0.0], [default]
    for time, value in sorted(changes):
        times += [time - STEP, time]
        levels += [levels[-1], value]
    return times + [end], levels + [levels[-1]]


def write_run(path, edges, changes, default=0.9, end=None, extra=None, times=()):
    end = end or edges[-1] + PERIOD
    clock = clock_corners(edges, end)
    output = step_corners(changes, default, end)
    time = np.unique(np.concatenate((clock[0], output[0], times)))
    differential_clock = np.interp(time, *clock)
    differential_output = np.interp(time, *output)
    columns = {"time": time,
               "v(outp)": 1.5 + differential_output / 2, "v(outn)": 1.5 - differential_output / 2,
               "v(clkp)": 0.6 + 0.4 * differential_clock, "v(clkn)": 0.6 - 0.4 * differential_clock}
    for name, function in (extra or {}).items():
        columns[name] = function(time)
    write_table(path, columns)


def held(instants, values, default=0.9, width=0.2e-9):
    """Output that shows each value only around its sample instant."""
    changes = []
    for instant, value in zip(instants, values):
        changes += [(instant - width, value), (instant + width, default)]
    return changes


# edges and samples

EDGES = 3.37e-9 + PERIOD * np.arange(40)
INSTANTS = EDGES - 0.5e-9


def test_edges_are_interpolated_and_glitches_ignored():
    times, levels = clock_corners(EDGES[:3], 40e-9)
    # a 5 % spike in the hold phase must not count as an edge
    times += [12e-9, 12.1e-9, 12.2e-9]
    levels += [-1.0, 0.05, -1.0]
    order = np.argsort(times)
    time, clock = np.array(times)[order], np.array(levels)[order]
    assert clock_edges(time, clock) == pytest.approx(EDGES[:3], abs=1e-15)
    assert clock_edges(time, clock, rising=False) == pytest.approx(EDGES[:3] + TRACK_TIME, abs=1e-15)


def test_sample_is_taken_half_a_nanosecond_before_track_edge(tmp_path):
    # the output is 1 only between 0.7 ns and 0.3 ns before each track edge
    write_run(tmp_path / "run.txt", EDGES[:4], held(INSTANTS[:4], [1.0] * 4, default=-1.0), default=-1.0)
    instants, values = output_samples(read_table(tmp_path / "run.txt"))
    assert instants == pytest.approx(INSTANTS[:4], abs=1e-15)
    assert values.tolist() == pytest.approx([1.0] * 4)


# capture

FIN = 1.015625e9
FS = 100e6


def sine(instants, harmonics):
    phase = 2 * np.pi * FIN * instants
    return 0.25 * (np.sin(phase) + sum(10 ** (level / 20) * np.sin(order * phase + 0.3)
                                       for order, level in harmonics.items()))


def capture_run(folder, harmonics, first=3, nsamples=32, currents=True, fin_text=f"{FIN:E}"):
    values = sine(INSTANTS, harmonics)
    values[:first] = 0.7
    start = INSTANTS[first]
    extra = {}
    if currents:
        # a large current outside the window must not count
        extra = {"i(vcc)": lambda t: np.where(t < start - 20e-9, -1.0, -20e-3),
                 "i(vlogic)": lambda t: np.full_like(t, -5e-3),
                 "i(vaux)": lambda t: np.full_like(t, -1e-3)}
    write_run(folder / "capture.txt", EDGES, held(INSTANTS, values), extra=extra)
    write_params(folder / "capture.params",
                 {"fin": fin_text, "fs": f"{FS:E}", "nsamples": nsamples, "t_start": f"{start:.15e}",
                  "vdd": 3.3, "vdd_logic": 1.2, "v_vaux": 2.5})


def test_capture_thd_sinad_and_power(tmp_path):
    capture_run(tmp_path, {3: -60.0, 2: -70.0})
    report = capture.measure(tmp_path)
    expected = 10 * np.log10(1e-6 + 1e-7)
    assert report.figures["thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert report.figures["sinad_db"] == pytest.approx(-expected, abs=0.01)
    assert report.figures["power_mw"] == pytest.approx(3.3 * 20 + 1.2 * 5 + 2.5 * 1, rel=1e-9)
    assert "H3 -60.00 dBc (bin 15)" in report.notes[0]


def test_capture_command_line(tmp_path):
    capture_run(tmp_path, {3: -60.0})
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "measure.capture"], env=environment,
                            cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert sorted(figures) == ["output_headroom_v", "power_mw", "sinad_db", "thd_dbc"]
    assert float(figures["thd_dbc"]) == pytest.approx(-60.0, abs=0.01)


def test_capture_single_harmonic(tmp_path):
    # ngspice echoes fin with six significant digits
    capture_run(tmp_path, {3: -60.0}, fin_text="1.01562E+09")
    assert capture.measure(tmp_path).figures["thd_dbc"] == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("change, message", [
    ({"nsamples": 38}, "only 37 samples"),
    ({"currents": False}, "no current column"),
    ({"fin_text": "1.0157E+09"}, "not coherent"),
])
def test_capture_failures(tmp_path, change, message):
    capture_run(tmp_path, {3: -60.0}, **change)
    with pytest.raises(MeasureError, match=message):
        capture.measure(tmp_path)


def test_capture_needs_clock_and_params(tmp_path):
    capture_run(tmp_path, {3: -60.0})
    text = (tmp_path / "capture.params").read_text().replace("fs ", "fsx ")
    (tmp_path / "capture.params").write_text(text)
    with pytest.raises(MeasureError, match="no parameter fs"):
        capture.measure(tmp_path)
    (tmp_path / "capture.params").unlink()
    with pytest.raises(MeasureError, match="capture.params is missing"):
        capture.measure(tmp_path)


# wake

def logic_step(at, level=1.2, edge=50e-12):
    return lambda time: np.interp(time, [at - edge / 2, at + edge / 2], [0, level])


def wake_run(folder, settled_offset=-1e-9, delay=50e-9, ready_after=73e-9, ready=True):
    values = 0.2 + 0.05 * 0.5 ** np.arange(EDGES.size)
    values[6] = 0.5
    release = INSTANTS[7] - delay
    rise = release + ready_after
    logic = {"v(wake)": logic_step(release),
             "v(ready)": logic_step(rise) if ready else (lambda time: 0 * time)}
    corners = [release - 25e-12, release + 25e-12, rise - 25e-12, rise + 25e-12]
    write_run(folder / "wake.txt", EDGES, held(INSTANTS, values), extra=logic, times=corners)
    write_params(folder / "wake.params", {"t_release": f"{release:.15e}",
                                          "t_settled": f"{INSTANTS[-1] + settled_offset:.15e}",
                                          "vdd_logic": "1.2"})
    return values


def test_wake_takes_first_sample_50ns_after_release(tmp_path):
    values = wake_run(tmp_path)
    report = wake.measure(tmp_path)
    assert report.figures["wake_error_mv"] == pytest.approx(1e3 * (values[7] - values[-1]), rel=1e-6)


def test_wake_notes_the_delay(tmp_path):
    wake_run(tmp_path)
    note = wake.measure(tmp_path).notes[0]
    assert f"at {INSTANTS[7] * 1e9:.3f} ns, 50.0000 ns after the release" in note


def test_wake_sample_later_than_50ns_fails(tmp_path):
    # a release at 20 ns in front of samples at 69.5 ns and 79.5 ns
    wake_run(tmp_path, delay=59.5e-9)
    with pytest.raises(MeasureError, match="59.5000 ns after t_release"):
        wake.measure(tmp_path)


def test_wake_sample_within_timestep_noise_passes(tmp_path):
    wake_run(tmp_path, delay=50.008e-9)
    assert wake.measure(tmp_path).figures["wake_error_mv"] > 0


def test_wake_to_ready_time(tmp_path):
    wake_run(tmp_path, ready_after=73e-9)
    assert wake.measure(tmp_path).figures["ready_ns"] == pytest.approx(73, abs=1e-3)
    wake_run(tmp_path, ready_after=31e-9)
    assert wake.measure(tmp_path).figures["ready_ns"] == pytest.approx(31, abs=1e-3)


def test_wake_without_ready_fails(tmp_path):
    wake_run(tmp_path, ready=False)
    with pytest.raises(MeasureError, match="ready never rises"):
        wake.measure(tmp_path)


def test_wake_needs_the_logic_supply(tmp_path):
    wake_run(tmp_path)
    params = (tmp_path / "wake.params").read_text().replace("vdd_logic 1.2\n", "")
    (tmp_path / "wake.params").write_text(params)
    with pytest.raises(MeasureError, match="vdd_logic"):
        wake.measure(tmp_path)


def test_wake_needs_a_settled_sample(tmp_path):
    wake_run(tmp_path, settled_offset=1e-9)
    with pytest.raises(MeasureError, match="t_settled"):
        wake.measure(tmp_path)


# pedestal

LEVELS = [0.0, 0.25, -0.25]


def pedestal_run(folder, pedestals, first_window=0, levels=LEVELS):
    changes = []
    params = {"levels": ",".join(f"{level:g}" for level in levels)}
    for index, (level, offset) in enumerate(zip(levels, pedestals)):
        edge = EDGES[2 * index + 1]
        hold = edge + TRACK_TIME
        following = edge + PERIOD
        # tracked value only in the last 0.3 ns, held value only around its instant
        changes += [(edge + 0.1e-9, level + 0.01), (hold - 0.3e-9, level),
                    (hold + 0.1e-9, level + offset + 0.004), (following - 0.7e-9, level + offset),
                    (following - 0.3e-9, 0.9)]
        key = f"t_level_{index + first_window}"
        params[f"{key}_start"] = f"{edge - 0.1e-9:.15e}"
        params[f"{key}_stop"] = f"{following - 0.1e-9:.15e}"
    write_run(folder / "pedestal.txt", EDGES[:10], changes)
    write_params(folder / "pedestal.params", params)


@pytest.mark.parametrize("pedestals", [[-2e-3, 0.5e-3, 1e-3], [0.5e-3, 1e-3, -2e-3]])
def test_pedestal_worst_level(tmp_path, pedestals):
    pedestal_run(tmp_path, pedestals)
    report = pedestal.measure(tmp_path)
    assert report.figures["pedestal_mv"] == pytest.approx(2.0, abs=1e-6)
    assert any("pedestal -2.0000 mV" in note for note in report.notes)


def test_pedestal_offset_and_gain_change(tmp_path):
    # 1 mV offset and 8 mV/V of gain change, with a track gain of 1
    pedestal_run(tmp_path, [1e-3, 3e-3, -1e-3])
    report = pedestal.measure(tmp_path)
    assert report.figures["pedestal_mv"] == pytest.approx(3.0, abs=1e-6)
    assert report.notes[-1] == ("offset 1.0000 mV at 0 V input, gain change from track to hold "
                                "0.8000 % of the track gain 1.0000 (2.0000 mV at 0.25 V input), "
                                "largest fit residual 0.0000 mV")


def test_pedestal_gain_change_sign(tmp_path):
    pedestal_run(tmp_path, [1e-3, -1e-3, 3e-3])
    assert "gain change from track to hold -0.8000 %" in pedestal.measure(tmp_path).notes[-1]


def test_pedestal_common_mode_step(tmp_path):
    pedestal_run(tmp_path, [1e-3, 0.5e-3, 0.2e-3])
    path = tmp_path / "pedestal.txt"
    header = path.read_text().splitlines()[0]
    table = np.loadtxt(path, skiprows=1)
    time, clock = table[:, 0], table[:, 3] - table[:, 4]
    # 40 mV more common mode in hold, from 50 ps after each hold edge
    edges = clock_edges(time, clock, rising=False)
    settled = np.all(np.abs(time[:, None] - edges[None, :] - 25e-12) > 25e-12, axis=1)
    table[:, 1:3] += np.where((clock < 0) & settled, 0.04, 0.0)[:, None]
    np.savetxt(path, table, fmt="%.15e", header=header, comments="")
    notes = pedestal.measure(tmp_path).notes
    assert all("output common-mode step 40.000 mV" in note for note in notes[:3])


def test_pedestal_needs_two_levels(tmp_path):
    pedestal_run(tmp_path, [1e-3, 0.5e-3, 0.2e-3], levels=[0.25, 0.25, 0.25])
    with pytest.raises(MeasureError, match="every level is the same"):
        pedestal.measure(tmp_path)


def test_pedestal_windows_from_one(tmp_path):
    pedestal_run(tmp_path, [1e-3, 0.5e-3, 0.2e-3], first_window=1)
    assert pedestal.measure(tmp_path).figures["pedestal_mv"] == pytest.approx(1.0, abs=1e-6)


def test_pedestal_missing_window(tmp_path):
    pedestal_run(tmp_path, [1e-3, 0.5e-3, 0.2e-3])
    text = (tmp_path / "pedestal.params").read_text().replace("t_level_2_stop", "t_level_x")
    (tmp_path / "pedestal.params").write_text(text)
    with pytest.raises(MeasureError, match="t_level_2_stop"):
        pedestal.measure(tmp_path)
