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

.PHONY: all netlists encoder ramp test check clean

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

# --- encoder: Yosys onto sky130_fd_sc_hd, a gate-level run of the encoder's own
# bench on the kit's Verilog models, then SPICE of the kit's cells for the
# transistor runs (build/encoder/bf_encoder.spice, never committed).
HD_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB_TT  := $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE   := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
HD_VERILOG := $(HD_DIR)/verilog/primitives.v $(HD_DIR)/verilog/sky130_fd_sc_hd.v

encoder: build/encoder/bf_encoder.spice

build/encoder/bf_encoder.json: rtl/bf_encoder.sv flow/synth.ys
	@mkdir -p build/encoder
	ln -sf $(HD_LIB_TT) build/encoder/hd_tt.lib
	yosys -q -l build/encoder/yosys.log flow/synth.ys \
	    || { tail -20 build/encoder/yosys.log; exit 1; }
	@grep -q 'sky130_fd_sc_hd__dfrtp' build/encoder/bf_encoder.v \
	    || { echo "error: the output register did not map to dfrtp"; exit 1; }

build/encoder/gate_level.log: build/encoder/bf_encoder.json benches/encoder_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o build/encoder/gate_level.vvp \
	    $(HD_VERILOG) build/encoder/bf_encoder.v benches/encoder_tb.sv
	vvp -n build/encoder/gate_level.vvp >$@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@grep -q '^failures = 0$$' $@.tmp && grep -q '^unknown_after_reset = 0$$' $@.tmp \
	    || { cat $@.tmp; echo "error: the synthesised encoder fails its bench"; exit 1; }
	@mv $@.tmp $@
	@grep '=' $@ | sed 's/^/gate level: /'

build/encoder/bf_encoder.spice: build/encoder/bf_encoder.json build/encoder/gate_level.log flow/json2spice.py
	$(PYTHON) flow/json2spice.py build/encoder/bf_encoder.json $(HD_SPICE) $@
	@tail -1 $@

# --- ramp: the whole ADC on transistors at one corner, then its codes. The codes
# are printed whenever the run wrote them (signoff sim also fails while a row of
# the bench, such as model_agreement, has no value yet); make exits with its status.
RAMP_DIR = build/signoff/binflash.sim.ramp/spec/ramp/$(CORNER)
SIGNOFF  ?= signoff

ramp: netlists encoder
	@rc=0; $(SIGNOFF) sim signoff/binflash.toml ramp --corner $(CORNER) || rc=$$?; \
	if test -f $(RAMP_DIR)/codes.csv; then $(PYTHON) -m measure.show_codes $(RAMP_DIR)/codes.csv || rc=1; \
	else echo "error: no codes.csv in $(RAMP_DIR)"; rc=1; fi; exit $$rc

# --- test: pytest over measure/ with the project's own cases, and the encoder bench.
test: encoder
	$(PYTHON) -m pytest -q tests

# --- check: the README's test command, which .ci/run calls. Every configuration
# in signoff/ (each *.toml but the locked limits files) goes through `signoff run`
# whole; then pytest. Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN
# (exit 0) means that all that failed stands in signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: netlists encoder
	@for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c || exit 1; \
	done
	$(PYTHON) -m pytest -q tests
