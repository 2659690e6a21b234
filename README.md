# binflash

binflash is a 5-bit, 100 MS/s flash ADC for a microcontroller's motor-control
current-sense path, on SKY130 at 1.8 V (1.71-1.89 V, -40 to 105 C). Its 31
comparator preamplifiers are feedforward-regulated cascode (FRC) transconductors:
an nfet input pair folded into pfet cascodes whose gates are driven, through level
shifters, from the other half's folding node, so that the regulated node barely
moves. That keeps the latch's kickback off the ladder and the input, and raises
the output resistance beyond what a resistor-loaded pair gives. Full scale is
0.64 V (ladder 0.90-1.54 V), one LSB is 20 mV, latency is one clock cycle.

Every analog leaf is drawn: the ladder unit with its tap capacitor (bf_tap), the
preamplifier with a common-centroid input pair (bf_pre) and the latch (bf_latch) are
Magic layouts that abut pin to pin into the slice, and the bias generator (bf_bias) and
the clock block (bf_clk) are drawn leaves too; every row below runs on their extracted
netlists. A power-down input (PD) stops the clocks and turns the bias off between bursts
of samples: about 4 uA with the clock running, awake again within 3.2 us. A
real-number SystemVerilog model in Icarus takes each slice's offset, noise and aperture
delay from block simulations on those extracted slices, and the encoder goes through the
stock OpenROAD flow. binflash is not signed off. The regulation loop's settling misses
its locked row (2.9-3.6 ns against 1 ns, seven attempts recorded); every other locked
row is met at the three locked corners and, since CI judges them (bf_hot), at the two hot
crossings of the ranges, the slice noise at T1 and T31 as well as at T16. Four of the project's own rows for the preamplifier and the
model's sampling skew stay missed after three recorded attempts each, CI runs over its
CPU budget, and every such item stands in `signoff/pending` with its figure and reason.
doc/datasheet.md has pins, timing, power-down, every row at every corner and the curves.

```
 VREFP -[10R]-+                        slice k (k = 1..31), all alike
              |   +--------------------------------------------------+
     bf_ladder| T_k -> INN  folded FRC preamp  OUTP/OUTN  StrongARM |-> q_k
     32 x R_u | VIN -> INP  (bf_pre)                       + SR     |
 VREFN -[10R]-+   +--------------------------------------------------+
 VIN  -[50R]--------> all 31 INP          ^ VBN VBP VBS     ^ CLK_S
 CLK  -[50R]-> bf_clk -> CLK_S (31 latches), CLK_E (encoder, leads CLK_S)
 PD   -------> bf_clk: synchroniser + clock gate -> PD_BIAS
               bf_bias: beta multiplier + start-up + replica servo -> VBN VBP VBS
                        (PD_BIAS: off; on exit a self-ending boost on VBP)
 q[31:1] -> bf_encoder (SystemVerilog on sky130_fd_sc_hd) -> D[4:0]
```

| block | view | what |
|---|---|---|
| bf_tap | cells/bf_tap.sch, layout/bf_tap.tcl | ladder unit R_u (six res_high_po_5p73 in parallel, about 65 ohm) and its 0.8 pF MIM on the tap |
| bf_ladder | top/bf_ladder.spice | 32 bf_tap units in series, taps T1..T31 |
| bf_bias | cells/bf_bias.sch, layout/bf_bias.tcl | beta multiplier with start-up; replica half-slice (four halves wide, with its own copy of the common-mode loop) whose servo sets VBS so node A sits at 0.757 VDD; power-down switches on PD_BIAS and a wake-up boost on VBP that switches itself off |
| bf_pre | cells/bf_pre.sch, layout/bf_pre.tcl | folded FRC preamplifier: nfet pair (cross-quad, dummies), pfet fold sources, pfet regulated cascodes, nfet loads; level shifters with their followers in isolated p-wells and a local common-mode loop on the cascode gates |
| bf_latch | cells/bf_latch.sch, layout/bf_latch.tcl | nfet-input StrongARM on VDD, SR latch of kit NAND gates on VDDD, mirror-symmetric |
| bf_strip | top/bf_strip.spice, layout/bf_strip.tcl | the drawn slice: bf_tap, bf_pre and bf_latch abutted at a 30 um pitch |
| bf_clk | cells/bf_clk.sch, layout/bf_clk.tcl | receiver, power-down synchroniser (falling-edge kit flops) and kit clock gate, tree of kit clock buffers: CLK_S to the latches, CLK_E to the encoder, PD_BIAS to bf_bias |
| bf_slice | top/bf_slice.spice | bf_pre + bf_latch, the level the benches instantiate |
| binflash | top/binflash.spice | the whole ADC: ports VDD VDDD VSS VIN VREFP VREFN CLK RST_N PD D4..D0 |
| bf_encoder | rtl/bf_encoder.sv, flow/ | 3-input majority bubble fix, one-hot to binary, 5-bit output register; Yosys for the transistor runs, the stock OpenROAD flow (sky130hd) for timing |
| bf_model | model/bf_model.sv | real-number model: 31 slices with tap, offset, noise and aperture delay, and the encoder RTL |

