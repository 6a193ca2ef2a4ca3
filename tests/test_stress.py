import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import stress
from measure.data import MeasureError, Table
from measure.netlist import flatten, read_netlist
from measure.soa import log_warnings

CASES = Path(__file__).parent / "cases"

# The case deck was run through ngspice-45 with the PDK, and run.log is its output
# unchanged. ngspice_soa_kinds.log is the output of ngspice_soa_kinds.sp with the
# repeated warnings cut down to two for each instance and limit.


def write_nodes(folder, nodes):
    columns = {"time": np.arange(4) * 1e-9, **{f"v({name})": values for name, values in nodes.items()}}
    np.savetxt(folder / "stress.txt", np.column_stack(list(columns.values())), fmt="%.6e",
               header=" ".join(columns), comments="")


def case_run(folder, **changes):
    for name in ("run.sp", "cells.spice", "run.log"):
        shutil.copy(CASES / "stress" / name, folder)
    nodes = {"vcc": [0, 2.5, 2.5, 0.5], "bias": [0.8] * 4, "em": [0, 0, 2.0, 0],
             "x1.mid": [0, 1.7, 1.7, 0], "x1.gate": [0.5] * 4}
    nodes.update(changes)
    write_nodes(folder, {name: values for name, values in nodes.items() if values is not None})


def test_case_netlist_flattens_like_ngspice(tmp_path):
    case_run(tmp_path)
    devices = flatten(read_netlist(tmp_path / "run.sp", tmp_path))
    assert [(device.path, device.cell, device.nodes) for device in devices] == [
        ("x1.xcore.xqf_p", "npn13g2", ["vcc", "bias", "x1.mid", "0"]),
        ("x1.xq2", "npn13g2v", ["vcc", "bias", "em", "0"]),
        ("x1.xmsw", "sg13_hv_nmos", ["em", "x1.gate", "x1.mid", "0"]),
    ]


@pytest.mark.parametrize("changes, count, gate", [
    ({}, 3, 1.5),
    ({"em": [0, 0, 1.8, 0]}, 2, 1.3),
    ({"vcc": [0, 4.7, 2.5, 0.5]}, 4, 1.5),
])
def test_soa_count(tmp_path, changes, count, gate):
    # run.log warns of Vce on x1.xcore.xqf_p and x1.xq2; reverse Vbe of x1.xq2 is 1.2 V, and
    # 4.7 V on vcc puts 3.9 V across both collector-base junctions
    case_run(tmp_path, **changes)
    report = stress.breakdown(tmp_path)[0]
    assert report.figures["soa_violations"] == count
    # gate 0.5 V, source at most 1.7 V, drain em at most 2.0 V (1.8 V)
    assert report.figures["hv_gate_max"] == pytest.approx(gate)


def test_warning_kinds_are_counted_once_per_instance():
    warnings = log_warnings(CASES / "ngspice_soa_kinds.log")
    assert sorted(warnings) == [
        ("q.x1.qnpn13g2", "vbc_max"), ("q.x1.qnpn13g2", "vbe_max"), ("q.x1.qnpn13g2", "vce_max"),
        ("q.xq2.qnpn13g2v", "vbe_max"), ("q.xq2.qnpn13g2v", "vce_max")]
    assert warnings[("q.x1.qnpn13g2", "vce_max")] == "|Vce| 1.607 at 6.428e-10 s"


def edit(path, old, new):
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: case_run(folder, **{"x1.mid": None}), "node x1.mid"),
    (lambda folder: (folder / "run.log").unlink(), "run.log is missing"),
    (lambda folder: (folder / "cells.spice").unlink(), "cells.spice is missing"),
    (lambda folder: edit(folder / "run.log", "Vce_max=1.6", "Vce_max"), "cannot be read"),
    (lambda folder: edit(folder / "run.sp", "warn=1", "warn=0"), "warn=1"),
    (lambda folder: edit(folder / "run.sp", "maxwarns=1000", "maxwarns=183"), "unreported"),
    (lambda folder: edit(folder / "run.sp", "maxwarns=1000", ""), "maxwarns=5"),
    (lambda folder: edit(folder / "run.sp", "maxwarns=1000", "maxwarns=many"), "unreadable"),
])
def test_stress_failures(tmp_path, damage, message):
    case_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasureError, match=message):
        stress.breakdown(tmp_path)[0]


DECK = """hv gate stress
.lib /nonexistent/cornerMOShv.lib mos_tt
.include /nonexistent/models.spice
.include cells.spice
.global vee
.options
+ warn = 1 ; soa checks on
XM1 d g1 s1 vee sg13_hv_pmos w = 1u l=0.45u ng=1
xm2 d g2 s2 VEE SG13_HV_NMOS w=1u l=0.45u ng=1
Xbuf d g1 e Cell
.control
run
.endc
.end
"""

CELLS = """* one HBT
.subckt cell c b e params: nx=1
XQ c b inner gnd npn13G2 Nx={nx}
R1 inner e 1k
.ends
"""


@pytest.mark.parametrize("first, second", [(2.0, 3.1), (3.1, 2.0)])
def test_hv_gate_source_worst_device(tmp_path, first, second):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.log").write_text("no warnings\n")
    write_nodes(tmp_path, {"d": [1.0] * 4, "vee": [0.0] * 4, "g1": [0, first, 0, 0], "s1": [0.0] * 4,
                           "g2": [0.0] * 4, "s2": [0, 0, 0, second], "xbuf.inner": [0.0] * 4})
    devices = flatten(read_netlist(tmp_path / "run.sp", tmp_path))
    assert [(device.path, device.nodes) for device in devices] == [
        ("xm1", ["d", "g1", "s1", "vee"]), ("xm2", ["d", "g2", "s2", "vee"]),
        ("xbuf.xq", ["d", "g1", "xbuf.inner", "0"])]
    report = stress.breakdown(tmp_path)[0]
    assert report.figures["hv_gate_max"] == pytest.approx(3.1)
    assert report.figures["soa_violations"] == 0
    worst = "xm2, gate to source" if second > first else "xm1, gate to source"
    assert f"largest hv MOS gate voltage at {worst}" in report.notes[-1]


