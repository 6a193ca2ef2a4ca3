"""The model bench's ngspice runs, on the cells that signoff supplies."""

import re
import subprocess
from pathlib import Path

from measure import cputime
from measure.data import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = ROOT / "spice" / "tha.spice"
TOP_INCLUDE = re.compile(r"\s*\.include\s+\S*/spice/tha\.spice\s*", re.IGNORECASE)
RELATIVE_FILE = re.compile(r"(\s*\.(?:include|lib)\s+)([^\s/'\"][^\s'\"]*)(.*)", re.IGNORECASE)

# ngspice keeps going after most of these in batch mode, so the log is read for them
FAILURES = re.compile(r"^\s*(error\b|.*\bfatal\b|.*timestep too small|.*singular matrix"
                      r"|.*no such vector|.*unknown subckt|.*could not find)", re.IGNORECASE)


class SimulationError(MeasureError):
    """An ngspice run stopped, or left out what the model needs."""


def top_cell():
    """The top cell tha without the .include lines of its leaves, which signoff supplies."""
    if not TOP_CELL.is_file():
        raise SimulationError(f"{TOP_CELL} is missing")
    lines = [line for line in TOP_CELL.read_text().splitlines()
             if not line.strip().lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt tha ") for line in lines):
        raise SimulationError(f"{TOP_CELL.name} holds no subcircuit tha")
    return lines


def assemble(deck, header, netlist):
    """A runnable deck: signoff's header and cells, the top cell, then the bench's own lines."""
    deck, header, netlist = Path(deck), Path(header), Path(netlist)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    body = deck.read_text().splitlines()
    includes = [number for number, line in enumerate(body) if TOP_INCLUDE.fullmatch(line)]
    if len(includes) != 1:
        raise SimulationError(f"{deck.name} must include spice/tha.spice exactly once")

    # the header's first line is the title that ngspice skips
    lines = header.read_text().splitlines()
    lines.append(f"* {deck.stem}: {body[0].lstrip('* ')}")
    lines.append(f".include {netlist.resolve()}")
    lines.extend(top_cell())
    lines.extend(anchored(line, deck.parent) for line in body[1:includes[0]])
    lines.extend(anchored(line, deck.parent) for line in body[includes[0] + 1:])
    return "\n".join(lines) + "\n"


def anchored(line, folder):
    """A deck line with any relative .include or .lib path made absolute, since the deck
    runs in a folder of its own and not where signoff would put it."""
    match = RELATIVE_FILE.fullmatch(line)
    if not match:
        return line
    return f"{match[1]}{(folder / match[2]).resolve()}{match[3]}"


def run(deck, folder, header, netlist):
    """Run one deck in its own folder and return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(assemble(deck, header, netlist))
    log = folder / "run.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False).returncode
    failures = log_failures(log.read_text(errors="replace"))
    if status != 0 or failures:
        first = failures[0] if failures else f"exit status {status}"
        raise SimulationError(f"{Path(deck).name} failed in {folder}: {first}")
    return folder


def log_failures(text):
    return [line.strip() for line in text.splitlines() if FAILURES.match(line)]


def analysis_seconds(folder):
    """ngspice's own analysis time of a run, from its cputime.txt."""
    path = Path(folder) / "cputime.txt"
    seconds = cputime.analysis_seconds(path)
    if seconds is None:
        raise SimulationError(f"{path} records no analysis time")
    return seconds


def reached(table, stop):
    """Fail when a transient ended short of its stop time."""
    time = table.column("time")
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{table.path.name} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    return table


def transient(path, stop):
    return reached(read_table(path), stop)
