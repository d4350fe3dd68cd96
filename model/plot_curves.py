# ----------------------------------------------------------------------------
# plot_curves.py
# Efficiency and limiter curves, with their datasheet tables
# ----------------------------------------------------------------------------

import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from curve_data import (CORNERS, clamp_run, corner_runs, current_at, efficiency_points, limiter_run,
                        netlist_sources, read_figures, sweep_powers)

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


def require_source(sources, rows, kind):
    """The first of rows that signoff tabled must have run on kind alone.

    signoff leaves a row out of values.csv when any of its runs gave no value,
    so the harvest row of the same run, on the same multiplier, stands in for
    an efficiency curve with a failed point."""
    row = next((row for row in rows if row in sources), None)
    if row is None:
        raise ValueError(f"none of {', '.join(rows)} is in values.csv")
    if sources[row] != {kind}:
        raise ValueError(f"row {row} ran on {sorted(sources[row])}, not on the {kind} alone")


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
    axis.set_xticks(powers)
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

def simple_table(header, rows):
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def paragraph(text):
    return textwrap.fill(text, width=78, break_on_hyphens=False)


def figure_cell(figures, name, digits):
    return "no figure" if figures is None else f"{figures[name]:.{digits}f}"


def power_table(powers, points, name, digits):
    rows = [[f"{power:g}"] + [figure_cell(points.get((corner, power)), name, digits)
                              for corner in CORNERS] for power in powers]
    return simple_table(["Power (dBm)"] + CORNERS, rows)


def device_table(powers, points):
    rows = []
    for power in powers:
        row = [f"{power:g}"]
        for corner in CORNERS:
            figures = points.get((corner, power))
            row.append("no figure" if figures is None else
                       f"{figures['vds_max_v']:.2f} / {figures['vgs_max_v']:.2f}")
        rows.append(row)
    return simple_table(["Power (dBm)"] + CORNERS, rows)


def limiter_table(limiter):
    rows = []
    for level in TABLE_VDD_V:
        row = [f"{level:g}"]
        for corner in CORNERS:
            row.append("no figure" if corner not in limiter else
                       f"{current_at(limiter[corner][1], limiter[corner][2], level):.4g}")
        rows.append(row)
    return simple_table(["VDD (V)"] + CORNERS, rows)


def clamp_table(limiter, clamps):
    rows = []
    for corner in CORNERS:
        row = [corner]
        if corner in clamps:
            row.append(f"{clamps[corner]:.3f}")
        else:
            row.append("no figure")
        if corner in clamps and corner in limiter:
            row.append(f"{current_at(limiter[corner][1], limiter[corner][2], clamps[corner]):.4g}")
        else:
            row.append("no figure")
        rows.append(row)
    return simple_table(["Corner", "Clamp level (V)", "Limiter current (uA)"], rows)


def document(run, folder, powers, points, failures, harvest, limiter, clamps, other_failures):
    run_name = f"{folder} (make curves, commit {run['commit']}, {run['start']})"
    banner = [
        ".. ----------------------------------------------------------------------------",
        ".. curves.rst",
        ".. Efficiency and limiter curves, written by model/plot_curves.py",
        ".. ----------------------------------------------------------------------------",
    ]
    lines = banner + [
        "",
        "=====================",
        "nerith sweep curves",
        "=====================",
        "",
        paragraph(
            "This page and its two plots are written by model/plot_curves.py from the run in "
            f"{folder}, made by ``make curves`` from {run['start']} to {run['end']} on the "
            f"decks, cells and layout script of commit {run['commit']}. The run took "
            f"{float(run['minutes']):.0f} minutes on three ngspice processes of one thread "
            "each, so it is kept out of CI. Its command was "
            f"``{run['command']}``."),
        "",
        "1 Efficiency against available power",
        "=====================================",
        "",
        paragraph(
            "The efficiency comes from the extracted multiplier core (capacitance only), "
            "driven as in the harvest testbench: a 50 ohm source at 900 MHz, the L-match "
            "fitted at typical and -13 dBm and held fixed at every power and corner, 20 pF of "
            "kit MIM capacitors and a 240 kohm load. Each point is a transient from a start "
            "state scaled to the power, run longer at the low powers, where the output settles "
            "slowest. The efficiency is the load power over the available power in the last "
            "100 ns. A point gives no figure when the output "
            "has still to move far enough to change its efficiency by more than 1% of its "
            "value, as judged from the decay of the output over the last 2 us."),
        "",
        ".. image:: efficiency.png",
        "",
        "The efficiency in percent at each power and corner is given below.",
        "",
    ]
    lines += power_table(powers, points, "efficiency_pct", 1)
    lines += ["", "The output voltage in volts is given below.", ""]
    lines += power_table(powers, points, "vout_v", 3)
    lines += ["", paragraph(
        "The testbench holds no limiter, so the output and the device voltages keep rising "
        "with power. The largest drain-source and gate-source voltages of the multiplier's "
        "transistors over the last 100 ns are given below in volts (drain-source / "
        "gate-source). Where they pass 1.8 V the devices are outside their rating, and the "
        "efficiency there says only what the models give."), ""]
    lines += device_table(powers, points)
    lines += ["", paragraph(
        "The harvest testbench ran in the same run at -13 dBm. It starts every corner from "
        "the state that its output settles to at tt and runs for 5 us, whereas a sweep "
        "point gives a figure only once its output has settled, so the two differ where a "
        "corner moves the output away from that state. The efficiency of both in percent "
        "is given below."), ""]
    harvest_row = ["harvest"] + [f"{harvest[corner]:.2f}" if corner in harvest else "no figure"
                                 for corner in CORNERS]
    sweep_row = ["efficiency_sweep"] + [figure_cell(points.get((corner, -13.0)), "efficiency_pct", 2)
                                        for corner in CORNERS]
    lines += simple_table(["Testbench"] + CORNERS, [harvest_row, sweep_row])

    lines += ["", "2 Limiter current against VDD", "==============================", "",
              paragraph(
                  "The limiter current comes from the limiter's schematic, with its estimated "
                  "wire loads, on a DC sweep of VDD from 0 to 2.2 V in 10 mV steps. It is the "
                  "whole current that the limiter draws from VDD."),
              "", ".. image:: limiter_current.png", "",
              "The limiter current in microamperes at each VDD and corner is given below.", ""]
    lines += limiter_table(limiter)
    lines += ["", paragraph(
        "The clamp level is the highest VDD of the clamp testbench in the same run, nerith "
        "with the extracted multiplier at 0 dBm with no load, from zero. The table below gives "
        "it with the limiter current of the sweep at that VDD."), ""]
    lines += clamp_table(limiter, clamps)

    lines += ["", "3 Failures", "==========", ""]
    every = {**{f"efficiency_sweep {corner} {power:g} dBm": reason
                for (corner, power), reason in failures.items()}, **other_failures}
    if not every:
        lines.append(paragraph(
            f"Every one of the {len(powers) * len(CORNERS)} efficiency points and every "
            "limiter, clamp and harvest run gave its figures."))
    else:
        lines += [paragraph("The runs below gave no figure, and their points are missing from "
                            "the plots and tables."), ""]
        lines += simple_table(["Run", "Reason"], [[name, reason] for name, reason in every.items()])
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
    require_source(sources, ["efficiency_curve", "efficiency"], "extracted")
    require_source(sources, ["limiter_curve"], "schematic")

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
        print(f"runs without a figure: {missed}, listed in {doc / 'curves.rst'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
