# binflash

binflash is a 5-bit, 100 MS/s flash ADC for a microcontroller's motor-control
current-sense path, on SKY130 at 1.8 V (1.71-1.89 V, -40 to 105 C). Its 31
comparator preamplifiers are feedforward-regulated cascode (FRC) transconductors:
an nfet input pair folded into pfet cascodes whose gates are driven, through level
shifters, from the other half's folding node, so that the regulated node barely
moves. That keeps the latch's kickback off the ladder and the input, and raises
the output resistance beyond what a resistor-loaded pair gives. Full scale is
0.64 V (ladder 0.90-1.54 V), one LSB is 20 mV, latency is one clock cycle.

The circuit is complete at transistor level and the slice is drawn: the ladder unit
with its tap capacitor (bf_tap), the preamplifier with a common-centroid input pair
(bf_pre) and the latch (bf_latch) are Magic layouts that abut pin to pin, and every
slice row below runs on their extracted netlists. The real-number model and the
encoder's OpenROAD flow are not built yet, two rows are missed, and nothing is signed
off. What is open stands in `signoff/pending`.

```
 VREFP -[10R]-+                        slice k (k = 1..31), all alike
              |   +--------------------------------------------------+
     bf_ladder| T_k -> INN  folded FRC preamp  OUTP/OUTN  StrongARM |-> q_k
     32 x R_u | VIN -> INP  (bf_pre)                       + SR     |
 VREFN -[10R]-+   +--------------------------------------------------+
 VIN  -[50R]--------> all 31 INP          ^ VBN VBP VBS     ^ CLK_S
 CLK  -[50R]-> bf_clk -> CLK_S (31 latches), CLK_E (encoder, leads CLK_S)
               bf_bias: beta multiplier + start-up + replica servo -> VBN VBP VBS
 q[31:1] -> bf_encoder (SystemVerilog on sky130_fd_sc_hd) -> D[4:0]
```

| block | view | what |
|---|---|---|
| bf_tap | cells/bf_tap.sch, layout/bf_tap.tcl | ladder unit R_u (six res_high_po_5p73 in parallel, about 65 ohm) and its 0.8 pF MIM on the tap |
| bf_ladder | top/bf_ladder.spice | 32 bf_tap units in series, taps T1..T31 |
| bf_bias | cells/bf_bias.sch | beta multiplier with start-up; replica half-slice (four halves wide) whose servo sets VBS so node A sits at 0.76 VDD |
| bf_pre | cells/bf_pre.sch, layout/bf_pre.tcl | folded FRC preamplifier: nfet pair (cross-quad, dummies), pfet fold sources, pfet regulated cascodes, nfet loads |
| bf_latch | cells/bf_latch.sch, layout/bf_latch.tcl | nfet-input StrongARM on VDD, SR latch of kit NAND gates on VDDD, mirror-symmetric |
| bf_strip | top/bf_strip.spice, layout/bf_strip.tcl | the drawn slice: bf_tap, bf_pre and bf_latch abutted at a 30 um pitch |
| bf_clk | cells/bf_clk.sch | receiver and tree of kit clock buffers: CLK_S to the latches, CLK_E to the encoder |
| bf_slice | top/bf_slice.spice | bf_pre + bf_latch, the level the benches instantiate |
| binflash | top/binflash.spice | the whole ADC: ports VDD VDDD VSS VIN VREFP VREFN CLK RST_N D4..D0 |
| bf_encoder | rtl/bf_encoder.sv | 3-input majority bubble fix, one-hot to binary, 5-bit output register |

![the drawn slice](doc/bf_slice.png)

The drawn slice, bf_strip (ladder unit and tap capacitor, preamplifier, latch, left to
right), drawn by `make plots` from the layout that `make layout` writes.

## Results

