import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_table as table  # noqa: E402

CASES = ROOT / "tests" / "cases"
ROWS = {
    "op1db": {"figure": "compress.op1db_dbm", "min": 6, "max": None, "unit": "dBm", "stretch": None},
    "trimmed_current": {"figure": "trim.iq_error_pct", "min": -6, "max": 6, "unit": "%", "stretch": None},
    "vce_peak": {"figure": "drive.vce_peak_v", "min": None, "max": None, "unit": "V", "stretch": True},
}


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_values_by_corner():
    values = table.read_values(CASES / "datasheet_values.csv")
    assert values["op1db"] == {"tt": [7.5], "slow_cold": [5.25], "slow_hot": [6.5], "fast_cold": [9.0]}
    assert values["trimmed_current"]["tt"] == [2.5, -3.25]


def test_missed_row_and_span_in_both_orders(tmp_path):
    text = table.render(ROWS, table.read_values(CASES / "datasheet_values.csv"), {"op1db"}, "a test", tmp_path)
    op1db = line_of(text, "op1db")
    assert "5.25" in op1db and "missed, pending" in op1db
    trimmed = line_of(text, "trimmed_current")
    assert "-3.25 to 2.5" in trimmed and "-1 to 4" in trimmed and trimmed.endswith("met")
    assert line_of(text, "vce_peak").endswith("reported")


def test_limit_either_side():
    row = ROWS["trimmed_current"]
    assert table.within(row, 5.9) and table.within(row, -5.9)
    assert not table.within(row, 6.1) and not table.within(row, -6.1)


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\nop1db,tt,high\n")
    with pytest.raises(ValueError):
        table.read_values(garbled)
    missing = tmp_path / "other.csv"
    missing.write_text("name,corner\nop1db,tt\n")
    with pytest.raises(ValueError):
        table.read_values(missing)
    with pytest.raises(OSError):
        table.read_values(tmp_path / "absent.csv")
