#!/usr/bin/env python3
"""Results table of the datasheet and the README, from signoff's own tables of a run."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ["build/signoff/tha", "build/signoff/tha_core"]

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["Row", "Limit", "Typical (tt)", "Worst", "Corner", "Source", "Status"]

README_BEGIN = "<!-- results table: written by doc/results.py, not by hand -->"
README_END = "<!-- end of the results table -->"

# Benches without a deck, with the Source entry and the words that stand for signoff's
# "on the schematic" in their status. Any other command bench stops the script, so that
# no row is ever labelled with a simulation that it did not run.
COMMAND_SOURCES = {
    "logic": ("RTL and gates, Icarus", "in Icarus"),
    "flow": ("OpenROAD flow", "in the OpenROAD flow"),
    "model": ("model against transistors", "against the transistors"),
}
SCHEMATIC_WORDS = "on the schematic"


class ResultsError(Exception):
    """A run folder, its tables or its configuration cannot be read."""


@dataclass
class Spec:
    name: str
    about: str
    bench: str
    unit: str


@dataclass
class Row:
    spec: Spec
    limit: str
    worst: str
    where: str
    status: str
    values: list = field(default_factory=list)
    source: str = ""
    pending: bool = False
    out_of_reach: bool = False


@dataclass
class Run:
    folder: Path
    config: str
    label: str
    description: str
    rows: list


# configuration

def read_config(project, name):
    """The [[spec]] rows and [[bench]] entries of signoff/NAME.toml and its includes."""
    specs, benches = [], {}
    pending = [project / "signoff" / f"{name}.toml"]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise ResultsError(f"no configuration {path}") from None
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{path}: {error}") from None
        if "include" in data:
            includes = data["include"]
            pending += [project / item for item in ([includes] if isinstance(includes, str) else includes)]
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for entry in data.get("spec", []):
            figure = entry.get("figure", "")
            if "." not in figure:
                raise ResultsError(f"{path}: row {entry.get('name')} has no figure BENCH.NAME")
            specs.append(Spec(entry["name"], entry.get("about", entry["name"]),
                              figure.split(".", 1)[0], entry.get("unit", "")))
    return specs, benches


# signoff's tables

def split_markdown_row(line, path, number):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise ResultsError(f"{path} line {number} is not a table row: {line[:60]}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ResultsError(f"{path} holds no rows")
    header = split_markdown_row(lines[0], path, 1)
    if header != TABLE_HEADER:
        raise ResultsError(f"{path} has the header {header}, not {TABLE_HEADER}")
    if set("".join(split_markdown_row(lines[1], path, 2))) - set("-: "):
        raise ResultsError(f"{path} line 2 is not the header's rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_markdown_row(line, path, number)
        if len(cells) != len(TABLE_HEADER):
            raise ResultsError(f"{path} line {number} has {len(cells)} cells, not {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_values(path):
    """Rows of spec/values.csv, with the value as a float."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise ResultsError(f"{path} line {number} has {len(cells)} fields, not {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, cells))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise ResultsError(f"{path} line {number}: {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]) or not entry["row"] or not entry["where"]:
            raise ResultsError(f"{path} line {number} is incomplete or not finite")
        values.append(entry)
    return values


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "inputs"):
        if key not in report:
            raise ResultsError(f"{path} has no {key}")
    return report


# what the run simulated

def extracted_cells(folder):
    """Cells that the run simulated from an extracted layout."""
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise ResultsError(f"{netlists} is missing")
    return sorted(path.stem for path in netlists.glob("*.spice")
                  if not path.name.endswith(".schematic.spice"))


def runs_control_logic(folder, bench):
    """True if the bench's decks hold the control logic as kit cells."""
    decks = list((folder / "spec" / bench).glob("*/run.sp"))
    return any(".subckt tha_control " in deck.read_text().lower() for deck in decks)


def source_of(spec, benches, folder, extracted):
    """Source entry and the words for the status of one row."""
    bench = benches.get(spec.bench)
    if spec.bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[spec.bench]
    if bench is None:
        raise ResultsError(f"row {spec.name} has values, but its bench {spec.bench} is in no configuration")
    if "deck" not in bench:
        raise ResultsError(f"bench {spec.bench} is a command that this script cannot name a source for")
    if extracted == ["tha_core"]:
        source, words = "extracted core", "on the extracted core"
    elif extracted:
        source = "extracted " + ", ".join(extracted)
        words = "on the " + source
    else:
        source, words = "schematic", SCHEMATIC_WORDS
    if runs_control_logic(folder, spec.bench):
        source += ", logic on kit cells"
    return source, words


