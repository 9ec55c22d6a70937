# ---------------------------------------------------------------------------
# test_records.py  --  reading bench records
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import records  # noqa: E402


def test_chosen_columns_are_read(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 1.0 2.0 3.0 4.0\n\n 5.0 6.0 7.0 8.0\n")
    assert records.read_table(path, 4, [1, 3]) == [[2.0, 4.0], [6.0, 8.0]]


def test_short_row_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1 2 3 4\n5 6 7\n")
    with pytest.raises(ValueError):
        records.read_table(path, 4, [0])


@pytest.mark.parametrize("text, minimum", [("1 2\n", 2), ("", 1)])
def test_too_few_rows_fail(tmp_path, text, minimum):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        records.read_table(path, 2, [1], minimum=minimum)


def test_report_fails_on_error(capsys):
    def broken(folder):
        raise ValueError("no record")
    assert records.report("x.py", broken) == 1
    assert "no record" in capsys.readouterr().err
