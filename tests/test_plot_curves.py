# ----------------------------------------------------------------------------
# test_plot_curves.py
# Run record and tables of the curves page
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from plot_curves import clamp_table, read_run, require_source, simple_table


def test_run_record_is_read(tmp_path):
    record = tmp_path / "run.txt"
    record.write_text("command: signoff sim x\ncommit: abc1234\nstart: 2026-12-23 04:39 UTC\n"
                      "end: 2026-12-23 05:40 UTC\nminutes: 61\nstatus: exit 0\n")
    run = read_run(record)
    assert run["commit"] == "abc1234"
    assert run["start"] == "2026-12-23 04:39 UTC"
    assert float(run["minutes"]) == 61


def test_run_record_without_end_fails(tmp_path):
    record = tmp_path / "run.txt"
    record.write_text("command: signoff sim x\ncommit: abc1234\nstart: now\nminutes: 61\n")
    with pytest.raises(ValueError, match="end"):
        read_run(record)


def test_run_record_with_garbled_minutes_fails(tmp_path):
    record = tmp_path / "run.txt"
    record.write_text("command: x\ncommit: abc1234\nstart: now\nend: later\nminutes: sixty\n")
    with pytest.raises(ValueError):
        read_run(record)


def test_table_columns_line_up():
    lines = simple_table(["Corner", "V"], [["tt", "1.5"], ["ss_cold", "1.25"]])
    assert lines == ["=======  ====", "Corner   V", "=======  ====",
                     "tt       1.5", "ss_cold  1.25", "=======  ===="]


def test_clamp_current_is_read_at_the_clamp_level():
    supply = [0.0, 1.0, 2.0]
    current = [0.0, 10.0, 30.0]
    lines = clamp_table({"tt": ({}, supply, current)}, {"tt": 1.5})
    assert "tt       1.500            20" in lines
    assert any(line.startswith("ss_cold  no figure") for line in lines)


def test_harvest_row_stands_in_for_a_curve_left_out():
    sources = {"efficiency": {"extracted"}, "limiter_curve": {"schematic"}}
    require_source(sources, ["efficiency_curve", "efficiency"], "extracted")
    with pytest.raises(ValueError, match="extracted"):
        require_source(sources, ["limiter_curve"], "extracted")
    with pytest.raises(ValueError, match="none"):
        require_source(sources, ["efficiency_curve"], "extracted")
