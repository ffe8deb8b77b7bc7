# ============================================================================
# test_spiceout.py: wrdata reader against good and broken tables
# ============================================================================
import pytest

from tahfold.spiceout import SpiceOutputError, read_wrdata

GOOD = """ time           v(a)           v(b)
 0.0000000e+00  0.0000000e+00  1.0000000e+00
 1.0000000e-10  6.2831849e-04  2.0000000e+00
 2.0000000e-10  1.2566370e-03  3.0000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    table = read_wrdata(write(tmp_path, GOOD), ["v(a)", "V(B)"])
    assert list(table["v(b)"]) == [1.0, 2.0, 3.0]
    assert table["scale"][1] == pytest.approx(1e-10)


def test_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="no such file"):
        read_wrdata(tmp_path / "none.txt")


def test_truncated_row(tmp_path):
    with pytest.raises(SpiceOutputError, match="columns"):
        read_wrdata(write(tmp_path, GOOD + " 3.0e-10  1.0e-03\n"))


def test_garbled_number(tmp_path):
    with pytest.raises(SpiceOutputError, match="not a number"):
        read_wrdata(write(tmp_path, GOOD.replace("2.0000000e+00", "2.00#0000e+00")))


def test_nan(tmp_path):
    with pytest.raises(SpiceOutputError, match="NaN"):
        read_wrdata(write(tmp_path, GOOD.replace("3.0000000e+00", "nan")))


def test_absent_column(tmp_path):
    with pytest.raises(SpiceOutputError, match="no column v\\(c\\)"):
        read_wrdata(write(tmp_path, GOOD), ["v(c)"])


def test_too_few_rows(tmp_path):
    with pytest.raises(SpiceOutputError, match="rows"):
        read_wrdata(write(tmp_path, GOOD), min_rows=10)


def test_empty(tmp_path):
    with pytest.raises(SpiceOutputError, match="empty"):
        read_wrdata(write(tmp_path, "\n"))
