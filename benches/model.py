# ----------------------------------------------------------------------------
# model.py
# VREF model against the bandgap, with its error budget
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import reference as ref

TEMPERATURES    = np.array([0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70], dtype=float)
SWEEP_CELSIUS   = np.arange(0, 71, dtype=float)
EMITTER_SWEEP   = (0.25, 0.95, 1e-3)
GATE_SPAN       = (0.95, 0.15, 1e-3)     # below VDD
SOURCE_DRAINS   = (0.40, 0.60, 0.80)
DIFF_SWEEP      = (-6e-3, 6e-3, 0.05e-3)
CM_SWEEP        = (0.45, 0.80, 0.05)
OTA_LOADS       = ("bare", "loaded")
TRANSFER_POINTS = 121                    # 10 Hz to 10 MHz, 20 a decade
SAMPLES         = 40
PARALLEL_RUNS   = 3

# bias of the resistor decks, near the core's own levels
R1_VOLTS     = 0.62
R0_VOLTS     = (0.655, 0.600)
R2_VOLTS     = 0.60
FILTER_VOLTS = (0.61, 0.60)

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
"""

FAILURE = re.compile(r"^.*(\berror\b|simulation\(s\) aborted|timestep too small|singular matrix"
                     r"|no convergence|could not find a valid modelname).*$",
                     re.IGNORECASE | re.MULTILINE)

# The temperature sweeps of the bandgap often fall back on gmin stepping, which
# can warn of a singular matrix on its way. Every point of those sweeps is
# judged by its supply current, READY and the other sweep instead.
SWEEP_FAILURE = re.compile(r"^.*(\berror\b|simulation\(s\) aborted|no convergence"
                           r"|could not find a valid modelname).*$",
                           re.IGNORECASE | re.MULTILINE)


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def sweep_text(start, stop, step):
    return f"{start:.6g} {stop:.6g} {step:.6g}"


def tag(celsius):
    return f"t{int(round(celsius * 10)):04d}"


def gate_sweep(supply):
    return (supply - GATE_SPAN[0], supply - GATE_SPAN[1], GATE_SPAN[2])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def resistor(name, plus, minus, body, size):
    return f"{name} {plus} {minus} {body} {ref.RESISTOR} w={size.w} l={size.l}"


def mos(name, drain, gate, source, body, device):
    return f"{name} {drain} {gate} {source} {body} {device.model} {device.geometry()}"


def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def temperature_loop(steps):
    lines = []
    for celsius in TEMPERATURES:
        lines.append(f"option temp={celsius:g}")
        lines += [step.format(tag=tag(celsius)) for step in steps]
        lines.append("destroy all")
    return lines


def devices_deck(header, netlist, supply):
    lines = [preamble("model devices: pnp, resistors and reset input over temperature", header, netlist),
             "vemit emitter 0 dc 0.6",
             f"xpnp 0 0 emitter {ref.PNP}",
             f"vr1 r1_top 0 dc {R1_VOLTS}",
             resistor("xr1", "r1_top", "0", "0", ref.R1),
             f"vr0_top r0_top 0 dc {R0_VOLTS[0]}",
             f"vr0_bottom r0_bottom 0 dc {R0_VOLTS[1]}",
             resistor("xr0", "r0_top", "r0_bottom", "0", ref.R0),
             f"vr2 r2_top 0 dc {R2_VOLTS}",
             resistor("xr2", "r2_top", "0", "0", ref.R2),
             f"vfilter_top filter_top 0 dc {FILTER_VOLTS[0]}",
             f"vfilter_bottom filter_bottom 0 dc {FILTER_VOLTS[1]}",
             resistor("xfilter", "filter_top", "filter_bottom", "0", ref.R_FILTER),
             f"vreset_gate reset_gate 0 dc {R2_VOLTS}",
             f"vreset_drain reset_drain 0 dc {supply - 0.3:.4g}",
             "vreset_source reset_source 0 dc 0.2",
             mos("xreset", "reset_drain", "reset_gate", "reset_source", "0", ref.RESET_INPUT),
             ".control"]
    lines += temperature_loop([f"dc vemit {sweep_text(*EMITTER_SWEEP)}",
                               "wrdata devices_{tag}.dat i(vemit) i(vr1) i(vr0_top) i(vr2) "
                               "i(vfilter_top) i(vreset_gate)"])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def source_deck(header, netlist, supply):
    """A source drawn as sources a and b, and one drawn as the ref source, on one gate."""
    lines = [preamble("model sources: matched sources against gate and drain over temperature", header, netlist),
             f"vsupply vdd 0 dc {supply:g}",
             "vgate gate 0 dc 1",
             "vdrain drain 0 dc 0.6",
             "vsense_a drain_a drain dc 0",
             "vsense_ref drain_ref drain dc 0",
             resistor("xdegen", "vdd", "degen", "vdd", ref.SOURCE_DEGEN),
             mos("xsource", "drain_a", "gate", "degen", "vdd", ref.SOURCE),
             resistor("xdegen_ref", "vdd", "degen_ref", "vdd", ref.SOURCE_DEGEN),
             mos("xsource_ref", "drain_ref", "gate", "degen_ref", "vdd", ref.SOURCE_REF),
             ".control"]
    steps = []
    for index, drain in enumerate(SOURCE_DRAINS):
        steps += [f"alter vdrain dc={drain:g}",
                  f"dc vgate {sweep_text(*gate_sweep(supply))}",
                  f"wrdata source_{{tag}}_{index}.dat i(vsense_a) i(vsense_ref)"]
    lines += temperature_loop(steps)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ota_lines(suffix, in_a, in_b, output):
    return [mos(f"xpair_b{suffix}", f"mirror{suffix}", in_b, f"tail{suffix}", "0", ref.PAIR),
            mos(f"xpair_a{suffix}", output, in_a, f"tail{suffix}", "0", ref.PAIR),
            resistor(f"xtail{suffix}", f"tail{suffix}", "0", "0", ref.TAIL),
            resistor(f"xdegen_mirror{suffix}", "vdd", f"degen_mirror{suffix}", "vdd", ref.LOAD_DEGEN),
            resistor(f"xdegen_out{suffix}", "vdd", f"degen_out{suffix}", "vdd", ref.LOAD_DEGEN),
            mos(f"xload_mirror{suffix}", f"mirror{suffix}", f"mirror{suffix}", f"degen_mirror{suffix}", "vdd",
                ref.LOAD),
            mos(f"xload_out{suffix}", output, f"mirror{suffix}", f"degen_out{suffix}", "vdd", ref.LOAD)]


def ota_deck(header, netlist, supply, load):
    """The OTA alone, or loaded by the released clamp and park switches on its output."""
    lines = [preamble(f"model OTA, {load}: output against input difference and common mode", header, netlist),
             f"vsupply vdd 0 dc {supply:g}",
             "vcm in_b 0 dc 0.6",
             "vdiff in_a in_b dc 0"]
    lines += ota_lines("", "in_a", "in_b", "out")
    if load == "loaded":
        # released switches on the gate and the output, clamp node held at
        # VDD by xclamp_top
        lines += [mos("xclamp_p", "out", "vdd", "vdd", "vdd", ref.CLAMP_P),
                  mos("xclamp_n", "out", "0", "vdd", "0", ref.CLAMP_N),
                  mos("xpark_p", "vdd", "vdd", "out", "vdd", ref.PARK_P),
                  mos("xpark_n", "vdd", "0", "out", "0", ref.PARK_N)]
    lines += [".control"]
    lines += temperature_loop([f"dc vdiff {sweep_text(*DIFF_SWEEP)} vcm {sweep_text(*CM_SWEEP)}",
                               f"wrdata ota_{load}_{{tag}}.dat v(out)"])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


BANDGAP_LOADED = """
xbandgap vdd vref ibias ready 0 bandgap
xpor     vdd vref ibias ready por_n 0 por

