# binflash: netlists, encoder synthesis, benches, flow, plots.
# Everything under build/ is made here and never committed.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := bf_tap bf_bias bf_pre bf_latch bf_clk
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CORNER     ?= tt
BENCH      ?= ramp
PYTHON     ?= python3

.PHONY: all netlists layout extracted encoder ramp test check plots crossings clean

all: netlists layout extracted encoder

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

# --- layout: each drawn leaf is a Magic Tcl script (layout/NAME.tcl) that writes
# build/layout/NAME.mag; the .mag files are never committed.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< >$*.log 2>&1 </dev/null \
	    || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "error: $< wrote no $@"; exit 1; }

# the assembled slice reads its three leaves
build/layout/bf_strip.mag: build/layout/bf_tap.mag build/layout/bf_pre.mag build/layout/bf_latch.mag

# --- extracted: signoff's own extraction of the drawn leaves (build/extracted/CELL.spice),
# then their parallel fingers merged into one device each (CELL.merged.spice), which the
# benches of signoff/binflash.toml simulate. A leaf with a configuration of its own
# (signoff/CELL.toml) is extracted by it, the slice's leaves by signoff/bf_slice.toml.
DRAWN      := bf_tap bf_pre bf_latch bf_bias bf_clk

extracted: $(DRAWN:%=build/extracted/%.merged.spice)

.PRECIOUS: build/extracted/%.spice

# bf_bias's configuration names its merged netlist, which is taken away here so that
# the layout is extracted
EXTRACT_CONFIG = $(or $(wildcard signoff/$*.toml),signoff/bf_slice.toml) $(if $(filter bf_bias,$*),-D merged=)

build/extracted/%.spice: build/layout/%.mag build/xschem/%.spice
	$(SIGNOFF) extract $(EXTRACT_CONFIG) $* --out build/extract/$* >build/extract-$*.log 2>&1 \
	    || { tail -20 build/extract-$*.log; exit 1; }
	@test -s $@ || { echo "error: signoff extract wrote no $@"; exit 1; }

build/extracted/%.merged.spice: build/extracted/%.spice measure/merge_fingers.py
	$(PYTHON) -m measure.merge_fingers $< $@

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

ramp: netlists layout extracted encoder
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

check: netlists layout extracted encoder
	@for c in $(CONFIGS); do \
	    echo "== signoff run $$c"; \
	    $(SIGNOFF) run $$c || exit 1; \
	done
	@echo "== signoff/pending: not met or not built yet"; cat signoff/pending
	$(PYTHON) -m pytest -q tests

# --- crossings: every bench at the crossings of the specification's ranges
# (benches/crossings.toml), outside CI: each bench once a crossing, and the two
# mismatch benches (offset, headroom) with 10 fixed-seed samples. signoff leaves its
# tables in build/crossings/{once,samples}/spec/table.md; doc/crossings.md records
# them with their run.
CROSSINGS  := ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high
XONCE      ?= ramp noise kickback decision preamp_ac reg_step startup recovery
XSAMPLES   ?= offset headroom

crossings: netlists layout extracted encoder
	$(SIGNOFF) sim benches/crossings.toml $(XONCE) --corner $(CROSSINGS) -j $$(nproc) \
	    --out build/crossings/once || true
	$(SIGNOFF) sim benches/crossings.toml $(XSAMPLES) --corner $(CROSSINGS) --samples 10 \
	    -j $$(nproc) --out build/crossings/samples || true
	@for d in once samples; do test -f build/crossings/$$d/spec/table.md \
	    || { echo "error: no build/crossings/$$d/spec/table.md"; exit 1; }; \
	    cat build/crossings/$$d/spec/table.md; done

# --- plots: the datasheet's ramp curve, from the tt ramp of the last `make check`
# (or `signoff run`), and the drawn slice and clock block from their layouts. doc/ramp_tt.png
# is drawn by measure/plot_codes.py, doc/bf_slice.png and doc/bf_clk.png by
# measure/plot_layout.py; the bench plots come first and the model's last
# (plots-benches, plots-model below).
PLOT_RUN ?= build/signoff/binflash/spec/ramp/tt

plots: doc/bf_slice.png doc/bf_bias.png doc/bf_clk.png plots-benches
	@test -f $(PLOT_RUN)/codes.csv || { echo "error: no $(PLOT_RUN)/codes.csv: run make check first"; exit 1; }
	$(PYTHON) -m measure.plot_codes $(PLOT_RUN)/codes.csv doc/ramp_tt.png \
	    "binflash transistor ramp, tt, extracted slices (signoff run)"
	@$(MAKE) --no-print-directory plots-model

