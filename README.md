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

The start-up deck holds 285 transistors (218 in the circuit, 131 of them in
core_load's kit cells, which are netlisted finger by finger, and 67 in the
second reference and reset used for the operating point of VREF). With a
50 ps largest step over 12 us it takes about 20 minutes at one thread, above
the 12 minutes planned for it, and it is the critical path of CI.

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
whole CI job (install, tests, sign-off, pending list). Only a verdict of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which also lists the parts of the specification not built
yet. `make gmid` writes the gm/ID tables into build/gmid/.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, and nerith.spice |
| benches/ | one ngspice deck a bench, the source and storage parts, post scripts |
| digital/ | core_load.sv, its synthesis script and netlister |
| model/ | gm/ID sweep, start-up plot |
| signoff/ | configuration, the copied limits, pending |
| tests/ | pytest tests and their cases |
| doc/ | design review table, design failure notes |
