# ----------------------------------------------------------------------------
# plot_vref.py
# VREF against temperature, bandgap and model
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = ("temperature_c", "vref_bandgap_v", "vref_model_v")


def read_table(path):
    """Temperature, bandgap VREF and model VREF from one corner's CSV."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path} does not start with the header {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split(",")]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line") from None
        if len(row) != 3:
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected 3")
        rows.append(row)
    table = np.array(rows)
    if len(table) < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path} holds fewer than two rows, or values out of order")
    return table


def corner_tables(run_dir):
    """The three corners' tables of a model run, from a signoff run or sim folder."""
    return {corner: read_table(Path(run_dir) / "spec" / "model" / corner / "vref_temperature.csv")
            for corner in CORNERS}


def plot(tables, title, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, table in tables.items():
        line, = axis.plot(table[:, 0], 1e3 * table[:, 1], linewidth=1.0, marker=".", markersize=3,
                          label=f"{corner}, bandgap")
        axis.plot(table[:, 0], 1e3 * table[:, 2], linewidth=1.0, linestyle="--", color=line.get_color(),
                  label=f"{corner}, model")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_vref.py RUN_DIR OUT.png [TITLE]", file=sys.stderr)
        return 2
    try:
        tables = corner_tables(argv[1])
    except ValueError as error:
        print(f"plot_vref: {error}", file=sys.stderr)
        return 1
    title = argv[3] if len(argv) == 4 else f"VREF over temperature, schematic and model, run {argv[1]}"
    plot(tables, title, argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
