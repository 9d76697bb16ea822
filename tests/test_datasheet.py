import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

MARGIN = {"name": "retention_margin", "min": 100, "unit": "mV"}
TRIP = {"name": "trip_trimmed", "min": 0.47, "max": 0.53, "unit": "VDD"}
STANDBY = {"name": "standby", "max": 50, "unit": "nW"}


def test_worst_is_nearest_the_limit_in_either_order():
    for found in ([("ff", 456.9), ("fs sample 2", 143.8)], [("fs sample 2", 143.8), ("ff", 456.9)]):
        assert datasheet.worst(MARGIN, found) == ("fs sample 2", 143.8)
    for found in ([("ss", 0.4961), ("ff", 0.5040)], [("ff", 0.5040), ("ss", 0.4961)]):
        assert datasheet.worst(TRIP, found) == ("ff", 0.5040)
    assert datasheet.worst(STANDBY, [("tt", 0.3), ("ff", 0.66)]) == ("ff", 0.66)


def test_value_text_gives_the_worst_and_the_span():
    value, where = datasheet.value_text(MARGIN, [("tt", 896.6), ("fs sample 2", 143.8)])
    assert value == "143.8 mV (143.8 to 896.6 mV)"
    assert where == "fs sample 2"
    assert datasheet.value_text(MARGIN, [("tt", 0.0), ("ss", 0.0)]) == ("0 mV", "tt, ss")


def test_garbled_values_table_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nwake,ss,fast,ns,schematic\n")
    with pytest.raises(ValueError):
        datasheet.read_values(table)


def test_missing_values_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")


def test_datasheet_without_section_fails():
    with pytest.raises(ValueError):
        datasheet.insert("# datasheet\n", "| rows |")


def test_a_row_taken_in_another_state_says_so():
    specs = [{"name": "gated_current", "max": 20, "unit": "%"}, STANDBY]
    rows = datasheet.table(specs, {"gated_current": [("ff", 4.5345)], "standby": [("ff", 0.66)]}, "run")
    assert "| 4.5345 % (every column select held low) | ff |" in rows
    assert "| 0.66 nW | ff |" in rows


def test_merge_replaces_only_the_named_rows():
    specs = [{"name": "gated_current", "max": 20, "unit": "%", "stretch": True}, STANDBY]
    old = datasheet.table(specs, {"gated_current": [("ff", 4.5)], "standby": [("ff", 0.66)]}, "old").splitlines()
    new = datasheet.table(specs, {"gated_current": [("ff", 5.1)], "standby": [("ff", 0.70)]}, "new").splitlines()
    merged = datasheet.merge(old, new, ["standby"])
    assert merged[2] == old[2] and merged[3] == new[3]
    merged = datasheet.merge(old, new, ["gated_current"])
    assert merged[2] == new[2] and merged[3] == old[3]
    with pytest.raises(ValueError):
        datasheet.merge(old, new, ["wake"])
    with pytest.raises(ValueError):
        datasheet.merge(old[:3], new, ["standby"])


def test_current_rows_are_read_back():
    text = f"# datasheet\n{datasheet.BEGIN}\n| a |\n| b |\n{datasheet.END}\n"
    assert datasheet.current_rows(text) == ["| a |", "| b |"]
    with pytest.raises(ValueError):
        datasheet.current_rows("# datasheet\n")
