"""CPU time of every ngspice run of a sign-off run, summed by bench, for the CI log."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS_TIME = re.compile(r"total analysis time \(seconds\)\s*=\s*(\S+)", re.IGNORECASE)


def analysis_seconds(record):
    """ngspice's total analysis time from a run's cputime.txt, or None if it has none."""
    match = ANALYSIS_TIME.search(record.read_text()) if record.is_file() else None
    return float(match[1]) if match else None


def run_times(spec_folder):
    """(bench, run, seconds or None, is a command) for every run folder under spec/."""
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            command = (run / "command.log").is_file()
            yield bench.name, run.name, analysis_seconds(run / "cputime.txt"), command


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.cputime BUILD_FOLDER", file=sys.stderr)
        return 1
    spec_folder = Path(argv[0]) / "spec"
    if not spec_folder.is_dir():
        print(f"cputime: {spec_folder} does not exist", file=sys.stderr)
        return 1

    totals = defaultdict(float)
    counts = defaultdict(int)
    missing = []
    commands = []
    for bench, run, seconds, command in run_times(spec_folder):
        if seconds is None:
            (commands if command else missing).append(f"{bench}/{run}")
            continue
        totals[bench] += seconds
        counts[bench] += 1

    print("ngspice analysis time by bench (one thread a run)")
    for bench in sorted(totals):
        print(f"  {bench:18} {counts[bench]:3d} runs {totals[bench]:9.1f} s")
    print(f"  {'all benches':18} {sum(counts.values()):3d} runs {sum(totals.values()):9.1f} s")
    for name in commands:
        print(f"  {name}: a command bench that records no ngspice time")
    for name in missing:
        print(f"  {name}: no time recorded (the run stopped before its end)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
