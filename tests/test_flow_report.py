import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def count(reports, logs):
    environment = dict(os.environ, REPORT_PART="drc", REPORT_REPORTS=str(reports), REPORT_LOGS=str(logs))
    return subprocess.run(["tclsh", "flow/report.tcl"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_counts_the_last_pass():
    run = count(CASES / "three", CASES / "three")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["route_drc_violations = 3"]


def test_clean_route_is_zero():
    run = count(CASES / "clean", CASES / "clean")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["route_drc_violations = 0"]


def test_report_and_log_that_disagree_fail():
    for reports, logs in [("three", "clean"), ("clean", "three")]:
        run = count(CASES / reports, CASES / logs)
        assert run.returncode != 0
        assert "route_drc_violations" not in run.stdout


def test_missing_report_fails(tmp_path):
    run = count(tmp_path, CASES / "three")
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_log_without_a_count_fails():
    run = count(CASES / "garbled", CASES / "garbled")
    assert run.returncode != 0
    assert "no violation count" in run.stderr


def test_unknown_part_fails(tmp_path):
    environment = dict(os.environ, REPORT_PART="typical", REPORT_RESULTS=str(tmp_path))
    run = subprocess.run(["tclsh", "flow/report.tcl"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "unknown part typical" in run.stderr