From the full run `signoff run signoff/binflash.toml -j 8` of 2026-12-22 on the circuit
of commit 1900a70 (last line SIGNOFF OPEN; later commits change documents and the
Makefile's check target only), and the slice run `signoff run signoff/bf_slice.toml` (SIGNOFF PASS). View: the
**extracted** slice, that is the Magic layouts of bf_tap, bf_pre and bf_latch extracted
by signoff (capacitance only, parallel fingers merged by `make extracted`), with bf_bias
and bf_clk as schematics; the encoder bench runs in Icarus. Corners: tt (1.80 V, 27 C),
ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.89 V, 105 C,
low). Mismatch rows use fixed seeds. Rows marked "own" are the project's, not the
specification's.

| row (bench.figure) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ramp.dnl_max_lsb, whole ADC, 31 extracted slices, 128 samples | <= 0.5 LSB | 0.244 | 0.244 | 0.244 | met |
| ramp.code_errors (missing + out of order) | 0 | 0 | 0 | 0 | met |
| ramp.power_mw (VDD, VDDD, both reference pins) | <= 13 mW at tt | 11.65 | (11.32) | (13.05) | met |
| ramp.model_gap_lsb | <= 0.25 LSB | - | - | - | not built (model) |
| offset.offset_mv, sigma of 30 samples | <= 3 mV | 2.03 | 1.90 | 2.19 | met |
| noise.vn_mv, from .noise (preamp + latch over its gain) | <= 0.6 mV rms | 0.536 | 0.472 | 0.509 | met |
| kickback.kick_mv at T16 | <= 3 mV (stretch 1) | 0.116 | 0.075 | 0.183 | met, stretch met |
| bf_slice: slice_kickback on the drawn strip (signoff's own extraction) | <= 3 mV | 0.111 | 0.071 | 0.188 | met |
| decision.delay_ns, 10 mV after full scale | <= 3 ns | 0.619 | 1.383 | 0.359 | met |
| preamp_ac.gm_err_pct | <= 20 % | 0.37 | 0.31 | 0.50 | met |
| preamp_ac.ro_err_pct | <= 20 % | 15.7 | 17.9 | 14.8 | met |
| reg_step.overshoot_pct (worst of differential and common mode) | <= 20 % | 13.1 | 12.4 | 18.3 | met |
| reg_step.settle_ns (worst of differential and common mode) | <= 1 ns | 7.62 | 6.76 | 7.39 | **missed** (pending) |
| startup.settle_us, supply ramp 0 -> vdd in 10 us | <= 10 us | 1.21 | 4.52 | 0 (settled before the ramp's end) | met |
| model.dnl_max_lsb / missing_codes / sndr_db | 0.8 LSB / 0 / 28 dB | - | - | - | not built (model) |
| encoder_tb failures / checks / unknown_after_reset (Icarus, no corner) | 0 / >= 500 / 0 | 0 / 3521 / 0 | | | met |
| encoder_flow (route, slack slow and fast, derate, period) | see lock | - | - | - | not built (flow) |
| own: startup.aservo_overshoot_pct, 31 preamplifiers on VBS | <= 20 % | 3.85 | 2.86 | 6.40 | met |
| own: startup.aservo_settle_ns | <= 200 ns | 66.3 | 71.0 | 124.8 | met |
| own: headroom.min_margin_mv, T1 / T16 / T31 at decision | >= 50 mV | 241.3 | 143.2 | 217.3 | met |
| own: headroom.min_margin_mv, 10 mismatch samples | >= 50 mV | 238.0 least | 99.8 least | 166.4 least | met |
| own: headroom.a_cm_v, sigma of 10 samples | <= 30 mV | 17.2 | 21.1 | 13.6 | met |
| own: reg_step.node_ratio | <= 0.6 | 0.494 | 0.491 | 0.529 | met |
| own: recovery.errors, 10 mV 2 ns after 320 mV of the other sign | 0 | 0 | 0 | 0 | met |
| own: preamp_ac.alpha (level shifter) | >= 0.88 | 0.824 | 0.794 | 0.836 | **missed** (pending) |
| own: preamp_ac.ro1_ro3 | >= 15 | 16.5 | 15.9 | 16.1 | met |

Power at ss_cold and ff_hot is printed by the same ramp runs; the locked row judges tt
only. The whole-ADC ramp took 722 / 731 / 695 s at tt / ss_cold / ff_hot, one
core each, in `.ci/run` from a clean clone of commit 1900a70 (796 s in all on 8 cores,
with the same figures; the bound set for the ramp is 20 minutes). The five crossings of the ranges are in
doc/crossings.md, the findings of the reviews with their runs in doc/design_review.rst.

![transistor ramp at tt](doc/ramp_tt.png)

The ramp at tt: output code against VIN and the DNL of codes 1..30 (31 extracted slices,
from the tt ramp of the full run; drawn by `make plots`, which runs
measure/plot_codes.py).

## Set-up and the two commands

The project needs, on the PATH: ngspice 45, xschem, Magic (8.3), KLayout, Netgen,
Yosys (with read_slang built in), Icarus Verilog, Python 3 with numpy, scipy, pytest
and matplotlib (`python3 -m pip install -r requirements.txt`), the SKY130 kit under
`$PDK_ROOT` (sky130A), and **`signoff`**, the sign-off tool that judges every figure
against the locked limits of the specification. Only a last line `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, and binflash is not signed off today.

The main job, the whole ADC on transistors (31 extracted slices) converting the
128-sample ramp at typical, printing its codes, DNL, code errors and power:

    make ramp CORNER=tt

The tests, which `.ci/run` calls: netlists, layouts, extraction and encoder synthesis
from source, `signoff run` on every configuration in `signoff/`, the list in
`signoff/pending`, then pytest:

    make check

While designing: `make netlists layout extracted encoder`, then one bench at one
corner, `signoff sim signoff/binflash.toml BENCH --corner tt` (`--samples N` for
fixed-seed mismatch, `--schematic` for the schematic view). Outside CI:
`make crossings` (every bench at the five crossings of the ranges, recorded in
doc/crossings.md) and `make plots` (the ramp and the drawn slice for the documents).

## Repository

```
cells/      leaf blocks, xschem (.sch and .sym), sizes with their reasons beside the devices
layout/     Magic Tcl, one script a drawn leaf (bf_tap, bf_pre, bf_latch) and bf_strip, which abuts them
top/        bf_ladder.spice, bf_slice.spice, bf_strip.spice, binflash.spice (SPICE levels above the leaves)
rtl/        bf_encoder.sv
flow/       synth.ys and json2spice.py: the encoder onto sky130_fd_sc_hd, written as SPICE of kit cells
benches/    ngspice decks and their Python drivers, one per bench; encoder_tb.sv; crossings.toml
measure/    Python: raw and log reading, DNL and code errors, finger merging, tables and plots
tests/      pytest; cases/ the project's own inputs; faults/ the planted test bugs
signoff/    binflash.toml, bf_slice.toml, their locked limits (unchanged copies), pending
doc/        design-notes.md (failures, causes, fixes), design_review.rst (findings and their runs),
            crossings.md, bf_slice.png, ramp_tt.png
Makefile    netlists, layout, extracted, encoder, ramp, test, check, crossings, plots   .ci/run
```
Everything under build/ is made by make and never committed.

## What is open

`signoff/pending` lists every row not met and every part not built, with its figure
or reason; CI prints it. In short: the regulation loop's common mode settles in
6.8-7.6 ns against 1 ns (three attempts recorded in the design notes); the level
shifter's gain is 0.79-0.84 against the own 0.88, held there by the spread of node A's
common mode; the preamplifier's output pole (0.32-0.37 GHz) falls short of the
architecture's target, which leaves no margin in the recovery case at ss_cold; at the
crossings of the ranges (doc/crossings.md) the fold source's output resistance, noise,
the regulation's overshoot and one mismatch sample's headroom miss at one or more crossings;
the real-number model, the encoder's OpenROAD flow and the last two planted faults are not
built.
