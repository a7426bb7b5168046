# caudsm build and test

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/caudsm_*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/caudsm.toml
REVIEW := benches/review.toml
JOBS ?= $(shell nproc)

.PHONY: all netlist density test check caps ota-char review-startup review-timing review-swing clean

all: netlist

# leaf netlists from the schematics
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# the whole modulator at tt, printing its ones density
density: netlist
	signoff sim $(CONFIG) dc_density --corner tt

# script tests, then every sign-off configuration, with a closing count
test: netlist
	tclsh tests/run_all.tcl

check: test

# capacitor table from the inputs and the OTA characterisation
caps:
	tclsh scripts/capopt_run.tcl data/capopt_inputs.txt data/ota_char.txt doc/capacitors.md

# OTA characterisation at ss_hot and ff_cold, for the optimiser
ota-char: netlist
	signoff sim $(REVIEW) ota_char --corner ss_hot,ff_cold --out $(BUILD)/ota_char
	tclsh scripts/ota_char_collect.tcl $(BUILD)/ota_char/spec data/ota_char.txt

# runs asked for by the design review; their results are recorded in the design notes
review-startup: netlist
	signoff sim $(REVIEW) startup_late_clock --out $(BUILD)/review_startup -j $(JOBS)

review-timing: netlist
	signoff sim $(REVIEW) timing --corner ff_cold,ss_cold --out $(BUILD)/review_timing -j $(JOBS)

review-swing: netlist
	signoff sim $(REVIEW) swing --corner ss_hot,ss_cold --out $(BUILD)/review_swing -j $(JOBS)

clean:
	rm -rf $(BUILD)
