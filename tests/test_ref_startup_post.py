# ----------------------------------------------------------------------------
# test_ref_startup_post.py
# Known-answer tests of the reference ramp figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ref_startup_post


def write_run(path, vdd, vref, por_n, ready, current=None):
    time = np.linspace(0, 10e-6, len(vdd))
    if current is None:
        current = np.full_like(vdd, 1e-6)
    columns = []
    for wave in (vdd, vref, por_n, ready, current):
        columns += [time, wave]
    np.savetxt(path / "ref_startup.dat", np.column_stack(columns))


def run_main(monkeypatch, capsys, path):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    assert ref_startup_post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    errors = [line for line in lines if line.startswith("error:")]
    return figures, errors


def ramp_case(points=10001):
    vdd = np.minimum(np.linspace(0, 3.0, points), 1.5)
    vref = np.minimum(np.linspace(0, 1.2, points), 0.6)
    return vdd, vref


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_release_ready_and_reference(monkeypatch, capsys, tmp_path):
    vdd, vref = ramp_case()
    time = np.linspace(0, 10e-6, len(vdd))
    ready = np.where(time >= 4e-6, vdd, 0.0)
    por_n = np.where(time >= 6e-6, vdd, 0.0)
    write_run(tmp_path, vdd, vref, por_n, ready)
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert errors == []
    assert int(figures["releases"]) == 1
    assert float(figures["release_v"]) == pytest.approx(1.5)
    assert float(figures["vref_at_release_v"]) == pytest.approx(0.6)
    assert float(figures["ready_us"]) == pytest.approx(4.0, abs=0.002)


def test_ready_high_as_it_arms(monkeypatch, capsys, tmp_path):
    vdd, vref = ramp_case()
    write_run(tmp_path, vdd, vref, np.zeros_like(vdd), vdd.copy())
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert float(figures["ready_us"]) == pytest.approx(0.4 / 3.0 * 10, abs=0.002)
    assert int(figures["releases"]) == 0
    assert "release_v" not in figures
    assert len(errors) == 1


def test_ready_never_rising_is_an_error(monkeypatch, capsys, tmp_path):
    vdd, vref = ramp_case()
    write_run(tmp_path, vdd, vref, vdd.copy(), np.zeros_like(vdd))
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert "ready_us" not in figures
    assert errors == ["error: READY never rises"]


def test_supply_peak_over_the_window(monkeypatch, capsys, tmp_path):
    vdd, vref = ramp_case()
    time = np.linspace(0, 10e-6, len(vdd))
    current = np.where((time >= 5e-6) & (time < 5.1e-6), 5e-6, 1e-6)
    write_run(tmp_path, vdd, vref, vdd.copy(), vdd.copy(), current)
    figures, errors = run_main(monkeypatch, capsys, tmp_path)
    assert errors == []
    assert float(figures["supply_peak_ua"]) == pytest.approx(3.0, abs=0.05)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        ref_startup_post.main()


def test_short_file_fails(monkeypatch, tmp_path):
    (tmp_path / "ref_startup.dat").write_text("0 0 0 0 0 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        ref_startup_post.main()


def test_four_vector_file_fails(monkeypatch, tmp_path):
    time = np.linspace(0, 10e-6, 101)
    np.savetxt(tmp_path / "ref_startup.dat", np.column_stack([time, time] * 4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        ref_startup_post.main()
