# caudsm build and test

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/caudsm_*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/caudsm.toml
REVIEW := benches/review.toml
JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout extraction layout-png density sndr ctrl flow plots tables test check caps ota-char review-startup review-timing review-swing review-crossed clean

all: netlist layout extraction

# leaf netlists from the schematics
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# the drawn first integrator: Magic draws it from layout/ and writes build/layout/caudsm_int1.gds
layout: $(BUILD)/layout/caudsm_int1.gds

$(BUILD)/layout/caudsm_int1.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/caudsm_int1.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep 'caudsm_int1:' $(@D)/magic.log
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(@D)/magic.log; exit 1; }

# Join int1's parallel fingers in signoff's own extraction, which the configurations simulate in
# place of Magic's one device a finger: it holds a third of the whole modulator's transistors.
EXTRACTED := $(BUILD)/extracted/caudsm_int1_joined.spice

extraction: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/layout/caudsm_int1.gds $(NETLISTS) scripts/join_fingers.tcl
	@mkdir -p $(@D)
	rm -f $(BUILD)/extracted/caudsm_int1.spice $@
	signoff extract layout/extract.toml caudsm_int1 > $(@D)/extract.log 2>&1 || { tail -20 $(@D)/extract.log; exit 1; }
	@test -s $(BUILD)/extracted/caudsm_int1.spice || { echo "signoff extract wrote no caudsm_int1.spice"; exit 1; }
	tclsh scripts/join_fingers.tcl $(BUILD)/extracted/caudsm_int1.spice $@

# the layout picture in the README
layout-png: layout
	$(PYTHON_EXE) scripts/render_layout.py $(BUILD)/layout/caudsm_int1.gds doc/caudsm_int1_layout.png

# the whole modulator at tt, printing its ones density
density: netlist layout extraction
	signoff sim $(CONFIG) dc_density --corner tt

# the model's SNDR at tt, beside the ideal loop's
sndr: netlist layout extraction
	signoff sim $(CONFIG) model_sndr --corner tt

# the self-test controller: reset test, bench and flow
ctrl:
	tclsh benches/ctrl_reset.tcl
	tclsh benches/ctrl_bench.tcl

flow:
	tclsh flow/ctrl_flow.tcl

# datasheet plots: data at the four corners, then gnuplot
plots: netlist layout extraction
	signoff sim benches/plots.toml plot_data --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out $(BUILD)/plots
	tclsh scripts/plots.tcl $(BUILD)/plots/spec/plot_data doc

# datasheet tables from the last sign-off run of signoff/caudsm.toml
tables:
	tclsh scripts/datasheet_table.tcl results $(BUILD)/signoff/caudsm/spec/values.csv $(CONFIG)
	tclsh scripts/datasheet_table.tcl model $(BUILD)/signoff/caudsm/spec/model_sndr

# script tests, then every sign-off configuration, with a closing count
test: netlist layout extraction
	tclsh tests/run_all.tcl

check: test

# capacitor table from the inputs, the OTA characterisation and what the schematics build
caps:
	tclsh scripts/capopt_run.tcl data/capopt_inputs.txt data/ota_char.txt xschem/caudsm_int1.sch xschem/caudsm_int2.sch doc/capacitors.md

# OTA characterisation at ss_hot and ff_cold, for the optimiser
ota-char: netlist
	signoff sim $(REVIEW) ota_char --corner ss_hot,ff_cold --out $(BUILD)/ota_char
	tclsh scripts/ota_char_collect.tcl $(BUILD)/ota_char/spec data/ota_char.txt

# runs asked for by the design review; their results are recorded in the design notes
review-startup: netlist layout extraction
	signoff sim $(CONFIG) startup_late_clock --out $(BUILD)/review_startup -j $(JOBS)

review-timing: netlist
	signoff sim $(REVIEW) timing --corner ff_cold,ss_cold --out $(BUILD)/review_timing -j $(JOBS)

review-swing: netlist layout extraction
	signoff sim $(CONFIG) swing --corner tt,ss_hot,ss_cold,ff_cold --out $(BUILD)/review_swing -j $(JOBS)

# each block's shortest bench at the crossed corners, int1 extracted
review-crossed: netlist layout extraction
	for bench in settle ota1_ph1 ota2_ph1 swing sampling startup clkgen_timing cmp_timing; do \
	  signoff sim benches/crossed.toml $$bench --out $(BUILD)/review_crossed/$$bench -j $(JOBS) || exit 1; \
	done

clean:
	rm -rf $(BUILD)
