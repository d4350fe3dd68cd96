# ----------------------------------------------------------------------------
# test_datasheet.py
# Known-answer tests of the datasheet characteristics table
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import datasheet
import results_table

CASE = Path(__file__).resolve().parent / "cases" / "results"


def row_cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    cells = [name]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_corners_land_in_their_columns():
    text = datasheet.characteristics(CASE, "the test run", CASE / "config.toml")
    assert row_cells(text, "release_time")[2:] == ["at most 4", "us", "2.5", "3.75", "1.25",
                                                    "schematic", "pass"]


def test_model_row_names_its_source():
    text = datasheet.characteristics(CASE, "the test run", CASE / "config.toml")
    cells = row_cells(text, "model_agreement")
    assert cells[4:7] == ["3.1", "4.2", "1.7"]
    assert cells[-2] == "model against schematic"


def test_run_and_verdict_are_named():
    text = datasheet.characteristics(CASE, "the test run", CASE / "config.toml")
    assert "from the test run, whose verdict was SIGNOFF OPEN" in text


def test_table_lines_must_be_whole():
    with pytest.raises(ValueError):
        datasheet.list_table(["a", "b"], [["1"]])


def test_markers_are_kept_and_filled(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"head\n\n{datasheet.BEGIN}\n\nstale figures\n\n{datasheet.END}\n\ntail\n")
    datasheet.main(["datasheet.py", str(CASE), "the test run", str(CASE / "config.toml"), str(sheet)])
    text = sheet.read_text()
    assert "stale figures" not in text and text.startswith("head") and text.endswith("tail\n")
    assert "   * - release_time" in text


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("nerith\n")
    with pytest.raises(ValueError):
        datasheet.main(["datasheet.py", str(CASE), "the test run", str(CASE / "config.toml"), str(sheet)])


def test_missing_values_fail(tmp_path):
    shutil.copy(CASE / "report.json", tmp_path / "report.json")
    with pytest.raises(OSError):
        datasheet.characteristics(tmp_path, "the test run", CASE / "config.toml")


def test_durations_read_in_their_unit():
    assert results_table.duration_text(42) == "42 s"
    assert results_table.duration_text(90) == "1.5 min"
