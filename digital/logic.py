#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py
# Icarus runs of core_load, RTL and gates
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Benches and their results
# ----------------------------------------------------------------------------

BENCHES = {
    "core_load_tb":       ("samples", "running_samples", "mismatches"),
    "core_load_reset_tb": ("samples", "running_samples", "unknown_outputs"),
}

TOOLS = ("iverilog", "vvp", "yosys")


def read_counts(text, bench):
    """Counts a testbench printed, checked for its end marker and coverage."""
    lines = text.splitlines()
    if f"{bench} end" not in (line.strip() for line in lines):
        raise ValueError(f"{bench} did not reach its end marker")

    counts = {}
    for name in BENCHES[bench]:
        pattern = re.compile(rf"^{bench} {name}\s+(\S+)\s*$")
        found = [match.group(1) for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            raise ValueError(f"{bench} printed {name} {len(found)} times")
        if not found[0].isdigit():
            raise ValueError(f"{bench} printed {name} as {found[0]!r}")
        counts[name] = int(found[0])

    if counts["samples"] == 0 or counts["running_samples"] == 0:
        raise ValueError(f"{bench} sampled no running output")
    return counts


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def synthesise(out_dir, kit):
    synth_dir = out_dir / "synth"
    synth_dir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       LIBERTY=str(kit / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                       OUT_DIR=str(synth_dir), TMPDIR="/tmp")
    run(["yosys", "-q", "-c", "digital/synth.tcl"], synth_dir / "synth.log",
        env=environment, cwd=ROOT)
    netlist = synth_dir / "core_load.v"
    if not netlist.is_file():
        raise RuntimeError(f"synthesis wrote no {netlist}")
    return netlist


def simulate(out_dir, kit, design, view, bench):
    models = kit / "verilog"
    name = f"{view}.{bench}"
    image = out_dir / f"{name}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", bench, "-o", str(image),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(design),
         str(ROOT / "digital" / "core_load_model.sv"), str(ROOT / "digital" / f"{bench}.sv")],
        out_dir / f"{name}.compile.log")
    text = run(["vvp", "-n", str(image)], out_dir / f"{name}.log", cwd=out_dir)
    return read_counts(text, bench)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.out:
        print("error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    out_dir = Path(arguments.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"error: not found: {' '.join(missing)}", file=sys.stderr)
        return 1
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    for model in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (kit / "verilog" / model).is_file():
            print(f"error: no cell model {kit / 'verilog' / model}", file=sys.stderr)
            return 1

    try:
        designs = {"rtl": ROOT / "digital" / "core_load.sv",
                   "gates": synthesise(out_dir, kit)}
        totals = {"mismatches": 0, "unknown_outputs": 0}
        for view, design in designs.items():
            for bench in BENCHES:
                counts = simulate(out_dir, kit, design, view, bench)
                print(f"{view} {bench}: " + ", ".join(f"{value} {name}"
                                                      for name, value in counts.items()))
                for name in totals:
                    totals[name] += counts.get(name, 0)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
