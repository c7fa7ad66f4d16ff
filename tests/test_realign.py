import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import realign  # noqa: E402

CASE = ROOT / "tests" / "cases" / "realign_errors.csv"


def write(tmp_path, lines):
    path = tmp_path / "realign_errors.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_worst_of_each_sign_at_the_calibrated_code():
    rows = realign.read_table(CASE)
    ss = realign.bounds(rows, "ss")
    assert ss.codes == {"ss": 5}
    assert ss.late == pytest.approx(140e-12)
    assert ss.early == pytest.approx(-212e-12)
    assert not ss.pooled
    ff = realign.bounds(rows, "ff")
    assert (ff.late, ff.early) == (pytest.approx(120e-12), pytest.approx(-160e-12))


def test_worst_is_picked_in_either_order(tmp_path):
    lines = CASE.read_text().splitlines()
    reverse = write(tmp_path, lines[:1] + lines[1:][::-1])
    ss = realign.bounds(realign.read_table(reverse), "ss")
    assert (ss.late, ss.early) == (pytest.approx(140e-12), pytest.approx(-212e-12))


def test_a_corner_without_rows_takes_the_worst_of_all():
    tt = realign.bounds(realign.read_table(CASE), "tt")
    assert tt.pooled
    assert tt.codes == {"ff": 2, "ss": 5}
    assert (tt.late, tt.early) == (pytest.approx(140e-12), pytest.approx(-212e-12))


def test_a_single_sign_leaves_the_other_empty(tmp_path):
    path = write(tmp_path, ["# benches/wake.py", "ss,1,0,922", "ff,1,0,209"])
    ss = realign.bounds(realign.read_table(path), "ss")
    assert ss.late == pytest.approx(922e-12)
    assert ss.early is None


def test_the_committed_table_reads():
    assert realign.read_table(realign.TABLE)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(realign.TableError):
        realign.read_table(tmp_path / "realign_errors.csv")


@pytest.mark.parametrize("lines", [
    ["ss,5,0,-78"],
    ["# benches/wake.py"],
    ["# benches/wake.py", "ss,5,0"],
    ["# benches/wake.py", "ss,5,0,-78ps"],
    ["# benches/wake.py", "ss,five,0,-78"],
    ["# benches/wake.py", "ss,9,0,-78"],
    ["# benches/wake.py", "ss,5,0,nan"],
])
def test_a_garbled_table_fails(tmp_path, lines):
    with pytest.raises(realign.TableError):
        realign.read_table(write(tmp_path, lines))


def test_a_tie_names_no_calibrated_code(tmp_path):
    rows = realign.read_table(write(tmp_path, ["# benches/wake.py", "ss,4,0,100", "ss,5,0,-50"]))
    with pytest.raises(realign.TableError):
        realign.bounds(rows, "ss")