# provenance

def git(folder, *arguments):
    result = subprocess.run(["git", "--no-optional-locks", "-C", str(folder), *arguments],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise ResultsError(f"git {' '.join(arguments)} failed in {folder}: {result.stderr.strip()}")
    return result.stdout.strip()


def sha256(path):
    digest = hashlib.sha256()
    with path.open("rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def project_path(folder):
    """A run folder as a path inside the git tree that holds it, and that tree."""
    folder = Path(folder).resolve()
    top = Path(git(folder, "rev-parse", "--show-toplevel"))
    return folder.relative_to(top), top


def run_date(folder):
    finished = (Path(folder) / "report.json").stat().st_mtime
    return datetime.datetime.fromtimestamp(finished, tz=datetime.timezone.utc)


def short_label(folder):
    """The run's command and the time that it finished, for captions."""
    return f"``signoff run signoff/{Path(folder).name}.toml`` of {run_date(folder):%Y-%m-%d %H:%M} UTC"


def describe_run(folder, report=None):
    """Command, date, verdict, and the commit and state of the tree that holds the run."""
    folder = Path(folder).resolve()
    report = report or read_report(folder)
    relative, top = project_path(folder)
    commit = git(top, "rev-parse", "--short=12", "HEAD")
    clean = git(top, "status", "--porcelain", "--untracked-files=no") == ""

    # inputs of the run that the tree no longer holds as they were
    changed = set()
    for name, digest in report["inputs"].items():
        path = top / os.path.normpath(name)
        if not path.is_file() or sha256(path) != digest:
            changed.add(os.path.normpath(name))

    text = (f"{short_label(folder)} (run folder ``{relative}``) ended with SIGNOFF "
            f"{report['verdict']}. When this table was written, the tree that holds the run "
            f"was at commit {commit} ({'clean' if clean else 'with uncommitted changes'})")
    if changed:
        text += (", and these inputs of the run had changed there since: "
                 + ", ".join(f"``{name}``" for name in sorted(changed)) + ".")
    else:
        text += ", and every input of the run was unchanged there."
    return text


# rows

def typical(values):
    numbers = [entry["value"] for entry in values if entry["where"].split()[0] == "tt"]
    if not numbers:
        return ""
    low, high = number(min(numbers)), number(max(numbers))
    return low if low == high else f"{low} to {high}"


def number(value):
    return f"{value:.5g}"


def corner_text(where, values):
    """The Where of a value, keeping only the conditions that vary within its row."""
    if not where:
        return ""
    varying = {}
    for entry in values:
        for token in entry["where"].split()[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                varying.setdefault(key, set()).add(value)
    tokens = where.split()
    parts = [tokens[0]]
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens):
            parts.append(f"sample {tokens[index + 1]}")
            index += 2
            continue
        key = token.split("=", 1)[0]
        if "=" not in token or len(varying.get(key, ())) > 1:
            parts.append(token)
        index += 1
    return ", ".join(parts)


def check_worst(row):
    """The table's worst figure must be one of the row's values, at its Where."""
    if not row.worst:
        if row.values:
            raise ResultsError(f"row {row.spec.name} has values but no worst figure in table.md")
        return
    try:
        worst = float(row.worst)
    except ValueError:
        raise ResultsError(f"row {row.spec.name}: worst figure {row.worst!r} is not a number") from None
    matches = [entry for entry in row.values if entry["where"] == row.where]
    if not matches:
        raise ResultsError(f"row {row.spec.name}: values.csv has nothing at {row.where!r}")
    if not any(math.isclose(entry["value"], worst, rel_tol=1e-4, abs_tol=1e-9) for entry in matches):
        raise ResultsError(f"row {row.spec.name}: table.md says {row.worst} at {row.where!r}, "
                           f"values.csv says {matches[0]['value']}")


def read_run(folder, project):
    folder = Path(folder)
    if not folder.is_dir():
        raise ResultsError(f"run folder {folder} does not exist")
    specs, benches = read_config(project, folder.name)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder)
    extracted = extracted_cells(folder)

    by_about = {}
    for spec in specs:
        if spec.about in by_about:
            raise ResultsError(f"two rows of {folder.name} share the text {spec.about!r}")
        by_about[spec.about] = spec
    items = report["checks"].get("spec", {}).get("items", [])
    pending = {item["name"] for item in items if item.get("pending")}
    # signoff marks an unmet row whose three attempts are on record, so that it may stand
    out_of_reach = {item["name"] for item in items if item.get("may_stand")}

    rows = []
    for line in table:
        spec = by_about.get(line["Row"])
        if spec is None:
            raise ResultsError(f"table.md row {line['Row'][:60]!r} is in no row of signoff/{folder.name}.toml")
        if line["Unit"] != spec.unit:
            raise ResultsError(f"row {spec.name}: unit {line['Unit']!r} in table.md, {spec.unit!r} in the configuration")
        row = Row(spec, line["Limit"], line["Worst"], line["Where"], line["Status"],
                  [entry for entry in values if entry["row"] == spec.name],
                  pending=spec.name in pending, out_of_reach=spec.name in out_of_reach)
        check_worst(row)
        rows.append(row)

    listed = {row.spec.name for row in rows}
    missing = [spec.name for spec in specs if spec.name not in listed]
    if missing:
        raise ResultsError(f"table.md of {folder.name} lacks the rows {', '.join(missing)}")
    strays = sorted({entry["row"] for entry in values} - listed)
    if strays:
        raise ResultsError(f"values.csv of {folder.name} has rows that table.md lacks: {', '.join(strays)}")

    for row in rows:
        if row.values:
            row.source, words = source_of(row.spec, benches, folder, extracted)
            row.status = row.status.replace(SCHEMATIC_WORDS, words)
        else:
            row.source = "not run"
        if row.out_of_reach:
            row.status += ", out of reach after three attempts"
        if row.pending:
            row.status += ", pending"
    return Run(folder, folder.name, short_label(folder), describe_run(folder, report), rows)


def cells(row):
    unit = f" {row.spec.unit}" if row.spec.unit else ""
    return [f"{row.spec.about} (``{row.spec.name}``)",
            f"{row.limit}{unit}" if row.limit else "",
            typical(row.values),
            row.worst,
            corner_text(row.where, row.values),
            row.source,
            row.status]


# writers

SOURCE_NOTE = ("Sources: *extracted core* is the whole circuit with ``tha_core`` simulated from "
               "its extracted layout and every other block from its schematic, *logic on kit cells* "
               "adds ``tha_control`` as the kit's standard cells on transistors, and *RTL and "
               "gates, Icarus* is the wake sequencer's testbench and reset test.")


def render_rst(runs, sources):
    lines = [f".. Generated by doc/results.py from {', '.join(sources)}; do not edit by hand.", ""]
    for run in runs:
        lines.append(f".. |{run.config}_run| replace:: {run.label}")
    lines.append("")
    for run in runs:
        lines += [run.description, ""]
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 34 10 10 8 12 12 14", ""]
    for index, entry in enumerate(COLUMNS):
        lines.append(("   * - " if index == 0 else "     - ") + entry)
    for run in runs:
        for row in run.rows:
            for index, entry in enumerate(cells(row)):
                lines.append(("   * - " if index == 0 else "     - ") + entry)
    lines += ["", SOURCE_NOTE, ""]
    return "\n".join(lines)


def markdown_cell(text):
    return text.replace("``", "`").replace("|", "\\|")


def render_readme(runs, path):
    """README.md with the table between its two marker lines replaced."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultsError(f"{path} is missing") from None
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise ResultsError(f"{path} must hold each marker line exactly once: {README_BEGIN} and {README_END}")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    lines = [README_BEGIN, ""]
    for run in runs:
        lines += [markdown_cell(run.description), ""]
    lines.append("| " + " | ".join(COLUMNS) + " |")
    lines.append("|" + "---|" * len(COLUMNS))
    for run in runs:
        for row in run.rows:
            lines.append("| " + " | ".join(markdown_cell(entry) for entry in cells(row)) + " |")
    lines += ["", markdown_cell(SOURCE_NOTE.replace("*", "_")), "", README_END]
    return head + "\n".join(lines) + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=DEFAULT_RUNS,
                        help="signoff run folders, each named as its configuration")
    parser.add_argument("--project", type=Path, default=ROOT, help="folder that holds signoff/")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc" / "results.rst")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    options = parser.parse_args(argv)
    try:
        runs = [read_run(folder, options.project) for folder in options.runs]
        sources = [str(project_path(folder)[0]) for folder in options.runs]
        rst = render_rst(runs, sources)
        readme = render_readme(runs, options.readme)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    options.rst.write_text(rst)
    options.readme.write_text(readme)
    print(f"results: {sum(len(run.rows) for run in runs)} rows written to {options.rst} and {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