@pytest.mark.parametrize("drain", [3.3, -3.3])
def test_hv_gate_to_drain_counts(tmp_path, drain):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.log").write_text("no warnings\n")
    write_nodes(tmp_path, {"d": [0, drain, 0, 0], "vee": [0.0] * 4, "g1": [0.2, 0, 0, 0], "s1": [0.0] * 4,
                           "g2": [0.0] * 4, "s2": [0, 0, 0, 2.0], "xbuf.inner": [0.0] * 4})
    report = stress.breakdown(tmp_path)[0]
    assert report.figures["hv_gate_max"] == pytest.approx(abs(drain))
    assert "gate to drain" in report.notes[-1]


def test_include_outside_run_folder_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(DECK.replace("cells.spice", "../cells.spice"))
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(MeasureError, match="outside the run folder"):
        read_netlist(folder / "run.sp", folder)


# wake timing: a 10 ns clock that runs from 0 to 60 ns and is then parked in hold,
# en high from 20 to 60 ns and from 80 ns, en_late rising at the instants given

def wake_table(late_rises, clock_stop=60e-9, wakes=((20e-9, 60e-9), (80e-9, 1.0))):
    time = np.arange(0, 150e-9, 10e-12)
    supply = np.full(time.size, 3.3)
    phase = np.mod(time, 10e-9)
    running = time < clock_stop
    clkp = np.where(running & (phase < 5e-9), 1.55, 1.15)
    clkn = np.where(running & (phase < 5e-9), 1.15, 1.55)
    enable = np.zeros(time.size)
    for start, stop in wakes:
        enable[(time >= start) & (time < stop)] = 1.2
    late = np.zeros(time.size)
    for moment, (start, stop) in zip(late_rises, wakes):
        late[(time >= moment) & (time < stop)] = 3.3
    columns = {"time": time, "v(vcc)": supply, "v(en)": enable, "v(clkp)": clkp, "v(clkn)": clkn,
               f"v({stress.LATE_NODE})": late}
    return Table("stress.txt", columns)


@pytest.mark.parametrize("moment, phase", [(37.3e-9, 7.3e-9), (42.1e-9, 2.1e-9)])
def test_running_wake_phase(moment, phase):
    assert stress.running_wake_phase(wake_table([moment, 100e-9])) == pytest.approx(phase, abs=20e-12)


@pytest.mark.parametrize("table, message", [
    (wake_table([37.3e-9]), r"exactly once after the wake at (79.99|80.00) ns"),
    (wake_table([]), r"exactly once after the wake at (19.99|20.00) ns"),
    (wake_table([37.3e-9, 100e-9], clock_stop=150e-9), "2 rises of en_late"),
    (wake_table([37.3e-9, 100e-9], clock_stop=25e-9), "0 rises of en_late"),
    (wake_table([37.3e-9, 100e-9], clock_stop=0), "the clock never toggles"),
    (wake_table([], wakes=()), "en never rises"),
])
def test_running_wake_failures(table, message):
    with pytest.raises(MeasureError, match=message):
        stress.running_wake_phase(table)


# overdrive: 200 mV DC until 20 ns, then a sine of 0.5 V peak for 16 periods of a
# 100 MHz clock with steep edges, clkp rising (track) at each multiple of 10 ns

def overdrive_table(frequency, amplitude=0.5, columns=("inp", "inn", "clkp", "clkn")):
    time = np.arange(0, 182e-9, 5e-12)
    start = 20e-9
    signal = np.where(time < start, 0.2, amplitude * np.sin(2 * np.pi * frequency * (time - start)))
    clock = 0.2 * np.tanh(20 * np.sin(2 * np.pi * 100e6 * time))
    nodes = {"inp": 1.5 + signal / 2, "inn": 1.5 - signal / 2, "clkp": 1.35 + clock / 2, "clkn": 1.35 - clock / 2}
    return Table("stress.txt", {"time": time, **{f"v({name})": nodes[name] for name in columns}})


@pytest.mark.parametrize("frequency, gap", [
    (1.01875e9, 22.5),     # 3/16 of a cycle a period: 16 phases, evenly spread
    (1.015625e9, 33.75),   # 5/32 of a cycle a period: 16 of 32 phases, largest gap 3/32
    (1.0e9, 360.0),        # whole cycles: every edge at one phase
])
def test_overdrive_phase_gap(frequency, gap):
    found, edges = stress.overdrive_phase_gap(overdrive_table(frequency))
    assert found == pytest.approx(gap, abs=0.5)
    assert edges == 16


@pytest.mark.parametrize("table, message", [
    (overdrive_table(1.01875e9, amplitude=0.25), "no overdrive"),
    (overdrive_table(1.01875e9, amplitude=0.4), "0.800 Vppd"),
    (overdrive_table(1.01875e9, columns=("inp", "clkp", "clkn")), "no column inn"),
    (overdrive_table(1.01875e9, columns=("inp", "inn", "clkp")), "no column clkn"),
])
def test_overdrive_failures(table, message):
    with pytest.raises(MeasureError, match=message):
        stress.overdrive_phase_gap(table)
