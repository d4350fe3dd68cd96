# ----------------------------------------------------------------------------
# startup_post.py
# Release and activity figures of the start-up run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import full_swing_edges, read_wrdata, release_indices, releases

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

    # READY is armed like the release count, so a flag already high counts
    ready = release_indices(waves["vdd"], waves["ready"])
    if len(ready) == 0:
        print("error: READY never rises")
    else:
        figures["ready_us"] = time[ready[0]] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