![the drawn slice](doc/bf_slice.png)

The drawn slice, bf_strip (ladder unit and tap capacitor, preamplifier, latch, left to
right), drawn by `make plots` from the layout that `make layout` writes.

## Results

From `.ci/run` on a clean clone of commit f282ea8 with an empty HOME (2026-12-23, 8
cores): `signoff run signoff/binflash.toml` passed 51 of 56 spec items, the five missed
rows in `signoff/pending`, and caught 4 of 4 planted faults; `signoff run
signoff/bf_hot.toml` met all but one own row (ro1/ro3 at ss_hot_low); bf_slice,
bf_bias and bf_clk ended SIGNOFF PASS (DRC, LVS, extraction and each one's locked row on
the drawn block). Corners: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, passives high),
ff_hot (ff, 1.89 V, 105 C, passives low); the hot crossings ss_hot_low (ss, 1.71 V,
105 C, passives high) and ff_rc_high (ff, 1.89 V, 105 C, passives high). Views:
**extracted** means bf_tap, bf_pre, bf_latch, bf_bias and bf_clk extracted from their
layouts (capacitance only, fingers merged), the top level's buses as estimated loads; **model** is the real-number
model with its slice parameters simulated on the extracted slices at the row's corner
and seed; **RTL** and **flow** are the encoder in Icarus and after the stock OpenROAD
flow. doc/datasheet.md gives every row, the project's own rows too.

