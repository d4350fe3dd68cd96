# ----------------------------------------------------------------------------
# test_match.py
# Known-answer tests of the L-match fit
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from match import fit_match, input_equivalent, read_samples

CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2 * np.pi * 900e6


def parallel_rc(r_parallel, c_parallel, amplitude=0.6, periods=10, points=2000):
    time = np.linspace(0, periods / 900e6, periods * points + 1)
    voltage = amplitude * np.sin(OMEGA * time)
    current = voltage / r_parallel + c_parallel * amplitude * OMEGA * np.cos(OMEGA * time)
    return time, voltage, current


# ----------------------------------------------------------------------------
# Input equivalent
# ----------------------------------------------------------------------------

def test_parallel_rc_recovered():
    r_parallel, c_parallel = input_equivalent(*parallel_rc(7500, 105e-15))
    assert r_parallel == pytest.approx(7500, rel=0.005)
    assert c_parallel == pytest.approx(105e-15, rel=0.005)


def test_other_load_recovered():
    r_parallel, c_parallel = input_equivalent(*parallel_rc(2000, 400e-15, amplitude=0.3))
    assert r_parallel == pytest.approx(2000, rel=0.005)
    assert c_parallel == pytest.approx(400e-15, rel=0.005)


def test_reversed_current_fails():
    time, voltage, current = parallel_rc(7500, 105e-15)
    with pytest.raises(ValueError):
        input_equivalent(time, voltage, -current)


def test_short_or_broken_samples_fail():
    time, voltage, current = parallel_rc(7500, 105e-15)
    with pytest.raises(ValueError):
        input_equivalent(time, voltage, current[:-1])
    with pytest.raises(ValueError):
        input_equivalent(time[:500], voltage[:500], current[:500])
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        input_equivalent(time, voltage, broken)


# ----------------------------------------------------------------------------
# Match
# ----------------------------------------------------------------------------

def test_lossless_match_is_the_textbook_one():
    q_match = np.sqrt(2500 / 50 - 1)
    inductance, shunt, delivered, coil = fit_match(2500, 0, q_coil=1e9)
    assert inductance == pytest.approx(q_match * 50 / OMEGA, abs=0.05e-9)
    assert shunt == pytest.approx(q_match / (OMEGA * 2500), abs=0.5e-15)
    assert delivered == pytest.approx(1, abs=1e-4)
    assert coil < 1e-6


def test_coil_loss_at_budget_load():
    _, _, delivered, coil = fit_match(2500, 0)
    assert 0.17 < coil < 0.20
    assert 0.78 < delivered < 0.83


def test_load_capacitance_comes_off_the_shunt():
    inductance_bare, shunt_bare, _, _ = fit_match(2500, 0)
    inductance, shunt, _, _ = fit_match(2500, 100e-15)
    assert inductance == pytest.approx(inductance_bare, abs=0.05e-9)
    assert shunt == pytest.approx(shunt_bare - 100e-15, abs=1e-15)


def test_bad_load_fails():
    with pytest.raises(ValueError):
        fit_match(-7500, 105e-15)


# ----------------------------------------------------------------------------
# Samples file
# ----------------------------------------------------------------------------

def test_samples_read(tmp_path):
    path = tmp_path / "input.txt"
    path.write_text(" 1e-9  0.5  1e-9  2e-5\n 2e-9  -0.5  2e-9  -2e-5\n")
    time, voltage, current = read_samples(path)
    assert list(time) == [1e-9, 2e-9]
    assert list(voltage) == [0.5, -0.5]
    assert list(current) == [2e-5, -2e-5]


def test_garbled_samples_fail():
    with pytest.raises(ValueError):
        read_samples(CASES / "match_garbled.txt")
    with pytest.raises(ValueError):
        read_samples(CASES / "match_three_columns.txt")


def test_missing_or_empty_samples_fail(tmp_path):
    with pytest.raises(OSError):
        read_samples(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_samples(empty)
