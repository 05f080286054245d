# Kilvane build and checks

SHELL := /bin/bash
CONFIG ?= signoff/kilvane.toml
CORNER ?= tt
BENCH ?= startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN := build/signoff/kilvane.sim.startup/spec/startup/tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all rtl test sim startup layout layout-plot crossings plots model-records signoff check lock clean

all: rtl

# compile the calibration logic for d_cosim
rtl: build/rtl/kilvane_ctrl.vvp

build/rtl/kilvane_ctrl.vvp: rtl/kilvane_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s kilvane_ctrl_cosim -o $@ $<

# the project's own tests
test: rtl
	tclsh tests/run.tcl

# one bench at one corner, for example make sim BENCH=stability CORNER=tt
sim: rtl
	tclsh scripts/sim.tcl $(BENCH) $(CORNER) $(CONFIG)

# whole-circuit start-up at tt, with its plot
startup: rtl
	tclsh scripts/sim.tcl startup tt $(CONFIG)
	tclsh scripts/plot_startup.tcl $(STARTUP_RUN)/startup.txt build/startup_tt.png

# draw the amplifier and the trim DAC
# Each cell runs in its own folder because the generated device cells are named
# by a hash of their parameters. Magic exits 0 after a script error, so the GDS is
# removed first and checked afterwards.
layout: build/layout/ota.gds build/layout/trim_dac.gds

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	rm -f $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../layout/$*.tcl ../$*.gds </dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*/magic.log; exit 1; }
	@grep "um$$" build/layout/$*/magic.log

# plot both layouts for the documents
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# each block's shortest bench at the corner crossings, recorded in doc/crossings.rst
crossings: rtl layout
	tclsh scripts/crossings.tcl doc/crossings.rst

# the fitted model's long records at every corner, recorded in doc/model_records.rst
model-records: layout
	tclsh scripts/model_records.tcl

# the datasheet's curves at their corners, into doc/
plots: rtl layout
	tclsh scripts/plot_curves.tcl $(CONFIG)

# every configuration, whole
signoff: rtl layout
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done

# what CI runs
check: rtl test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# refresh the locked copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
