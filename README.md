# binflash

binflash is a 5-bit, 100 MS/s flash ADC for a microcontroller's motor-control
current-sense path, on SKY130 at 1.8 V (1.71-1.89 V, -40 to 105 C). Its 31
comparator preamplifiers are feedforward-regulated cascode (FRC) transconductors:
an nfet input pair folded into pfet cascodes whose gates are driven, through level
shifters, from the other half's folding node, so that the regulated node barely
moves. That keeps the latch's kickback off the ladder and the input, and raises
the output resistance beyond what a resistor-loaded pair gives. Full scale is
0.64 V (ladder 0.90-1.54 V), one LSB is 20 mV, latency is one clock cycle.

This is a first cut: every block exists as transistors of the kit and the whole
ADC converts a ramp at every corner, but two binding rows are still missed, the
model, the encoder's flow and the layout are not built yet, and nothing is
signed off. What is open stands in `signoff/pending`.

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
| bf_ladder | cells/bf_ladder.sch | 32 equal res_high_po units (R_u about 65 ohm), 0.8 pF MIM on every tap |
| bf_bias | cells/bf_bias.sch | beta multiplier with start-up; replica half-slice whose servo sets VBS so node A sits at 0.8 VDD |
| bf_pre | cells/bf_pre.sch | folded FRC preamplifier: nfet pair, pfet fold sources, pfet regulated cascodes, nfet loads |
| bf_latch | cells/bf_latch.sch | nfet-input StrongARM on VDD, SR latch of kit NAND gates on VDDD |
| bf_clk | cells/bf_clk.sch | receiver and tree of kit clock buffers: CLK_S to the latches, CLK_E to the encoder |
| bf_slice | top/bf_slice.spice | bf_pre + bf_latch |
| binflash | top/binflash.spice | the whole ADC: ports VDD VDDD VSS VIN VREFP VREFN CLK RST_N D4..D0 |
| bf_encoder | rtl/bf_encoder.sv | 3-input majority bubble fix, one-hot to binary, 5-bit output register |

## Results

From the full run `signoff run signoff/binflash.toml -j 8`, 2026-12-21, on commit
7e0a259 (14 min 16 s on 8 cores). View: the schematic (xschem netlists with junction
areas and estimated wire loads; no layout is drawn yet). Corners: tt (1.80 V, 27 C),
ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.89 V, 105 C,
low). Mismatch rows use fixed seeds. Rows marked "own" are the project's, not the
specification's.

