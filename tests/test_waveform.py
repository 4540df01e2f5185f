import pytest

from meas.waveform import WaveformError, read_table


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " time  a  b\n0 1 2\n1 3 4\n")
    table = read_table(path, ["time", "b"])
    assert list(table["b"]) == [2, 4]
    assert list(table["time"]) == [0, 1]


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt", ["time"])


def test_missing_column(tmp_path):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path, "time a\n0 1\n1 2\n"), ["time", "b"])


def test_garbled_number(tmp_path):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path, "time a\n0 1\n1 x2\n"), ["time", "a"])


def test_short_row(tmp_path):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path, "time a\n0 1\n1\n"), ["time", "a"])


def test_not_finite(tmp_path):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path, "time a\n0 1\n1 nan\n"), ["time", "a"])


def test_too_few_rows(tmp_path):
    with pytest.raises(WaveformError):
        read_table(write(tmp_path, "time a\n0 1\n"), ["time", "a"])
    assert read_table(write(tmp_path, "time a\n0 1\n"), ["a"], min_rows=1)["a"][0] == 1
