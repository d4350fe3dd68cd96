# ----------------------------------------------------------------------------
# plot_curves.py
# Efficiency and limiter curves, with their datasheet tables
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from curve_data import (CORNERS, EFFICIENCY_FIGURES, PointFailed, clamp_run, corner_runs,
                        current_at, efficiency_points, limiter_run, netlist_sources, read_figures,
                        sweep_powers)

RUN_KEYS        = ["command", "commit", "start", "end", "minutes"]
TABLE_VDD_V     = [1.3, 1.5, 1.75, 1.8, 2.0, 2.2]
LEAST_CURRENT   = 1e-4
FIGURE_SIZE     = (6.4, 4.0)
FIGURE_DPI      = 100
CORNER_COLOURS  = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_run(path):
    """Command, commit, start, end and minutes of the run, from its run.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    run = {}
    for line in lines:
        key, _, value = line.partition(":")
        if key.strip() in RUN_KEYS and value.strip():
            run[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    float(run["minutes"])
    return run


def harvest_run(folder):
    """Efficiency of one corner of the harvest bench."""
    return read_figures(folder / "run.log", ["efficiency_pct"])["efficiency_pct"]


def require_source(sources, row, kind):
    found = sources.get(row, set())
    if found != {kind}:
        raise ValueError(f"row {row} ran on {sorted(found) or 'nothing'}, not on the {kind} alone")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom")


def plot_efficiency(path, powers, points, failures, run_name):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    for corner in CORNERS:
        settled = [power for power in powers if (corner, power) in points]
        axis.plot(settled, [points[(corner, power)]["efficiency_pct"] for power in settled],
                  marker="o", markersize=4, linewidth=1, color=CORNER_COLOURS[corner], label=corner)
        failed = [power for power in powers if (corner, power) in failures]
        if failed:
            axis.plot(failed, [0] * len(failed), linestyle="none", marker="x", markersize=7,
                      color=CORNER_COLOURS[corner], label=f"{corner}, no figure")
    axis.axvline(-13, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("available power (dBm)")
    axis.set_ylabel("efficiency (%)")
    axis.set_xlim(powers[0] - 1, powers[-1] + 1)
    axis.set_ylim(bottom=-2)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Efficiency into 240 kohm and 20 pF, extracted multiplier core", fontsize=9)
    footer(figure, run_name)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_limiter(path, limiter, clamps, run_name):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI)
    for corner in CORNERS:
        if corner not in limiter:
            continue
        _, supply, current = limiter[corner]
        shown = current > LEAST_CURRENT
        axis.semilogy(supply[shown], current[shown], linewidth=1, color=CORNER_COLOURS[corner],
                      label=corner)
        if corner in clamps:
            level = clamps[corner]
            axis.semilogy([level], [current_at(supply, current, level)], linestyle="none",
                          marker="o", markersize=5, color=CORNER_COLOURS[corner])
    axis.axvline(1.8, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("limiter current (uA)")
    axis.set_xlim(0, 2.2)
    axis.set_ylim(bottom=LEAST_CURRENT)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("Limiter current against VDD, schematic (dots: clamp level at 0 dBm)",
                   fontsize=9)
    footer(figure, run_name)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def cell(points, corner, power, name, digits):
    figures = points.get((corner, power))
    return "no figure" if figures is None else f"{figures[name]:.{digits}f}"


def document(run, folder, powers, points, failures, harvest, limiter, clamps, other_failures):
    run_name = f"{folder} (make curves, commit {run['commit']}, {run['start']})"
    lines = [
        ".. ----------------------------------------------------------------------------",
        ".. curves.rst",
        ".. Efficiency and limiter curves, written by model/plot_curves.py",
        ".. ----------------------------------------------------------------------------",
        "",
        "=====================",
        "nerith sweep curves",
        "=====================",
        "",
        "This page and its two plots are written by model/plot_curves.py from the run in "
        f"{folder}, made by ``make curves`` on commit {run['commit']} from {run['start']} to "
        f"{run['end']}. The run took {float(run['minutes']):.0f} minutes on three ngspice "
        "processes of one thread each, so it is kept out of CI.",
        "",
        "1 Efficiency against available power",
        "=====================================",
        "",
        "The efficiency comes from the extracted multiplier core (capacitance only), driven as "
        "in the harvest testbench: a 50 ohm source at 900 MHz, the L-match fitted at typical "
        "and -13 dBm and held fixed at every power and corner, 20 pF of kit MIM capacitors and "
        "a 240 kohm load. There is no limiter in this testbench, so above about -10 dBm the "
        "output rises past the 1.8 V rating of the devices. Each point is a 20 us transient "
        "from a start state scaled to the power, and the efficiency is the load power over the "
        "available power in the last 100 ns. A point gives no figure when the output has not "
        "settled to within 1% of efficiency.",
        "",
        ".. image:: efficiency.png",
        "",
        "The efficiency in percent at each power and corner is given below.",
        "",
    ]
    lines += list_table(["Power (dBm)"] + CORNERS,
                        [[f"{power:g}"] + [cell(points, corner, power, "efficiency_pct", 1)
                                           for corner in CORNERS] for power in powers],
                        [16, 14, 14, 14])
    lines += ["", "The output voltage in volts is given below.", ""]
    lines += list_table(["Power (dBm)"] + CORNERS,
                        [[f"{power:g}"] + [cell(points, corner, power, "vout_v", 3)
                                           for corner in CORNERS] for power in powers],
                        [16, 14, 14, 14])
    lines += ["", "The largest drain-source and gate-source voltages of the multiplier's "
              "transistors over the last 100 ns are given below in volts, at each corner as "
              "drain-source over gate-source.", ""]
    lines += list_table(["Power (dBm)"] + CORNERS,
                        [[f"{power:g}"] + [
                            "no figure" if (corner, power) not in points else
                            f"{points[(corner, power)]['vds_max_v']:.2f} / "
                            f"{points[(corner, power)]['vgs_max_v']:.2f}" for corner in CORNERS]
                         for power in powers],
                        [16, 14, 14, 14])
    lines += ["", "The harvest testbench ran in the same run, at -13 dBm from its own start "
              "state. The table below sets its efficiency in percent beside the sweep's.", ""]
    lines += list_table(["Testbench"] + CORNERS,
                        [["harvest"] + [f"{harvest[corner]:.2f}" if corner in harvest else "no figure"
                                        for corner in CORNERS],
                         ["efficiency_sweep"] + [cell(points, corner, -13.0, "efficiency_pct", 2)
                                                 for corner in CORNERS]],
                        [20, 14, 14, 14])

    lines += ["", "2 Limiter current against VDD",
              "==============================", "",
              "The limiter current comes from the limiter's schematic, with its estimated wire "
              "loads, on a DC sweep of VDD from 0 to 2.2 V in 10 mV steps. It is the whole "
              "current that the limiter draws from VDD. The clamp level is the highest VDD of "
              "the clamp testbench in the same run (nerith with the extracted multiplier at "
              "0 dBm, no load, from zero).",
              "", ".. image:: limiter_current.png", "",
              "The limiter current in microamperes at each VDD and corner is given below.", ""]
    table_rows = []
    for level in TABLE_VDD_V:
        row = [f"{level:g}"]
        for corner in CORNERS:
            row.append("no figure" if corner not in limiter else
                       f"{current_at(limiter[corner][1], limiter[corner][2], level):.4g}")
        table_rows.append(row)
    clamp_row = ["clamp level"]
    level_row = ["clamp level (V)"]
    for corner in CORNERS:
        if corner in clamps and corner in limiter:
            level = clamps[corner]
            level_row.append(f"{level:.3f}")
            clamp_row.append(f"{current_at(limiter[corner][1], limiter[corner][2], level):.4g}")
        else:
            level_row.append("no figure")
            clamp_row.append("no figure")
    lines += list_table(["VDD (V)"] + CORNERS, table_rows + [level_row, clamp_row], [20, 14, 14, 14])

    lines += ["", "3 Failures", "==========", ""]
    every = {**{f"efficiency_sweep {corner} {power:g} dBm": reason
                for (corner, power), reason in failures.items()}, **other_failures}
    if not every:
        lines.append(f"Every one of the {len(powers) * len(CORNERS)} efficiency points and "
                     "every limiter, clamp and harvest run gave its figures.")
    else:
        lines += ["The runs below gave no figure, and their points are missing from the plots "
                  "and tables.", ""]
        lines += list_table(["Run", "Reason"], [[name, reason] for name, reason in every.items()],
                            [30, 70])
    return "\n".join(lines) + "\n", run_name


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        print("usage: plot_curves.py RUN_FOLDER CONFIG DOC_FOLDER", file=sys.stderr)
        return 2
    folder, config, doc = Path(argv[1]), Path(argv[2]), Path(argv[3])
    run = read_run(folder / "run.txt")
    spec = folder / "spec"
    powers = sweep_powers(config)

    sources = netlist_sources(spec / "values.csv")
    require_source(sources, "efficiency_curve", "extracted")
    require_source(sources, "limiter_curve", "schematic")

    points, failures = efficiency_points(spec / "efficiency_sweep", CORNERS, powers)
    limiter, limiter_failures = corner_runs(spec / "limiter_sweep", CORNERS, limiter_run)
    clamps, clamp_failures = corner_runs(spec / "clamp", CORNERS, clamp_run)
    harvest, harvest_failures = corner_runs(spec / "harvest", CORNERS, harvest_run)
    other_failures = {**{f"limiter_sweep {corner}": reason for corner, reason in limiter_failures.items()},
                      **{f"clamp {corner}": reason for corner, reason in clamp_failures.items()},
                      **{f"harvest {corner}": reason for corner, reason in harvest_failures.items()}}

    text, run_name = document(run, folder, powers, points, failures, harvest, limiter, clamps,
                              other_failures)
    doc.mkdir(parents=True, exist_ok=True)
    plot_efficiency(doc / "efficiency.png", powers, points, failures, run_name)
    plot_limiter(doc / "limiter_current.png", limiter, clamps, run_name)
    (doc / "curves.rst").write_text(text)
    print(f"wrote {doc / 'efficiency.png'}, {doc / 'limiter_current.png'} and {doc / 'curves.rst'}")

    missed = len(failures) + len(other_failures)
    if missed:
        print(f"{missed} runs gave no figure; they are listed in {doc / 'curves.rst'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
