# ----------------------------------------------------------------------------
# test_gmid.py
# gm/ID sweep against device physics
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import gmid

THERMAL_VOLTAGE = 0.02585
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def nfet():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set for the gm/ID sweep"
    return gmid.sweep("nfet_01v8", pdk_root, lengths=[1.0])


@pytest.fixture(scope="module")
def pfet():
    return gmid.sweep("pfet_01v8", os.environ["PDK_ROOT"], lengths=[1.0])


def column(data, name):
    return data[:, gmid.COLUMNS.index(name)]


def test_weak_inversion_limit(nfet):
    # deep weak inversion: gm/ID = 1/(n VT) with n between 1.2 and 1.8
    peak = column(nfet, "gm_over_id").max()
    assert 1 / (1.8 * THERMAL_VOLTAGE) < peak < 1 / (1.2 * THERMAL_VOLTAGE)


def test_strong_inversion_falls(nfet):
    vgs = column(nfet, "vgs")
    ratio = column(nfet, "gm_over_id")
    strong = ratio[vgs >= 0.8]
    assert np.all(np.diff(strong) < 0)
    assert ratio[np.argmin(abs(vgs - 1.2))] < 8


def test_square_law_current_level(nfet):
    # 1 um long nfet_01v8 at VGS = 1.2 V carries tens of uA per um, not mA or nA
    vgs = column(nfet, "vgs")
    current = column(nfet, "id_per_um")[np.argmin(abs(vgs - 1.2))]
    assert 5e-6 < current < 1e-4


def test_pmos_sweeps_the_right_polarity(pfet):
    current = column(pfet, "id_per_um")
    vgs = column(pfet, "vgs")
    assert current[np.argmin(abs(vgs - 1.2))] > 1e3 * current[np.argmin(abs(vgs - 0.1))]


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.parse_wrdata(tmp_path / "absent.dat")


def test_garbled_sweep_output_fails():
    with pytest.raises(ValueError):
        gmid.parse_wrdata(CASES / "gmid_garbled.dat")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.kit_library(tmp_path / "nokit")
