import pytest

from measure import optable
from measure.data import MeasureError

DECK = """* optable test deck
.subckt pair c b e
XQ1 c b e 0 npn13G2 Nx=4
XQcas_1 top bias c 0 npn13G2v Nx=2 le=5u
.ends pair
x1 col base emit pair
"""


def write_run(folder, track, hold):
    (folder / "run.sp").write_text(DECK)
    (folder / "optable_track.txt").write_text(track)
    (folder / "optable_hold.txt").write_text(hold)


def test_vce_and_vbc_per_phase(tmp_path):
    track = "col = 1.5\nbase = 0.9\nemit = 0.0\nx1.top = 3.0\nx1.bias = 2.0\n"
    hold = "v(col) = 0.8\nv(base) = 1.3\nv(emit) = 0.2\nv(x1.top) = 2.5\nv(x1.bias) = 2.1\n"
    write_run(tmp_path, track, hold)
    lines = optable.table(tmp_path)
    row = next(line for line in lines if line.startswith("x1.xq1 "))
    assert row.split()[2:6] == ["1.500", "-0.600", "0.600", "0.500"]
    assert "saturating in hold" in row and "saturating in track" not in row
    cascode = next(line for line in lines if line.startswith("x1.xqcas_1"))
    assert cascode.split()[2:6] == ["1.500", "-1.000", "1.700", "-0.400"]
    assert "cascode" in cascode


def test_missing_node_fails(tmp_path):
    write_run(tmp_path, "col = 1.5\nbase = 0.9\n", "col = 1.5\nbase = 0.9\nemit = 0\n")
    with pytest.raises(MeasureError, match="no voltage of node"):
        optable.table(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "col = high\n", "col = 1\n")
    with pytest.raises(MeasureError, match="has no number"):
        optable.table(tmp_path)