* synchroniser input of the logic
xload_n  sync por_n 0   0   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xload_p  sync por_n vdd vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
"""


def hints(supply):
    return f"""* Hints as in the reference bench, to keep the reset divider off a false
* operating point of thousands of volts.
.nodeset v(vref)=0.6 v(ibias)=0.5 v(xbandgap.gate)={supply - 0.55:.4g} v(xpor.tap)={0.595 * supply:.4g}
.nodeset v(xbandgap.branch_a)=0.6 v(xbandgap.branch_b)=0.6 v(xbandgap.emitter_b)=0.55
.nodeset v(xbandgap.tail)=0.1 v(xbandgap.mirror)={supply - 0.56:.4g} v(xbandgap.bias_n)=0.54
.nodeset v(xpor.upper1)={supply:.4g} v(xpor.upper2)={supply * 37 / 42:.4g} v(xpor.upper3)={supply * 32 / 42:.4g}
.nodeset v(xpor.upper4)={supply * 27 / 42:.4g} v(xpor.lower1)={supply * 20 / 42:.4g} v(xpor.lower2)={supply * 15 / 42:.4g}
.nodeset v(xpor.lower3)={supply * 10 / 42:.4g} v(xpor.lower4)={supply * 5 / 42:.4g}
* The start-up as released. Its kick latch also solves half-way and latched
* on (READY low, 2.7 uA at ss_cold), where gmin stepping often landed.
.nodeset v(xbandgap.kick)=0 v(xbandgap.kick_b)={supply:.4g} v(xbandgap.weak)=0 v(xbandgap.slope)=0 v(xbandgap.hold_gate)=0
.nodeset v(xbandgap.settle)=0 v(xbandgap.settle_b)={supply:.4g} v(xbandgap.pre_end)=0 v(xbandgap.arrived)=0
.nodeset v(xbandgap.arrive)=0 v(xbandgap.arrive_b)={supply:.4g} v(xbandgap.clamp)={supply:.4g}
.nodeset v(xbandgap.timer)={supply:.4g} v(xbandgap.supply_ok)={supply:.4g} v(xbandgap.supply_low)=0 v(ready)={supply:.4g}
"""


def bandgap_deck(header, netlist, supply):
    """Operating point of the loaded bandgap, swept over temperature up and down in 1 C steps.

    Each sweep starts a point from the last one, yet a point can still land
    on a false operating point with the supply current reversed, so both
    directions are run."""
    lines = [preamble("model bandgap: VREF loaded by the reset over temperature", header, netlist),
             f"vsupply supply 0 dc {supply:g}",
             "rsupply supply vdd 10",
             BANDGAP_LOADED,
             hints(supply),
             "* At the default tolerances VREF scattered by up to 0.13 mV from one",
             "* temperature to the next (tt), more than the model's error. The tight",
             "* tolerances need more iterations than the default limits, and a point",
             "* that runs out falls back on gmin stepping, which finds false points.",
             ".option reltol=1e-6 vntol=1e-10 abstol=1e-15 itl1=1000 itl2=1000",
             ".control",
             f"dc temp {SWEEP_CELSIUS[0]:g} {SWEEP_CELSIUS[-1]:g} 1",
             "wrdata bandgap_up.dat v(vref) i(vsupply) v(ready) v(vdd)",
             "destroy all",
             f"dc temp {SWEEP_CELSIUS[-1]:g} {SWEEP_CELSIUS[0]:g} -1",
             "wrdata bandgap_down.dat v(vref) i(vsupply) v(ready) v(vdd)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# A unit current across each core resistor, from the node to the other end,
# for the thermal noise that ngspice does not give res_xhigh_po's body.
RESISTOR_PROBES = {"r1_a":   ("xbandgap.branch_a", "0"),
                   "r1_b":   ("xbandgap.branch_b", "0"),
                   "r0":     ("xbandgap.branch_b", "xbandgap.emitter_b"),
                   "r2":     ("xbandgap.vcore", "0"),
                   "filter": ("xbandgap.vcore", "vref")}


def noise_deck(header, netlist, supply):
    probes = "\n".join(f"iprobe_{name} {plus} {minus} dc 0 ac 0"
                        for name, (plus, minus) in RESISTOR_PROBES.items())
    transfers = []
    for name in RESISTOR_PROBES:
        transfers += [f"alter @iprobe_{name}[acmag]=1",
                      "ac dec 20 10 10meg",
                      f"wrdata transfer_{name}.dat v(vref)",
                      f"alter @iprobe_{name}[acmag]=0",
                      "destroy all"]
    transfers = "\n".join(transfers)
    return f"""{preamble("model noise: bandgap output noise by device", header, netlist)}
