<!--
  README.md
  nerith supply and reference IP
-->

# nerith

nerith is the RF-to-DC supply and 0.6 V reference of a passive UHF RFID tag on
SKY130 (sky130A). A three-stage CMOS multiplier with self threshold
cancellation turns the 900 MHz carrier into VDD, a diode-stack shunt limiter
clamps VDD, a Banba bandgap gives VREF, a bias current and a ready flag, and a
power-on reset compares a divided VDD with VREF and releases POR_N to the
tag's logic. In the testbenches the logic is `core_load`, a reset
synchroniser, a kit clock gate and 32 kit inverters clocked at 1 MHz.

```
             +-------------+  VDD   +---------+
  RF ------->| multiplier  |---+--->| limiter |
  (50 ohm,   | 3 stages,   |   |    +---------+
   L-match)  | Vth cancel  |   |    +---------+  VREF      +-------+
             +-------------+   +--->| bandgap |--------+-->|  por  |--> POR_N --> core_load
                               |    |         |--IBIAS---->|       |              (CLK 1 MHz)
                               |    |         |--READY---->|       |
                               |    +---------+            +-------+
                               +--> 20 pF storage, core_load supply
```

## 1 Results

<!-- results begin: written by model/results_table.py -->
<!-- results end -->

The start-up deck holds the four blocks, the extracted multiplier core,
core_load's kit cells (netlisted finger by finger) and a second reference and
reset used for the operating point of VREF. With a 50 ps largest step over
12 us it is the longest run of CI, above the 12 minutes planned for it; the
table above gives its measured time.

## 2 Blocks

Each block is one hand-written SPICE subcircuit, with the reasons for its
sizes beside the devices. Sizes cite the gm/ID tables that `model/gmid.py`
sweeps from the kit.

| Block | File | Ports |
|---|---|---|
| multiplier | cells/multiplier.spice | RF VOUT VSS |
| limiter | cells/limiter.spice | VDD VSS |
| bandgap | cells/bandgap.spice | VDD VREF IBIAS READY VSS |
| por | cells/por.spice | VDD VREF IBIAS READY POR_N VSS |
| nerith (top) | cells/nerith.spice | RF VDD VREF POR_N VSS |
| core_load | digital/core_load.sv | CLK POR_N ACT VPWR VGND |

ACT is an output of core_load, the end of its last inverter chain. The clock
gate is enabled by the synchronised reset, so ACT toggles on both clock edges
once the reset has been released for two clock edges. Yosys maps core_load to
sky130_fd_sc_hd at build time and `digital/netlist.py` writes its SPICE
netlist into build/digital/, which the start-up deck includes.

The multiplier core is drawn by layout/multiplier.py, a gdstk script, and
judged on its own by signoff/multiplier.toml (DRC, LVS, extraction and the
efficiency row). Every bench of signoff/nerith.toml that holds the multiplier
simulates its extracted netlist. doc/multiplier_layout.rst describes the
layout, and the other three blocks are simulated from their schematics with
estimated wire loads.

## 3 Set-up and use

The tools needed are ngspice, Yosys with read_slang, GNU make, Python 3 with
the packages of requirements.txt, the sky130A kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Two commands do all the set-up on
a fresh machine:

```
make            # whole-circuit start-up at typical, figures and build/startup_tt.png
make test       # logic netlist and pytest tests
```

`make signoff` runs `signoff run signoff/nerith.toml`, and `.ci/run` runs the
whole CI job (install, tests, layout, sign-off of every configuration in
signoff/, pending list). Only a verdict of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in signoff/pending, which also
lists the parts of the specification not built yet. If a start-up row is
missed, `make` still writes its plot, names the missed rows and exits with
an error.

The other targets are listed below.

| Target | Result |
|---|---|
| `make layout` | build/layout/multiplier.gds from layout/multiplier.py |
| `make layout_png` | doc/multiplier_layout.png from that GDS |
| `make signoff_multiplier` | DRC, LVS, extraction and efficiency of the drawn core alone |
| `make match` | L-match fit on the extracted core at tt (model/match.py) |
| `make gmid` | gm/ID tables in build/gmid/ |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI, recorded in doc/crossings.rst |
| `make readme RUN="..."` | the results table above, from build/signoff/nerith of the named run |

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, and nerith.spice |
| benches/ | one ngspice deck a bench, the source and storage parts, post scripts |
| digital/ | core_load.sv, its synthesis script and netlister |
| layout/ | gdstk script of the multiplier core and its picture |
| model/ | gm/ID sweep, L-match fit, start-up plot, results table |
| signoff/ | configurations, the copied limits, pending |
| crossings/ | configuration of the crossing corners, which CI does not run |
| tests/ | pytest tests, their cases, planted faults |
| doc/ | design review, design failures, multiplier layout, crossings |
