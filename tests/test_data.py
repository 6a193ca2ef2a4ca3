import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.cli import Report, main
from measure.data import MeasureError, read_params, read_table, window_mean

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.8e")


def test_columns_by_vector_or_bare_name(tmp_path):
    write_table(tmp_path / "t.txt", {"time": [0, 1, 2], "v(outp)": [1, 2, 3], "outn": [4, 5, 6],
                                     "i(vcc)": [-1, -1, -1], "vref#branch": [-2, -2, -2]})
    table = read_table(tmp_path / "t.txt")
    assert table.column("outp").tolist() == [1, 2, 3]
    assert table.column("v(outn)").tolist() == [4, 5, 6]
    assert [name for name, _ in table.supplies()] == ["vcc", "vref"]
    with pytest.raises(MeasureError, match="no column clkp"):
        table.column("clkp")


def test_repeated_scale_column(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time a time b\n0 1 0 2\n1 3 1 4\n")
    assert read_table(path).column("b").tolist() == [2, 4]
    path.write_text("time a time b\n0 1 0 2\n1 3 2 4\n")
    with pytest.raises(MeasureError, match="two different columns"):
        read_table(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(a)\n", "rows"),
    ("time v(a)\n0 1\n", "rows"),
    ("0 1\n1 2\n", "header"),
    ("time v(a)\n0 1\n1 x\n", "garbled"),
    ("time v(a)\n0 1\n1 2 3\n", "garbled"),
    ("time v(a)\n0 1\n1 nan\n", "finite"),
    ("time v(a)\n1 1\n0 2\n", "increasing"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "capture.txt")


def test_params(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("fin 1.015625E+09\nnsamples 32\nlevels 0, 0.25,-0.25\n\nlabel abc\n"
                    "t_level_0_stop 40.2n\nf3 1.5Meg\nwide 2nF\n")
    params = read_params(path)
    assert params.number("FIN") == 1.015625e9
    assert params.number("t_level_0_stop") == pytest.approx(40.2e-9, rel=1e-15)
    assert params.number("f3") == 1.5e6
    assert params.count("nsamples") == 32
    assert params.text("levels") == "0, 0.25,-0.25"
    for name, message in [("label", "not a number"), ("wide", "not a number"), ("fs", "no parameter")]:
        with pytest.raises(MeasureError, match=message):
            params.number(name)
    path.write_text("fin = 1.015625000000e+09\nfs 1e8\n")
    assert read_params(path).number("fin") == 1.015625e9
    path.write_text("fin\n")
    with pytest.raises(MeasureError, match="name-value"):
        read_params(path)


def test_window_mean_weights_time():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 1.0, 1.1, 4.0])
    assert window_mean(time, values, 0.5, 3.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="not inside"):
        window_mean(time, values, -1.0, 2.0)


def test_cli_prints_figures_and_fails_cleanly(tmp_path, capsys):
    assert main("demo", lambda folder: Report({"x_db": -1.5}, ["a note"]), [str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["a note", "x_db = -1.5"]
    assert main("demo", lambda folder: Report({"x_db": float("-inf")}), [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "x_db" in captured.err
    assert main("demo", lambda folder: Report(), [str(tmp_path / "none")]) == 1


def test_folder_argument_overrides_environment(tmp_path):
    write_table(tmp_path / "powerdown.txt", {"time": [0, 1, 2], "i(vcc)": [-1e-6] * 3})
    (tmp_path / "powerdown.params").write_text("t_start 0.5\nt_stop 1.5\n")
    empty = tmp_path / "empty"
    empty.mkdir()
    environment = {"SIGNOFF_DIR": str(empty), "PATH": ""}
    command = [sys.executable, "-m", "measure.powerdown"]
    good = subprocess.run(command + [str(tmp_path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert good.returncode == 0 and "supply_current_ua = 1" in good.stdout
    bad = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode != 0 and "powerdown.txt is missing" in bad.stderr
    assert bad.stdout == ""