build/layout/%.gds: build/layout/%.mag
	cd build/layout && printf 'load $*\ngds write $*.gds\nquit -noprompt\n' >$*_gds.tcl \
	    && magic -dnull -noconsole -rcfile $(MAGICRC) $*_gds.tcl >$*_gds.log 2>&1 </dev/null \
	    || { tail -20 $*_gds.log; exit 1; }
	@test -s $@ || { echo "error: no $@"; exit 1; }

doc/bf_slice.png: build/layout/bf_strip.gds measure/plot_layout.py
	$(PYTHON) -m measure.plot_layout $< $@

# bf_bias stands upright: 600 pixels across keep its picture small
doc/bf_bias.png: build/layout/bf_bias.gds measure/plot_layout.py
	$(PYTHON) -m measure.plot_layout $< $@ 600

doc/bf_clk.png: build/layout/bf_clk.gds measure/plot_layout.py
	$(PYTHON) -m measure.plot_layout $< $@

# --- flow: the encoder through the kit's stock OpenROAD flow (flow/run.sh, from scratch
# into build/flow), then its figures; signoff runs the same bench, encoder_flow, in check.
.PHONY: flow

flow:
	$(PYTHON) benches/encoder_flow.py

# --- compare: the FRC preamplifier against the resistor-loaded reference pair bf_rpair
# (benches/compare/), outside CI. Both preamplifiers with the same latch on the same
# ladder tap: kickback with and without the tap capacitor and at VIN, gain and bandwidth.
# The first run simulates bf_pre, bf_latch and bf_tap extracted, as CI does, the second
# their schematics; bf_rpair is hand-written SPICE in both. Table: build/compare/table.md.
COMPARE_CORNERS := tt,ss_cold,ff_hot
COMPARE_SIM      = $(SIGNOFF) sim benches/compare.toml compare_kick compare_ac --corner $(COMPARE_CORNERS) -j 2

.PHONY: compare

compare: netlists layout extracted
	$(COMPARE_SIM) --out build/compare
	$(COMPARE_SIM) --schematic --out build/compare/schematic
	{ $(PYTHON) -m measure.compare_table build/compare $(COMPARE_CORNERS) \
	      "Drawn leaves extracted, as in CI" "$(COMPARE_SIM) --out build/compare" \
	  && $(PYTHON) -m measure.compare_table build/compare/schematic $(COMPARE_CORNERS) \
	      "Schematics" "$(COMPARE_SIM) --schematic --out build/compare/schematic"; \
	} >build/compare/table.md.tmp || { rm -f build/compare/table.md.tmp; exit 1; }
	mv build/compare/table.md.tmp build/compare/table.md
	cat build/compare/table.md

# --- plots-benches, plots-model: the datasheet's other plots, each from a run made here
# at tt into build/plots/BENCH (the slice's leaves extracted, as in CI), drawn by
# measure/plot_benches.py and measure/plot_model.py. A run that misses one of its rows
# (reg_step's settling is pending) still draws; a failed run or missing data fails.
PLOTS      := build/plots
PLOT_SIM    = $(SIGNOFF) sim signoff/binflash.toml
PLOT_DRAW   = $(PYTHON) -m measure.plot_benches
COMPARE_TAPS := build/compare/spec/compare_kick/tt/kick_taps.txt

.PHONY: plots-benches plots-model

# run_checked COMMAND,LOG: a non-zero exit passes only when its cause is a missed row,
# with no ngspice error
run_checked = echo "$(1)"; $(1) >$(2) 2>&1 \
    || { grep -q '^row .*, missed' $(2) && ! grep -qi 'ngspice:\|error' $(2) \
         && echo "note: a row is missed at tt (see $(2)), drawn all the same"; } \
    || { cat $(2); echo "error: $(1) failed"; exit 1; }
plot_run = rm -rf $(PLOTS)/$(1) && $(call run_checked,$(PLOT_SIM) $(1) --corner tt --out $(PLOTS)/$(1),$(PLOTS)/$(1).log)

plots-benches: netlists layout extracted
	@mkdir -p $(PLOTS)
	@$(call plot_run,noise)
	$(PLOT_DRAW) preamp_ac $(PLOTS)/noise/spec/noise/tt/preamp_ac.txt doc/preamp_ac_tt.png \
	    "bf_pre gain and phase, latch as load, at T16 (noise bench, tt, extracted)"
	@$(call plot_run,reg_step)
	$(PLOT_DRAW) reg_step $(PLOTS)/reg_step/spec/reg_step/tt/reg_step_a.txt doc/reg_step_tt.png \
	    "bf_pre regulation, node A with the latch as load (reg_step bench, tt, extracted)"
	@$(call plot_run,startup)
	$(PLOT_DRAW) startup $(PLOTS)/startup/spec/startup/tt/startup_bias.txt doc/startup_tt.png \
	    "bias start-up, supply 0 to 1.8 V in 10 us, 31 preamplifiers (startup bench, tt, extracted bf_pre)"
	@$(call plot_run,kickback)
	$(PLOT_DRAW) kickback $(PLOTS)/kickback/spec/kickback/tt/kickback_tap.txt doc/kickback_tt.png \
	    "kickback at T16, clock edge at 41 ns, reset at 46 ns (kickback bench, tt, extracted slice)"
	@if test -f $(COMPARE_TAPS); then \
	    $(PLOT_DRAW) kick_compare $(COMPARE_TAPS) doc/kick_compare_tt.png \
	    "kickback at T16 from the clock edge at 41 ns, FRC (extracted) and resistor pair, tt (make compare)"; \
	else echo "error: no $(COMPARE_TAPS): run make compare first (doc/kick_compare_tt.png)"; exit 1; fi