vsupply supply 0 dc {supply:g} ac 1
rsupply supply vdd 10
{BANDGAP_LOADED}
{probes}
{hints(supply)}
.control
op
let supply_ua = -1e6 * i(vsupply)
echo "noise_supply_ua $&supply_ua"
echo "noise_vref $&v(vref)"
noise v(vref) vsupply dec 20 10 10meg 1
setplot noise2
print all
destroy all
alter @vsupply[acmag]=0
{transfers}
.endc
.end
"""


def mismatch_deck(header, netlist, supply, point):
    """Fixed-seed samples of each matched device at the model's operating point."""
    # The corner header sets MC_MM_SWITCH to 0. This later definition turns
    # the kit's per-instance mismatch on, as signoff does for sampled rows.
    lines = [preamble("model mismatch: device samples at the operating point", header, netlist),
             ".param MC_MM_SWITCH=1",
             f"vsupply vdd 0 dc {supply:g}",
             f"vgate gate 0 dc {point['v_gate']:.6g}",
             f"vdrain drain 0 dc {point['v_a']:.6g}",
             f"vr1 r1_top 0 dc {point['v_a']:.6g}",
             f"vr0_top r0_top 0 dc {point['v_a']:.6g}",
             f"vr0_bottom r0_bottom 0 dc {point['v_a'] - point['delta_v_eb']:.6g}",
             f"vr2 r2_top 0 dc {point['vref']:.6g}",
             f"vcm in_b 0 dc {point['v_a']:.6g}",
             "vdiff in_a in_b dc 0"]
    for k in range(SAMPLES):
        lines += [f"ie1_{k} 0 q1_{k} dc {point['i_e']:.6g}",
                  f"xq1_{k} 0 0 q1_{k} {ref.PNP}",
                  f"ie2_{k} 0 q2_{k} dc {point['i_e']:.6g}"]
        lines += [f"xq2_{k}_{j} 0 0 q2_{k} {ref.PNP}" for j in range(ref.N_RATIO)]
        lines += [resistor(f"xr1_{k}", "r1_top", f"r1_{k}", "0", ref.R1),
                  f"vr1_{k} r1_{k} 0 dc 0",
                  resistor(f"xr0_{k}", "r0_top", f"r0_{k}", "0", ref.R0),
                  f"vr0_{k} r0_{k} r0_bottom dc 0",
                  resistor(f"xr2_{k}", "r2_top", f"r2_{k}", "0", ref.R2),
                  f"vr2_{k} r2_{k} 0 dc 0",
                  resistor(f"xdegen_{k}", "vdd", f"degen_{k}", "vdd", ref.SOURCE_DEGEN),
                  mos(f"xsource_{k}", f"drain_{k}", "gate", f"degen_{k}", "vdd", ref.SOURCE),
                  f"vsource_{k} drain_{k} drain dc 0"]
        lines += ota_lines(f"_{k}", "in_a", "in_b", f"out_{k}")
    statics = " ".join(f"{kind}_{k})" for kind in ("v(q1", "v(q2", "i(vr1", "i(vr0", "i(vr2", "i(vsource")
                       for k in range(SAMPLES))
    outputs = " ".join(f"v(out_{k})" for k in range(SAMPLES))
    lines += [".control", "op", f"wrdata mismatch_static.dat {statics}", "destroy all",
              f"dc vdiff {sweep_text(*DIFF_SWEEP)}", f"wrdata mismatch_ota.dat {outputs}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(run_dir, name, text, failure_pattern=FAILURE):
    """Run one deck in batch mode and return its log, or raise on any failure."""
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failure = failure_pattern.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise RuntimeError(f"{name} run failed ({reason}), see {log}")
    return output


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def read_rows(path, columns, rows):
    """A [rows, columns] array of numbers from an ngspice wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    data = []
    for number, line in enumerate(text.splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line") from None
        if len(values) != columns:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        data.append(values)
    if len(data) != rows:
        raise ValueError(f"{path}: {len(data)} rows, expected {rows}")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")
    return data


def read_columns(path, vectors, rows):
    """Scale and a [rows, vectors] array of real vectors."""
    data = read_rows(path, 2 * vectors, rows)
    if not np.all(data[:, 0::2] == data[:, [0]]):
        raise ValueError(f"{path} does not share one scale")
    return data[:, 0], data[:, 1::2]


def read_transfer(path, rows):
    """Frequency and complex values of one vector of an ac run."""
    data = read_rows(path, 3, rows)
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path} has no rising frequency scale")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_sweep(path, celsius):
    """VREF, supply current, READY and VDD at each temperature of one sweep, in sweep order."""
    scale, values = read_columns(path, 4, len(celsius))
    if not np.allclose(scale, celsius):
        raise ValueError(f"{path} does not sweep {celsius[0]:g} to {celsius[-1]:g} C")
    return {"celsius": scale, "vref": values[:, 0], "supply_ua": -1e6 * values[:, 1],
            "ready": values[:, 2], "vdd": values[:, 3]}


VREF_WINDOW = (0.3, 0.9)


def valid_points(points):
    """A false operating point shows as a supply current far from the budget,
    READY low, or VREF far outside its range.

    The last catches a point of the down sweep at tt and 0 C with the gate at
    zero, branch_b at -0.29 V and VREF at 1.28 V, which drew 2.2 uA with READY
    high."""
    return ((points["supply_ua"] >= 0.2) & (points["supply_ua"] <= 10)
            & (points["ready"] >= 0.9 * points["vdd"])
            & (points["vref"] >= VREF_WINDOW[0]) & (points["vref"] <= VREF_WINDOW[1]))


def merge_sweeps(up, down, temperatures, tolerance=1e-4):
    """Each temperature from whichever sweep found the true operating point.

    down runs in the opposite order to up. Where both are valid they must
    agree, and a model temperature where neither is valid voids the run. The
    1 C points between the model's temperatures only carry the sweeps along,
    and the kick latch's set state, a DC solution that a supply ramp does not
    reach, can take one of them in both directions (ss_cold, 8 C)."""
    down = {name: values[::-1] for name, values in down.items()}
    if not np.allclose(up["celsius"], down["celsius"]):
        raise ValueError("the two sweeps do not cover the same temperatures")
    valid_up, valid_down = valid_points(up), valid_points(down)
    both = valid_up & valid_down
    if np.any(np.abs(up["vref"][both] - down["vref"][both]) > tolerance):
        raise ValueError("the two sweeps disagree on VREF")
    rows = [np.flatnonzero(np.isclose(up["celsius"], value)) for value in temperatures]
    if any(len(row) != 1 for row in rows):
        raise ValueError("a temperature of the model is not on the sweep")
    rows = np.array([int(row[0]) for row in rows])
    missing = ~(valid_up | valid_down)[rows]
    if np.any(missing):
        raise ValueError(f"no true operating point at {up['celsius'][rows][missing]} C, "
                         "supply current outside 0.2 to 10 uA or READY low")
    return {name: np.where(valid_up, up[name], down[name])[rows] for name in up}


def read_tagged(log, name):
    """The value of an echoed 'name value' line, which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)} (\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} appears {len(found)} times in the log")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {found[0]!r}") from None


