# ----------------------------------------------------------------------------
# match.py
# L-match fit on the extracted multiplier at tt
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile

import numpy as np

FREQUENCY = 900e6
Q_COIL    = 30.0
R_SOURCE  = 50.0
P_DBM     = -13.0
T_STOP    = 5e-6
WINDOW    = 100e-9    # input sampled over the last 100 ns
TOLERANCE = 0.01      # refit until L and C move by less than this share
MAX_FITS  = 4


# ----------------------------------------------------------------------------
# Input of the core
# ----------------------------------------------------------------------------

def time_average(time, values):
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])


def input_equivalent(time, voltage, current, frequency=FREQUENCY):
    """Parallel resistance and capacitance that draw the real power and the
    reactive current of the samples at their rms voltage.

    The samples must span whole periods; current flows into the core.
    """
    time, voltage, current = (np.asarray(a, dtype=float) for a in (time, voltage, current))
    if not (len(time) == len(voltage) == len(current)) or len(time) < 16:
        raise ValueError("input samples are missing or of unequal length")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise ValueError("input samples are not finite or not in time order")
    if time[-1] - time[0] < 1 / frequency:
        raise ValueError("input samples span less than one period")

    omega = 2 * np.pi * frequency
    v_ac = voltage - time_average(time, voltage)
    v_square = time_average(time, v_ac ** 2)
    power = time_average(time, voltage * current)
    reactive = time_average(time, current * np.gradient(v_ac, time))
    if v_square <= 0 or power <= 0:
        raise ValueError(f"no power drawn by the input (power {power:.3g} W)")
    return v_square / power, reactive / (omega ** 2 * v_square)


# ----------------------------------------------------------------------------
# Match
# ----------------------------------------------------------------------------

def fit_match(r_parallel, c_parallel, q_coil=Q_COIL, frequency=FREQUENCY, r_source=R_SOURCE):
    """Series L (loss omega L / q_coil) and shunt C that put the most power
    into r_parallel in parallel with c_parallel.

    Returns (L, C, delivered share, coil share) of the available power.
    """
    if r_parallel <= 0 or c_parallel < 0:
        raise ValueError("the load must have a positive resistance and no negative capacitance")
    omega = 2 * np.pi * frequency
    available = 1 / (8 * r_source)

    def shares(inductance, shunt):
        z_coil = omega * inductance * (1j + 1 / q_coil)
        z_load = 1 / (1 / r_parallel + 1j * omega * (c_parallel + shunt))
        current = 1 / (r_source + z_coil + z_load)   # per volt of open-circuit amplitude
        delivered = np.abs(current * z_load) ** 2 / (2 * r_parallel) / available
        coil = np.abs(current) ** 2 / 2 * (omega * inductance / q_coil) / available
        return delivered, coil

    # coarse grid, then a fine one around its best point
    inductance = np.linspace(5e-9, 400e-9, 396)[:, None]
    shunt = np.linspace(0.0, 1.0e-12, 201)[None, :]
    for step_l, step_c in ((0.02e-9, 0.1e-15), (None, None)):
        delivered, coil = shares(inductance, shunt)
        row, column = np.unravel_index(np.argmax(delivered), delivered.shape)
        best_l, best_c = inductance[row, 0], shunt[0, column]
        if step_l is None:
            break
        inductance = (best_l + np.arange(-100, 101) * step_l)[:, None]
        shunt = np.clip(best_c + np.arange(-100, 101) * step_c, 0.0, None)[None, :]
    return best_l, best_c, delivered[row, column], coil[row, column]


# ----------------------------------------------------------------------------
# Harvest run with the input sampled
# ----------------------------------------------------------------------------

def read_samples(path):
    """Read ngspice wrdata columns: time, v(rf), time, i(vprobe)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line") from None
            if len(values) != 4:
                raise ValueError(f"{path}:{number}: expected 4 columns, got {len(values)}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 3]


def initial_condition():
    deck = open("benches/harvest.sp").read()
    match = re.search(r"^\.ic .*?(?=\n\n)", deck, flags=re.M | re.S)
    if not match:
        raise ValueError("benches/harvest.sp: no .ic lines")
    return match.group(0)


def harvest_input(netlist, inductance, shunt, folder):
    omega = 2 * np.pi * FREQUENCY
    amplitude = np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (P_DBM / 10))
    data = os.path.join(folder, "input.txt")
    deck = f"""match fit: harvest at tt with the input sampled
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include {netlist}
.include benches/storage.spice
vsource  open  0     sin(0 {amplitude} {FREQUENCY})
rsource  open  input {R_SOURCE}
lmatch   input coil  {inductance}
rcoil    coil  rf    {omega * inductance / Q_COIL}
cmatch   rf    0     {shunt}
vprobe   rf    rfin  0
xdut     rfin  vout 0 multiplier
xstorage vout  0 storage
rload    vout  0 240k
{initial_condition()}
.control
set num_threads=1
save v(rf) i(vprobe)
tran 20p {T_STOP} {T_STOP - WINDOW} 20p uic
wrdata {data} v(rf) i(vprobe)
.endc
.end
"""
    path = os.path.join(folder, "match.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(data):
        raise RuntimeError(f"ngspice failed on {path}")
    time, voltage, current = read_samples(data)
    # ngspice's current into vprobe flows from rf into the core
    return input_equivalent(time, voltage, current)


def committed_match():
    text = open("benches/rf_source.spice").read()
    inductance = re.search(r"^lmatch\s+\S+\s+\S+\s+([0-9.]+)n\s*$", text, flags=re.M)
    shunt = re.search(r"^cmatch\s+\S+\s+\S+\s+([0-9.]+)p\s*$", text, flags=re.M)
    if not inductance or not shunt:
        raise ValueError("benches/rf_source.spice: lmatch or cmatch not found")
    return float(inductance.group(1)) * 1e-9, float(shunt.group(1)) * 1e-12


def main(netlist):
    inductance, shunt = committed_match()
    with tempfile.TemporaryDirectory() as folder:
        for _ in range(MAX_FITS):
            r_parallel, c_parallel = harvest_input(netlist, inductance, shunt, folder)
            new_l, new_c, delivered, coil = fit_match(r_parallel, c_parallel)
            print(f"input {r_parallel / 1e3:.2f} kohm, {c_parallel * 1e15:.1f} fF at L {inductance * 1e9:.2f} nH, "
                  f"C {shunt * 1e12:.3f} pF: fit L {new_l * 1e9:.2f} nH, C {new_c * 1e12:.3f} pF, "
                  f"{100 * delivered:.1f}% delivered, {100 * coil:.1f}% in the coil")
            settled = abs(new_l / inductance - 1) < TOLERANCE and abs(new_c / shunt - 1) < TOLERANCE
            inductance, shunt = new_l, new_c
            if settled:
                print(f"lmatch_nh = {inductance * 1e9:.2f}")
                print(f"cmatch_pf = {shunt * 1e12:.3f}")
                return 0
    print(f"error: the fit moved by more than {100 * TOLERANCE:.0f}% after {MAX_FITS} runs")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
