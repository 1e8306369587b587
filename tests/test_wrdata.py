import pytest

from bulrush.measure.wrdata import MeasureError, read


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    table = read(write(tmp_path, " time v(a) v(b)\n 0 1.0 2.0\n 1e-6 1.5 -2.5\n"), needed=["v(a)"])
    assert table["time"] == [0.0, 1e-6]
    assert table["v(b)"] == [2.0, -2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        read(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " 0 1 2\n 1 2 3\n",
    " time v(a)\n 0 1\n 1\n",
    " time v(a)\n 0 nan\n",
    " time v(a)\n 0 1,5\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read(write(tmp_path, text))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column v\\(c\\)"):
        read(write(tmp_path, " time v(a)\n 0 1\n"), needed=["v(c)"])
