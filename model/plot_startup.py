# ----------------------------------------------------------------------------
# plot_startup.py
# VDD, VREF and POR_N of the start-up run
# ----------------------------------------------------------------------------

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import read_wrdata


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_startup.py startup.dat OUT.png [TITLE]", file=sys.stderr)
        return 2
    time, waves = read_wrdata(argv[1], ["vdd", "vref", "por_n", "act", "ready"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    time_us = time * 1e6
    axis.plot(time_us, waves["vdd"], label="VDD", linewidth=0.8)
    axis.plot(time_us, waves["vref"], label="VREF", linewidth=0.8)
    axis.plot(time_us, waves["ready"], label="READY", linewidth=0.8)
    axis.plot(time_us, waves["por_n"], label="POR_N", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(time_us[0], time_us[-1])
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    if len(argv) == 4:
        axis.set_title(textwrap.fill(argv[3], 100), fontsize=8)
    figure.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
