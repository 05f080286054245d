# Kilvane build and checks

SHELL := /bin/bash
CONFIG ?= signoff/kilvane.toml
CORNER ?= tt
BENCH ?= startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN := build/signoff/kilvane.sim.startup/spec/startup/tt

.PHONY: all rtl test sim startup signoff check lock clean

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

# every configuration, whole
signoff: rtl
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