| row | limit | tt | ss_cold | ff_hot | view | status |
|---|---|---:|---:|---:|---|---|
| ramp: largest \|DNL\|, whole ADC, 128 samples | <= 0.5 LSB | 0.244 | 0.244 | 0.244 | extracted | met |
| ramp: missing and out-of-order codes | 0 | 0 | 0 | 0 | extracted | met |
| power at 100 MS/s | <= 13 mW at tt | 12.23 | | | extracted | met |
| model_agreement: DNL gap, model against the ramp | <= 0.25 LSB | 0.017 | 0.000 | 0.028 | model, extracted | met |
| offset sigma, 30 samples | <= 3 mV | 2.05 | 1.90 | 2.12 | extracted | met |
| noise at T16 (estimate from .noise) | <= 0.6 mV rms | 0.498 | 0.413 | 0.510 | extracted | met |
| own: noise, worst of T1, T16 and T31 | <= 0.6 mV rms | 0.522 | 0.439 | 0.528 | extracted | met |
| kickback at T16 | <= 3 mV (stretch 1) | 0.081 | 0.052 | 0.118 | extracted | met, stretch met |
| decision at 10 mV overdrive | <= 3 ns | 0.757 | 1.757 | 0.431 | extracted | met |
| model \|DNL\|, worst of 5 samples | <= 0.8 LSB | 0.46 | 0.48 | 0.46 | model | met |
| model missing codes, 5 samples | 0 | 0 | 0 | 0 | model | met |
| model SNDR at 2047/4096 fs, least of 5 samples | >= 28 dB (stretch 30) | 30.66 | 29.58 | 30.73 | model | met; stretch missed at ss_cold |
| Gm formula against .ac | <= 20 % | 0.23 | 0.24 | 0.31 | extracted | met |
| Ro formula against .ac | <= 20 % | 7.1 | 10.1 | 6.8 | extracted | met |
| regulation overshoot | <= 20 % | 15.5 | 16.4 | 18.8 | extracted | met |
| regulation settling to 1 % | <= 1 ns | 2.93 | 3.01 | 3.55 | extracted | **missed** (pending) |
| bias within 5 % after a 10 us supply ramp | <= 10 us | 0.07 | 1.10 | 0.00 | extracted | met |
| encoder bench: failures / vectors / unknown after reset | 0 / >= 500 / 0 | 0 / 3521 / 0 | | | RTL | met |
| encoder flow: route violations, setup and hold slack slow, fast (ns) | 0, >= 0 | 0; 3.92, 0.146; 5.96, 0.133 | | | flow | met |
| encoder flow: derate, period | >= 5 %, <= 10 ns | 5.00 %, 10 ns | | | flow | met |
| own: level shifter's gain alpha | >= 0.88 | 0.966 | 0.909 | 0.979 | extracted | met |
| own: node ratio of the regulation | <= 0.6 | 0.535 | 0.552 | 0.554 | extracted | met |
| own: preamplifier output at the clock edge after full scale | >= 5 mV | 33.0 | 6.0 | 42.1 | extracted | met |
| own: fold source over the whole tail, least of 10 samples | >= 1.2 (<= 1.4 at tt) | 1.47 (1.54 at T16) | 1.42 | 1.51 | extracted | met; the tt ceiling **missed** (pending) |
| own: fold source gm over the input device's | <= 0.7 at tt | 1.36 | | | extracted | **missed** (pending) |
| own: level shifter's time constant, outputs held | <= 0.2 ns | 0.74 | 0.75 | 0.77 | extracted | **missed** (pending) |
| own: noise at T16 with the hot crossings' margin | <= 0.54 mV rms | 0.498 | 0.413 | 0.510 | extracted | met |
| own: power within the architecture's budget | <= 12.3 mW at tt | 12.23 | | | extracted | met |
| own: model's sampling skew, no mismatch | <= 50 ps rms | 36.8 | 86.0 | 32.0 | model | **missed** (pending) |
| own: power-down current, CLK running | <= 10 uA at tt | 4.14 | 3.88 | 5.05 | extracted | met |
| own: wake-up time, PD falling to the bias within 1 % | <= 5 us | 3.17 | 3.70 | 2.73 | extracted | met |
| own: decisions after wake-up, wrong in 20 cycles at T16 | 0 | 0 | 0 | 0 | extracted | met |
| own: narrowest clock pulse, PD bisected across the edge (CLK_S / CLK_E, ns) | >= 4.5 ns, or none | | 4.997 / 5.022 | 4.997 / 4.999 | extracted | met |

At the hot crossings (hot run, ss_hot_low / ff_rc_high, extracted):

| row | limit | ss_hot_low | ff_rc_high | status |
|---|---|---:|---:|---|
| offset sigma, 30 samples | <= 3 mV | 2.14 | 2.22 | met (ff_rc_high by an own row) |
| noise at T16 (estimate from .noise) | <= 0.6 mV rms | 0.566 | 0.551 | met |
| own: noise, worst of T1, T16 and T31 | <= 0.6 mV rms | 0.594 | 0.572 | met |
| kickback at T16 | <= 3 mV | 0.076 | 0.101 | met |
| decision at 10 mV overdrive | <= 3 ns | 0.739 | 0.580 | met |
| own: recovery, wrong decisions / output at the clock edge (mV) | 0 / >= 5 | 0 / 12.4 | 0 / 6.2 | met |
| own: headroom, least of 10 samples | >= 50 mV | 172.9 | 296.4 | met |
| own: fold ratio, least of 10 samples | >= 1.2 | 1.46 | 1.46 | met |
| own: alpha / ro1 over ro3 | >= 0.88 / >= 15 | 0.973 / 10.9 | 0.981 / 21.0 | alpha met; ro1/ro3 **missed** at ss_hot_low (pending) |

