# ----------------------------------------------------------------------------
# test_curve_data.py
# Known-answer tests of the sweep readers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from curve_data import (EFFICIENCY_FIGURES, LIMITER_FIGURES, PointFailed, clamp_run, corner_runs,
                        current_at, efficiency_points, limiter_curve, limiter_run, netlist_sources,
                        read_figures, sweep_powers)

CASES = Path(__file__).resolve().parent / "cases" / "curves"


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def test_settled_point_gives_its_figures():
    figures = read_figures(CASES / "efficiency_settled.log", EFFICIENCY_FIGURES)
    assert figures["efficiency_pct"] == pytest.approx(30.3212)
    assert figures["vout_v"] == pytest.approx(1.91045)
    assert figures["vds_max_v"] == pytest.approx(1.32)


def test_measure_lines_are_not_figures():
    figures = read_figures(CASES / "efficiency_settled.log", EFFICIENCY_FIGURES)
    assert "out_late" not in figures
    assert set(figures) == set(EFFICIENCY_FIGURES)


def test_unsettled_point_fails_with_its_reason():
    with pytest.raises(PointFailed, match="not settled"):
        read_figures(CASES / "efficiency_unsettled.log", EFFICIENCY_FIGURES)


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="vout_v"):
        read_figures(CASES / "efficiency_garbled.log", EFFICIENCY_FIGURES)


def test_truncated_log_fails():
    with pytest.raises(ValueError, match="lacks"):
        read_figures(CASES / "efficiency_truncated.log", EFFICIENCY_FIGURES)


def test_missing_log_fails():
    with pytest.raises(ValueError):
        read_figures(CASES / "absent.log", LIMITER_FIGURES)


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ishunt_1v3_ua = 0.01\nishunt_1v3_ua = 0.02\n")
    with pytest.raises(ValueError, match="twice"):
        read_figures(log, ["ishunt_1v3_ua"])


def test_nan_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ishunt_1v3_ua = nan\n")
    with pytest.raises(ValueError):
        read_figures(log, ["ishunt_1v3_ua"])


def test_figures_beside_an_error_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ishunt_1v3_ua = 0.01\nerror: the supply sweep stopped short\n")
    with pytest.raises(ValueError, match="errors"):
        read_figures(log, ["ishunt_1v3_ua"])


# ----------------------------------------------------------------------------
# Configuration and signoff tables
# ----------------------------------------------------------------------------

def test_powers_come_from_the_row():
    assert sweep_powers(CASES / "sweep.toml") == [-20, -13, 0]


def test_text_power_fails():
    with pytest.raises(ValueError, match="numbers"):
        sweep_powers(CASES / "sweep_garbled.toml")


def test_unsorted_powers_fail():
    with pytest.raises(ValueError, match="rise"):
        sweep_powers(CASES / "sweep_unsorted.toml")


def test_row_without_sweep_fails():
    with pytest.raises(ValueError, match="p_dbm"):
        sweep_powers(CASES / "sweep.toml", row="limiter_curve")


def test_sources_name_the_netlist():
    sources = netlist_sources(CASES / "values.csv")
    assert sources["efficiency_curve"] == {"extracted"}
    assert sources["limiter_curve"] == {"schematic"}
    assert sources["clamp"] == {"schematic", "extracted"}


def test_unknown_netlist_kind_fails():
    with pytest.raises(ValueError, match="drawn"):
        netlist_sources(CASES / "values_garbled.csv")


def test_missing_values_fail():
    with pytest.raises(ValueError):
        netlist_sources(CASES / "absent.csv")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_each_point_is_kept_or_failed_on_its_own():
    points, failures = efficiency_points(CASES / "runs", ["tt"], [-20, -13, -7, -3.5])
    assert list(points) == [("tt", -13.0), ("tt", -3.5)]
    assert points[("tt", -13.0)]["vout_v"] == pytest.approx(1.91045)
    assert points[("tt", -3.5)]["efficiency_pct"] == pytest.approx(36.5)
    assert "not settled" in failures[("tt", -20.0)]
    assert "cannot read" in failures[("tt", -7.0)]


def test_unsettled_point_gives_its_last_output():
    _, failures = efficiency_points(CASES / "runs", ["tt"], [-20])
    assert "output at 0.619 V" in failures[("tt", -20.0)]


def test_point_folders_follow_the_written_power():
    points, failures = efficiency_points(CASES / "runs", ["tt"], [-13.0])
    assert not points
    assert "tt_p_dbm_-13.0" in failures[("tt", -13.0)]


def test_clamp_level_per_corner():
    levels, failures = corner_runs(CASES / "clamp", ["tt", "ss_cold", "ff_hot"], clamp_run)
    assert levels == {"tt": pytest.approx(1.65)}
    assert "vdd_max_v" in failures["ss_cold"]
    assert "cannot read" in failures["ff_hot"]


def test_limiter_run_gives_figures_and_curve():
    runs, failures = corner_runs(CASES / "limiter", ["tt"], limiter_run)
    figures, supply, current = runs["tt"]
    assert not failures
    assert figures["ishunt_1v8_ua"] == pytest.approx(1e4)
    assert current_at(supply, current, 1.8) == pytest.approx(figures["ishunt_1v8_ua"], rel=1e-6)


# ----------------------------------------------------------------------------
# Limiter sweep
# ----------------------------------------------------------------------------

def test_limiter_curve_known_answer():
    supply, current = limiter_curve(CASES / "limiter_sweep.dat")
    assert len(supply) == 221
    assert supply[-1] == pytest.approx(2.2)
    assert current_at(supply, current, 1.6) == pytest.approx(1.0, rel=1e-6)
    assert current_at(supply, current, 1.75) == pytest.approx(1000, rel=1e-6)
    assert current_at(supply, current, 1.5) == pytest.approx(0.01, rel=1e-6)


def test_current_between_grid_points_is_interpolated():
    supply = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 2.0, 10.0])
    assert current_at(supply, current, 1.5) == pytest.approx(6.0)
    assert current_at(supply, current, 0.25) == pytest.approx(0.5)


def test_current_outside_sweep_fails():
    supply, current = limiter_curve(CASES / "limiter_sweep.dat")
    with pytest.raises(ValueError):
        current_at(supply, current, 2.3)


def test_short_sweep_fails():
    with pytest.raises(ValueError, match="sweep"):
        limiter_curve(CASES / "limiter_short.dat")


def test_garbled_sweep_fails():
    with pytest.raises(ValueError):
        limiter_curve(CASES / "limiter_garbled.dat")
