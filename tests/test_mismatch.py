from pathlib import Path

import pytest

from meas import mismatch

CASE = Path(__file__).resolve().parent / "cases" / "mismatch"


def test_statistics_known():
    mean, sigma, worst = mismatch.statistics(-5.0, 7.0)
    assert (mean, sigma, worst) == pytest.approx((1.0, 2.0, 7.0))


def test_negative_mean_worst():
    mean, sigma, worst = mismatch.statistics(-5.0, 1.0)
    assert (mean, sigma, worst) == pytest.approx((-2.0, 1.0, 5.0))


def test_bounds_in_either_order():
    offsets = mismatch.read_offsets(CASE / "spec" / "values.csv")
    assert offsets[("slow", 300)] == (-5.0, 7.0)
    assert offsets[("fast", 300)] == (-5.0, 1.0)


def test_known_table():
    lines = mismatch.mismatch_table([CASE])
    assert lines[2:] == ["| fast | 300 | -2.00 | 1.00 | 5.00 |",
                         "| slow | 300 | 1.00 | 2.00 | 7.00 |"]


def write(tmp_path, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    return tmp_path


def test_missing_file_fails(tmp_path, capsys):
    assert mismatch.main(["mismatch", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_no_offset_rows_fail(tmp_path):
    folder = write(tmp_path, "row,where,value,unit,netlist\nzt,tt cd=2p,88.2,dBohm,schematic\n")
    with pytest.raises(mismatch.MismatchError, match="no offset"):
        mismatch.mismatch_table([folder])


def test_single_bound_fails(tmp_path):
    folder = write(tmp_path, 'row,where,value,unit,netlist\noffset,"slow, 3sigma of 30 samples",1.0,mV,schematic\n')
    with pytest.raises(mismatch.MismatchError, match="expected 2"):
        mismatch.mismatch_table([folder])


def test_sample_figure_fails(tmp_path):
    folder = write(tmp_path, "row,where,value,unit,netlist\noffset,slow sample 3,1.0,mV,schematic\n")
    with pytest.raises(mismatch.MismatchError, match="3 sigma"):
        mismatch.mismatch_table([folder])


def test_garbled_value_fails(tmp_path):
    folder = write(tmp_path, 'row,where,value,unit,netlist\noffset,"slow, 3sigma of 30 samples",nan mV,mV,schematic\n')
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.mismatch_table([folder])
