# ----------------------------------------------------------------------------
# startup_post.py
# Release and activity figures of the start-up run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import first_high_us, full_swing_edges, read_wrdata, releases

ACTIVITY_START = 8e-6
ACTIVITY_STOP  = 12e-6


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, waves = read_wrdata(run_dir / "startup.dat", ["vdd", "vref", "por_n", "act", "ready"])
    if time[-1] < ACTIVITY_STOP * 0.999:
        raise ValueError(f"the run stops at {time[-1]:.3g} s, before {ACTIVITY_STOP} s")
    figures = releases(time, waves["vdd"], waves["vref"], waves["por_n"])
    figures["act_edges"] = full_swing_edges(time, waves["vdd"], waves["act"],
                                            ACTIVITY_START, ACTIVITY_STOP)

    ready_us = first_high_us(time, waves["vdd"], waves["ready"])
    if ready_us is None:
        print("error: READY never rises")
    else:
        figures["ready_us"] = ready_us
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
