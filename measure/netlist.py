"""Reading and flattening the project's SPICE netlist as ngspice names it."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from measure.data import MeasureError

GROUND = {"0", "gnd"}
MAX_DEPTH = 50


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    cell: str
    nodes: list


@dataclass
class Netlist:
    top: list = field(default_factory=list)
    cells: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)
    options: list = field(default_factory=list)


def logical_lines(path, folder, title=False, seen=()):
    """Lines of a deck with comments dropped, continuations joined and local includes read."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    if path.resolve() in seen:
        raise MeasureError(f"{path.name} includes itself")
    seen = (*seen, path.resolve())

    raw = path.read_text(errors="replace").splitlines()
    if title:
        raw = raw[1:]
    lines = []
    in_control = False
    for text in raw:
        text = text.split(";", 1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        keyword = stripped.split()[0].lower()
        if keyword == ".control":
            in_control = True
        if in_control:
            # options set in the control block still bear on the run
            if keyword in ("option", "options"):
                lines.append("." + stripped)
            elif keyword == ".endc":
                in_control = False
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{path.name} starts with a continuation line")
            lines[-1] += " " + stripped[1:]
            continue
        if keyword == ".end":
            break
        lines.append(stripped)

    # includes are read after joining, because their path may sit on a continuation
    result = []
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword in (".include", ".inc"):
            result.extend(_include(line, path, folder, seen))
        else:
            result.append(line)
    return result


def _include(line, path, folder, seen):
    fields = line.split(None, 1)
    if len(fields) < 2:
        raise MeasureError(f"{path.name}: include without a file: {line}")
    name = fields[1].strip().strip("\"'")
    if Path(name).is_absolute():
        return []
    target = (path.parent / name).resolve()
    if not target.is_relative_to(Path(folder).resolve()):
        raise MeasureError(f"{path.name} includes {name}, which is outside the run folder")
    return logical_lines(target, folder, seen=seen)


def tokens(line):
    """Whitespace-separated fields, with name = value pairs and braced expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+", line)


def _terminals(fields):
    """Leading fields up to the first parameter, in lower case."""
    names = []
    for item in fields:
        if "=" in item or item.lower() == "params:":
            break
        names.append(item.lower())
    return names


def parse(lines):
    netlist = Netlist()
    stack = []
    for line in lines:
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            names = _terminals(fields[1:])
            if not names:
                raise MeasureError(f"subcircuit without a name: {line}")
            cell = Subcircuit(names[0], names[1:])
            if cell.name in netlist.cells:
                raise MeasureError(f"subcircuit {cell.name} is defined twice")
            netlist.cells[cell.name] = cell
            stack.append(cell)
        elif keyword == ".ends":
            if not stack:
                raise MeasureError(f".ends without .subckt: {line}")
            stack.pop()
        elif keyword == ".global":
            netlist.globals.update(name.lower() for name in fields[1:])
        elif keyword in (".option", ".options"):
            netlist.options.append(line.lower())
        elif keyword.startswith("x"):
            (stack[-1].lines if stack else netlist.top).append(fields)
    if stack:
        raise MeasureError(f"subcircuit {stack[-1].name} has no .ends")
    return netlist


def read_netlist(path, folder):
    """Parse a deck as run, skipping the kit's .lib sections and absolute includes."""
    return parse(logical_lines(path, folder, title=True))


def flatten(netlist):
    """Every instance of a cell that the netlist does not define, with its flat node names."""
    devices = []

    def node(name, prefix, ports):
        if name in GROUND:
            return "0"
        if name in netlist.globals:
            return name
        if name in ports:
            return ports[name]
        return prefix + name

    def expand(instances, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise MeasureError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {prefix}")
        for fields in instances:
            names = _terminals(fields)
            if len(names) < 2:
                raise MeasureError(f"instance without nodes or cell: {' '.join(fields)}")
            path = prefix + names[0]
            cell = names[-1]
            nodes = [node(name, prefix, ports) for name in names[1:-1]]
            if cell in netlist.cells:
                inner = netlist.cells[cell]
                if len(inner.ports) != len(nodes):
                    raise MeasureError(f"{path} connects {len(nodes)} nodes to {cell}, "
                                       f"which has {len(inner.ports)} ports")
                expand(inner.lines, path + ".", dict(zip(inner.ports, nodes)), depth + 1)
            else:
                devices.append(Device(path, cell, nodes))

    expand(netlist.top, "", {}, 0)
    return devices
