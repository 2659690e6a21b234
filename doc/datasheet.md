# binflash datasheet

binflash is a 5-bit, 100 MS/s flash ADC on SKY130 for a microcontroller's motor-control
current-sense path. It runs from 1.8 V (1.71-1.89 V) at -40 to 105 C. A res_high_po
ladder of 32 equal units sets 31 taps between VREFN and VREFP. Each tap feeds one slice,
a folded feedforward-regulated cascode (FRC) preamplifier followed by a StrongARM latch
with an SR latch. The cascode gates are driven from the other half's folding node
through level shifters, so the folding node barely moves. That keeps the latch's
kickback off the ladder and the input. A bubble-correcting encoder (3-input majority,
one-hot to binary) on sky130_fd_sc_hd registers the code on the next rising clock edge.

Full scale is 0.64 V (ladder 0.90-1.54 V), so one LSB is 20 mV. The slice is drawn in
Magic (bf_tap, bf_pre, bf_latch abutted at a 30 um pitch), and every slice figure below
comes from its extracted netlist unless the table says otherwise.

![the drawn slice](bf_slice.png)

## Pins

| pin | direction | what |
|---|---|---|
| VDD | supply | analog supply for the slices and the bias, 1.71-1.89 V |
| VDDD | supply | digital supply for the clock tree and the encoder, equal to VDD in every run here |
| VSS | supply | ground |
| VIN | input | analog input; taps T1..T31 at about 0.92-1.52 V in 20 mV steps; the benches drive it through 50 ohm with 100 ps edges |
| VREFP, VREFN | input | ladder ends, 1.54 V and 0.90 V, each through 10 ohm (a reference buffer) |
| CLK | input | 100 MHz clock through 50 ohm, 100 ps edges; the rising edge samples |
| RST_N | input | encoder reset, active low, asynchronous; clears D[4:0] to 0 |
| D4..D0 | output | binary code, the number of taps below VIN (0..31), valid from the rising edge after the sampling edge; 10 fF load each in the benches |

## Operating conditions

| condition | min | typ | max | unit |
|---|---:|---:|---:|---|
| VDD, VDDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 105 | C |
| VREFP | | 1.54 | | V |
| VREFN | | 0.90 | | V |
| clock frequency | | 100 | | MHz |
| clock duty cycle (latches evaluate while CLK is high) | | 50 | | % |

The three corners of every run here:

| corner | process | VDD, VDDD | temperature | resistors, capacitors |
|---|---|---:|---:|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 105 C | low |

Five crossings of the ranges (slow and hot at low supply, fast and hot at low supply,
fast and cold at high supply, passives against transistors both ways) are run outside
CI and recorded in doc/crossings.md.

## Timing

Latches evaluate while CLK is high, and the SR latches hold each decision to the next
rising edge. The encoder is combinational from the SR outputs into its output register,
so the code of the sample taken at edge n appears at D[4:0] after edge n + 1. bf_clk
gives the encoder's clock CLK_E ahead of the latches' CLK_S, which leaves the SR outputs
changing after CLK_E by the lead plus the latch's decision time.

| parameter | tt | ss_cold | ff_hot | unit | run, view |
|---|---:|---:|---:|---|---|
| latency, sampling edge to D[4:0] | 1 | 1 | 1 | cycle | ramp (sample i read between edges i + 4 and i + 5 of the bench), extracted slice |
| decision, CLK_S edge to Q at 10 mV overdrive after full scale | 0.619 | 1.383 | 0.359 | ns | decision, extracted slice |
| CLK_E lead over CLK_S | 0.237 | 0.340 | 0.205 | ns | clk_timing, extracted slice, bf_clk schematic |
| SR output change after CLK_E, full-scale overdrive (earliest) | 0.620 | 1.100 | 0.457 | ns | clk_timing |
| SR output change after CLK_E, 10 mV overdrive after full scale (latest) | 0.884 | 1.769 | 0.585 | ns | clk_timing |
| sampling skew over the 31 slices, no mismatch | 36.6 | 56.7 | 39.5 | ps rms | model, aperture delays from the slices' ramp search |
| sampling skew, 5 mismatch samples | 32-41 | 39-83 | 39-42 | ps rms | model |

The encoder's constraints (flow/bf_encoder.sdc) take the SR outputs as inputs referred to
CLK_E. The maximum input delay is 3.34 ns (the specification's 3 ns decision limit plus
the 0.340 ns lead at ss_cold), the minimum 0.40 ns (the earliest change, 0.457 ns at
ff_hot, less 57 ps). Two own rows (sr_window_min, sr_window_max) hold the simulated
window inside these bounds at every corner. With them the stock OpenROAD flow closes the
encoder at 10 ns with a 5 % derate:

