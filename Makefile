# Kilvane build and checks

SHELL := /bin/bash
CONFIG ?= signoff/kilvane.toml
CORNER ?= tt
BENCH ?= startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN := build/signoff/kilvane.sim.startup/spec/startup/tt
CHECK_STARTUP_RUN := build/signoff/kilvane/spec/startup/tt
PACKAGES := tcl tcllib gnuplot-nox patch rsync
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
# At most four sign-off runs at once: on this 8-core host a start-up run took 102 CPU-s
# alone, 110 with six at once and 117 with eight, which counts against CI's CPU budget.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$((n < 4 ? n : 4)))

.PHONY: all packages rtl test sim startup layout layout-plot crossings short-sweep plots model-records signoff check lock clean

all: rtl

# install the system packages, skipped when dpkg has them all
packages:
	@if [ "$$(dpkg-query -W -f='$${Status}\n' $(PACKAGES) 2>/dev/null | grep -c ' installed$$')" != $(words $(PACKAGES)) ]; then \
		echo "packages: installing $(PACKAGES)"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq && apt-get install -y -qq $(PACKAGES) >/dev/null; \
	fi

# compile the calibration logic for d_cosim
rtl: build/rtl/kilvane_ctrl.vvp

build/rtl/kilvane_ctrl.vvp: rtl/kilvane_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s kilvane_ctrl_cosim -o $@ $<

# the project's own tests
test: packages rtl
	tclsh tests/run.tcl

# one bench at one corner, for example make sim BENCH=stability CORNER=tt
sim: packages rtl layout
	tclsh scripts/sim.tcl $(BENCH) $(CORNER) $(CONFIG)

# whole-circuit start-up at tt, with its plot
startup: packages rtl layout
	tclsh scripts/sim.tcl startup tt $(CONFIG)
	tclsh scripts/plot_startup.tcl $(STARTUP_RUN)/startup.txt build/startup_tt.png

# draw the analog cells
# Each cell runs in its own folder because the generated device cells are named
# by a hash of their parameters. Magic exits 0 after a script error, so the GDS is
# removed first and checked afterwards.
layout: build/layout/ota.gds build/layout/trim_dac.gds build/layout/pass_device.gds \
	build/layout/buffer.gds build/layout/divider.gds build/layout/compensation.gds

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	rm -f $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../layout/$*.tcl ../$*.gds </dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*/magic.log; exit 1; }
	@grep "um$$" build/layout/$*/magic.log

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so the
# passive cells' GDS gets them from a KLayout step after Magic.
PASSIVE_GDS := build/layout/divider.gds build/layout/compensation.gds
$(PASSIVE_GDS): build/layout/%.gds: layout/%.tcl layout/devices.tcl layout/passives.tcl \
		layout/mark_resistors.py
	rm -f $@ build/layout/$*/$*.gds
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../../layout/$*.tcl $*.gds </dev/null > magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	@grep "um$$" build/layout/$*/magic.log
	$(PYTHON_EXE) layout/mark_resistors.py build/layout/$*/$*.gds $@

# plot the layouts for the documents
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# each block's shortest bench at the corner crossings, recorded in doc/crossings.rst
crossings: packages rtl layout
	tclsh scripts/crossings.tcl doc/crossings.rst

# the short removed across one retry period at ff_hot, and with CLK stopped, recorded in
# doc/short_sweep.rst
short-sweep: packages rtl layout
	tclsh scripts/short_sweep.tcl doc/short_sweep.rst

# the fitted model's long records at every corner, recorded in doc/model_records.rst
model-records: packages rtl layout
	tclsh scripts/model_records.tcl

# the datasheet's curves at their corners, into doc/
plots: packages rtl layout
	tclsh scripts/plot_curves.tcl $(CONFIG)

# every configuration, whole
signoff: packages rtl layout
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# what CI runs, with the start-up plot from the run's own tt waveforms
check: packages rtl layout test signoff
	tclsh scripts/plot_startup.tcl $(CHECK_STARTUP_RUN)/startup.txt build/startup_tt.png
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# refresh the locked copies
lock: packages
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
