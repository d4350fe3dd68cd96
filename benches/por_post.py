# ----------------------------------------------------------------------------
# por_post.py
# Reset thresholds of the slow supply sweep
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import read_wrdata, release_indices, value_at_supply

FLOOR_VDD_V = 0.99


def assert_vdd(vdd, por_n, start):
    """VDD where POR_N first falls through VDD/2 after sample start."""
    margin = por_n - vdd / 2
    falling = np.flatnonzero((margin[start:-1] > 0) & (margin[start + 1:] <= 0)) + start
    if len(falling) == 0:
        raise ValueError("POR_N never falls through VDD/2 after the release")
    index = falling[0]
    share = margin[index] / (margin[index] - margin[index + 1])
    return vdd[index] + share * (vdd[index + 1] - vdd[index])


def thresholds(vdd, por_n):
    """Release count, release and assertion VDD, and hysteresis."""
    indices = release_indices(vdd, por_n)
    if len(indices) == 0:
        raise ValueError("POR_N is never released")
    first = indices[0]
    release_v = vdd[first]
    assert_v = assert_vdd(vdd, por_n, first)
    return {"releases": len(indices),
            "release_v": release_v,
            "assert_v": assert_v,
            "hysteresis_mv": 1000 * (release_v - assert_v)}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, waves = read_wrdata(run_dir / "por.dat", ["vdd", "vref", "por_n"])
    for name, value in thresholds(waves["vdd"], waves["por_n"]).items():
        print(f"{name} = {value:.6g}")
    vref = value_at_supply(waves["vdd"], waves["vref"], FLOOR_VDD_V)
    print(f"vref_at_0v99_v = {vref:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