| encoder, stock OpenROAD flow (sky130hd) | slow | fast | unit |
|---|---:|---:|---|
| worst setup slack | 3.92 | 5.96 | ns |
| worst hold slack | 0.146 | 0.133 | ns |
| routing DRC and antenna violations | 0 | | |
| cells after synthesis | 106 (822 um2) | | |

Slow is the hd library at ss, 1.60 V, -40 C and fast the library at ff, 1.95 V, -40 C,
the flow's own corners. The timing figures come from the full run (below); the skew is
printed by the model bench of the same run.

## Performance

Every row of the specification and the project's own rows, from the full run
`signoff run signoff/binflash.toml` of 2026-12-22 on 8 cores, on the circuit of commit
f96f1ff (the configuration added only the own row model_dnl_systematic). Its spec check
ended OPEN with 39 of 41 items met; the two misses stand in signoff/pending. The slice run
`signoff run signoff/bf_slice.toml` of the same day ended SIGNOFF PASS (DRC, LVS,
extraction and slice_kickback on the drawn strip).

Views:

- **extracted**: bf_tap, bf_pre and bf_latch as signoff extracts them from the Magic
  layouts (capacitance only, parallel fingers merged by `make extracted`); bf_bias,
  bf_clk and the buses as schematics with estimated wire loads. In the whole-ADC ramp
  the encoder is its Yosys netlist written as SPICE of sky130_fd_sc_hd cells.
- **model**: the real-number model in Icarus, its slice parameters simulated on the
  31 extracted slices at the row's corner and mismatch seed.
- **RTL**: the encoder's SystemVerilog in Icarus. **flow**: the encoder after the stock
  OpenROAD flow, timed by OpenSTA at the flow's slow and fast corners.

Mismatch rows give sigma over their samples or the range of five samples. signoff's own
tables label every mixed run "schematic"; the views here follow the netlists the benches
read.

| row | limit | tt | ss_cold | ff_hot | view | status |
|---|---|---:|---:|---:|---|---|
| ramp_typical: largest \|DNL\|, codes 1..30, 128 samples | <= 0.5 LSB | 0.244 | | | extracted | met |
| ramp_typical_codes: missing and out-of-order codes | 0 | 0 | | | extracted | met |
| ramp_corners: largest \|DNL\| | <= 0.5 LSB | 0.244 | 0.244 | 0.244 | extracted | met |
| ramp_corners_codes | 0 | 0 | 0 | 0 | extracted | met |
| power: VDD, VDDD and both reference pins, 100 MS/s | <= 13 mW at tt | 11.65 | | | extracted | met |
| model_agreement: gap in largest \|DNL\|, model without mismatch against the ramp | <= 0.25 LSB | 0.028 | 0 | 0.028 | model against extracted | met |
| offset_sigma, 30 samples | <= 3 mV | 2.03 | 1.90 | 2.19 | extracted | met |
| noise, estimate from .noise (preamplifier and latch over its gain) | <= 0.6 mV rms | 0.536 | 0.472 | 0.509 | extracted | met |
| kickback at T16 | <= 3 mV | 0.116 | 0.075 | 0.183 | extracted | met |
| kickback_stretch | <= 1 mV | 0.116 | 0.075 | 0.183 | extracted | met (stretch) |
| decision at 10 mV overdrive | <= 3 ns | 0.619 | 1.383 | 0.359 | extracted | met |
| model_dnl, 5 samples | <= 0.8 LSB | 0.28-0.32 | 0.18-0.29 | 0.26-0.35 | model | met |
| model_missing, 5 samples | 0 | 0 | 0 | 0 | model | met |
| sndr, 2047/4096 fs, 5 samples | >= 28 dB | 30.9-31.5 | 30.6-31.2 | 31.0-31.4 | model | met |
| sndr_stretch | >= 30 dB | 30.9-31.5 | 30.6-31.2 | 31.0-31.4 | model | met (stretch) |
| preamp_gm: Gm formula against .ac | <= 20 % | 0.37 | 0.31 | 0.50 | extracted | met |
| preamp_ro: Ro formula against .ac | <= 20 % | 15.7 | 17.9 | 14.8 | extracted | met |
| regulation_overshoot | <= 20 % | 13.1 | 12.4 | 18.3 | extracted | met |
| regulation_settle, to 1 % | <= 1 ns | 7.62 | 6.76 | 7.39 | extracted | **missed** |
| startup: bias within 5 % after the supply ramp | <= 10 us | 1.21 | 4.52 | 0 | extracted | met |
| encoder_bench: failures | 0 | 0 | | | RTL | met |
| encoder_checks: vectors compared | >= 500 | 3521 | | | RTL | met |
| encoder_reset: unknown outputs after reset | 0 | 0 | | | RTL | met |
| encoder_route: routing DRC and antenna violations | 0 | 0 | | | flow | met |
| encoder_setup_slow / encoder_hold_slow | >= 0 ns | 3.92 / 0.146 | | | flow | met |
| encoder_setup_fast / encoder_hold_fast | >= 0 ns | 5.96 / 0.133 | | | flow | met |
| encoder_derate | >= 5 % | 5.00 | | | flow | met |
| encoder_period | <= 10 ns | 10.0 | | | flow | met |
| own: model_dnl_systematic, no mismatch | <= 0.25 LSB | 0.074 | 0.073 | 0.052 | model | met |
| own: model_encoder_check, codes against the reference encoding, 5 samples | 0 | 0 | 0 | 0 | model | met |
| own: sr_window_min | >= 0.40 ns | 0.620 | 1.100 | 0.457 | extracted | met |
| own: sr_window_max | <= 3.34 ns | 0.884 | 1.769 | 0.585 | extracted | met |
| own: servo_overshoot, 31 preamplifiers on VBS | <= 20 % | 3.85 | 2.86 | 6.40 | extracted | met |
| own: servo_settle | <= 200 ns | 66.3 | 71.0 | 124.8 | extracted | met |
| own: headroom_margin, T1 / T16 / T31 | >= 50 mV | 241.3 | 143.2 | 217.3 | extracted | met |
| own: headroom_margin_mismatch, least of 10 samples | >= 50 mV | 238.0 | 99.8 | 166.4 | extracted | met |
| own: node_ratio | <= 0.6 | 0.494 | 0.491 | 0.529 | extracted | met |
| own: recovery, wrong decisions | 0 | 0 | 0 | 0 | extracted | met |
| own: shifter_alpha | >= 0.88 | 0.824 | 0.794 | 0.836 | extracted | **missed** |
| own: fold_ro1_ro3 | >= 15 | 16.5 | 15.9 | 16.1 | extracted | met |
| own: a_cm_sigma, 10 samples | <= 30 mV | 17.2 | 21.1 | 13.6 | extracted | met |

