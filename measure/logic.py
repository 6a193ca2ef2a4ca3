"""Wake sequencer bench: its testbench and reset test in Icarus, on the RTL and on gates."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.data import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tha_control.sv"
BENCH_FOLDER = ROOT / "benches" / "logic"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# testbench and the count that it prints
TESTBENCHES = {
    "tha_control_tb": "failures",
    "tha_control_reset_tb": "unknown_outputs",
}


def stdcell_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    for path in (folder / "verilog" / "sg13g2_stdcell.v", folder / "verilog" / "sg13g2_udp.v",
                 folder / "lib" / TYPICAL_LIBERTY):
        if not path.is_file():
            raise MeasureError(f"the kit has no {path}")
    return folder


def run(command, log, **options):
    """Run a tool with its output in log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, check=False, **options)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise MeasureError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def synthesise(work):
    """Gates of tha_control on the kit's cells, written into work."""
    netlist = work / "tha_control_gates.v"
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-c", str(ROOT / "rtl" / "synth.tcl")], work / "yosys.log",
        cwd=ROOT, env={**os.environ, "SYNTH_OUT": str(work.resolve())})
    if "module tha_control" not in (netlist.read_text() if netlist.is_file() else ""):
        raise MeasureError(f"yosys wrote no tha_control to {netlist}")
    return netlist


def read_count(text, testbench, name):
    """The count that a testbench printed, once, ahead of its end line."""
    lines = text.splitlines()
    if f"{testbench} end" not in lines:
        raise MeasureError(f"{testbench} stopped before its end line")
    lines = lines[:lines.index(f"{testbench} end")]
    pattern = re.compile(rf"^{testbench}: .*\b{name} = (\S+)$")
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise MeasureError(f"{testbench} printed {name} {len(found)} times")
    if not found[0].isdigit():
        raise MeasureError(f"{testbench} printed {name} = {found[0]}")
    return int(found[0])


def simulate(testbench, design, stdcells, work, label):
    """Compile and run one testbench around one view, and return its count."""
    binary = work / f"{testbench}.{label}.vvp"
    verilog = stdcells / "verilog"
    run(["iverilog", "-g2012", "-gspecify", "-s", testbench, "-o", str(binary),
         str(BENCH_FOLDER / f"{testbench}.sv"), str(design),
         str(verilog / "sg13g2_stdcell.v"), str(verilog / "sg13g2_udp.v")],
        work / f"{testbench}.{label}.compile.log")
    text = run(["vvp", "-n", str(binary)], work / f"{testbench}.{label}.log")
    return read_count(text, testbench, TESTBENCHES[testbench])


def measure(work):
    stdcells = stdcell_folder()
    gates = synthesise(work)

    totals = dict.fromkeys(TESTBENCHES.values(), 0)
    notes = []
    for label, design in (("rtl", RTL), ("gates", gates)):
        for testbench, name in TESTBENCHES.items():
            count = simulate(testbench, design, stdcells, work, label)
            totals[name] += count
            notes.append(f"{testbench} on the {label}: {count} {name.replace('_', ' ')}")
    return totals, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m measure.logic", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        totals, notes = measure(work)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
