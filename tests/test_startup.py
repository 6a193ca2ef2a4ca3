import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.data import MeasureError

CASES = Path(__file__).parent / "cases"


def write_columns(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e",
               header=" ".join(columns), comments="")


def case_run(folder, supplies=None, window="t_start 2e-6\nt_stop 4e-6\n"):
    # the stress case warns of Vce on two HBTs, and one takes 1.2 V of reverse Vbe
    for name in ("run.sp", "cells.spice", "run.log"):
        shutil.copy(CASES / "stress" / name, folder)
    time = np.linspace(0, 4e-6, 5)
    write_columns(folder / "startup.txt", {
        "time": time, "v(vcc)": [0, 2.5, 2.5, 2.5, 2.5], "v(bias)": [0.8] * 5,
        "v(em)": [0, 0, 2.0, 0, 0], "v(x1.mid)": [0, 1.7, 1.7, 1.7, 1.7],
        "v(x1.gate)": [0.5] * 5})

    time = np.linspace(0, 5e-6, 51)
    inside = (time > 1.95e-6) & (time < 4.05e-6)
    if supplies is None:
        supplies = {"i(vcc)": (-2e-6, -5e-3), "i(vlogic)": (-0.5e-6, -1e-3), "i(vrefsup)": (0.1e-6, 0.0)}
    write_columns(folder / "startup_supply.txt",
                  {"time": time, **{name: np.where(inside, on, off) for name, (on, off) in supplies.items()}})
    (folder / "startup.params").write_text(window)


def test_current_after_the_ramp_and_soa_count(tmp_path):
    # ramp currents outside the window must not count; vrefsup sinks current
    case_run(tmp_path)
    report = startup.measure(tmp_path)
    assert report.figures["startup_current_ua"] == pytest.approx(2.4, rel=1e-6)
    assert report.figures["startup_soa_violations"] == 3
    assert "supply vcc 2 uA after the ramp" in report.notes


def test_no_soa_event(tmp_path):
    case_run(tmp_path)
    (tmp_path / "run.log").write_text("no warnings\n")
    table = (tmp_path / "startup.txt").read_text().replace("2.0000000000e+00", "0.0000000000e+00")
    (tmp_path / "startup.txt").write_text(table)
    assert startup.measure(tmp_path).figures["startup_soa_violations"] == 0


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "startup_supply.txt").unlink(), "startup_supply.txt is missing"),
    (lambda folder: (folder / "startup.txt").unlink(), "startup.txt is missing"),
    (lambda folder: (folder / "startup.params").write_text("t_start 2e-6\n"), "no parameter t_stop"),
    (lambda folder: (folder / "startup.params").write_text("t_start 2e-6\nt_stop 6e-6\n"), "not inside"),
    (lambda folder: case_run(folder, supplies={"v(outp)": (0.0, 0.0)}), "no supply current"),
])
def test_failures(tmp_path, damage, message):
    case_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasureError, match=message):
        startup.measure(tmp_path)
