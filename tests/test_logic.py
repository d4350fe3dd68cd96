# ----------------------------------------------------------------------------
# test_logic.py
# Reading the core_load testbench logs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "digital"))

import logic
from logic import read_counts

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known logs
# ----------------------------------------------------------------------------

def test_one_flop_synchroniser_log():
    counts = read_counts(case("logic_one_flop.log"), "core_load_tb")
    assert counts == {"samples": 13706, "running_samples": 1216, "mismatches": 598}


def test_reset_removed_log():
    counts = read_counts(case("logic_no_reset.log"), "core_load_reset_tb")
    assert counts == {"samples": 4185, "running_samples": 2000, "unknown_outputs": 100}


def test_log_read_as_the_other_bench_fails():
    with pytest.raises(ValueError, match="end marker"):
        read_counts(case("logic_one_flop.log"), "core_load_reset_tb")


# ----------------------------------------------------------------------------
# Broken logs
# ----------------------------------------------------------------------------

def test_truncated_log_fails():
    with pytest.raises(ValueError, match="end marker"):
        read_counts(case("logic_truncated.log"), "core_load_tb")


def test_garbled_count_fails():
    with pytest.raises(ValueError, match="mismatches as '5#8'"):
        read_counts(case("logic_garbled.log"), "core_load_tb")


def test_missing_count_fails():
    text = case("logic_one_flop.log").replace("core_load_tb mismatches 598\n", "")
    with pytest.raises(ValueError, match="mismatches 0 times"):
        read_counts(text, "core_load_tb")


def test_repeated_count_fails():
    text = case("logic_one_flop.log").replace("core_load_tb end",
                                              "core_load_tb mismatches 0\ncore_load_tb end")
    with pytest.raises(ValueError, match="mismatches 2 times"):
        read_counts(text, "core_load_tb")


def test_bench_that_never_ran_fails():
    text = case("logic_one_flop.log").replace("running_samples 1216", "running_samples 0")
    with pytest.raises(ValueError, match="no running output"):
        read_counts(text, "core_load_tb")


# ----------------------------------------------------------------------------
# Missing tools and folders
# ----------------------------------------------------------------------------

def test_missing_tools_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--out", str(tmp_path / "out")])
    assert logic.main() == 1
    assert "not found: iverilog vvp yosys" in capsys.readouterr().err


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    assert logic.main() == 1
