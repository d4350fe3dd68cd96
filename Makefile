# ----------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets of nerith
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
KIT_HD     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY    = $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE  = $(KIT_HD)/spice/sky130_fd_sc_hd.spice
CORNER    ?= tt
STARTUP    = build/signoff/nerith.sim.startup/spec/startup/$(CORNER)

export PDK_ROOT

.PHONY: all startup netlist logic flow layout layout_png match gmid test signoff signoff_multiplier readme datasheet crossings mismatch curves clean

# ----------------------------------------------------------------------------
# Main job: whole-circuit start-up at typical
# ----------------------------------------------------------------------------

all: startup

startup: netlist layout
	@mkdir -p build; \
	signoff sim signoff/nerith.toml startup --corner $(CORNER) 2>&1 | tee build/startup_$(CORNER).log; \
	status=$${PIPESTATUS[0]}; \
	$(PYTHON) model/plot_startup.py $(STARTUP)/startup.dat build/startup_$(CORNER).png || status=1; \
	missed=$$(grep -E '^row [^,]+, (missed|not measured)' build/startup_$(CORNER).log); \
	if [ -n "$$missed" ]; then echo "rows missed at $(CORNER):"; echo "$$missed"; \
	elif [ "$$status" -ne 0 ]; then echo "the start-up run failed at $(CORNER): see build/startup_$(CORNER).log"; \
	else echo "every start-up row met at $(CORNER)"; fi; \
	exit $$status

# ----------------------------------------------------------------------------
# Logic netlist
# ----------------------------------------------------------------------------

netlist: build/digital/core_load.spice

build/digital/core_load.spice: digital/core_load.sv digital/synth.tcl digital/netlist.py
	mkdir -p build/digital
	LIBERTY=$(LIBERTY) OUT_DIR=build/digital TMPDIR=/tmp yosys -q -l build/digital/synth.log -c digital/synth.tcl
	$(PYTHON) digital/netlist.py build/digital/core_load.json $(KIT_SPICE) core_load $@

# ----------------------------------------------------------------------------
# Logic benches and the stock flow
# ----------------------------------------------------------------------------

# core_load in Icarus, RTL and gates against its model
logic:
	$(PYTHON) digital/logic.py --out build/logic

# core_load through the stock OpenROAD flow, in build/flow
flow:
	digital/flow.sh

# ----------------------------------------------------------------------------
# Multiplier layout and its picture
# ----------------------------------------------------------------------------

layout: build/layout/multiplier.gds

build/layout/multiplier.gds: layout/multiplier.py
	mkdir -p build/layout
	$(PYTHON) layout/multiplier.py $@

layout_png: build/layout/multiplier.gds layout/plot.py
	$(PYTHON) layout/plot.py build/layout/multiplier.gds doc/multiplier_layout.png

# L-match fit on the extracted core at tt, from the committed values
match: build/layout/multiplier.gds
	signoff extract signoff/multiplier.toml multiplier
	$(PYTHON) model/match.py build/extracted/multiplier.spice

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: model/gmid.py
	$(PYTHON) model/gmid.py build/gmid

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/nerith.toml

# sign-off of the drawn multiplier core alone
signoff_multiplier: layout
	signoff run signoff/multiplier.toml

# README results table from the last whole sign-off run, named by RUN
readme:
	$(PYTHON) model/results_table.py build/signoff/nerith "$(RUN)" signoff/nerith.toml README.md

# Datasheet table and curves from the last whole sign-off run, named by RUN
RUN_DIR = build/signoff/nerith

datasheet:
	$(PYTHON) model/datasheet.py $(RUN_DIR) "$(RUN)" signoff/nerith.toml doc/datasheet.rst
	$(PYTHON) model/plot_startup.py $(RUN_DIR)/spec/startup/tt/startup.dat doc/startup_tt.png "start-up at tt, schematic with extracted multiplier, $(RUN)"
	$(PYTHON) model/plot_vref.py $(RUN_DIR) doc/vref_temperature.png "$(RUN)"

# ----------------------------------------------------------------------------
# Crossings of the specified ranges, outside CI
# ----------------------------------------------------------------------------

CROSS_CONFIG   = crossings/nerith.toml
CROSS_CORNERS  = ss_cold_low_rc ss_cold_high_supply ff_hot_low_supply tt_cold tt_hot ss_hot
CROSS_BENCHES  = harvest limiter_loop reference vref por
CROSS_FLAGS_vref = --samples 0

