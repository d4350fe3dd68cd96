# ----------------------------------------------------------------------------
# gmid.py
# gm/ID tables of the core MOS devices, from the kit
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------

DEVICES = {
    "nfet_01v8":     {"polarity": +1, "lengths": [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]},
    "nfet_01v8_lvt": {"polarity": +1, "lengths": [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]},
}
WIDTH_UM      = 5.0
DIFFUSION_UM  = 0.29
VDS           = 0.75
VGS_STOP      = 1.5
VGS_STEP      = 0.01
COLUMNS       = ["l_um", "vgs", "id_per_um", "gm_over_id", "gm_over_gds", "ft_hz"]


def kit_library(pdk_root):
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit model library not found: {path}")
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(device, polarity, length_um, library, corner, temp, out_file):
    sign = "" if polarity > 0 else "-"
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    probe = f"@m.xdut.msky130_fd_pr__{device}"
    return f"""gm/ID sweep {device} L={length_um}
.lib {library} {corner}
.temp {temp}
vd drain 0 {sign}{VDS}
vg gate 0 0
xdut drain gate 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length_um} ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}
.control
set num_threads=1
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
dc vg 0 {sign}{VGS_STOP} {sign}{VGS_STEP}
wrdata {out_file} abs({probe}[id]) {probe}[gm] {probe}[gds] abs({probe}[cgg])
quit
.endc
.end
"""


def run_ngspice(text, workdir):
    deck_file = Path(workdir) / "sweep.sp"
    deck_file.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


# ----------------------------------------------------------------------------
# Table from the raw sweep
# ----------------------------------------------------------------------------

def parse_wrdata(path):
    """wrdata writes x, y pairs for every vector; keep the first x and every y."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep output: {path}")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"garbled sweep output {path}: {error}") from error
    if raw.shape[0] < 10 or raw.shape[1] != 8:
        raise ValueError(f"sweep output {path} has shape {raw.shape}, expected 8 columns")
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"sweep output {path} holds non-finite values")
    vgs = np.abs(raw[:, 0])
    return vgs, raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7]


def table(length_um, vgs, drain_current, gm, gds, cgg):
    floor = 1e-18
    gm_over_id = gm / np.maximum(drain_current, floor)
    gm_over_gds = gm / np.maximum(gds, floor)
    ft = gm / (2 * np.pi * np.maximum(cgg, floor))
    id_per_um = drain_current / WIDTH_UM
    return np.column_stack([np.full_like(vgs, length_um), vgs, id_per_um,
                            gm_over_id, gm_over_gds, ft])


def sweep(device, pdk_root, lengths=None, corner="tt", temp=27):
    settings = DEVICES[device]
    library = kit_library(pdk_root)
    rows = []
    with tempfile.TemporaryDirectory() as workdir:
        for length_um in lengths or settings["lengths"]:
            out_file = Path(workdir) / "sweep.dat"
            if out_file.exists():
                out_file.unlink()
            run_ngspice(deck(device, settings["polarity"], length_um, library,
                             corner, temp, out_file.name), workdir)
            rows.append(table(length_um, *parse_wrdata(out_file)))
    return np.vstack(rows)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    out_dir = Path(argv[1]) if len(argv) > 1 else Path("build/gmid")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    out_dir.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        data = sweep(device, pdk_root)
        out_file = out_dir / f"{device}.csv"
        np.savetxt(out_file, data, delimiter=",", header=",".join(COLUMNS),
                   comments="", fmt="%.6g")
        print(f"wrote {out_file} ({len(data)} points)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
