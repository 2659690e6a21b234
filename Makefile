# binflash: netlists, encoder synthesis, benches, flow, plots.
# Everything under build/ is made here and never committed.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := bf_ladder bf_bias bf_pre bf_latch bf_clk
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CORNER     ?= tt
BENCH      ?= ramp
PYTHON     ?= python3

.PHONY: all netlists encoder sim ramp test signoff clean

all: netlists encoder

# xschem writes each leaf cell as a .subckt. With an empty HOME some runs exit 1
# with no netlist unless ~/.xschem exists, and runs started in the same second can
# cut a netlist short: the check after each run turns both into clear errors.
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ \
	    || { echo "error: netlist of $* is missing or incomplete ($@)"; rm -f $@; exit 1; }

clean:
	rm -rf build
