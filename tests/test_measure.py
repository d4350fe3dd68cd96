# ----------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the start-up waveform measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import first_high_us, full_swing_edges, peak_average, read_wrdata, releases, value_at_supply

CASES = Path(__file__).resolve().parent / "cases"


def ramp(stop_us=10.0, points=10001, vdd_end=1.5):
    time = np.linspace(0, stop_us * 1e-6, points)
    return time, vdd_end * time / time[-1]


# ----------------------------------------------------------------------------
# Releases
# ----------------------------------------------------------------------------

def test_one_release_on_a_ramp():
    time, vdd = ramp()
    por_n = np.where(vdd >= 1.08, vdd, 0.0)
    vref = np.full_like(vdd, 0.6)
    figures = releases(time, vdd, vref, por_n)
    assert figures["releases"] == 1
    assert figures["release_vdd_v"] == pytest.approx(1.08, abs=0.002)
    assert figures["release_us"] == pytest.approx(7.2, abs=0.01)
    assert figures["vref_at_release_v"] == pytest.approx(0.6)


def test_no_release_gives_no_time():
    time, vdd = ramp()
    figures = releases(time, vdd, vdd * 0.4, np.zeros_like(vdd))
    assert figures == {"releases": 0}


def test_output_high_from_the_start_counts_at_the_arming_supply():
    time, vdd = ramp()
    figures = releases(time, vdd, vdd * 0.4, vdd.copy())
    assert figures["releases"] == 1
    assert figures["release_vdd_v"] == pytest.approx(0.4, abs=0.002)


def test_half_level_above_arming_supply_counts():
    time, vdd = ramp()
    por_n = np.where((vdd > 0.45) & (vdd < 0.55), 0.6 * vdd, 0.0)
    por_n = np.where(vdd >= 1.1, vdd, por_n)
    figures = releases(time, vdd, vdd * 0.4, por_n)
    assert figures["releases"] == 2
    assert figures["release_vdd_v"] == pytest.approx(0.45, abs=0.002)


def test_glitch_below_arming_supply_is_ignored():
    time, vdd = ramp()
    por_n = np.where((vdd > 0.2) & (vdd < 0.38), vdd, 0.0)
    por_n = np.where(vdd >= 1.1, vdd, por_n)
    figures = releases(time, vdd, vdd * 0.4, por_n)
    assert figures["releases"] == 1
    assert figures["release_vdd_v"] == pytest.approx(1.1, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.9, 1.2), (1.2, 0.9)])
def test_double_release_reports_the_earlier(first, second):
    time = np.linspace(0, 10e-6, 10001)
    vdd = np.full_like(time, 1.5)
    vdd[time < 2e-6] = first
    vdd[(time >= 2e-6) & (time < 4e-6)] = 0.3
    vdd[(time >= 4e-6) & (time < 6e-6)] = second
    por_n = vdd.copy()
    figures = releases(time, vdd, vdd * 0.4, por_n)
    assert figures["releases"] == 2
    assert figures["release_vdd_v"] == pytest.approx(first)
    assert figures["release_us"] == pytest.approx(0.0)


# ----------------------------------------------------------------------------
# First rise and level crossing
# ----------------------------------------------------------------------------

def test_ready_rising_on_a_ramp():
    time, vdd = ramp()
    ready = np.where(time >= 3e-6, vdd, 0.0)
    assert first_high_us(time, vdd, ready) == pytest.approx(3.0, abs=0.002)


def test_ready_high_from_the_start_counts_at_the_arming_supply():
    time, vdd = ramp()
    assert first_high_us(time, vdd, vdd.copy()) == pytest.approx(0.4 / 1.5 * 10, abs=0.002)


def test_ready_that_never_rises_gives_none():
    time, vdd = ramp()
    assert first_high_us(time, vdd, 0.3 * vdd) is None


def test_value_at_supply_interpolates_the_first_rise():
    vdd = np.array([0.0, 0.5, 1.0, 1.5, 0.5, 1.5])
    vref = np.array([0.0, 0.1, 0.5, 0.6, 0.2, 0.9])
    assert value_at_supply(vdd, vref, 0.99) == pytest.approx(0.492)


