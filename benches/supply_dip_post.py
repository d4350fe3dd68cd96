# ----------------------------------------------------------------------------
# supply_dip_post.py
# Reset figures of the supply dip run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import dip_start, fall_index, fall_supply, lowest_high_supply, read_wrdata, releases


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = read_wrdata(run_dir / "supply_dip.dat", ["vdd", "vref", "por_n", "ready"])
    vdd = waves["vdd"]
    por_n = waves["por_n"]
    start = dip_start(vdd)

    figures = releases(time, vdd, waves["vref"], por_n, start)
    print(f"releases = {figures['releases']}")
    if figures["releases"] > 0:
        print(f"release_v = {figures['release_vdd_v']:.6g}")
        print(f"vref_at_release_v = {figures['vref_at_release_v']:.6g}")
    else:
        print("error: POR_N is not released after the dip")

    try:
        asserted = fall_index(vdd, por_n, start) + 1
    except ValueError:
        print("error: POR_N never falls in the dip")
        return 0
    print(f"assert_v = {fall_supply(vdd, por_n, start):.6g}")

    # The falling trip is the reset's hysteresis, judged by the por bench, so
    # POR_N is held to 0.99 V from its assertion on.
    try:
        print(f"por_n_high_min_v = {lowest_high_supply(vdd, por_n, asserted):.6g}")
    except ValueError:
        print("error: POR_N is never high after its assertion")
    return 0


if __name__ == "__main__":
    sys.exit(main())
