# ----------------------------------------------------------------------------
# test_supply_dip_post.py
# Known-answer tests of the supply dip figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import supply_dip_post
from measure import dip_start, fall_supply, lowest_high_supply, releases

CASES = Path(__file__).resolve().parent / "cases"


def dip(floor=0.7, step_us=0.01):
    """Ramp to 1.65 V, settle, fall at 0.075 V/us, hold, rise at 0.5 V/us."""
    fall_us = (1.65 - floor) / 0.075
    rise_us = (1.65 - floor) / 0.5
    corners_us = np.cumsum([0, 2, 18, fall_us, 20, rise_us, 20])
    levels = [0, 1.65, 1.65, floor, floor, 1.65, 1.65]
    time = np.arange(0, corners_us[-1], step_us) * 1e-6
    return time, np.interp(time, corners_us * 1e-6, levels)


def reset(vdd, release_v, assert_v, return_v):
    """POR_N released at release_v on the ramp, asserted at assert_v on the fall
    and released again at return_v on the return."""
    falling = np.concatenate([[False], np.diff(vdd) < 0])
    top = np.argmax(vdd)
    bottom = top + np.argmin(vdd[top:])
    released = np.zeros(len(vdd), dtype=bool)
    before = np.arange(len(vdd)) < bottom
    first_high = np.flatnonzero(before & (vdd >= release_v))[0]
    first_low = np.flatnonzero(before & falling & (vdd < assert_v))[0]
    released[first_high:first_low] = True
    after = np.flatnonzero(~before & (vdd >= return_v))
    released[after[0]:] = True
    return np.where(released, vdd, 0.0)


# ----------------------------------------------------------------------------
# Dip start
# ----------------------------------------------------------------------------

def test_dip_starts_50mv_below_the_settled_supply():
    time, vdd = dip()
    index = dip_start(vdd)
    assert time[index] * 1e6 == pytest.approx(20 + 0.05 / 0.075, abs=0.02)
    assert vdd[index] < 1.6


def test_small_sag_does_not_start_the_dip():
    time, vdd = dip()
    sag = (time > 10e-6) & (time < 12e-6)
    vdd[sag] -= 0.03
    assert time[dip_start(vdd)] * 1e6 == pytest.approx(20.67, abs=0.02)


def test_supply_without_a_dip_fails():
    time = np.linspace(0, 20e-6, 2001)
    vdd = np.minimum(1.65, time * 1e6)
    with pytest.raises(ValueError):
        dip_start(vdd)


# ----------------------------------------------------------------------------
# Releases after the dip
# ----------------------------------------------------------------------------

def test_release_before_the_dip_is_left_out():
    time, vdd = dip()
    por_n = reset(vdd, 1.08, 1.0, 1.1)
    vref = np.where(vdd >= 1.1, 0.61, 0.45)
    figures = releases(time, vdd, vref, por_n, dip_start(vdd))
    assert figures["releases"] == 1
    assert figures["release_vdd_v"] == pytest.approx(1.1, abs=0.006)
    assert figures["vref_at_release_v"] == pytest.approx(0.61)
    assert figures["release_us"] == pytest.approx(20 + 0.95 / 0.075 + 20 + 0.4 / 0.5, abs=0.02)


@pytest.mark.parametrize("first, second", [(1.05, 1.3), (1.3, 1.05)])
def test_second_release_counts_and_the_first_is_reported(first, second):
    time = np.linspace(0, 10e-6, 10001)
    vdd = np.select([time < 2e-6, time < 4e-6, time < 6e-6, time < 8e-6],
                    [1.65, 0.7, first, 0.3], second)
    por_n = np.where((vdd > 0.99), vdd, 0.0)
    vref = np.where(time < 6e-6, 0.58, 0.61)
    figures = releases(time, vdd, vref, por_n, dip_start(vdd))
    assert figures["releases"] == 2
    assert figures["release_vdd_v"] == pytest.approx(first)
    assert figures["release_us"] == pytest.approx(4.0)
    assert figures["vref_at_release_v"] == pytest.approx(0.58)


def test_no_release_after_the_dip_gives_no_figure():
    time, vdd = dip()
    por_n = reset(vdd, 1.08, 1.0, 1.1)
    por_n[time > 40e-6] = 0.0
    figures = releases(time, vdd, vdd * 0.4, por_n, dip_start(vdd))
    assert figures == {"releases": 0}


# ----------------------------------------------------------------------------
# Assertion and lowest high supply
# ----------------------------------------------------------------------------

def test_assertion_on_the_fall():
    time, vdd = dip()
    por_n = reset(vdd, 1.08, 0.97, 1.1)
    assert fall_supply(vdd, por_n, dip_start(vdd)) == pytest.approx(0.97, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.97, 1.02), (1.02, 0.97)])
