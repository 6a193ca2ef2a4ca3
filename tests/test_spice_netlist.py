import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "spice_netlist" / "cells.spice"

spec = importlib.util.spec_from_file_location("spice_netlist", ROOT / "rtl" / "spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice_netlist)


def design(cells, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]},
                      "count": {"direction": "output", "bits": [3, 4]}}
    netnames = {"$abc$n5": {"hide_name": 1, "bits": [5]}, "state": {"hide_name": 0, "bits": [6]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}}}


def write(tmp_path, cells):
    path = tmp_path / "top.json"
    path.write_text(json.dumps(design(cells)))
    return spice_netlist.write(path, CELLS, "top")


def test_pins_follow_the_kit_order_with_supplies_last(tmp_path):
    text = write(tmp_path, {
        "b": {"type": "dff", "connections": {"D": [5], "Q": [6], "RESET_B": [3], "CLK": [2]}},
        "a": {"type": "inv", "connections": {"A": [6], "Y": [5]}},
    })
    lines = text.splitlines()
    assert lines[1] == ".subckt top clk count0 count1 vdd vss"
    assert lines[2] == "x0 n5 state vdd vss inv"
    assert lines[3] == "x1 state clk n5 count0 vdd vss dff"
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="nand has no subcircuit"):
        write(tmp_path, {"a": {"type": "nand", "connections": {"A": [2], "Y": [3]}}})


def test_open_pin_fails(tmp_path):
    with pytest.raises(SystemExit, match="leaves pin A open"):
        write(tmp_path, {"a": {"type": "inv", "connections": {"Y": [3]}}})


def test_constant_fails(tmp_path):
    with pytest.raises(SystemExit, match="constant 1"):
        write(tmp_path, {"a": {"type": "inv", "connections": {"A": ["1"], "Y": [3]}}})


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "top.json"
    path.write_text('{"modules": ')
    with pytest.raises(json.JSONDecodeError):
        spice_netlist.write(path, CELLS, "top")