def read_noise(log):
    """Total output noise and each instance's own rms, from the noise2 plot.

    A vector whose name extends another's by '.part' or '_part' is a part of
    that device (its 1/f, shot or thermal share) and is left out."""
    values = {}
    for name, value in re.findall(r"^onoise_total(\S*) = (\S+)\s*$", log, flags=re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"noise value of {name!r} is not a number: {value!r}") from None
    if "" not in values:
        raise ValueError("the log holds no onoise_total")
    total = values.pop("")
    values = {name[1:]: value for name, value in values.items()}
    instances = {}
    for name, value in values.items():
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if any(name[:index] in values for index in cuts):
            continue
        path = tuple(name.split(".")[1:-1])
        instances[path] = instances.get(path, 0.0) + value ** 2
    if not instances:
        raise ValueError("the log holds no device noise")
    return total, {path: np.sqrt(power) for path, power in instances.items()}


def resistor_noise(run_dir, resistances, celsius):
    """Thermal noise each core resistor would add at VREF, 4kT/R through its transfer, in V rms."""
    kelvin = celsius + ref.KELVIN
    result = {}
    for name in RESISTOR_PROBES:
        frequency, transfer = read_transfer(run_dir / f"transfer_{name}.dat", TRANSFER_POINTS)
        density = 4 * ref.BOLTZMANN * kelvin / resistances[name] * np.abs(transfer) ** 2
        result[name] = np.sqrt(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))
    return result


