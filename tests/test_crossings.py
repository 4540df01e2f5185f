import shutil
from pathlib import Path

import pytest

from meas import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def test_known_table():
    lines = crossings.crossing_table(CASES, ["cold", "hot"])
    assert cells(lines[0]) == ["row", "limit", "unit", "cold", "hot"]
    table = {cells(line)[0]: cells(line)[1:] for line in lines[2:]}
    assert table["differential transimpedance at 1 MHz, 2 pF photodiode"] == [
        "at least 82", "dBohm", "86.121", "**80.5** missed"]
    assert table["bw_stretch (stretch)"] == ["at least 45", "MHz", "**41.2** missed", "96.1"]
    assert table["core headroom"] == ["at least 50", "mV", "144.8", "not measured"]
    assert table["source"] == ["", "", "schematic", "extracted"]
    assert table["netlists"] == ["", "", "bias schematic, tia_pair schematic",
                                 "bias schematic, tia_pair extracted"]


def test_repeated_row_printed_once():
    lines = crossings.crossing_table(CASES, ["cold", "hot"])
    assert sum(cells(line)[0] == "inner eye" for line in lines) == 1
    assert len(lines) == 2 + 4 + 2


def test_columns_follow_the_order_given():
    one = crossings.crossing_table(CASES, ["cold", "hot"])
    other = crossings.crossing_table(CASES, ["hot", "cold"])
    for line_one, line_other in zip(one, other):
        first, second = cells(line_one), cells(line_other)
        assert first[:3] == second[:3]
        assert first[3:] == second[3:][::-1]


def test_missing_crossing_fails(capsys):
    assert crossings.main(["crossings", str(CASES), "cold", "warm"]) == 1
    assert "warm" in capsys.readouterr().err


def test_no_crossings_named_fails():
    with pytest.raises(crossings.TableError):
        crossings.crossing_table(CASES, [])


def copy_case(tmp_path, name):
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name / "spec" / "table.md"


def test_garbled_header_fails(tmp_path):
    table = copy_case(tmp_path, "cold")
    table.write_text(table.read_text().replace("| Worst |", "| Value |"))
    with pytest.raises(crossings.TableError, match="header"):
        crossings.crossing_table(tmp_path, ["cold"])


def test_unknown_status_fails(tmp_path):
    table = copy_case(tmp_path, "cold")
    table.write_text(table.read_text().replace("met on the schematic |\n| inner", "passed |\n| inner"))
    with pytest.raises(crossings.TableError, match="unknown status"):
        crossings.crossing_table(tmp_path, ["cold"])


def test_short_line_fails(tmp_path):
    table = copy_case(tmp_path, "cold")
    table.write_text(table.read_text().replace("| 144.8 | met on the schematic |", "|"))
    with pytest.raises(crossings.TableError, match="cells"):
        crossings.crossing_table(tmp_path, ["cold"])


def test_rows_that_differ_fail(tmp_path):
    copy_case(tmp_path, "cold")
    table = copy_case(tmp_path, "hot")
    table.write_text(table.read_text().replace("| core headroom | at least 50 |", "| core headroom | at least 40 |"))
    with pytest.raises(crossings.TableError, match="differ"):
        crossings.crossing_table(tmp_path, ["cold", "hot"])


def test_missing_values_fail(tmp_path):
    copy_case(tmp_path, "cold")
    (tmp_path / "cold" / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.TableError, match="values.csv"):
        crossings.crossing_table(tmp_path, ["cold"])


def test_missing_netlists_fail(tmp_path):
    copy_case(tmp_path, "hot")
    shutil.rmtree(tmp_path / "hot" / "netlists")
    with pytest.raises(crossings.TableError, match="netlists"):
        crossings.crossing_table(tmp_path, ["hot"])


def test_unknown_netlist_fails(tmp_path):
    copy_case(tmp_path, "hot")
    netlist = tmp_path / "hot" / "netlists" / "tia_pair.spice"
    netlist.write_text("* tia_pair\n.subckt tia_pair a b\n.ends tia_pair\n")
    with pytest.raises(crossings.TableError, match="neither"):
        crossings.crossing_table(tmp_path, ["hot"])
