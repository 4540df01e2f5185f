import pytest

from meas.signoff_values import SignoffTableError, read_values


def test_reads_the_lines(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nzt,tt cd=2p,90.3,dBohm,schematic\n")
    assert read_values(table, ["row", "value"]) == [
        {"row": "zt", "where": "tt cd=2p", "value": "90.3", "unit": "dBohm", "netlist": "schematic"}]


def test_missing_column_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,unit\nzt,tt,dBohm\n")
    with pytest.raises(SignoffTableError, match="no netlist, value column"):
        read_values(table, ["value", "netlist"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SignoffTableError, match="no such file"):
        read_values(tmp_path / "values.csv", ["row"])


def test_empty_file_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("")
    with pytest.raises(SignoffTableError, match="not a values table"):
        read_values(table, ["row"])
