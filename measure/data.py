"""Readers for the tables and parameter files that the testbenches write."""

import math
import re
import warnings
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input is missing or unusable, or an event cannot be found."""


def _aliases(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return [name, name[2:-1]]
    if name.startswith("i(") and name.endswith(")"):
        return [name, name[2:-1] + "#branch"]
    return [name, f"v({name})"]


def supply_name(column):
    """Source name of a current column (i(vcc) or vcc#branch), else None."""
    if column.startswith("i(") and column.endswith(")"):
        return column[2:-1]
    if column.endswith("#branch"):
        return column[: -len("#branch")]
    return None


class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __len__(self):
        return len(next(iter(self.columns.values())))

    def has(self, name):
        return any(alias in self.columns for alias in _aliases(name))

    def column(self, name):
        for alias in _aliases(name):
            if alias in self.columns:
                return self.columns[alias]
        raise MeasureError(f"{self.path.name} has no column {name}")

    def supplies(self):
        """Supply currents as (source name, values), in file order."""
        found = {}
        for column, values in self.columns.items():
            source = supply_name(column)
            if source is not None:
                found.setdefault(source, values)
        return list(found.items())


def read_table(path, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    with path.open() as stream:
        header = stream.readline().lower().split()
    if not header:
        raise MeasureError(f"{path.name} is empty")
    if any(_is_number(name) for name in header):
        raise MeasureError(f"{path.name} has no header line of vector names")

    # numpy warns instead of failing on a file without rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            rows = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path.name} is garbled: {error}") from None
    if rows.shape[0] < min_rows:
        raise MeasureError(f"{path.name} has {rows.shape[0]} rows, at least {min_rows} are needed")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path.name} has {rows.shape[1]} columns but {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path.name} holds a value that is not a finite number")

    # wrdata repeats the scale when the vector type changes, so equal repeats are fine
    columns = {}
    for index, name in enumerate(header):
        values = rows[:, index]
        if name in columns and not np.array_equal(columns[name], values):
            raise MeasureError(f"{path.name} has two different columns named {name}")
        columns.setdefault(name, values)

    scale = rows[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path.name}: the first column ({header[0]}) is not in increasing order")
    return Table(path, columns)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def spice_number(text):
    """A float from plain or SPICE notation (30n, 1.5meg), or None."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        return None
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


class Params:
    """The name-value pairs of a .params file."""

    def __init__(self, path, values):
        self.path = Path(path)
        self.values = values

    def has(self, name):
        return name.lower() in self.values

    def text(self, name):
        try:
            return self.values[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.path.name} has no parameter {name}") from None

    def number(self, name):
        text = self.text(name)
        value = spice_number(text)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{self.path.name}: {name} is not a number ({text})")
        return value

    def count(self, name):
        value = self.number(name)
        if value != round(value) or value < 1:
            raise MeasureError(f"{self.path.name}: {name} must be a positive whole number ({value})")
        return int(round(value))

    def positive(self, name):
        value = self.number(name)
        if value <= 0:
            raise MeasureError(f"{self.path.name}: {name} must be positive ({value})")
        return value


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        # echo writes "name value", print writes "name = value"
        fields = line.replace(" = ", " ", 1).split(None, 1)
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number} is not a name-value pair: {line.strip()}")
        name, value = fields[0].lower(), fields[1].strip()
        if values.get(name, value) != value:
            raise MeasureError(f"{path.name} sets {name} twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path.name} is empty")
    return Params(path, values)


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform between two instants."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.4g} s to {stop:.4g} s is not inside the data "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_currents(table, start, stop):
    """Mean current drawn from each supply between two instants, by source name, in file order."""
    supplies = table.supplies()
    if not supplies:
        raise MeasureError(f"{table.path.name} has no supply current column")
    time = table.column("time")
    return {name: -window_mean(time, values, start, stop) for name, values in supplies}
