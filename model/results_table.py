# ----------------------------------------------------------------------------
# results_table.py
# README results table from a sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN   = "<!-- results begin: written by model/results_table.py -->"
END     = "<!-- results end -->"
SOURCES = {"schematic": "schematic", "configured": "extracted"}

# benches whose figures come from elsewhere than a netlist simulation
BENCH_SOURCES = {"model": "model against schematic", "logic": "RTL and gates in Icarus", "flow": "routed layout"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows.update(read_rows(included))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_report(run_dir):
    """Verdict and the state of each spec item, from signoff's report.json."""
    path = Path(run_dir) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"cannot read the spec check of {path}: {error!r}") from error
    states = {}
    for item in items:
        state = "pending" if "pending" in item else item["status"]
        states[item["name"]] = state
    return verdict, states


def corner_of(where):
    corner = next((name for name in CORNERS if where == name or where.startswith(name + " ")
                   or where.startswith(name + ",") or where.startswith(name + "/")), None)
    if corner is None:
        raise ValueError(f"unknown place {where!r}")
    return corner


def read_values(run_dir):
    """Figures of each row at each corner, from signoff's spec/values.csv."""
    path = Path(run_dir) / "spec" / "values.csv"
    values = defaultdict(lambda: defaultdict(list))
    sources = defaultdict(set)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path} has columns {reader.fieldnames}")
        for line in reader:
            values[line["row"]][corner_of(line["where"])].append(float(line["value"]))
            sources[line["row"]].add(SOURCES[line["netlist"]])
    return values, sources


def bench_seconds(run_dir):
    """Longest wall time of one run of each bench, from its run folder's files."""
    seconds = {}
    for bench in sorted(p for p in (Path(run_dir) / "spec").iterdir() if p.is_dir()):
        longest = 0.0
        # decks leave run.log.cmd, command benches command.log.cmd
        for pattern, names in (("run.log.cmd", ("run.log", "post.log")), ("command.log.cmd", ("command.log",))):
            for start in bench.rglob(pattern):
                ends = [start.parent / name for name in names if (start.parent / name).exists()]
                if ends:
                    longest = max(longest, max(e.stat().st_mtime for e in ends) - start.stat().st_mtime)
        seconds[bench.name] = longest
    return seconds


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "printed only"


def figure_text(numbers):
    if not numbers:
        return "-"
    low, high = min(numbers), max(numbers)
    if len(numbers) == 1 or f"{low:.4g}" == f"{high:.4g}":
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def duration_text(seconds):
    return f"{seconds / 60:.1f} min" if seconds >= 60 else f"{seconds:.0f} s"


def collect(run_dir, config):
    """Verdict, and each row's limit, figures at each corner, source and state."""
    rows = read_rows(config)
    verdict, states = read_report(run_dir)
    values, sources = read_values(run_dir)
    records = []
    for name, row in rows.items():
        bench = row["figure"].split(".", 1)[0]
        if bench in BENCH_SOURCES and values[name]:
            source = BENCH_SOURCES[bench]
        else:
            source = ", ".join(sorted(sources[name])) or "no value"
        records.append({
            "name":    name,
            "about":   row.get("about", ""),
            "limit":   limit_text(row),
            "unit":    row.get("unit", ""),
            "figures": [figure_text(values[name].get(corner, [])) for corner in CORNERS],
            "source":  source,
            "state":   "stretch" if row.get("stretch") else states.get(name, "not judged"),
        })
    return verdict, records


def table(run_dir, run_name, config):
    verdict, records = collect(run_dir, config)
    lines = [f"The table below was written by model/results_table.py from {run_name}, whose verdict "
             f"was SIGNOFF {verdict}. Where a row has several runs at a corner (ramps, supplies, "
             "mismatch samples) the range is given. A dash means no value at that corner, because "
             "the row is judged at tt alone or because its run gave none. The source is the "
             "extracted layout where every block of the bench is drawn (the multiplier alone), "
             "and the schematic otherwise, with the multiplier extracted wherever it takes part.",
             "",
             "| Row | Limit | Unit | tt | ss_cold | ff_hot | Source | State |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['name']} | {record['limit']} | {record['unit']} | "
                     + " | ".join(record["figures"]) + f" | {record['source']} | {record['state']} |")
    lines += ["", "Each bench's longest single run in that sign-off run, at one ngspice thread, "
              "is given below.", "", "| Bench | Longest run |", "|---|---|"]
    for bench, seconds in bench_seconds(run_dir).items():
        lines.append(f"| {bench} | {duration_text(seconds)} |")
    return "\n".join(lines)


def replace_between(path, begin, end, body):
    """Write body between two marker lines of a document, keeping the rest."""
    text = Path(path).read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{path} has no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(head + begin + "\n\n" + body + "\n\n" + end + tail)


def main(argv):
    if len(argv) != 5:
        print("usage: results_table.py RUN_DIR RUN_NAME CONFIG README", file=sys.stderr)
        return 2
    run_dir, run_name, config, readme = Path(argv[1]), argv[2], Path(argv[3]), Path(argv[4])
    if not run_name.strip():
        raise ValueError("the run must be named")
    replace_between(readme, BEGIN, END, table(run_dir, run_name, config))
    print(f"wrote the results table of {run_dir} into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
