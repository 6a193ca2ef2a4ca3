import pytest

from measure import logic
from measure.data import MeasureError

CASES = logic.ROOT / "tests" / "cases" / "logic"


def test_count_is_read():
    text = ("mismatch at 3.50 ns (first wake): en 1 ready 0, model en 1 ready 1\n"
            "tha_control_tb: 23121 checks, failures = 12\n"
            "tha_control_tb end\n"
            "tha_control_tb.sv:234: $finish called at 23121250 (1ps)\n")
    assert logic.read_count(text, "tha_control_tb", "failures") == 12


def test_reset_count_is_read():
    text = "tha_control_reset_tb: unknown_outputs = 1440\ntha_control_reset_tb end\n"
    assert logic.read_count(text, "tha_control_reset_tb", "unknown_outputs") == 1440


@pytest.mark.parametrize("text, message", [
    ("", "before its end line"),
    ("tha_control_tb: 10 checks, failures = 0\n", "before its end line"),
    ("tha_control_tb end\ntha_control_tb: 10 checks, failures = 0\n", "0 times"),
    ("tha_control_tb: failures = 0\ntha_control_tb: failures = 0\ntha_control_tb end\n", "2 times"),
    ("tha_control_tb: 10 checks, failures = x\ntha_control_tb end\n", "failures = x"),
    ("tha_control_tb: 10 checks, failures = -3\ntha_control_tb end\n", "failures = -3"),
    ("tha_control_tb: 10 checks, unknown_outputs = 0\ntha_control_tb end\n", "0 times"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        logic.read_count(text, "tha_control_tb", "failures")


def test_testbench_count_through_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCH_FOLDER", CASES)
    count = logic.simulate("tha_control_tb", logic.RTL, logic.stdcell_folder(), tmp_path, "rtl")
    assert count == 7
    assert (tmp_path / "tha_control_tb.rtl.log").is_file()


def test_testbench_without_end_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCH_FOLDER", CASES)
    with pytest.raises(MeasureError, match="before its end line"):
        logic.simulate("tha_control_reset_tb", logic.RTL, logic.stdcell_folder(), tmp_path, "rtl")


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCH_FOLDER", tmp_path)
    (tmp_path / "tha_control_tb.sv").write_text("module tha_control_tb;\n  initial begin\nendmodule\n")
    with pytest.raises(MeasureError, match="iverilog exited"):
        logic.simulate("tha_control_tb", logic.RTL, logic.stdcell_folder(), tmp_path, "rtl")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(MeasureError, match="not installed"):
        logic.run(["no_such_simulator_here"], tmp_path / "tool.log")


def test_missing_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert logic.main([]) == 1
    captured = capsys.readouterr()
    assert "PDK_ROOT" in captured.err
    assert "failures =" not in captured.out
