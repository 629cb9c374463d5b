import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "benches" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_worst_of_a_window_row_is_nearest_either_limit():
    row = {"min": 0.5, "max": 1.2}
    value, margin, where = datasheet.worst(row, [("tt", 0.7), ("ff", 1.1), ("ss", 0.6)])
    assert (value, where) == (1.1, "ff")
    assert margin == pytest.approx(100 * 0.1 / 1.2)
    value, margin, where = datasheet.worst(row, [("ss", 0.52), ("ff", 1.1)])
    assert (value, where) == (0.52, "ss")
    assert margin == pytest.approx(4.0)


def test_worst_of_a_maximum_row_in_both_orders():
    row = {"max": 2.2}
    for order in ([("tt", 2.0), ("ff", 2.3)], [("ff", 2.3), ("tt", 2.0)]):
        value, margin, where = datasheet.worst(row, order)
        assert (value, where) == (2.3, "ff")
        assert margin < 0


def test_limit_text():
    assert datasheet.limit_text({"min": 0.5, "max": 1.2, "unit": "V/ns"}) == "0.5 to 1.2 V/ns"
    assert datasheet.limit_text({"max": 7, "unit": "ns"}) == "at most 7 ns"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ndelay,tt,six,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("delay tt 6.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)


def test_slack_margin_in_its_unit():
    assert datasheet.margin_text({"min": 0, "unit": "ns"}, 0.2041) == "0.204 ns"
    assert datasheet.margin_text({"max": 7, "unit": "ns"}, 4.4) == "4.4%"


def test_run_commit_needs_the_signoff_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_commit(tmp_path)
    (tmp_path / "build" / "logs").mkdir(parents=True)
    (tmp_path / "build" / "logs" / "signoff_commit").write_text("abc1234\n")
    assert datasheet.run_commit(tmp_path) == "abc1234"


def test_crossings_summary_is_the_opening_paragraph(tmp_path):
    record = tmp_path / "crossings.rst"
    record.write_text("Crossings\n=========\n\nRuns of make crossings on commit abc1234.\nSecond line.\n\nTable.\n")
    assert datasheet.crossings_summary(record) == "Runs of make crossings on commit abc1234. Second line."
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossings_summary(tmp_path / "missing.rst")


def test_crossing_rows_named_only_while_the_record_is_stale():
    rows = {
        "delay": {"figure": "driver.delay"},
        "delay_low_vdd_hot": {"figure": "driver.delay", "at": {"vdd": 1.62}},
        "stress_window": {"figure": "core_stress.stress", "at": {"vddio": [3.0, 3.6]}},
    }
    lines = datasheet.crossing_rows_lines(rows, {"crossings_incomplete": "stopped early"})
    assert "delay_low_vdd_hot" in lines[0]
    assert "stress_window" not in lines[0] and "rows delay," not in lines[0]
    assert datasheet.crossing_rows_lines(rows, {}) == []
