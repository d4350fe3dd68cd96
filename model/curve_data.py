# ----------------------------------------------------------------------------
# curve_data.py
# Figures and curves read from the sweep run folders
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import read_wrdata

CORNERS            = ["tt", "ss_cold", "ff_hot"]
EFFICIENCY_FIGURES = ["efficiency_pct", "vout_v", "settle_pct", "reflected_pct",
                      "match_loss_pct", "vds_max_v", "vgs_max_v"]
LIMITER_FIGURES    = ["ishunt_1v3_ua", "ishunt_1v5_ua", "ishunt_1v75_ua", "ishunt_1v8_ua",
                      "ishunt_2v2_ua"]
CLAMP_FIGURES      = ["vdd_max_v"]
LIMITER_STEP_V     = 0.01
LIMITER_TOP_V      = 2.2
SOURCES            = {"schematic": "schematic", "configured": "extracted"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
OUTPUT_LINE = re.compile(r"^\s*out_last\s*=\s*(\S+)\s+from=")
ERROR_LINE  = re.compile(r"^\s*error:\s*(.*?)\s*$", re.IGNORECASE)


class PointFailed(Exception):
    """A sweep point that ran but gave no figures, with the deck's reason."""


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def read_figures(path, names):
    """Figures printed as 'name = number' in a run log.

    Every name must be printed once as one finite number. A deck that printed
    an error line and none of the names raises PointFailed with its reason.
    Anything else that is missing or unreadable raises ValueError."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read run log {path}: {error}") from error

    figures = {}
    errors = []
    for line in lines:
        error = ERROR_LINE.match(line)
        if error:
            errors.append(error.group(1))
            continue
        figure = FIGURE_LINE.match(line)
        if not figure or figure.group(1) not in names:
            continue
        name, text = figure.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {text}")
        if name in figures:
            raise ValueError(f"{path}: {name} is printed twice")
        figures[name] = value

    if errors and not figures:
        raise PointFailed("; ".join(errors))
    if errors:
        raise ValueError(f"{path} holds figures and errors: {'; '.join(errors)}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Configuration and signoff tables
# ----------------------------------------------------------------------------

def sweep_powers(config, row="efficiency_curve"):
    """Available powers in dBm of the efficiency row's sweep, as written there."""
    try:
        data = tomllib.loads(Path(config).read_text())
        spec = next(entry for entry in data.get("spec", []) if entry["name"] == row)
        powers = list(spec["at"]["p_dbm"])
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError) as error:
        raise ValueError(f"{config} gives no p_dbm sweep for {row}: {error!r}") from error
    if not all(isinstance(power, (int, float)) and not isinstance(power, bool) for power in powers):
        raise ValueError(f"{config}: the powers of {row} must be numbers")
    if not powers or powers != sorted(set(powers)):
        raise ValueError(f"{config}: the powers of {row} must rise without repeats")
    return powers


def netlist_sources(path):
    """Netlist kind (extracted or schematic) of each row in spec/values.csv."""
    sources = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise ValueError(f"{path} has columns {reader.fieldnames}")
            for line in reader:
                sources.setdefault(line["row"], set()).add(SOURCES[line["netlist"]])
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    except KeyError as error:
        raise ValueError(f"{path} names an unknown netlist kind {error}") from error
    return sources


# ----------------------------------------------------------------------------
# Limiter sweep
# ----------------------------------------------------------------------------

def limiter_curve(path):
    """VDD and limiter current (uA) of a 0 to 2.2 V sweep in 10 mV steps."""
    supply, waves = read_wrdata(path, ["current_ua"])
    points = round(LIMITER_TOP_V / LIMITER_STEP_V) + 1
    grid = np.linspace(0, LIMITER_TOP_V, points)
    if len(supply) != points or np.max(np.abs(supply - grid)) > LIMITER_STEP_V / 100:
        raise ValueError(f"{path} is not a 0 to {LIMITER_TOP_V} V sweep in {LIMITER_STEP_V} V steps")
    return supply, waves["current_ua"]


def current_at(supply, current, level):
    """Limiter current at one VDD, interpolated on a rising sweep."""
    if level < supply[0] or level > supply[-1]:
        raise ValueError(f"{level} V lies outside the sweep")
    return float(np.interp(level, supply, current))


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def point_folder(bench_folder, corner, power):
    """Folder of one sweep point, as signoff names it from the configuration.

    signoff writes the power as the TOML gave it, so -13 is tt_p_dbm_-13 and
    -13.0 is tt_p_dbm_-13.0."""
    return Path(bench_folder) / f"{corner}_p_dbm_{power}"


def last_output(path):
    """Output voltage of a point's last 100 ns, from its measure line, or None."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return None
    for line in lines:
        match = OUTPUT_LINE.match(line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                return None
            return value if math.isfinite(value) else None
    return None


def efficiency_points(bench_folder, corners, powers):
    """Figures of every corner and power, and the reason of each that failed.

    An unsettled point's reason also gives the output it had reached."""
    points = {}
    failures = {}
    for corner in corners:
        for power in powers:
            log = point_folder(bench_folder, corner, power) / "run.log"
            try:
                points[(corner, float(power))] = read_figures(log, EFFICIENCY_FIGURES)
            except PointFailed as error:
                output = last_output(log)
                reached = "" if output is None else f" (output at {output:.4g} V at the end)"
                failures[(corner, float(power))] = f"{error}{reached}"
            except ValueError as error:
                failures[(corner, float(power))] = str(error)
    return points, failures


def corner_runs(bench_folder, corners, reader):
    """reader(corner folder) at every corner, and the reason of each that failed."""
    results = {}
    failures = {}
    for corner in corners:
        try:
            results[corner] = reader(Path(bench_folder) / corner)
        except (PointFailed, ValueError) as error:
            failures[corner] = str(error)
    return results, failures


def limiter_run(folder):
    """Figures and curve of one corner of the limiter sweep."""
    figures = read_figures(folder / "run.log", LIMITER_FIGURES)
    supply, current = limiter_curve(folder / "limiter_sweep.dat")
    return figures, supply, current


def clamp_run(folder):
    """Highest VDD of one corner of the clamp bench."""
    return read_figures(folder / "run.log", CLAMP_FIGURES)["vdd_max_v"]