| row (bench.figure) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ramp.dnl_max_lsb, whole ADC on transistors, 128 samples | <= 0.5 LSB | 0.244 | 0.244 | 0.237 | met |
| ramp.code_errors (missing + out of order) | 0 | 0 | 0 | 0 | met |
| ramp.power_mw (VDD, VDDD, both reference pins) | <= 13 mW at tt | 5.66 | (4.83) | (7.07) | met |
| ramp.model_gap_lsb | <= 0.25 LSB | - | - | - | not built (model) |
| offset.offset_mv, sigma of 30 samples | <= 3 mV | 2.68 | 2.80 | 2.63 | met |
| noise.vn_mv, estimate from .noise (preamp + latch over its gain) | <= 0.6 mV rms | 0.326 | 0.294 | 0.334 | met |
| kickback.kick_mv at T16 | <= 3 mV (stretch 1) | 0.054 | 0.043 | 0.072 | met, stretch met |
| decision.delay_ns, 10 mV after full scale | <= 3 ns | 0.371 | 0.676 | 0.270 | met |
| preamp_ac.gm_err_pct | <= 20 % | 1.09 | 0.90 | 1.60 | met |
| preamp_ac.ro_err_pct | <= 20 % | 14.3 | 16.1 | 15.2 | met |
| reg_step.overshoot_pct (worst of differential and common mode) | <= 20 % | 7.2 | 6.9 | 12.0 | met |
| reg_step.settle_ns (worst of differential and common mode) | <= 1 ns | 2.60 | 5.28 | 4.64 | **missed** (pending) |
| startup.settle_us, supply ramp 0 -> vdd in 10 us | <= 10 us | 1.29 | 4.52 | 0 (settled before the ramp's end) | met |
| model.dnl_max_lsb / missing_codes / sndr_db | 0.8 LSB / 0 / 28 dB | - | - | - | not built (model) |
| encoder_tb failures / checks / unknown_after_reset (Icarus, no corner) | 0 / >= 500 / 0 | 0 / 3521 / 0 | | | met |
| encoder_flow (route, slack slow and fast, derate, period) | see lock | - | - | - | not built (flow) |
| own: startup.aservo_overshoot_pct, 31 preamplifiers on VBS | <= 20 % | 0.47 | 0.08 | 0.52 | met |
| own: startup.aservo_settle_ns | <= 200 ns | 76.6 | 95.9 | 85.4 | met |
| own: headroom.min_margin_mv, T1 / T16 / T31 at decision | >= 50 mV | 176.6 | 98.9 | 135.9 | met |
| own: headroom.min_margin_mv, 10 mismatch samples | >= 50 mV | 137.9 least | 42.7 least | 111.1 least | **missed** at ss_cold (pending) |

Power at ss_cold and ff_hot is printed by the same ramp runs; the locked row judges tt
only. The whole-ADC ramp took 855 / 854 / 819 s at tt / ss_cold / ff_hot, one core
each (the bound set for it is 20 minutes). `.ci/run` from a clean clone on the same
circuit took 843 s in all on 8 cores, with the same figures.

![transistor ramp at tt](doc/ramp_tt.png)

The ramp at tt: output code against VIN and the DNL of codes 1..30 (schematic, from the
tt ramp of `.ci/run` on the circuit of commit 7e0a259; drawn by `make plots`, which runs
measure/plot_codes.py).

## Set-up and the two commands

The project needs, on the PATH: ngspice 45, xschem, Yosys (with read_slang built
in), Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib
(`python3 -m pip install -r requirements.txt`), the SKY130 kit under `$PDK_ROOT`
(sky130A), and **`signoff`**, the sign-off tool that judges every figure
against the locked limits of the specification. Only a last line
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, and binflash is not signed off today.

The main job, the whole ADC on transistors converting the 128-sample ramp at
typical, printing its codes, DNL, code errors and power:

    make ramp CORNER=tt

The tests, which `.ci/run` calls: netlists and encoder synthesis from source,
`signoff run` on every configuration in `signoff/`, then pytest:

    make check

While designing, one bench at one corner: `make netlists encoder && signoff sim
signoff/binflash.toml BENCH --corner tt` (`--samples N` for fixed-seed mismatch).

## Repository

```
cells/      leaf blocks, xschem (.sch and .sym), sizes with their reasons beside the devices
top/        bf_slice.spice, binflash.spice (SPICE levels above the leaf cells)
rtl/        bf_encoder.sv
flow/       synth.ys and json2spice.py: the encoder onto sky130_fd_sc_hd, written as SPICE of kit cells
benches/    ngspice decks and their Python drivers, one per bench; encoder_tb.sv
measure/    Python: raw and log reading, DNL and code errors
tests/      pytest; cases/ the project's own inputs
signoff/    binflash.toml, binflash.limits.toml (unchanged copy of the lock), pending
docs/       design-notes.md (failures, causes, fixes), design-review.md (findings and the runs that answer them)
Makefile    netlists, encoder, ramp, test, check          .ci/run
```
Everything under build/ is made by make and never committed.

## What is open

`signoff/pending` lists every row not met and every part not built, with its figure
or reason; CI prints it. In short: the regulation loop settles in 2.6-5.3 ns against
1 ns (three attempts recorded in the design review table); the stack margin falls to
42.7 mV in one of ten mismatch samples at ss_cold; the preamplifier's gain (7.0-8.7),
pole (about 200 MHz) and recovery from full scale at ss_cold fall short of the
architecture's own targets; the real-number model, the encoder's OpenROAD flow, the
drawn slice with its analog configuration and the four planted faults are not built.
