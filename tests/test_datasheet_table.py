import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402


def test_worst_of_a_max_row_in_both_orders():
    assert datasheet_table.worst([("a", 1.0), ("b", 3.0)], None, 5.0) == ("b", 3.0)
    assert datasheet_table.worst([("b", 3.0), ("a", 1.0)], None, 5.0) == ("b", 3.0)


def test_worst_of_a_min_row_in_both_orders():
    assert datasheet_table.worst([("a", 50.0), ("b", 70.0)], 45.0, None) == ("a", 50.0)
    assert datasheet_table.worst([("b", 70.0), ("a", 50.0)], 45.0, None) == ("a", 50.0)


def test_worst_of_a_window_takes_the_nearer_bound():
    points = [("low", 41.0), ("high", 58.0), ("middle", 50.0)]
    assert datasheet_table.worst(points, 40.0, 60.0) == ("low", 41.0)
    assert datasheet_table.margin(61.0, 40.0, 60.0) < 0


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,typ,fast,mV/fC,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ngain,1\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)


def test_readme_rows_go_between_the_markers_only():
    text = f"intro\n{datasheet_table.README_BEGIN}\nold rows\n{datasheet_table.README_END}\nafter\n"
    result = datasheet_table.replace_readme(text, "| new |\n")
    assert result == f"intro\n{datasheet_table.README_BEGIN}\n| new |\n{datasheet_table.README_END}\nafter\n"


def test_readme_without_markers_fails():
    with pytest.raises(SystemExit):
        datasheet_table.replace_readme("no markers\n", "| new |\n")
