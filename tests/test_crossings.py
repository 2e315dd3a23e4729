from pathlib import Path

import pytest

from jinbridge import crossings

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def test_table_rows_are_read_by_column():
    rows = crossings.read_table(FIXTURES / "crossings_table.md")
    assert len(rows) == 1
    assert rows[0]["Worst"] == "9.2181"
    assert rows[0]["Unit"] == "Ohm"
    assert rows[0]["Status"] == "met on the schematic"


def test_table_with_other_columns_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(CASES / "crossings_table_garbled.md")


def test_missing_table_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(CASES / "no_such_table.md")


def test_a_run_without_a_table_is_listed_as_failed():
    results = [("sampler", [("fast_wcs", "signoff sim exited with 1: no table")])]
    text = crossings.document(results)
    assert "fast_wcs" in text and "no table" in text


def test_rows_of_every_crossing_are_listed():
    rows = crossings.read_table(FIXTURES / "crossings_table.md")
    text = crossings.document([("sampler", [("fast_hot_low", rows), ("slow_bcs", rows)])])
    assert text.count("9.2181 Ohm") == 2
