# Beam-Trim sign-off flow. The targets below are a stable interface: CI and reviewers call them.
#   make          install what is missing, then the main job (the channel at the typical corner, and its datasheet)
#   make test     everything CI runs; ends with "N passed, N failed"
# Sign-off steps: hand sim full check layout drc lvs pex faults views datasheet test
SHELL   := /bin/bash
TCLSH   ?= tclsh
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
BUILD   := build

.PHONY: all setup channel hand sim full trim trim-full check layout drc lvs pex faults views datasheet test bench-runner clean

all: setup channel

# The main job: the channel characterised at the typical corner (tt/27 C/1.80 V, every channel bench, short form)
# and its datasheet written from those figures by the runner (doc/datasheet.md; CACE's full run is make datasheet)
channel: setup
	@$(TCLSH) sim/signoff.tcl sim typical
	@$(TCLSH) sim/datasheet.tcl -cace off

setup:
	@$(TCLSH) sim/setup.tcl

# Milestone 1: device data from the kit, ENC budget, the choice of input device, limits confirmed/revised
hand: setup
	$(TCLSH) analysis/hand.tcl

# Short benches at the CI corners (and their Monte Carlo short forms)
sim: setup
	@$(TCLSH) sim/signoff.tcl sim ci
	@$(TCLSH) sim/noise.tcl plots

# Full corner set {tt,ss,ff,sf,fs} x {-40,27,85} x {1.71,1.80,1.89}, more MC runs
full: setup
	@$(TCLSH) sim/signoff.tcl sim full
	@$(TCLSH) sim/noise.tcl plots

# Threshold trim Monte Carlo (issue 5): one kept-loaded ngspice per corner part, binary search of the signed trim
# code per mismatch run, 30 runs at each CI corner (trim-full: also the skew corners), each draw at 0 and 2 uA detector
# leakage (sim/trim.tcl -leak); registry sim/benches_trim.tsv
trim: setup
	@$(TCLSH) sim/trim.tcl -set ci -runs 30 -jobs $${BEAMTRIM_JOBS:-$$(nproc)}
trim-full: setup
	@$(TCLSH) sim/trim.tcl -set ci+skew -runs 30 -jobs $${BEAMTRIM_JOBS:-$$(nproc)}

check:
	@$(TCLSH) sim/check.tcl

# Magic Tcl generators: the DAC cell into build/layout, the channel and its blocks into build/layout_channel
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
layout:
	@$(MAGIC) layout/dac8.tcl >$(BUILD)/layout.log 2>&1 || { tail -5 $(BUILD)/layout.log; exit 1; }
	@echo "layout: dac8 -> $(BUILD)/layout/dac8.gds"
	@BT_LAYOUT_DIR=$(CURDIR)/$(BUILD)/layout_channel $(MAGIC) layout/channel.tcl >$(BUILD)/layout_channel.log 2>&1 || { tail -5 $(BUILD)/layout_channel.log; exit 1; }
	@BT_LAYOUT_DIR=$(CURDIR)/$(BUILD)/layout_channel $(TCLSH) verify/render.tcl channel
	@echo "layout: channel and its blocks -> $(BUILD)/layout_channel/channel.gds"
# KLayout full deck and Magic drc(full) in separate processes, then the guard-ring check of the DAC array
drc: layout
	@rm -f $(BUILD)/results/drc_*.layout.tsv
	@$(TCLSH) verify/drc.tcl dac8 && $(TCLSH) verify/guard_ring.tcl dac8 array
	@for c in bias preamp booster filter discriminator channel; do BT_LAYOUT_DIR=$(CURDIR)/$(BUILD)/layout_channel $(TCLSH) verify/drc.tcl $$c || exit 1; done
	@BT_LAYOUT_DIR=$(CURDIR)/$(BUILD)/layout_channel $(TCLSH) verify/guard_ring.tcl preamp m1
lvs: layout
	@rm -f $(BUILD)/results/lvs_*.layout.tsv
	@$(TCLSH) verify/lvs.tcl dac8
	@for c in bias preamp booster filter discriminator channel; do BT_LAYOUT_DIR=$(CURDIR)/$(BUILD)/layout_channel $(TCLSH) verify/lvs.tcl $$c || exit 1; done
# The extracted benches make test runs (the same list everywhere; the other benches' extracted rows are listed in
# spec/not_met.tsv as not measured): make pex PEX_BENCHES="..." runs any list
PEX_BENCHES ?= supply_op feedback_resistance enc_noise
pex:
	@t0=$$(date +%s); $(TCLSH) verify/pex.tcl || exit 1; \
	f=0; for x in $(PEX_BENCHES); do BEAMTRIM_JOBS=$${BEAMTRIM_JOBS:-2} $(TCLSH) sim/run.tcl -bench $$x -view extracted || f=1; done; \
	echo "pex: extraction + $(PEX_BENCHES) (extracted view) in $$(( $$(date +%s) - t0 )) s"; exit $$f
# Planted faults (tests/cases/fault_*.dict), each in its own copy under build/faults, each caught for its reason
faults:
	@$(TCLSH) verify/faults.tcl -j 2
# Verilog-A model compiled with OpenVAF and loaded in ngspice (LEF follows the channel layout)
views:
	@$(TCLSH) views/build_va.tcl
	@test -f $(BUILD)/layout_channel/channel.mag || $(MAKE) -s layout
	@$(TCLSH) views/lef.tcl
# DATASHEET_CACE: auto (full when CACE is installed, else the runner's figures, said so), full (CACE's whole datasheet),
# ci (its short form at tt: make test), off (the runner's figures); exits non-zero when a bench, CACE or a plot fails
DATASHEET_CACE ?= auto
datasheet:
	@$(TCLSH) sim/datasheet.tcl -cace $(DATASHEET_CACE)

test: setup
	@$(TCLSH) tests/run_all.tcl

# Benchmark, not a test: time per op, fresh ngspice against a kept-loaded one
bench-runner: setup
	@$(TCLSH) sim/bench_session.tcl

clean:
	rm -rf $(BUILD)/sim $(BUILD)/netlist $(BUILD)/results $(BUILD)/hand $(BUILD)/check.tsv