# The whole-circuit start-up takes about 35 minutes a run, so it runs only at
# the crossings of process and temperature, each corner in its own lane and
# run folder.
CROSS_STARTUP  = ss_hot tt_hot tt_cold

# One lane a bench, four lanes at a time. A bench's corners run one after the
# other, because each run of a bench empties that bench's run folder.
crossings: netlist layout
	rm -rf build/crossings
	mkdir -p build/crossings
	echo "make crossings, $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" > build/crossings/run.txt
	$(MAKE) -j4 $(addprefix crossing-startup-,$(CROSS_STARTUP)) $(addprefix crossing-,$(CROSS_BENCHES))
	echo "end $$(date -u '+%Y-%m-%d %H:%M UTC')" >> build/crossings/run.txt
	cat build/crossings/*.status
	! grep -v ' exit 0$$' build/crossings/*.status

crossing-startup-%:
	signoff sim $(CROSS_CONFIG) startup --corner $* --out build/crossings/run.startup.$* > build/crossings/startup.$*.log 2>&1; \
	echo "startup $* exit $$?" >> build/crossings/startup.status; \
	rsync -a --include='*/' --include='run.log' --include='startup.dat' --exclude='*' \
	  build/crossings/run.startup.$*/spec/startup/ build/crossings/startup.$*/ \
	  || echo "startup $* left no run log" >> build/crossings/startup.status

crossing-%:
	for corner in $(CROSS_CORNERS); do \
	  signoff sim $(CROSS_CONFIG) $* --corner $$corner $(CROSS_FLAGS_$*) > build/crossings/$*.$$corner.log 2>&1; \
	  echo "$* $$corner exit $$?" >> build/crossings/$*.status; \
	  rsync -a --include='*/' --include='run.log' --exclude='*' \
	    build/signoff/crossings.sim.$*/spec/$*/ build/crossings/$*.$$corner/ \
	    || echo "$* $$corner left no run log" >> build/crossings/$*.status; \
	done

# ----------------------------------------------------------------------------
# VREF mismatch with 300 samples, outside CI
# ----------------------------------------------------------------------------

# The sign-off rows vref_high and vref_low take the first 30 fixed seeds. This
# run takes the first 300 at each sign-off corner and supply, and judges the
# same rows at mean plus and less 3 sigma. Its 1800 runs of the vref bench
# take about 14 core-hours.
MISMATCH_RUN   = build/mismatch
MISMATCH_CORES ?= 8
MISMATCH_SIM   = signoff sim signoff/nerith.toml vref --corner tt,ss_cold,ff_hot --at vdd=1.2,1.8 --samples 300 -j $(MISMATCH_CORES) --out $(MISMATCH_RUN)

# signoff empties its output folder first, so run.txt is written after it.
mismatch:
	@mkdir -p build; \
	start=$$(date +%s); begun=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	commit=$$(git describe --always --dirty --abbrev=7); \
	$(MISMATCH_SIM) 2>&1 | tee build/mismatch.log; \
	status=$${PIPESTATUS[0]}; \
	{ echo "command: $(MISMATCH_SIM)"; echo "commit: $$commit"; echo "start: $$begun"; \
	  echo "end: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "minutes: $$(( ($$(date +%s) - start + 30) / 60 ))"; echo "status: exit $$status"; \
	} > $(MISMATCH_RUN)/run.txt; \
	cat $(MISMATCH_RUN)/spec/values.csv; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet curves, outside CI
# ----------------------------------------------------------------------------

CURVES_RUN     = build/curves
CURVES_BENCHES = efficiency_sweep limiter_sweep clamp harvest
CURVES_SIM     = signoff sim curves/nerith.toml $(CURVES_BENCHES) -j 3 --out $(CURVES_RUN)

# signoff empties its output folder first, so run.txt is written after it.
curves: layout
	@mkdir -p build; \
	start=$$(date +%s); begun=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	commit=$$(git describe --always --dirty --abbrev=7); \
	$(CURVES_SIM) 2>&1 | tee build/curves.log; \
	status=$${PIPESTATUS[0]}; \
	{ echo "command: $(CURVES_SIM)"; echo "commit: $$commit"; echo "start: $$begun"; \
	  echo "end: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "minutes: $$(( ($$(date +%s) - start + 30) / 60 ))"; echo "status: exit $$status"; \
	} > $(CURVES_RUN)/run.txt; \
	$(PYTHON) model/plot_curves.py $(CURVES_RUN) curves/nerith.toml doc || status=1; \
	exit $$status

clean:
	rm -rf build