@pytest.mark.parametrize("first, second", [(0.58, 0.61), (0.61, 0.58)])
def test_value_at_supply_takes_the_earlier_crossing(first, second):
    vdd = np.array([0.0, 1.2, 0.0, 1.2])
    vref = np.array([first, first, second, second])
    assert value_at_supply(vdd, vref, 0.99) == pytest.approx(first)


def test_supply_that_never_reaches_the_level_fails():
    vdd = np.linspace(0, 0.9, 10)
    with pytest.raises(ValueError):
        value_at_supply(vdd, vdd, 0.99)


# ----------------------------------------------------------------------------
# Full-swing edges
# ----------------------------------------------------------------------------

def square(time, period, phase=0.0):
    return (np.floor((time - phase) / (period / 2)) % 2).astype(float)


def test_edges_of_a_1mhz_square_in_4us():
    time = np.linspace(0, 12e-6, 120001)
    vdd = np.full_like(time, 1.5)
    act = 1.5 * square(time, 1e-6, phase=0.25e-6)
    assert full_swing_edges(time, vdd, act, 8e-6, 12e-6) == 8


def test_inverted_square_gives_the_same_count():
    time = np.linspace(0, 12e-6, 120001)
    vdd = np.full_like(time, 1.5)
    act = 1.5 * (1 - square(time, 1e-6, phase=0.25e-6))
    assert full_swing_edges(time, vdd, act, 8e-6, 12e-6) == 8


def test_half_speed_square_gives_half():
    time = np.linspace(0, 12e-6, 120001)
    vdd = np.full_like(time, 1.5)
    act = 1.5 * square(time, 2e-6, phase=0.25e-6)
    assert full_swing_edges(time, vdd, act, 8e-6, 12e-6) == 4


def test_partial_swing_counts_nothing():
    time = np.linspace(0, 12e-6, 120001)
    vdd = np.full_like(time, 1.5)
    act = 0.3 + 0.9 * square(time, 1e-6, phase=0.25e-6)
    assert full_swing_edges(time, vdd, act, 8e-6, 12e-6) == 0


def test_empty_window_fails():
    time = np.linspace(0, 5e-6, 101)
    with pytest.raises(ValueError):
        full_swing_edges(time, np.ones_like(time), np.zeros_like(time), 8e-6, 12e-6)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def test_reads_a_written_file():
    time, values = read_wrdata(CASES / "wrdata_two_vectors.txt", ["vdd", "por_n"])
    assert list(time) == [0.0, 1e-6, 2e-6]
    assert list(values["por_n"]) == [0.0, 0.1, 1.2]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.dat", ["vdd"])


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["vdd", "por_n"])


def test_wrong_vector_count_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_two_vectors.txt", ["vdd", "vref", "por_n"])


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def test_steady_current_is_its_own_peak():
    time, _ = ramp()
    assert peak_average(time, np.full_like(time, 1.2e-6), 0.2e-6) == pytest.approx(1.2e-6)


def test_pulse_half_the_window_gives_half():
    time, _ = ramp()
    current = np.where((time >= 3e-6) & (time < 3.1e-6), 4e-6, 0.0)
    assert peak_average(time, current, 0.2e-6) == pytest.approx(2e-6, rel=0.02)


@pytest.mark.parametrize("first, second", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_larger_of_two_pulses_wins(first, second):
    time, _ = ramp()
    current = np.where((time >= 2e-6) & (time < 2.5e-6), first, 0.0)
    current = np.where((time >= 6e-6) & (time < 6.5e-6), second, current)
    assert peak_average(time, current, 0.2e-6) == pytest.approx(max(first, second))


def test_record_shorter_than_the_window_fails():
    time = np.linspace(0, 0.1e-6, 11)
    with pytest.raises(ValueError):
        peak_average(time, np.ones_like(time), 0.2e-6)
