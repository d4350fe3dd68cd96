# ----------------------------------------------------------------------------
# ref_startup_post.py
# Release figures of the reference ramp run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import first_high_us, peak_average, read_wrdata, releases

CURRENT_WINDOW = 0.2e-6


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = read_wrdata(run_dir / "ref_startup.dat", ["vdd", "vref", "por_n", "ready", "current"])
    figures = releases(time, waves["vdd"], waves["vref"], waves["por_n"])
    print(f"releases = {figures['releases']}")
    if figures["releases"] > 0:
        print(f"release_v = {figures['release_vdd_v']:.6g}")
        print(f"vref_at_release_v = {figures['vref_at_release_v']:.6g}")
    else:
        print("error: POR_N is never released, so there is no release figure")

    ready_us = first_high_us(time, waves["vdd"], waves["ready"])
    if ready_us is None:
        print("error: READY never rises")
    else:
        print(f"ready_us = {ready_us:.6g}")

    peak = peak_average(time, waves["current"], CURRENT_WINDOW)
    print(f"supply_peak_ua = {peak * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
