"""Safe-operating-area checks of the HBTs and high-voltage MOS devices."""

import re
from collections import Counter
from dataclasses import dataclass

import numpy as np

from measure.data import MeasureError, read_table
from measure.netlist import flatten, read_netlist, tokens

HBT_CELLS = {"npn13g2", "npn13g2v", "npn13g2l"}
HV_MOS_CELLS = {"sg13_hv_nmos", "sg13_hv_pmos"}
REVERSE_VBE_LIMIT = 1.0
VCB_LIMIT = 3.8
# ngspice counts SOA lines for each kind of limit over the whole run and stops at this
DEFAULT_MAXWARNS = 5

# ngspice prints "Instance: <name> Model: <model> [Time: <t>] <what> has exceeded <Limit>=<value>"
WARNING = re.compile(
    r"^instance:\s*(?P<instance>\S+)\s+model:\s*\S+\s+(?:time:\s*(?P<time>\S+)\s+)?"
    r"(?P<value>.*?)\s*\bhas exceeded\s+(?P<limit>\w+)\s*=\s*\S+.*$", re.IGNORECASE)


def soa_lines(path):
    """(instance, limit, text) of every SOA warning line in an ngspice log."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    return list(_read_soa_lines(path))


def _read_soa_lines(path):
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not (text.lower().startswith("instance:") or "has exceeded" in text.lower()):
            continue
        match = WARNING.match(text)
        if not match:
            raise MeasureError(f"{path.name} line {number} is an SOA line that cannot be read: {text}")
        when = f" at {match['time']} s" if match["time"] else ""
        yield match["instance"].lower(), match["limit"].lower(), match["value"].replace("=", " ") + when


def log_warnings(path):
    """First warning for each instance and kind of limit in an ngspice log, as text."""
    return first_warnings(soa_lines(path))


def first_warnings(lines):
    warnings = {}
    for instance, limit, text in lines:
        warnings.setdefault((instance, limit), text)
    return warnings


def warning_cap(netlist):
    """ngspice's maxwarns, the number of SOA lines it prints for each kind of limit."""
    cap = DEFAULT_MAXWARNS
    for line in netlist.options:
        for item in tokens(line):
            if item.startswith("maxwarns="):
                try:
                    cap = int(float(item.split("=", 1)[1]))
                except ValueError:
                    raise MeasureError(f"run.sp sets an unreadable {item}") from None
    return cap


def check_not_capped(lines, cap, name):
    """Fail when ngspice may have stopped printing SOA lines of some kind."""
    counts = Counter(limit for _, limit, _ in lines)
    for limit, count in counts.items():
        if count >= cap:
            raise MeasureError(f"{name} holds {count} {limit} lines, as many as maxwarns={cap} "
                               f"lets ngspice print, so later warnings went unreported")


class NodeVoltages:
    """Node voltages of the stress run by flat node name."""

    def __init__(self, table):
        self.table = table

    def __call__(self, node, device):
        if node == "0":
            return np.zeros(len(self.table))
        if not self.table.has(node):
            raise MeasureError(f"{self.table.path.name} has no voltage of node {node} "
                               f"({device.path}, {device.cell})")
        return self.table.column(node)


@dataclass
class HbtStress:
    device: object
    reverse_vbe: float
    vcb: float

    @property
    def violates(self):
        return self.reverse_vbe > REVERSE_VBE_LIMIT or self.vcb > VCB_LIMIT


def hbt_stress(devices, voltage):
    """Largest reverse Vbe and Vcb of every HBT over the run."""
    result = []
    for device in devices:
        if device.cell not in HBT_CELLS:
            continue
        if len(device.nodes) != 4:
            raise MeasureError(f"{device.path} has {len(device.nodes)} nodes, {device.cell} has 4")
        collector, base, emitter = (voltage(node, device) for node in device.nodes[:3])
        result.append(HbtStress(device, float(np.max(emitter - base)),
                                float(np.max(collector - base))))
    return result


def hv_gate_stress(devices, voltage):
    """Largest gate-oxide voltage of each high-voltage MOS device over the run, to source
    or to drain, whichever is higher, as (volts, terminal) by instance."""
    result = {}
    for device in devices:
        if device.cell not in HV_MOS_CELLS:
            continue
        if len(device.nodes) != 4:
            raise MeasureError(f"{device.path} has {len(device.nodes)} nodes, {device.cell} has 4")
        drain, gate, source = (voltage(node, device) for node in device.nodes[:3])
        to_source = float(np.max(np.abs(gate - source)))
        to_drain = float(np.max(np.abs(gate - drain)))
        result[device.path] = (to_source, "source") if to_source >= to_drain else (to_drain, "drain")
    return result


@dataclass
class SoaCount:
    count: int
    notes: list
    summary: str
    devices: list
    voltage: object


def soa_enabled(netlist):
    return any("warn=1" in tokens(line) for line in netlist.options)


def count_violations(folder, table_name):
    """ngspice SOA warnings plus HBTs over the reverse Vbe or Vcb limit in one run folder."""
    netlist = read_netlist(folder / "run.sp", folder)
    if not soa_enabled(netlist):
        raise MeasureError("run.sp does not set warn=1, so ngspice checked no SOA limits")
    lines = soa_lines(folder / "run.log")
    check_not_capped(lines, warning_cap(netlist), "run.log")
    warnings = first_warnings(lines)
    devices = flatten(netlist)
    voltage = NodeVoltages(read_table(folder / table_name))
    hbts = hbt_stress(devices, voltage)
    if not hbts:
        raise MeasureError("the netlist has no HBT instance")

    notes = []
    violators = [item for item in hbts if item.violates]
    for (instance, limit), first in warnings.items():
        notes.append(f"ngspice warning {instance} over {limit}, first {first}")
    for item in violators:
        notes.append(f"hbt {item.device.path} reverse vbe {item.reverse_vbe:.3f} V, "
                     f"vcb {item.vcb:.3f} V")
    summary = (f"{len(hbts)} HBTs checked, {len(warnings)} ngspice SOA warnings, "
               f"{len(violators)} HBTs over the reverse Vbe or Vcb limit")
    return SoaCount(len(warnings) + len(violators), notes, summary, devices, voltage)
