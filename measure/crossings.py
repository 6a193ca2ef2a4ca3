"""Table of the corner-crossing runs against the specification's limits, for runs/crossings.txt."""

import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from measure.data import MeasureError

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"^.*(timestep too small|error|aborted).*$", re.IGNORECASE | re.MULTILINE)


@dataclass
class Case:
    row: dict
    where: str
    folder: str
    value: float = None
    source: str = ""
    status: str = "no figure"


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = config.get("spec", [])
    if not rows:
        raise MeasureError(f"{path} has no [[spec]] rows")
    for row in rows:
        if not row.get("corners"):
            raise MeasureError(f"row {row['name']} names no corners")
        unknown = [name for name in row["corners"] if name not in corners]
        if unknown:
            raise MeasureError(f"row {row['name']} names unknown corners {', '.join(unknown)}")
    return corners, rows


def expected_cases(row):
    """Every run of a row as signoff sim labels it (where) and names its folder."""
    at = row.get("at", {})
    choices = [values if isinstance(values, list) else [values] for values in at.values()]
    samples = row.get("samples")
    for corner in row["corners"]:
        for combination in itertools.product(*choices):
            where = " ".join([corner] + [f"{key}={value}" for key, value in zip(at, combination)])
            folder = "_".join([corner] + [f"{key}_{value}" for key, value in zip(at, combination)])
            if samples:
                for sample in range(1, samples + 1):
                    yield Case(row, f"{where} sample {sample}", f"{folder}_sample_{sample}")
            else:
                yield Case(row, where, folder)


def read_values(path):
    """Values by (row, where) from signoff's values.csv, None where it holds no number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise MeasureError(f"{path.name} does not have the columns {', '.join(sorted(needed))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                value = None
            values[line["row"], line["where"]] = (value, line["netlist"])
    return values


def post_figures(folder):
    post = folder / "post.log"
    if not post.is_file():
        return {}
    return {name: value for name, value in FIGURE.findall(post.read_text(errors="replace"))}


def failed_runs(spec_folder):
    """(bench/run, reason) of every run folder whose post script printed no figure."""
    failed = []
    for run in sorted(path for path in spec_folder.glob("*/*") if path.is_dir()):
        if post_figures(run):
            continue
        log = run / "run.log"
        match = SIMULATOR_ERROR.search(log.read_text(errors="replace")) if log.is_file() else None
        reason = match[0].strip() if match else "no post-script figure and no simulator error found"
        failed.append((f"{run.parent.name}/{run.name}", reason))
    return failed


def judge(row, value):
    if value is None or not math.isfinite(value):
        return "no figure"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def fill(case, values, spec_folder):
    """Value of a case from values.csv, or from its run's post.log where signoff left the row out."""
    row = case.row
    if (row["name"], case.where) in values:
        case.value, case.source = values[row["name"], case.where]
    else:
        bench, figure = row["figure"].split(".", 1)
        text = post_figures(spec_folder / bench / case.folder).get(figure)
        if text is not None:
            try:
                case.value = float(text)
            except ValueError:
                case.value = None
            case.source = "post.log"
    case.status = judge(row, case.value)
    return case


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def corner_text(corner):
    passives = {corner.get(key, "") for key in ("res", "cap", "hbt")}
    if len(passives) == 1:
        passive = f"res, cap, hbt {passives.pop() or 'typical'}"
    else:
        passive = ", ".join(f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt"))
    logic = corner.get("params", {}).get("vdd_logic")
    supply = f"{corner['vdd']:g} V" + (f" ({logic:g} V logic)" if logic is not None else "")
    return f"{corner['process']} MOS, {passive}, {supply}, {corner['temp']:g} C"


def tables(corners, rows, values, spec_folder):
    """Legend, lines of the per-case table, and the cases that miss a row or have no figure."""
    cases = [fill(case, values, spec_folder) for row in rows for case in expected_cases(row)]
    width = max(len(case.where) for case in cases)
    lines = [f"{'case':{width}} {'row':22} {'value':>10} {'unit':5} {'limit':>12}  status (source)",
             f"{'-' * width} {'-' * 22} {'-' * 10} {'-' * 5} {'-' * 12}  {'-' * 24}"]
    for case in sorted(cases, key=lambda item: item.where):
        row = case.row
        text = f"{case.value:10.4g}" if case.value is not None else f"{'-':>10}"
        source = f" ({case.source})" if case.source else ""
        lines.append(f"{case.where:{width}} {row['name']:22} {text} {row.get('unit', ''):5} "
                     f"{limit_text(row):>12}  {case.status}{source}")

    problems = [case for case in cases if case.status != "met"]
    used = sorted({case.where.split()[0] for case in cases})
    legend = [f"  {name:8} {corner_text(corners[name])}" for name in used]
    return legend, lines, problems


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m measure.crossings CONFIG SPEC_FOLDER COMMAND...", file=sys.stderr)
        return 1
    config, spec_folder, command = argv[0], Path(argv[1]), " ".join(argv[2:])
    try:
        corners, rows = read_config(config)
        values = read_values(spec_folder / "values.csv")
        table_path = spec_folder / "table.md"
        if not table_path.is_file():
            raise MeasureError(f"{table_path} is missing")
        legend, lines, problems = tables(corners, rows, values, spec_folder)
        failed = failed_runs(spec_folder)
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print(f"Generated by make crossings (measure/crossings.py) from: {command}")
    print("Each block's short benches at the crossings of the specification's ranges, against")
    print("the specification's limits. The source is the netlist that signoff names, or post.log")
    print("for a case that signoff did not judge because another case of its row stopped.")
    print()
    print("Corners:")
    print("\n".join(legend))
    print()
    print("\n".join(lines))
    print()
    if problems:
        print("Cases that miss a row or have no figure:")
        for case in problems:
            detail = ""
            if case.status == "missed":
                value = f"{case.value:g} {case.row.get('unit', '')}".strip()
                detail = f" ({value}, {limit_text(case.row)})"
            print(f"  {case.where}: {case.row['name']} {case.status}{detail}")
    else:
        print("Every case meets every row.")
    if failed:
        print()
        print("Runs that stopped without a figure:")
        print("\n".join(f"  {run}: {reason}" for run, reason in failed))
    print()
    print("Rows as signoff sim judged them (worst case of each row):")
    print(table_path.read_text().rstrip())

    if failed or any(case.status == "no figure" for case in problems):
        print("crossings: some cases have no figure, see the table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
