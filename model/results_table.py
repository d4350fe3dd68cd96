# ----------------------------------------------------------------------------
# results_table.py
# README results table from a sign-off run
# ----------------------------------------------------------------------------

import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN   = "<!-- results begin: written by model/results_table.py -->"
END     = "<!-- results end -->"


def read_values(spec_dir):
    """Figures of each row at each place, from signoff's values.csv."""
    path = spec_dir / "values.csv"
    rows = defaultdict(lambda: defaultdict(list))
    units, sources = {}, {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            where = line["where"]
            corner = next((c for c in CORNERS if where == c or where.startswith(c + " ")
                           or where.startswith(c + "_")), None)
            if corner is None:
                raise ValueError(f"{path}: unknown place {where!r}")
            rows[line["row"]][corner].append(float(line["value"]))
            units[line["row"]] = line["unit"]
            sources[line["row"]] = line["netlist"]
    return rows, units, sources


def bench_minutes(spec_dir):
    """Longest wall time of one run of each bench, from its run folder's files."""
    minutes = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        longest = 0.0
        for run in (p for p in bench.iterdir() if p.is_dir()):
            start = run / "run.log.cmd"
            ends = [run / name for name in ("run.log", "post.log") if (run / name).exists()]
            if start.exists() and ends:
                longest = max(longest, max(e.stat().st_mtime for e in ends) - start.stat().st_mtime)
        minutes[bench.name] = longest / 60
    return minutes


def figure_text(values):
    if not values:
        return "-"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(spec_dir, run_name, pending):
    rows, units, sources = read_values(spec_dir)
    lines = [f"The figures below come from the sign-off run {run_name}, on the schematic of every "
             "block (no block is drawn yet). A row with several runs at a corner (ramps, supplies, "
             "mismatch samples) gives their range. A dash means no value at that corner, because the "
             "row is judged at tt alone or because its run gave no value. The state says whether the "
             "row stands on the pending list.",
             "",
             "| Row | Unit | tt | ss_cold | ff_hot | Source | State |",
             "|---|---|---|---|---|---|---|"]
    for key in pending:
        name = key.split(":")[-1]
        if key.startswith("nerith:spec:") and name not in rows:
            rows[name] = {}
            units[name] = ""
            sources[name] = "not measured"
    for name in sorted(rows):
        state = "pending" if f"nerith:spec:{name}" in pending else "not pending"
        cells = [figure_text(rows[name].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {name} | {units[name]} | " + " | ".join(cells)
                     + f" | {sources[name]} | {state} |")
    lines += ["", "Each bench's longest single run in that run, at one ngspice thread:", "",
              "| Bench | Minutes |", "|---|---|"]
    for bench, minutes in bench_minutes(spec_dir).items():
        lines.append(f"| {bench} | {minutes:.1f} |")
    return "\n".join(lines)


def main():
    spec_dir, run_name, readme, pending_path = (Path(sys.argv[1]), sys.argv[2],
                                                 Path(sys.argv[3]), Path(sys.argv[4]))
    pending = {line.split()[0] for line in pending_path.read_text().splitlines() if line.strip()}
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n\n" + table(spec_dir, run_name, pending) + "\n\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
