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

The table below was written by model/results_table.py from the CI run (.ci/run) on a clean clone of commit 8d76842 on 2026-12-24, 14:50 to 15:32 UTC, whose verdict was SIGNOFF OPEN. Where a row has several runs at a corner (ramps, supplies, mismatch samples) the range is given. A dash means no value at that corner, because the row is judged at tt alone or because its run gave none. The source is the extracted layout where every block of the bench is drawn (the multiplier alone), and the schematic otherwise, with the multiplier extracted wherever it takes part.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|---|
| efficiency | at least 15 | % | 30.32 | 32.22 | 26.76 | extracted | pass |
| efficiency_stretch | at least 30 | % | 30.32 | - | - | extracted | stretch |
| clamp | at most 1.9 | V | 1.696 | 1.767 | 1.595 | schematic | pass |
| limiter_phase_margin | at least 45 | deg | 48.77 | 47.54 | 52.24 | schematic | pass |
| function_typical | 1.2 to 1.8 | V | 1.65 | - | - | schematic | pass |
| function | 1.2 to 1.8 | V | 1.65 | 1.736 | 1.53 | schematic | pass |
| releases | 1 |  | 1 | 1 | 1 | schematic | pass |
| release_time | at most 4 | us | 3.27 | 3.783 | 3.062 | schematic | pass |
| vref_quiet | at most 6 | mV | 1 | 1.463 | 1.082 | schematic | pass |
| vref_high | at most 0.63 | V | 0.5772 to 0.6247 | 0.5768 to 0.6256 | 0.5778 to 0.6232 | schematic | pass |
| vref_low | at least 0.57 | V | 0.5746 to 0.6214 | 0.5739 to 0.6222 | 0.5733 to 0.6207 | schematic | pass |
| psrr_dc | at least 40 | dB | 73.92 | 59.41 | 65.92 | schematic | pass |
| psrr_dc_stretch | at least 50 | dB | 73.92 | - | - | schematic | stretch |
| psrr_1mhz | at least 20 | dB | 24 | 20.72 | 23.97 | schematic | pass |
| noise | printed only | uV | 690 | 654.7 | 731.8 | schematic | stretch |
| phase_margin | at least 45 | deg | 61.55 | 56.08 | 69.65 | schematic | pass |
| ref_startup | 0.57 to 0.63 | V | 0.6 | 0.6003 | 0.5974 | schematic | pass |
| model_agreement | at most 5 | mV | 0.0342 | 0.05155 | 0.05629 | model against schematic | pass |
| por_release | 0.99 to 1.17 | V | 1.085 | 1.081 | 1.09 | schematic | pass |
| por_hysteresis | at least 50 | mV | 78.29 | 77.04 | 78.48 | schematic | pass |
| iq | at most 1.2 | uA | 1.038 | - | - | schematic | pass |
| logic_mismatches | at most 0 |  | 0 | - | - | RTL and gates in Icarus | pass |
| logic_unknowns | at most 0 |  | 0 | - | - | RTL and gates in Icarus | pass |
| route_violations | at most 0 |  | 0 | - | - | routed layout | pass |
| slack_slow | at least 0 | ns | 2.326 | - | - | routed layout | pass |
| slack_fast | at least 0 | ns | 0.1645 | - | - | routed layout | pass |
| release_vdd | at least 0.99 | V | 1.642 | 1.714 | 1.531 | schematic | pass |
| release_vref | 0.57 to 0.63 | V | 0.6057 | 0.6008 | 0.6062 | schematic | pass |
| ready_time | at most 3.2 | us | 3.265 | 3.776 | 3.058 | schematic | pending |
| logic_edges | 8 |  | 8 | 8 | 8 | schematic | pass |
| por_releases | 2 |  | 2 | 2 | 2 | schematic | pass |
| shunt_high | at least 25 | uA | 207.8 | 36.87 | 253.3 | schematic | pass |
| shunt_leak | at most 1 | uA | 0.01068 | 0.007246 | 0.03855 | schematic | pass |
| shunt_idle | at most 0.1 | uA | 0.07445 | - | - | schematic | pass |
| shunt_ramp | at most 1 | uA | 3.875e-06 | 2.011e-07 | 0.0001999 | schematic | pass |
| ramp_release_vdd | at least 0.99 | V | 1.094 to 1.5 | 1.09 to 1.2 | 1.068 to 1.8 | schematic | pass |
| ramp_releases | 1 |  | 1 | 1 | 1 | schematic | pass |
| vref_at_floor | 0.57 to 0.63 | V | 0.6003 | 0.5988 | 0.597 | schematic | pass |
| ref_settle | at most 4 | us | 2.756 | 3.805 | 3.069 | schematic | pass |
| ramp_vref_at_release | 0.57 to 0.63 | V | 0.6027 to 0.6125 | 0.5906 to 0.6038 | 0.5778 to 0.6293 | schematic | pass |
| startup_current | at most 2 | uA | 3.757 to 3.885 | 5.218 to 5.589 | 4.573 to 4.59 | schematic | pending |
| dip_releases | 1 |  | 1 | 1 | 1 | schematic | pass |
| dip_release_vdd | at least 0.99 | V | 1.189 to 1.637 | 1.639 | 1.179 to 1.633 | schematic | pass |
| dip_vref_at_release | 0.57 to 0.63 | V | 0.6046 to 0.6743 | 0.595 to 0.6118 | 0.5769 to 0.6559 | schematic | pending |
| dip_por_low | at least 0.99 | V | 1.189 to 1.637 | 1.639 | 1.179 to 1.631 | schematic | pass |