def test_assertion_takes_the_first_fall(first, second):
    half = np.linspace(1.65, 0.5, 1151)
    vdd = np.concatenate([half, half[::-1], half])
    index = np.arange(len(vdd))
    first_fall = np.flatnonzero(half < first)[0]
    second_fall = 2 * len(half) + np.flatnonzero(half < second)[0]
    high = (index < first_fall) | ((index >= 2 * len(half) - 100) & (index < second_fall))
    por_n = np.where(high, vdd, 0.0)
    assert fall_supply(vdd, por_n, 0) == pytest.approx(first, abs=0.002)


def test_rise_is_not_taken_for_a_fall():
    time, vdd = dip()
    por_n = np.where(time > 50e-6, vdd, 0.0)
    with pytest.raises(ValueError):
        fall_supply(vdd, por_n, dip_start(vdd))


@pytest.mark.parametrize("assert_v, return_v, lowest", [(0.93, 1.1, 0.93), (1.0, 0.96, 0.96)])
def test_lowest_high_supply_takes_the_lower_of_fall_and_return(assert_v, return_v, lowest):
    time, vdd = dip()
    por_n = reset(vdd, 1.08, assert_v, return_v)
    start = dip_start(vdd)
    assert lowest_high_supply(vdd, por_n, start) == pytest.approx(lowest, abs=0.002)


def test_high_below_the_arming_supply_is_ignored():
    time, vdd = dip(floor=0.3)
    por_n = reset(vdd, 1.08, 1.0, 1.1)
    por_n[vdd < 0.35] = vdd[vdd < 0.35]
    assert lowest_high_supply(vdd, por_n, dip_start(vdd)) == pytest.approx(1.0, abs=0.002)


def test_reset_never_high_fails():
    time, vdd = dip()
    with pytest.raises(ValueError):
        lowest_high_supply(vdd, np.zeros_like(vdd), dip_start(vdd))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def run_main(monkeypatch, capsys, path):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    assert supply_dip_post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    errors = [line for line in lines if line.startswith("error:")]
    return figures, errors


def test_main_reads_the_case_file(monkeypatch, capsys, tmp_path):
    (tmp_path / "supply_dip.dat").write_text((CASES / "supply_dip_run.dat").read_text())
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert errors == []
    assert int(figures["releases"]) == 1
    assert float(figures["release_v"]) == pytest.approx(1.2)
    assert float(figures["vref_at_release_v"]) == pytest.approx(0.61)
    assert float(figures["assert_v"]) == pytest.approx(0.9975)
    assert float(figures["por_n_high_min_v"]) == pytest.approx(1.2)


def test_reset_held_through_the_return_is_an_error(monkeypatch, capsys, tmp_path):
    raw = np.loadtxt(CASES / "supply_dip_run.dat")
    raw[raw[:, 0] > 20e-6, 5] = 0.0
    np.savetxt(tmp_path / "supply_dip.dat", raw)
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert int(figures["releases"]) == 0
    assert "release_v" not in figures
    assert errors == ["error: POR_N is not released after the dip",
                      "error: POR_N is never high after its assertion"]


def test_reset_never_asserted_is_an_error(monkeypatch, capsys, tmp_path):
    raw = np.loadtxt(CASES / "supply_dip_run.dat")
    armed = raw[:, 1] > 0.4
    raw[armed, 5] = raw[armed, 1]
    np.savetxt(tmp_path / "supply_dip.dat", raw)
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert "assert_v" not in figures
    assert "por_n_high_min_v" not in figures
    assert errors[-1] == "error: POR_N never falls in the dip"


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        supply_dip_post.main()


def test_truncated_file_fails(monkeypatch, tmp_path):
    (tmp_path / "supply_dip.dat").write_text((CASES / "supply_dip_truncated.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        supply_dip_post.main()


def test_early_release_after_the_assertion_is_caught(monkeypatch, capsys, tmp_path):
    raw = np.loadtxt(CASES / "supply_dip_run.dat")
    asserted = np.flatnonzero((raw[:, 0] > 20e-6) & (raw[:, 5] < raw[:, 1] / 2))[0]
    low = np.flatnonzero((np.arange(len(raw)) > asserted) & (raw[:, 1] < 0.8))[0]
    raw[low, 5] = raw[low, 1]
    np.savetxt(tmp_path / "supply_dip.dat", raw)
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert float(figures["por_n_high_min_v"]) == pytest.approx(raw[low, 1])
    assert float(figures["por_n_high_min_v"]) < 0.8
