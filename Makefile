# Despik build, tests and sign-off

CELLS := bias csa shaper disc trimdac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
COSIM := build/rtl/despik_cal.vvp
NOISE_SOURCES := build/benches/xhigh_noise.inc
CONFIG := signoff/despik.toml

.PHONY: all netlists rtl test sim signoff clean

all: netlists rtl $(NOISE_SOURCES)

netlists: $(NETLISTS)

# Netlist each leaf with the kit's xschemrc; xschem needs a .xschem folder in HOME
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	@echo "netlist $<"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

rtl: $(COSIM)

$(COSIM): rtl/despik_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

$(NOISE_SOURCES): tools/xhigh_noise.tcl tools/netlist.tcl spice/channel.spice $(NETLISTS)
	tclsh tools/xhigh_noise.tcl $@ xfront spice/channel.spice $(NETLISTS)

# Unit tests of the measurements, the added noise source and the logic
test: all
	tclsh tests/all.tcl

# The whole channel at the typical corner, and its picture
sim: all
	signoff sim $(CONFIG) chan --corner tt
	tclsh tools/plot_chan.tcl build/signoff doc/chan_tt.png

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
