# Despik build, tests and sign-off

# A picture pipeline must fail when any of its tools does
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := bias csa shaper disc trimdac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
PICTURES := $(CELLS:%=doc/%_sch.png)
COSIM := build/rtl/despik_cal.vvp
NOISE_SOURCES := build/benches/xhigh_noise.inc
PROBED_LOOPS := build/benches/stab_loops.inc
CONFIG := signoff/despik.toml

.PHONY: all pictures netlists layout rtl logic flow test sim signoff results datasheet crossings clean

all: netlists rtl $(NOISE_SOURCES) $(PROBED_LOOPS) pictures layout

# Netlist each leaf with the kit's xschemrc; xschem needs a .xschem folder in HOME
netlists: $(NETLISTS) build/cells/bias_subckt.spice

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	@echo "netlist $<"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/cells/trimdac.spice: cells/trimdac_bit.sch cells/trimdac_bit.sym cells/trimdac_unit.sch cells/trimdac_unit.sym

# Uncomment the bias's subcircuit lines for the drawn core's configuration, which includes it whole
build/cells/bias_subckt.spice: build/cells/bias.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# Draw each leaf's schematic as a small picture; xschem writes SVG without a display
pictures: $(PICTURES)

doc/%_sch.png: cells/%.sch
	@mkdir -p build/pictures $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --svg --plotfile $(CURDIR)/build/pictures/$*.svg $<
	rsvg-convert -w 1000 -b white build/pictures/$*.svg | pngtopnm | pnmquant 16 | pnmtopng > $@

# Draw the core with Magic's device generators; each script writes its GDS and a PNM picture
DRAWN := disc trimdac
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=doc/%_layout.png)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.pnm
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ && test -s build/layout/$*.pnm || { echo "magic drew no $*: see build/layout/$*.log"; exit 1; }

doc/%_layout.png: build/layout/%.gds
	pnmtopng build/layout/$*.pnm > $@

rtl: $(COSIM)

$(COSIM): rtl/despik_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

$(NOISE_SOURCES): tools/xhigh_noise.tcl tools/netlist.tcl spice/channel.spice $(NETLISTS)
	tclsh tools/xhigh_noise.tcl $@ xfront spice/channel.spice $(NETLISTS)

# Copies of the preamplifier, the shaper and the front end with Tian's probe in each loop
$(PROBED_LOOPS): tools/probe_loops.tcl spice/channel.spice build/cells/csa.spice build/cells/shaper.spice
	tclsh tools/probe_loops.tcl $@ spice/channel.spice build/cells/csa.spice build/cells/shaper.spice

# Calibration logic testbench; prints its failures and unknown-output cycles
LOGIC_BENCH := build/rtl/despik_cal_tb.vvp

$(LOGIC_BENCH): rtl/despik_cal.sv verif/despik_cal_tb.sv model/despik_channel.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

logic: $(LOGIC_BENCH)
	vvp -n $(LOGIC_BENCH) | tee build/rtl/logic.log
	@grep -q '^failures = 0$$' build/rtl/logic.log || { echo "logic testbench: checks did not all pass"; exit 1; }

# Calibration logic through the stock OpenROAD flow; prints violations and slacks
flow:
	tclsh tools/flow.tcl

# Unit tests of the measurements, the added noise source and the logic
test: all $(LOGIC_BENCH)
	tclsh tests/all.tcl

# The nominal channel at the typical corner, and its picture
sim: all
	signoff sim $(CONFIG) chan --corner tt --samples 0
	tclsh tools/plot_chan.tcl build/signoff doc/chan_tt.png

signoff: all
	signoff run $(CONFIG)

# README results table and the datasheet from the last whole sign-off run
results:
	tclsh tools/results_table.tcl build/signoff/despik README.md signoff/pending "signoff run $(CONFIG)"
	tclsh tools/datasheet.tcl build/signoff/despik build/signoff/core

# Datasheet and its plots from the sign-off runs of the channel and the drawn core
datasheet:
	tclsh tools/datasheet.tcl build/signoff/despik build/signoff/core

clean:
	rm -rf build

# Each block's shortest testbench at the crossings, recorded in doc/crossings.rst
crossings: all
	tclsh tools/crossings.tcl