# The model bench writes code,dnl,inl and frequency,dbfs (or bin,dbfs) into its run folder.
MODEL_SIM       ?= $(PLOT_SIM) model --corner tt --samples 0 --out $(PLOTS)/model
MODEL_LINEARITY ?= $(PLOTS)/model/spec/model/tt/linearity.csv
MODEL_SPECTRUM  ?= $(PLOTS)/model/spec/model/tt/spectrum.csv

plots-model:
	@mkdir -p $(PLOTS)
	@rm -rf $(PLOTS)/model && $(call run_checked,$(MODEL_SIM),$(PLOTS)/model.log)
	@test -f $(MODEL_LINEARITY) || { echo "error: no $(MODEL_LINEARITY) (columns code,dnl,inl) from the model run: doc/model_linearity_tt.png not drawn"; exit 1; }
	@test -f $(MODEL_SPECTRUM) || { echo "error: no $(MODEL_SPECTRUM) (columns frequency,dbfs or bin,dbfs) from the model run: doc/model_spectrum_tt.png not drawn"; exit 1; }
	$(PYTHON) -m measure.plot_model linearity $(MODEL_LINEARITY) doc/model_linearity_tt.png \
	    "binflash model, DNL and INL, no mismatch (model bench, tt, model)"
	$(PYTHON) -m measure.plot_model spectrum $(MODEL_SPECTRUM) doc/model_spectrum_tt.png \
	    "binflash model, output spectrum at 2047/4096 fs, no mismatch (model bench, tt, model)"

# --- model: the real-number model at one corner, after its own block simulations;
# one run with no mismatch unless SAMPLES is given (SAMPLES=5: the locked rows' draws).
# Outside CI, each leaving its tables in build/: model-long (a 16384-point ramp and SNDR
# against input frequency, one block simulation a corner) and sine-check (a near-Nyquist
# sine through the whole ADC on transistors and through the model, 6-8 minutes a corner).
SAMPLES      ?= 0
JOBS         ?= $(shell nproc)
LONG_CORNERS ?= tt,ss_cold,ff_hot
SINE_CORNERS ?= tt,ss_cold,ff_hot
comma        := ,

.PHONY: model model-long sine-check

model: netlists layout extracted
	$(SIGNOFF) sim signoff/binflash.toml model --corner $(CORNER) --samples $(SAMPLES)

model-long: netlists layout extracted
	@mkdir -p build/model-long
	@rc=0; $(SIGNOFF) sim benches/model_long.toml model_long --corner $(LONG_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/model-long/run || rc=$$?; \
	rm -f build/model-long/table.md build/model-long/sndr.csv; \
	for c in $(subst $(comma), ,$(LONG_CORNERS)); do \
	    d=build/model-long/run/spec/model_long/$$c; \
	    if test -f $$d/model_long.md; then cat $$d/model_long.md >>build/model-long/table.md; \
	        echo >>build/model-long/table.md; \
	        tail -n +2 $$d/model_long.csv >>build/model-long/sndr.csv; \
	    else echo "error: no table from $$c (see $$d/command.log)"; rc=1; fi; \
	done; test -f build/model-long/table.md && cat build/model-long/table.md; exit $$rc

sine-check: netlists layout extracted encoder
	@mkdir -p build/sine-check
	@rc=0; $(SIGNOFF) sim benches/sine.toml sine --corner $(SINE_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/sine-check/run || rc=$$?; \
	rm -f build/sine-check/table.md; \
	for c in $(subst $(comma), ,$(SINE_CORNERS)); do \
	    d=build/sine-check/run/spec/sine/$$c; \
	    if test -f $$d/sine_check.md; then cat $$d/sine_check.md >>build/sine-check/table.md; \
	        echo >>build/sine-check/table.md; cp $$d/sine_check.csv build/sine-check/$$c.csv; \
	    else echo "error: no table from $$c (see $$d/command.log)"; rc=1; fi; \
	done; test -f build/sine-check/table.md && head -8 build/sine-check/table.md; exit $$rc