The power printed by the ramp runs at the other corners is 11.32 mW at ss_cold and
13.05 mW at ff_hot; the locked row judges tt only. The whole-ADC ramp took 576 / 597 /
550 s at tt / ss_cold / ff_hot on one core each, against the architecture's bound of 20
minutes.

## Longer records, outside CI

Two records too long for CI ran on 2026-12-22 on the circuit of commit f96f1ff, at
every corner, without mismatch (doc/model-records.md has the tables and the runs):

| record | tt | ss_cold | ff_hot | view |
|---|---:|---:|---:|---|
| `make model-long`: largest \|DNL\| / \|INL\|, 16384-point ramp | 0.038 / 0.032 LSB | 0.017 / 0.018 LSB | 0.015 / 0.016 LSB | model |
| `make model-long`: SNDR from 0.4 MHz to 49.98 MHz, 4096 points | 31.61-31.68 dB | 31.33-31.76 dB | 31.57-31.67 dB | model |
| `make sine-check`: 64-sample sine at 31/64 fs, sine-fit SNDR on transistors | 32.40 dB | 29.76 dB | 31.96 dB | extracted |
| `make sine-check`: the model on the same input and instants | 31.38 dB | 30.79 dB | 31.26 dB | model |
| `make sine-check`: codes that differ, transistors against the model | 8 of 64 | 12 of 64 | 10 of 64 | |

Every differing code is one LSB off. At ss_cold the model is about 1 dB optimistic for
a near-Nyquist input, because it leaves out the memory of the previous sample.

## What the regulated cascode buys

We keep a resistor-loaded pair with the same input pair and tail current as a
reference circuit with the benches (bf_rpair), sized so that its lowest gain over the
corners equals bf_pre's. `make compare` runs both preamplifiers with the same latch on
the same ladder tap. The table is its first run, on 2026-12-22 on the circuit of commit
c302eae (bf_pre, bf_latch and bf_tap are unchanged since), with the drawn leaves
extracted as in CI. doc/compare.md has the fixture, the schematic run and the notes.