The power row judges tt only. The drawn blocks' own rows, from the same CI run:
bias_startup 0.07 / 1.10 / 0 us after a 10 us supply ramp (bf_bias, <= 10 us) and clk_decision from the CLK pin
1.46 / 2.76 / 1.02 ns (bf_clk, <= 3 ns) at tt / ss_cold / ff_hot. That run took 2357 s
wall and **231 CPU-minutes** with no other simulation on the machine, over the 180
CPU-minutes that a 2-core machine can finish inside CI's limit (183 for commit 2401e5d,
145 at commit 7bb39f1). Its whole-ADC ramp took 963-1024 s a corner (747-802 s in the
CI run of commit 2401e5d); alone on the machine the tt ramp takes 749 s, as on the
circuit of commit 2401e5d, with the same time steps, so the rise is not in the circuit.
Its cause is not analysed. This overrun is open (`signoff/pending`,
ci_cpu_budget). The five crossings of the
ranges are in doc/crossings.md (run before power-down), the comparison with a resistor-loaded pair in
doc/compare.md, the longer model records and the sine check in doc/model-records.md, the
findings of the reviews with their runs in doc/design_review.rst.

![transistor ramp at tt](doc/ramp_tt.png)

The ramp at tt: output code against VIN and the DNL of codes 1..30 (31 extracted slices,
the tt ramp of the CI run of commit f282ea8, drawn by measure/plot_codes.py as `make
plots` does).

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
fixed-seed mismatch, `--schematic` for the schematic view), or `make model CORNER=tt`
for the model alone. Outside CI, each recording its results in doc/:

| target | what | record |
|---|---|---|
| `make crossings` | every bench once at the five crossings of the ranges, the mismatch benches with 10 samples | doc/crossings.md |
| `make compare` | bf_pre against the resistor-loaded reference pair, same latch and tap, extracted and schematic | doc/compare.md |
| `make sine-check` | a 64-sample near-Nyquist sine through the whole ADC on transistors and through the model, at each corner | doc/model-records.md |
| `make model-long` | the model's 16384-point ramp (DNL, INL) and SNDR against input frequency, at each corner | doc/model-records.md |
| `make flow` | the encoder through the stock OpenROAD flow into build/flow, with its slacks | doc/datasheet.md |
| `make plots` | the PNGs in doc/, each from a run it makes or reads (after `make check` and `make compare`) | doc/datasheet.md |

## Repository

```
cells/      leaf blocks, xschem (.sch and .sym), sizes with their reasons beside the devices
layout/     Magic Tcl, one script a drawn leaf (bf_tap, bf_pre, bf_latch) and bf_strip, which abuts them
top/        bf_ladder.spice, bf_slice.spice, bf_strip.spice, binflash.spice (SPICE levels above the leaves)
rtl/        bf_encoder.sv
model/      bf_model.sv (the real-number ADC), bf_input.sv, bf_model_tb.sv
flow/       synth.ys and json2spice.py (the encoder as SPICE of kit cells); run.sh, config.mk,
            bf_encoder.sdc and Tcl hooks for the stock OpenROAD flow
benches/    ngspice decks and their Python drivers, one per bench; encoder_tb.sv;
            compare/ (the reference pair and its fixture); crossings, compare, sine, model_long configurations
measure/    Python: raw and log reading, DNL, SNDR, code errors, block simulations for the model,
            finger merging, flow reports, tables and plots
tests/      pytest; cases/ the project's own inputs; faults/ the planted test bugs
signoff/    binflash.toml, bf_slice.toml, bf_hot.toml, bf_bias.toml, bf_clk.toml, their locked
            limits (unchanged copies), pending
doc/        datasheet.md, design-notes.md (failures, causes, fixes), design_review.rst (findings
            and their runs), compare.md, crossings.md, model-records.md, the PNGs
Makefile    netlists, layout, extracted, encoder, ramp, model, test, check, and the targets above   .ci/run
```
Everything under build/ is made by make and never committed.

## What is open

`signoff/pending` lists every row not met, with its figure and reason; CI prints it.
In short: the regulation loop settles in 2.9-3.6 ns against 1 ns (seven attempts in the
design notes; node A's own time constant is the floor of this topology). Three own rows
of the preamplifier's current (the fold ratio's ceiling at tt, gm1/gm3, the shifter's
time constant) and the model's sampling skew at ss_cold (the end slices see the
preamplifier's output time constant) and the fold source's ro1/ro3 at ss_hot_low (M1's
Vsd there) are missed after three recorded attempts. At two crossings outside CI the node ratio reads 0.61-0.62 and at one the
shifter's alpha 0.87 (doc/crossings.md).