Each bench's longest single run in that sign-off run, at one ngspice thread, is given below.

| Bench | Longest run |
|---|---|
| clamp | 5.6 min |
| flow | 60 s |
| harvest | 2.6 min |
| iq | 42 s |
| limiter_loop | 5 s |
| logic | 2 s |
| loop | 3 s |
| model | 1.1 min |
| por | 27 s |
| ref_startup | 59 s |
| reference | 1 s |
| startup | 39.5 min |
| supply_dip | 17 s |
| vref | 31 s |

<!-- results end -->

The start-up deck holds the four blocks, the extracted multiplier core,
core_load's kit cells (netlisted finger by finger) and a second reference and
reset used for the operating point of VREF. That copy is brought up after
the 12 us run, by its own supply ramp to the settled VDD in a second 20 us
transient with the carrier and clock stopped, because a DC solution of it
can land on its start-up latch half-way. With a 50 ps largest step over
12 us the deck is the longest run of CI, above the 12 minutes planned for it,
and the table above gives its measured time.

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

The tools needed are ngspice, Yosys with read_slang, Icarus Verilog,
OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, GNU make, Python 3
with the packages of requirements.txt, the sky130A kit under `PDK_ROOT`, and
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
| `make logic` | core_load's reset test and self-checking bench in Icarus, RTL and gates, in build/logic/ |
| `make flow` | core_load through the stock OpenROAD flow at the slow and fast corners, in build/flow/ |
| `make layout` | build/layout/multiplier.gds from layout/multiplier.py |
| `make layout_png` | doc/multiplier_layout.png from that GDS |
| `make signoff_multiplier` | DRC, LVS, extraction and efficiency of the drawn core alone |
| `make match` | L-match fit on the extracted core at tt (model/match.py) |
| `make gmid` | gm/ID tables in build/gmid/ |
| `make crossings` | each block's shortest bench at the crossing corners, and the whole-circuit start-up at the crossings of process and temperature, outside CI, about 45 minutes on four cores, recorded in doc/crossings.rst |
| `make mismatch` | the vref bench with 300 fixed mismatch seeds at each sign-off corner and supply, rows vref_high and vref_low at mean plus and less 3 sigma, outside CI, about 14 core-hours, recorded in section 6 of the datasheet |
| `make readme RUN="..."` | the results table above, from build/signoff/nerith of the named run |
| `make datasheet RUN="..."` | the datasheet's characteristics table, start-up plot and VREF plot, from build/signoff/nerith of the named run |
| `make curves` | efficiency against available power (extracted multiplier) and limiter current against VDD (schematic) at the three corners, outside CI, about an hour on three cores, recorded in doc/curves.rst with doc/efficiency.png and doc/limiter_current.png |

## 4 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, and nerith.spice |
| benches/ | one ngspice deck a bench, the source and storage parts, post scripts |
| digital/ | core_load.sv, its model and testbenches, its synthesis script and netlister, the flow's script and configuration |
| layout/ | gdstk script of the multiplier core and its picture |
| model/ | gm/ID sweep, L-match fit, VREF model and error budget, results and datasheet tables, plots |
| signoff/ | configurations, the copied limits, pending |
| crossings/ | configuration of the crossing corners, which CI does not run |
| curves/ | configuration of the datasheet sweeps, which CI does not run |
| tests/ | pytest tests, their cases, planted faults |
| doc/ | datasheet and its plots, reference model, design review, design failures, multiplier layout, crossings, sweep curves |
