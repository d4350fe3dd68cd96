# ----------------------------------------------------------------------------
# test_results_table.py
# Known-answer tests of the README results table
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import results_table

CASE = Path(__file__).resolve().parent / "cases" / "results"


def line_of(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


def test_corners_land_in_their_columns():
    text = results_table.table(CASE, "the test run", CASE / "config.toml")
    cells = [cell.strip() for cell in line_of(text, "release_time").split("|")[1:-1]]
    assert cells == ["release_time", "at most 4", "us", "2.5", "3.75", "1.25", "schematic", "pass"]


def test_range_is_low_to_high_whatever_the_order():
    text = results_table.table(CASE, "the test run", CASE / "config.toml")
    cells = [cell.strip() for cell in line_of(text, "ramp_release_vdd").split("|")[1:-1]]
    assert cells[3:6] == ["-", "0.61 to 1.1", "-"]
    assert cells[-1] == "pending"


def test_stretch_and_extracted_source():
    text = results_table.table(CASE, "the test run", CASE / "config.toml")
    cells = [cell.strip() for cell in line_of(text, "efficiency_stretch").split("|")[1:-1]]
    assert cells[3] == "31.5"
    assert cells[-2:] == ["extracted", "stretch"]


def test_run_and_verdict_are_named():
    text = results_table.table(CASE, "the test run", CASE / "config.toml")
    assert "from the test run, whose verdict was SIGNOFF OPEN" in text


def test_missing_report_fails(tmp_path):
    shutil.copytree(CASE / "spec", tmp_path / "spec")
    with pytest.raises(ValueError):
        results_table.table(tmp_path, "the test run", CASE / "config.toml")


def test_garbled_report_fails(tmp_path):
    shutil.copytree(CASE / "spec", tmp_path / "spec")
    shutil.copy(CASE / "report_garbled.json", tmp_path / "report.json")
    with pytest.raises(ValueError):
        results_table.table(tmp_path, "the test run", CASE / "config.toml")


def test_unknown_corner_fails(tmp_path):
    shutil.copy(CASE / "report.json", tmp_path / "report.json")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nrelease_time,sf_hot,2.5,us,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(tmp_path, "the test run", CASE / "config.toml")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# nerith\n")
    with pytest.raises(ValueError):
        results_table.main(["results_table.py", str(CASE), "the test run",
                            str(CASE / "config.toml"), str(readme)])


def test_bench_times_of_decks_and_commands(tmp_path):
    import os

    def stamp(path, seconds):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        os.utime(path, (seconds, seconds))

    stamp(tmp_path / "spec" / "deck" / "tt" / "run.log.cmd", 1000)
    stamp(tmp_path / "spec" / "deck" / "tt" / "run.log", 1030)
    stamp(tmp_path / "spec" / "deck" / "tt" / "post.log", 1040)
    stamp(tmp_path / "spec" / "deck" / "ff_hot" / "run.log.cmd", 1000)
    stamp(tmp_path / "spec" / "deck" / "ff_hot" / "run.log", 1010)
    stamp(tmp_path / "spec" / "command" / "tt" / "command.log.cmd", 2000)
    stamp(tmp_path / "spec" / "command" / "tt" / "command.log", 2090)
    seconds = results_table.bench_seconds(tmp_path)
    assert seconds == {"command": 90.0, "deck": 40.0}