| figure | unit | tt bf_pre | tt pair | ss_cold bf_pre | ss_cold pair | ff_hot bf_pre | ff_hot pair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.116 | 1.53 | 0.075 | 1.18 | 0.183 | 1.85 |
| kickback at T16, no tap capacitor | mV | 0.334 | 4.37 | 0.233 | 3.54 | 0.465 | 4.96 |
| kickback at VIN, 50 ohm source | mV | 0.306 | 4.03 | 0.194 | 2.98 | 0.445 | 4.82 |
| differential gain, latch as load | V/V | 3.47 | 4.96 | 3.77 | 5.82 | 3.58 | 3.54 |
| -3 dB bandwidth | GHz | 0.305 | 0.121 | 0.269 | 0.090 | 0.299 | 0.198 |
| supply current | uA | 166 | 56.4 | 174 | 46.3 | 177 | 70.3 |

- The FRC's kick at the tap is 10-16 times lower than the pair's. Without the tap
  capacitor the pair kicks the tap by 3.5-5.0 mV, over the specification's 3 mV, while
  bf_pre stays at 0.23-0.47 mV. The kick at VIN, which no capacitor guards, is 11-15
  times lower.
- At equal lowest gain the FRC's bandwidth is 1.5-3 times the pair's, and its gain
  holds within 3.47-3.77 where the pair's spreads over 3.5-5.8.
- The FRC gives no more gain than the pair at this current. It costs three times the
  supply current, for the fold sources and the level shifters.

![kickback at T16, both preamplifiers](kick_compare_tt.png)

## Curves

Each plot is drawn by `make plots` from a run that the target makes or reads (generators
in measure/plot_*.py). All are at tt.

![ramp](ramp_tt.png)

Output code and DNL of the whole-ADC ramp on transistors, 31 extracted slices (the tt
ramp of the full run).

![model DNL and INL](model_linearity_tt.png)

The model's DNL and INL from its 2048-point ramp, no mismatch (`signoff sim
signoff/binflash.toml model --corner tt --samples 0`, made by `make plots`): largest
\|DNL\| 0.074 LSB.

![model spectrum](model_spectrum_tt.png)

The model's output spectrum for a full-scale sine at 2047/4096 fs, 4096 points, no
mismatch (the same run): SNDR 31.6 dB, against about 31.8 dB for an ideal 5-bit quantiser at the
bench's amplitude (0.99 of full scale).

![preamplifier gain and phase](preamp_ac_tt.png)

bf_pre's differential gain and phase with the latch as load, at the T16 decision point
(noise bench, extracted).

![regulation step](reg_step_tt.png)

Node A after small differential and common-mode steps (reg_step bench, extracted). The
differential part settles in 2.3 ns, the common mode in 7.6 ns.

![bias start-up](startup_tt.png)

Bias lines during a supply ramp from 0 to 1.8 V in 10 us with 31 preamplifiers as load
(startup bench, extracted bf_pre).

![kickback](kickback_tt.png)

The ladder tap T16 when the latch fires and resets (kickback bench, extracted slice).

## Open items

binflash is not signed off. signoff/pending lists what is open, each item with its
figure, and CI prints it.

- **regulation_settle** (locked): node A settles in 6.8-7.6 ns against 1 ns, all from the
  common-mode step; the differential part settles in 2.3-2.7 ns. Three attempts are
  recorded in doc/design-notes.md. The common mode settles with C_A / (gm5 (1 - alpha)),
  and the positive cross-coupling at alpha near 0.8 keeps that pole slow.
- **shifter_alpha** (own): the level shifter's gain is 0.79-0.84 against 0.88. A higher
  alpha multiplies node A's common-mode spread by 1/(1 - alpha). The Ro formula that the
  row guards stays within 14.8-17.9 % of .ac against 20 %.
- **The preamplifier's own targets** from the architecture: the output pole is
  0.32-0.37 GHz against 0.6 GHz, the gain 3.47 at tt against 3.5, the preamplifier's current
  166-177 uA against 150 uA, and the sampling skew at ss_cold 57 ps rms (up to 83 ps with
  mismatch) against 50 ps. Recovery keeps every decision, but at ss_cold the
  preamplifier's output is still 7.9 mV on the wrong side at the clock edge.
- **Crossings of the ranges** (doc/crossings.md): the fold source's output resistance
  and with it the Ro formula at ss_hot_low (20.3 % against 20 %), noise at ss_hot_low
  (0.6004 mV), the regulation's overshoot at ff_rc_high (23.8 %) and one mismatch
  sample's headroom at ff_hot_low (49.9 mV).

Not run: the model's long records and the sine check with mismatch, and any run of the
whole ADC with mismatch on transistors (the model carries mismatch instead).
