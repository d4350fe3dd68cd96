# ----------------------------------------------------------------------------
# test_por_post.py
# Known-answer tests of the reset threshold measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import por_post
from por_post import assert_vdd, thresholds

CASES = Path(__file__).resolve().parent / "cases"


def sweep(release=1.08, reassert=1.01, step=0.001):
    up = np.arange(0, 1.8 + step / 2, step)
    vdd = np.concatenate([up, up[::-1][1:], up[1:]])
    rising = np.concatenate([[True], np.diff(vdd) > 0])
    released = np.where(rising, vdd >= release - 1e-9, vdd >= reassert - 1e-9)
    return vdd, np.where(released, vdd, 0.0)


# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

def test_release_and_assertion_on_a_sweep():
    vdd, por_n = sweep()
    figures = thresholds(vdd, por_n)
    assert figures["releases"] == 2
    assert figures["release_v"] == pytest.approx(1.08, abs=0.002)
    assert figures["assert_v"] == pytest.approx(1.01, abs=0.002)
    assert figures["hysteresis_mv"] == pytest.approx(70, abs=3)


def test_negative_hysteresis_keeps_its_sign():
    vdd, por_n = sweep(release=1.05, reassert=1.10)
    figures = thresholds(vdd, por_n)
    assert figures["hysteresis_mv"] < -20


def test_assertion_is_searched_after_the_release_only():
    vdd, por_n = sweep()
    first_release = np.flatnonzero(vdd >= 1.08)[0]
    assert assert_vdd(vdd, por_n, first_release) == pytest.approx(1.01, abs=0.002)


def test_no_release_fails():
    vdd, _ = sweep()
    with pytest.raises(ValueError):
        thresholds(vdd, np.zeros_like(vdd))


def test_no_assertion_fails():
    vdd, _ = sweep()
    first_release = np.flatnonzero(vdd >= 1.08)[0]
    held = np.where(np.arange(len(vdd)) >= first_release, 1.8, 0.0)
    with pytest.raises(ValueError):
        thresholds(vdd, held)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_main_reads_the_case_file(monkeypatch, capsys, tmp_path):
    (tmp_path / "por.dat").write_text((CASES / "por_sweep.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert por_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["releases"]) == 2
    assert float(printed["release_v"]) == pytest.approx(1.08, abs=0.006)
    assert float(printed["hysteresis_mv"]) == pytest.approx(70, abs=6)
    assert float(printed["vref_at_0v99_v"]) == pytest.approx(0.6, abs=0.001)


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        por_post.main()


def test_garbled_file_fails(monkeypatch, tmp_path):
    (tmp_path / "por.dat").write_text((CASES / "por_truncated.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        por_post.main()