# ----------------------------------------------------------------------------
# Block tables
# ----------------------------------------------------------------------------

class Tables:
    """Kit device behaviour at one temperature, from the block runs."""

    def __init__(self, run_dir, celsius, supply):
        emitter = sweep(*EMITTER_SWEEP)
        scale, currents = read_columns(run_dir / f"devices_{tag(celsius)}.dat", 6, len(emitter))
        if not np.allclose(scale, emitter):
            raise ValueError(f"devices_{tag(celsius)}.dat has the wrong emitter sweep")
        i_e = -currents[:, 0]
        useful = i_e > 1e-14
        self.pnp = ref.Pnp(scale[useful], i_e[useful])
        self.r1 = R1_VOLTS / -currents[0, 1]
        self.r0 = (R0_VOLTS[0] - R0_VOLTS[1]) / -currents[0, 2]
        self.r2 = R2_VOLTS / -currents[0, 3]
        self.r_filter = (FILTER_VOLTS[0] - FILTER_VOLTS[1]) / -currents[0, 4]
        self.i_reset = -currents[0, 5]
        for name in ("r1", "r0", "r2", "r_filter"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} at {celsius:g} C is not positive")

        self.gate = sweep(*gate_sweep(supply))
        self.source, self.source_ref = read_sources(run_dir, celsius, self.gate)

        self.diff = sweep(*DIFF_SWEEP)
        self.cm = sweep(*CM_SWEEP)
        self.ota = {}
        for load in OTA_LOADS:
            name = f"ota_{load}_{tag(celsius)}.dat"
            scale, out = read_columns(run_dir / name, 1, len(self.diff) * len(self.cm))
            if not np.allclose(scale.reshape(len(self.cm), len(self.diff)), self.diff[None, :], atol=1e-9):
                raise ValueError(f"{name} has the wrong input sweep")
            self.ota[load] = out[:, 0].reshape(len(self.cm), len(self.diff))

    def source_current(self, v_gate, v_drain, drawing="a"):
        """Current of a source drawn as source a (and b) or as the ref source."""
        table = {"a": self.source, "ref": self.source_ref}[drawing]
        at_gate = [np.interp(v_gate, self.gate, curve) for curve in table]
        return np.interp(v_drain, SOURCE_DRAINS, at_gate)

    def gate_for(self, current, v_drain):
        curve = [np.interp(v_drain, SOURCE_DRAINS, column) for column in self.source.T]
        return crossing(self.gate, np.log(curve), np.log(current))

    def ota_offset(self, v_cm, v_out, load):
        """Input difference (a less b) at which the OTA output sits at v_out, and the gain there."""
        if not self.cm[0] <= v_cm <= self.cm[-1]:
            raise ValueError(f"OTA common mode {v_cm:.4g} V is outside the table")

        # Only the two common-mode rows around v_cm are read, because the
        # outer rows leave the OTA's range at 1.2 V.
        k = min(int(np.searchsorted(self.cm, v_cm, side="right")) - 1, len(self.cm) - 2)
        share = (v_cm - self.cm[k]) / (self.cm[k + 1] - self.cm[k])
        offsets, gains = [], []
        for curve in self.ota[load][k:k + 2]:
            offset = crossing(self.diff, curve, v_out)
            offsets.append(offset)
            gains.append(-np.interp(offset, self.diff, np.gradient(curve, self.diff)))
        return ((1 - share) * offsets[0] + share * offsets[1],
                (1 - share) * gains[0] + share * gains[1])


