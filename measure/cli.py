"""Command-line wrapper shared by the bench entry modules."""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure.data import MeasureError


@dataclass
class Report:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def run_folder(argv):
    if len(argv) > 1:
        raise MeasureError("usage: python3 -m measure.BENCH [RUN_FOLDER]")
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give it as an argument or in SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def main(bench, measure, argv=None):
    """Print the figures of one bench, or explain on stderr why there are none."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        report = measure(run_folder(argv))
        for name, value in report.figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    for note in report.notes:
        print(note)
    for name, value in report.figures.items():
        print(f"{name} = {value:.6g}")
    return 0
