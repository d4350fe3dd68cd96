# ----------------------------------------------------------------------------
# ref_startup_post.py
# Release figures of the reference ramp run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import read_wrdata, releases


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = read_wrdata(run_dir / "ref_startup.dat", ["vdd", "vref", "por_n", "ready"])
    figures = releases(time, waves["vdd"], waves["vref"], waves["por_n"])
    print(f"releases = {figures['releases']}")
    if figures["releases"] > 0:
        print(f"release_v = {figures['release_vdd_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