def read_sources(run_dir, celsius, gate):
    """[drain, gate] current tables of the two source drawings at one temperature."""
    tables = []
    for index in range(len(SOURCE_DRAINS)):
        name = f"source_{tag(celsius)}_{index}.dat"
        scale, currents = read_columns(run_dir / name, 2, len(gate))
        if not np.allclose(scale, gate):
            raise ValueError(f"{name} has the wrong gate sweep")
        tables.append(currents.T)
    source, source_ref = np.transpose(np.array(tables), (1, 0, 2))
    if np.any(source <= 0) or np.any(source_ref <= 0):
        raise ValueError(f"source current at {celsius:g} C is not positive")
    return source, source_ref


def crossing(x, y, level):
    """x where y first passes level, linear between samples."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y > level
    change = np.flatnonzero(above[:-1] != above[1:])
    if len(change) == 0:
        raise ValueError(f"level {level:.6g} is outside {y.min():.6g} to {y.max():.6g}")
    k = change[0]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


# ----------------------------------------------------------------------------
# Model at one temperature
# ----------------------------------------------------------------------------

def model_point(tables, passes=3):
    """Banba core plus its systematic terms.

    The OTA offset depends on the gate level, which depends on the current
    that the offset sets, so the terms are taken again at the new current."""
    core = ref.banba_core(tables.pnp, tables.r1, tables.r0, tables.r2)
    gains = ref.error_gains(core, tables.r_filter)
    v_a = core.v_eb1
    current, vref, offset = core.i_branch, core.vref, 0.0
    for _ in range(passes):
        v_gate = tables.gate_for(current, v_a)
        i_a = tables.source_current(v_gate, v_a)
        source_b = tables.source_current(v_gate, v_a - offset) / i_a - 1
        source_ref = tables.source_current(v_gate, vref, "ref") / i_a - 1
        bare, gain = tables.ota_offset(v_a - offset, v_gate, "bare")
        offset, _ = tables.ota_offset(v_a - offset, v_gate, "loaded")
        terms = ref.vref_terms(gains, bare, offset - bare, source_b, source_ref, tables.i_reset)
        vref = ref.model_vref(core, terms)
        current = core.i_branch + (vref - core.vref) / core.r2
    return {"core": core, "pnp": tables.pnp, "gains": gains, "terms": terms, "vref": vref, "offset": bare,
            "ota_gain": gain, "v_gate": v_gate, "v_a": v_a, "i_e": core.i_e,
            "delta_v_eb": core.delta_v_eb, "current": current}


def tc_shift(point, celsius):
    """VREF change if every core resistor had the kit's body temperature coefficient.

    The ratios hold, so only the core current moves, and VEB1 with it."""
    core = point["core"]
    factor = ref.resistor_temperature_factor(celsius, ref.sheet_resistance(core.r2, ref.R2))
    warm = ref.banba_core(point["pnp"], core.r1 * factor, core.r0 * factor, core.r2 * factor)
    return warm.vref - core.vref


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def mismatch_sigmas(run_dir, point):
    """1-sigma errors of each matched device from the fixed-seed samples."""
    _, static = read_columns(run_dir / "mismatch_static.dat", 6 * SAMPLES, 1)
    v_q1, v_q2, i_r1, i_r0, i_r2, i_source = static.reshape(6, SAMPLES)
    diff = sweep(*DIFF_SWEEP)
    scale, outputs = read_columns(run_dir / "mismatch_ota.dat", SAMPLES, len(diff))
    if not np.allclose(scale, diff, atol=1e-9):
        raise ValueError("mismatch_ota.dat has the wrong input sweep")
    offsets = np.array([crossing(diff, outputs[:, k], point["v_gate"]) for k in range(SAMPLES)])

    def relative(values):
        return np.std(values, ddof=1) / abs(np.mean(values))

    sigmas = {"offset": np.std(offsets, ddof=1),
              "v_eb1": np.std(v_q1, ddof=1), "v_eb2": np.std(v_q2, ddof=1),
              "r1_a": relative(i_r1), "r1_b": relative(i_r1), "r0": relative(i_r0), "r2": relative(i_r2),
              "source_a": relative(i_source), "source_b": relative(i_source),
              "source_ref": relative(i_source)}
    if not all(value > 0 for value in sigmas.values()):
        raise ValueError("a device shows no mismatch across the samples")
    return sigmas


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def figure(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def write_table(path, temperatures, bandgap, model):
    table = np.column_stack([temperatures, bandgap, model])
    np.savetxt(path, table, delimiter=",", fmt="%.7g",
               header="temperature_c,vref_bandgap_v,vref_model_v", comments="")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    corner_celsius = float(os.environ["SIGNOFF_TEMP"])
    if corner_celsius not in TEMPERATURES:
        raise ValueError(f"the corner temperature {corner_celsius:g} C is not on the model's grid")
    (run_dir / ".spiceinit").write_text(SPICEINIT)

    # block and bandgap runs
    decks = {"ota_bare": ota_deck(header, netlist, supply, "bare"),
             "ota_loaded": ota_deck(header, netlist, supply, "loaded"),
             "bandgap": bandgap_deck(header, netlist, supply),
             "source": source_deck(header, netlist, supply),
             "devices": devices_deck(header, netlist, supply),
             "noise": noise_deck(header, netlist, supply)}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_deck, run_dir, name, text,
                                     SWEEP_FAILURE if name == "bandgap" else FAILURE)
                   for name, text in decks.items()}
        logs = {name: future.result() for name, future in futures.items()}

    # model against the bandgap
    points = [model_point(Tables(run_dir, celsius, supply)) for celsius in TEMPERATURES]
    vref_model = np.array([point["vref"] for point in points])
    vref_tc = vref_model + np.array([tc_shift(point, celsius) for point, celsius in zip(points, TEMPERATURES)])
    bandgap = merge_sweeps(read_sweep(run_dir / "bandgap_up.dat", SWEEP_CELSIUS),
                           read_sweep(run_dir / "bandgap_down.dat", SWEEP_CELSIUS[::-1]), TEMPERATURES)
    agreement = ref.agreement_mv(vref_model, bandgap["vref"])
    write_table(run_dir / "vref_temperature.csv", TEMPERATURES, bandgap["vref"], vref_model)

    # random terms at the corner temperature
    point = points[int(np.flatnonzero(TEMPERATURES == corner_celsius)[0])]
    mismatch_point = {"v_gate": point["v_gate"], "v_a": point["v_a"], "delta_v_eb": point["delta_v_eb"],
                      "vref": point["vref"], "i_e": point["i_e"]}
    run_deck(run_dir, "mismatch", mismatch_deck(header, netlist, supply, mismatch_point))
    sigmas = mismatch_sigmas(run_dir, point)
    budget = ref.random_terms(point["gains"], sigmas)

    # noise at the corner
    noise_supply = read_tagged(logs["noise"], "noise_supply_ua")
    if not 0.2 <= noise_supply <= 10:
        raise ValueError(f"noise run at {noise_supply:.3g} uA of supply, a false operating point")
    total, contributions = read_noise(logs["noise"])
    groups = ref.group_noise(contributions, total)
    tables = Tables(run_dir, corner_celsius, supply)
    resistances = {"r1_a": tables.r1, "r1_b": tables.r1, "r0": tables.r0, "r2": tables.r2,
                   "filter": tables.r_filter}
    thermal = resistor_noise(run_dir, resistances, corner_celsius)

    # figures
    core = point["core"]
    figure("agreement_mv", agreement)
    figure("vref_model_v", point["vref"])
    figure("vref_bandgap_v", bandgap["vref"][TEMPERATURES == corner_celsius][0])
    figure("model_span_mv", 1e3 * np.ptp(vref_model))
    figure("bandgap_span_mv", 1e3 * np.ptp(bandgap["vref"]))
    figure("model_span_with_tc_mv", 1e3 * np.ptp(vref_tc))
    figure("ctat_mv", 1e3 * core.ctat)
    figure("ptat_mv", 1e3 * core.ptat)
    figure("delta_veb_mv", 1e3 * core.delta_v_eb)
    figure("vt_ln8_mv", 1e3 * ref.thermal_voltage(corner_celsius) * np.log(ref.N_RATIO))
    figure("veb1_mv", 1e3 * core.v_eb1)
    figure("veb_slope_mv_per_k", 1e3 * (points[-1]["core"].v_eb1 - points[0]["core"].v_eb1)
           / (TEMPERATURES[-1] - TEMPERATURES[0]))
    figure("emitter_na", 1e9 * core.i_e)
    figure("branch_na", 1e9 * point["current"])
    figure("r1_mohm", 1e-6 * core.r1)
    figure("r0_mohm", 1e-6 * core.r0)
    figure("r2_mohm", 1e-6 * core.r2)
    figure("offset_term_mv", 1e3 * point["terms"]["offset"])
    figure("leakage_term_mv", 1e3 * point["terms"]["leakage"])
    figure("source_term_mv", 1e3 * point["terms"]["sources"])
    figure("reset_term_uv", 1e6 * point["terms"]["reset"])
    figure("ota_offset_mv", 1e3 * point["offset"])
    figure("ota_gain_db", 20 * np.log10(point["ota_gain"]))
    figure("offset_gain", -point["gains"]["offset"])
    figure("veb_sigma_uv", 1e6 * sigmas["v_eb1"])
    figure("veb_array_sigma_uv", 1e6 * sigmas["v_eb2"])
    figure("r1_sigma_pct", 100 * sigmas["r1_a"])
    figure("r0_sigma_pct", 100 * sigmas["r0"])
    figure("r2_sigma_pct", 100 * sigmas["r2"])
    figure("source_sigma_pct", 100 * sigmas["source_a"])
    figure("offset_sigma_mv", 1e3 * sigmas["offset"])
    for name, value in budget.items():
        figure(f"budget_{name}_3sigma_mv", 1e3 * value)
    figure("noise_uvrms", 1e6 * total)
    for name, value in sorted(groups.items()):
        figure(f"noise_{name}_uvrms", 1e6 * value)
    for name, value in thermal.items():
        figure(f"thermal_{name}_uvrms", 1e6 * value)
    figure("noise_with_thermal_uvrms", 1e6 * np.sqrt(total ** 2 + sum(value ** 2 for value in thermal.values())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
