import pytest

from meas import wrdata


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) V(B)\n 0 1 2\n 1e-9 3 4\n")
    columns = wrdata.read(path, required=["v(a)", "v(b)"])
    assert list(columns["time"]) == [0.0, 1e-9]
    assert list(columns["b"]) == [2.0, 4.0]
    assert list(columns[wrdata.key_of("v(a)")]) == [1.0, 3.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9 2\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path, required=["v(b)"])


def test_nan_fails(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9 nan\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path)


def test_emit_refuses_nan(capsys):
    wrdata.emit("gain_db", 43.04)
    assert capsys.readouterr().out == "gain_db = 43.04\n"
    with pytest.raises(wrdata.MeasureError):
        wrdata.emit("gain_db", float("nan"))


def test_equal_duplicate_columns_are_one(tmp_path):
    path = write(tmp_path, " time a time\n 0 1 0\n 1e-9 2 1e-9\n")
    assert list(wrdata.read(path)["time"]) == [0.0, 1e-9]


def test_different_duplicate_columns_fail(tmp_path):
    path = write(tmp_path, " time a a\n 0 1 2\n 1e-9 2 3\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read(path)
