# binflash datasheet

binflash is a 5-bit, 100 MS/s flash ADC on SKY130 for a microcontroller's motor-control
current-sense path. It runs from 1.8 V (1.71-1.89 V) at -40 to 105 C. A res_high_po
ladder of 32 equal units sets 31 taps between VREFN and VREFP. Each tap feeds one slice,
a folded feedforward-regulated cascode (FRC) preamplifier followed by a StrongARM latch
with an SR latch. The cascode gates are driven from the other half's folding node
through level shifters, so the folding node barely moves. The shifters' followers sit in
isolated p-wells with their bodies on their sources, and a small loop in each slice holds
the mean of the two cascode gates on a bias line from the replica. That keeps the latch's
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
| PD | input | power-down, VDDD level, active high, asynchronous (see Power-down); tie low for conversion |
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
| decision, CLK_S edge to Q at 10 mV overdrive after full scale | 0.765 | 1.728 | 0.437 | ns | decision, extracted slice |
| decision from the CLK pin through the drawn bf_clk (clk_decision) | 1.47 | 2.73 | 1.02 | ns | bf_clk's own configuration, extracted |
| CLK_E lead over CLK_S | 0.259 | 0.353 | 0.229 | ns | clk_timing, extracted slice and bf_clk |
| SR output change after CLK_E, full-scale overdrive (earliest) | 0.693 | 1.211 | 0.508 | ns | clk_timing |
| SR output change after CLK_E, 10 mV overdrive after full scale (latest) | 1.041 | 2.148 | 0.679 | ns | clk_timing |
| sampling skew over the 31 slices, no mismatch | 36.8 | 86.0 | 32.0 | ps rms | model, aperture delays from the slices' ramp search |
| sampling skew, 5 mismatch samples | 32-40 | 52-108 | 29-34 | ps rms | model |

The encoder's constraints (flow/bf_encoder.sdc) take the SR outputs as inputs referred to
CLK_E. The maximum input delay is 3.34 ns (the specification's 3 ns decision limit plus
the 0.340 ns lead at ss_cold before the clock gate; with it the lead is 0.353 ns, and the
constraint is not changed yet, pending), the minimum 0.40 ns (the earliest change, 0.457
ns at ff_hot in the run that set it, less 57 ps; 0.508 ns in the CI run). Two own rows (sr_window_min, sr_window_max) hold the simulated
window inside these bounds at every corner. With them the stock OpenROAD flow closes the
encoder at 10 ns with a 5 % derate:

| encoder, stock OpenROAD flow (sky130hd) | slow | fast | unit |
|---|---:|---:|---|
| worst setup slack | 3.92 | 5.96 | ns |
| worst hold slack | 0.146 | 0.133 | ns |
| routing DRC and antenna violations | 0 | | |
| cells after synthesis | 106 (822 um2) | | |

Slow is the hd library at ss, 1.60 V, -40 C and fast the library at ff, 1.95 V, -40 C,
the flow's own corners. The timing figures come from the CI run of commit f282ea8
(below); the skew is printed by the model bench of the same run.

## Power-down

A motor-control MCU samples its shunt currents in bursts; PD powers the converter down
between them. Figures are from the CI run of commit f282ea8 (every analog leaf drawn and
extracted), tt / ss_cold / ff_hot.

- **Entry.** bf_clk synchronises PD with two kit flops on the falling edge of the
  received clock. The kit clock gate then stops CLK_S and CLK_E low at the next rising
  edge, so the latches stay in reset and D[4:0] holds the last code. PD_BIAS rises one
  cycle after the clocks stop (10.4 / 10.1 ns after the last CLK_S pulse falls at
  ss_cold / ff_hot, clk_gate bench) and pulls VBN to VSS and VBP to VDD, which turns off
  every tail, fold source and loop tail of the 31 preamplifiers and the replica; it also
  cuts the beta multiplier's mirror, the start-up's always-on branch and the target
  divider, and holds VBS at VSS through a switch. The synchroniser's own clock stops once
  its three flops hold PD.
- **Clock pulses.** With PD moved across a rising CLK edge by bisection (entry and exit),
  the narrowest CLK_S / CLK_E high pulse is 4.997 / 5.022 ns at ss_cold and 4.997 /
  4.999 ns at ff_hot: every pulse is a full half period or absent (clk_gate bench).
- **Current in power-down**, CLK running at 100 MHz, each averaged over 10 cycles after
  the bias has decayed (pd bench):

| supply | tt | ss_cold | ff_hot | unit |
|---|---:|---:|---:|---|
| I(VDD) | 0.003 | 0.001 | 0.43 | uA |
| I(VDDD) (the received clock and the synchroniser's gate) | 4.14 | 3.88 | 4.62 | uA |
| total (own row <= 10 uA at tt) | 4.14 | 3.88 | 5.05 | uA |

- **The reference.** The ladder stays on VREFP and VREFN: the reference belongs to the
  system, and its current is the system's to switch. In power-down VREFP still supplies
  305 / 276 / 342 uA (pd bench).
- **Exit.** PD_BIAS falls at once with PD (0.30 / 0.16 ns at ss_cold / ff_hot), the
  start-up restarts the beta multiplier from zero current, and a boost in bf_bias sinks
  about 0.35 mA from VBP until the VBP diode carries 0.69 of its final current, then
  switches itself off. The clocks return two cycles after PD falls; codes are valid from
  the wake-up time.
- **Wake-up time**, PD falling to the preamplifiers' tail and fold currents and VBS within
  1 % of their final values: 3.17 / 3.70 / 2.73 us (own row <= 5 us); the slice at T16
  then decides right in each of 20 cycles (wake bench).
- **After power-up** the synchroniser's flops may start set, and the first two rising
  edges may then be gated until it has seen two falling edges with PD low.

## Drawn blocks

Every analog leaf is a Magic layout written by a Tcl script in layout/, with zero DRC
errors in Magic and KLayout and an LVS match (`signoff run` of bf_slice, bf_bias and
bf_clk: SIGNOFF PASS). Sizes are the cells' bounding boxes in the GDS that `make plots`
writes (signoff's area figures in parentheses).

| block | width x height (um) | area (um2) | what |
|---|---:|---:|---|
| bf_tap | 42.50 x 30.00 | 1275 | ladder unit and its tap MIM |
| bf_pre | 165.22 x 30.00 | 4956 | preamplifier |
| bf_latch | 31.00 x 30.00 | 930 | StrongARM and SR latch |
| bf_strip | 238.72 x 30.00 | 7161 | one slice, the three abutted (31 of them: about 0.222 mm2) |
| bf_bias | 133.77 x 220.20 | 29456 | bias generator, replica, servo, power-down switches and boost |
| bf_clk | 34.42 x 6.00 | 207 (206.5) | receiver, synchroniser, clock gate and tree, two rows of kit cells |

![bf_bias, drawn](bf_bias.png)

![bf_clk, drawn](bf_clk.png)

## Performance

Every row of the specification and the project's own rows, from `.ci/run` on a clean
clone of commit f282ea8 with an empty HOME (2026-12-23, 8 cores; power-down built, every
analog leaf drawn). Its `signoff run signoff/binflash.toml` passed 51 of 56 spec items:
regulation_settle and four own rows are missed and stand in signoff/pending. All four
planted faults were caught. The same CI run's `signoff run signoff/bf_hot.toml` judges
the slice at ss_hot_low and ff_rc_high (next table), and bf_slice (slice_kickback on the
drawn strip), bf_bias (bias_startup after a 10 us supply ramp 0.07 / 1.10 / 0 us) and bf_clk (clk_decision from the
CLK pin 1.46 / 2.76 / 1.02 ns) ended SIGNOFF PASS.

Views:

- **extracted**: bf_tap, bf_pre, bf_latch, bf_bias and bf_clk as signoff extracts them
  from the Magic layouts (capacitance only, parallel fingers merged by `make extracted`);
  the top level's buses as estimated wire loads. In the whole-ADC ramp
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
| power: VDD, VDDD and both reference pins, 100 MS/s | <= 13 mW at tt | 12.23 | | | extracted | met |
| model_agreement: gap in largest \|DNL\|, model without mismatch against the ramp | <= 0.25 LSB | 0.017 | 0.000 | 0.028 | model against extracted | met |
| offset_sigma, 30 samples | <= 3 mV | 2.05 | 1.90 | 2.12 | extracted | met |
| noise at T16, estimate from .noise (preamplifier and latch over its gain) | <= 0.6 mV rms | 0.498 | 0.413 | 0.510 | extracted | met |
| kickback at T16 | <= 3 mV | 0.081 | 0.052 | 0.118 | extracted | met |
| kickback_stretch | <= 1 mV | 0.081 | 0.052 | 0.118 | extracted | met (stretch) |
| decision at 10 mV overdrive | <= 3 ns | 0.757 | 1.757 | 0.431 | extracted | met |
| model_dnl, 5 samples | <= 0.8 LSB | 0.32-0.46 | 0.30-0.48 | 0.30-0.46 | model | met |
| model_missing, 5 samples | 0 | 0 | 0 | 0 | model | met |
| sndr, 2047/4096 fs, 5 samples | >= 28 dB | 30.7-31.1 | 29.6-30.9 | 30.7-31.1 | model | met |
| sndr_stretch | >= 30 dB | 30.7-31.1 | 29.6-30.9 | 30.7-31.1 | model | met at tt and ff_hot; 29.58 dB at least in the ss_cold samples (stretch) |
| preamp_gm: Gm formula against .ac | <= 20 % | 0.23 | 0.24 | 0.31 | extracted | met |
| preamp_ro: Ro formula against .ac | <= 20 % | 7.1 | 10.1 | 6.8 | extracted | met |
| regulation_overshoot | <= 20 % | 15.5 | 16.4 | 18.8 | extracted | met |
| regulation_settle, to 1 % | <= 1 ns | 2.93 | 3.01 | 3.55 | extracted | **missed** |
| startup: bias within 5 % after a 10 us supply ramp | <= 10 us | 0.07 | 1.10 | 0.00 | extracted | met |
| encoder_bench: failures | 0 | 0 | | | RTL | met |
| encoder_checks: vectors compared | >= 500 | 3521 | | | RTL | met |
| encoder_reset: unknown outputs after reset | 0 | 0 | | | RTL | met |
| encoder_route: routing DRC and antenna violations | 0 | 0 | | | flow | met |
| encoder_setup_slow / encoder_hold_slow | >= 0 ns | 3.92 / 0.146 | | | flow | met |
| encoder_setup_fast / encoder_hold_fast | >= 0 ns | 5.96 / 0.133 | | | flow | met |
| encoder_derate | >= 5 % | 5.00 | | | flow | met |
| encoder_period | <= 10 ns | 10.0 | | | flow | met |
| own: model_dnl_systematic, no mismatch | <= 0.25 LSB | 0.069 | 0.070 | 0.075 | model | met |
| own: model_encoder_check, codes against the reference encoding, 5 samples | 0 | 0 | 0 | 0 | model | met |
| own: sr_window_min | >= 0.40 ns | 0.693 | 1.211 | 0.508 | extracted | met |
| own: sr_window_max | <= 3.34 ns | 1.041 | 2.148 | 0.679 | extracted | met |
| own: servo_overshoot, 31 preamplifiers on VBS | <= 20 % | 2.01 | 1.30 | 3.69 | extracted | met |
| own: servo_settle | <= 200 ns | 91.4 | 113.4 | 78.0 | extracted | met |
| own: headroom_margin, T1 / T16 / T31 | >= 50 mV | 220.7 | 146.5 | 284.3 | extracted | met |
| own: headroom_margin_mismatch, least of 10 samples | >= 50 mV | 217.9 | 121.4 | 257.0 | extracted | met |
| own: node_ratio | <= 0.6 | 0.535 | 0.552 | 0.554 | extracted | met |
| own: recovery, wrong decisions | 0 | 0 | 0 | 0 | extracted | met |
| own: shifter_alpha | >= 0.88 | 0.966 | 0.909 | 0.979 | extracted | met |
| own: fold_ro1_ro3 | >= 15 | 18.2 | 18.6 | 16.9 | extracted | met |
| own: a_cm_sigma, 10 samples | <= 30 mV | 9.4 | 13.3 | 8.3 | extracted | met |
| own: recovery_margin, output at the clock edge, right side | >= 5 mV | 33.0 | 6.0 | 42.1 | extracted | met |
| own: fold_ratio, least of T1 / T16 / T31 | >= 1.2 | 1.51 | 1.47 | 1.54 | extracted | met |
| own: fold_ratio_mismatch, least of 10 samples | >= 1.2 | 1.47 | 1.42 | 1.51 | extracted | met |
| own: fold_ratio_tt, at T16 | <= 1.4 | 1.54 | | | extracted | **missed** |
| own: gm1_gm3, fold source over input device | <= 0.7 | 1.36 | | | extracted | **missed** |
| own: shifter_tau, G5 - G6 to 63 %, outputs held | <= 0.2 ns | 0.74 | 0.75 | 0.77 | extracted | **missed** |
| own: noise_margin, at T16 | <= 0.54 mV rms | 0.498 | 0.413 | 0.510 | extracted | met |
| own: noise_taps, worst of the slices at T1, T16 and T31 | <= 0.6 mV rms | 0.522 | 0.439 | 0.528 | extracted | met |
| own: power_budget | <= 12.3 mW | 12.23 | | | extracted | met |
| own: skew, model without mismatch | <= 50 ps rms | 36.8 | 86.0 | 32.0 | model | **missed** |
| own: pd_current, power-down current, CLK running (pd_current_corners prints every corner) | <= 10 uA at tt | 4.14 | 3.88 | 5.05 | extracted | met |
| own: wake_time, PD falling to the bias within 1 % | <= 5 us | 3.17 | 3.70 | 2.73 | extracted | met |
| own: wake_decisions, wrong decisions at T16 in 20 cycles | 0 | 0 | 0 | 0 | extracted | met |
| own: clk_gate_s / clk_gate_e, narrowest pulse with PD bisected across the edge | >= 4.5 ns, or none | | 4.997 / 5.022 | 4.997 / 4.999 | extracted | met |

At the hot crossings, from the hot run (bf_hot's locked rows and its own ones):

| row | limit | ss_hot_low | ff_rc_high | view | status |
|---|---|---:|---:|---|---|
| offset_sigma, 30 samples | <= 3 mV | 2.14 | 2.22 (own row) | extracted | met |
| noise at T16 | <= 0.6 mV rms | 0.566 | 0.551 | extracted | met |
| own: noise_taps, worst of the slices at T1, T16 and T31 | <= 0.6 mV rms | 0.594 | 0.572 | extracted | met |
| kickback at T16 | <= 3 mV | 0.076 | 0.101 | extracted | met |
| decision at 10 mV overdrive | <= 3 ns | 0.739 | 0.580 | extracted | met |
| own: recovery, wrong decisions | 0 | 0 | 0 | extracted | met |
| own: recovery_margin | >= 5 mV | 12.4 | 6.2 | extracted | met |
| own: headroom_margin_mismatch, least of 10 samples | >= 50 mV | 172.9 | 296.4 | extracted | met |
| own: fold_ratio_mismatch, least of 10 samples | >= 1.2 | 1.46 | 1.46 | extracted | met |
| own: shifter_alpha | >= 0.88 | 0.973 | 0.981 | extracted | met |
| own: fold_ro1_ro3 | >= 15 | 10.9 | 21.0 | extracted | **missed** at ss_hot_low |

The preamplifier draws 178 / 179 / 195 uA at tt / ss_cold / ff_hot (preamp_ac idd_ua at
T16), of which the fold sources take 2 x 56 uA at tt (1.54 times the 36 uA tail) and the
followers 2 x 31 uA.

The power printed by the ramp runs at the other corners is 11.44 mW at ss_cold and
14.11 mW at ff_hot; the locked row judges tt only. The whole-ADC ramp took 999 / 963 /
1024 s at tt / ss_cold / ff_hot on one core each in the CI run of commit f282ea8, with
more simulations than cores (747 s at tt alone), against the architecture's bound of 20 minutes.

## Longer records, outside CI

Two records too long for CI ran on 2026-12-22 on the circuit of commit 6561b43, at
every corner, without mismatch (doc/model-records.md has the tables and the runs). They
were not run again on the circuit of attempt seven, so they are of the earlier
preamplifier:

| record | tt | ss_cold | ff_hot | view |
|---|---:|---:|---:|---|
| `make model-long`: largest \|DNL\| / \|INL\|, 16384-point ramp | 0.030 / 0.029 LSB | 0.017 / 0.021 LSB | 0.022 / 0.040 LSB | model |
| `make model-long`: SNDR from 0.4 MHz to 49.98 MHz, 4096 points | 31.47-31.67 dB | 30.80-31.72 dB | 31.48-31.66 dB | model |
| `make sine-check`: 64-sample sine at 31/64 fs, sine-fit SNDR on transistors | 32.31 dB | 28.60 dB | 31.56 dB | extracted |
| `make sine-check`: the model on the same input and instants | 32.46 dB | 30.36 dB | 31.67 dB | model |
| `make sine-check`: codes that differ, transistors against the model | 4 of 64 | 16 of 64 | 10 of 64 | |

Every differing code is one LSB off. At ss_cold the model is about 2 dB optimistic for
a near-Nyquist input, because it leaves out the memory of the previous sample.

## What the regulated cascode buys

We keep a resistor-loaded pair with the same input pair and tail current as a
reference circuit with the benches (bf_rpair), sized so that its lowest gain over the
corners is about bf_pre's. `make compare` runs both preamplifiers with the same latch on
the same ladder tap. The table is its run of 2026-12-23 on the circuit of commit f282ea8,
with the drawn leaves extracted as in CI. doc/compare.md has the fixture, the schematic
run and the notes.

| figure | unit | tt bf_pre | tt pair | ss_cold bf_pre | ss_cold pair | ff_hot bf_pre | ff_hot pair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.081 | 1.35 | 0.052 | 1.06 | 0.118 | 1.61 |
| kickback at T16, no tap capacitor | mV | 0.243 | 3.97 | 0.169 | 3.28 | 0.330 | 4.43 |
| kickback at VIN, 50 ohm source | mV | 0.221 | 3.60 | 0.138 | 2.73 | 0.321 | 4.29 |
| differential gain, latch as load | V/V | 3.71 | 5.42 | 4.31 | 6.41 | 3.70 | 3.86 |
| -3 dB bandwidth | GHz | 0.295 | 0.158 | 0.256 | 0.119 | 0.300 | 0.255 |
| supply current | uA | 178 | 59.2 | 179 | 48.3 | 195 | 74.1 |

- The FRC's kick at the tap is 14-20 times lower than the pair's. Without the tap
  capacitor the pair kicks the tap by 3.3-4.4 mV, over the specification's 3 mV, while
  bf_pre stays at 0.17-0.33 mV. The kick at VIN, which no capacitor guards, is 13-20
  times lower.
- At about equal lowest gain (3.70 against 3.86) the FRC's bandwidth is 1.2-2.2 times the
  pair's, and its gain holds within 3.70-4.31 where the pair's spreads over 3.9-6.4.
- The FRC gives no more gain than the pair at this current. It costs two and a half to
  four times the supply current, for the fold sources, the level shifters and their
  common-mode loop.

![kickback at T16, both preamplifiers](kick_compare_tt.png)

## Curves

Each plot is drawn by `make plots` from a run that the target makes or reads (generators
in measure/plot_*.py). All are at tt.

![ramp](ramp_tt.png)

Output code and DNL of the whole-ADC ramp on transistors, 31 extracted slices (the tt
ramp of the CI run of commit f282ea8).

![model DNL and INL](model_linearity_tt.png)

The model's DNL and INL from its 2048-point ramp, no mismatch (`signoff sim
signoff/binflash.toml model --corner tt --samples 0`, drawn as `make plots` does): largest
\|DNL\| 0.069 LSB.

![model spectrum](model_spectrum_tt.png)

The model's output spectrum for a full-scale sine at 2047/4096 fs, 4096 points, no
mismatch (the same run): SNDR 31.5 dB, against about 31.8 dB for an ideal 5-bit quantiser at the
bench's amplitude (0.99 of full scale).

![preamplifier gain and phase](preamp_ac_tt.png)

bf_pre's differential gain and phase with the latch as load, at the T16 decision point
(noise bench, extracted).

![regulation step](reg_step_tt.png)

Node A after small differential and common-mode steps (reg_step bench, extracted). The
differential part settles in 2.9 ns, the common mode in 2.2 ns.

![bias start-up](startup_tt.png)

Bias lines during a supply ramp from 0 to 1.8 V in 10 us with 31 preamplifiers as load
(startup bench, extracted bf_pre).

![kickback](kickback_tt.png)

The ladder tap T16 when the latch fires and resets (kickback bench, extracted slice).

## Open items

binflash is not signed off. signoff/pending lists what is open, each item with its
figure, and CI prints it.

- **regulation_settle** (locked): node A settles in 2.9-3.6 ns against 1 ns. Seven
  attempts are recorded in doc/design-notes.md. Node A's own time constant is the floor
  in this topology (0.30 ns to 63 % with an ideal shifter), and the runs put a 1 ns
  settling at about 0.47 mA a slice, 26 mW for 31 slices.
- **The preamplifier's current** (own rows, three recorded attempts each): the fold
  source carries 1.54 times the tail at tt against 1.2-1.4, at gm1 = 1.36 gm3 against
  0.7, and the shifter's time constant is 0.74-0.77 ns against 0.2 ns. Attempt seven
  met the noise, power and recovery rows by spending the current on the input pair (tail
  31 to 37 uA) and lowering the tail node's capacitance (input pair 120/0.15 to
  80/0.15); a larger tail takes the node ratio over 0.6.
- **Sampling skew** (own row, model): 86 ps rms at ss_cold against 50 ps with the drawn
  clock block (74 ps before it), carried by the end slices T1, T2, T30 and T31; the
  figure also moves with where the bench clock's edge sits against the search's input
  steps. With it the stretch SNDR row reads 29.58 dB in an ss_cold sample against 30 dB
  (the binding 28 dB is met). Three
  attempts (design notes, item 76) found the cause in the preamplifier's output time
  constant, which the end slices' short ramps expose; none met the row within the noise
  and power rows.
- **fold_ro1_ro3 at ss_hot_low** (own row, bf_hot): 10.9 against 15 (three recorded attempts), with the Ro formula
  within 10.4 % there. The output pole (0.26-0.30 GHz against 0.6 GHz) stays below the
  architecture's target; the gain (3.70-4.31) is within its 3.5-5.
- **At the crossings outside CI** (doc/crossings.md, run before power-down): the node ratio is 0.612 / 0.616 at
  ff_cold_high / ss_rc_low against 0.6, and the shifter's gain 0.866 at ss_rc_low
  against 0.88.
- **CI's CPU time**: 231 CPU-minutes (commit f282ea8, alone on the machine; 183 for commit
  2401e5d) against the 180 that a 2-core machine can finish inside CI's limit; no saving
  pays for the power-down benches and the drawn blocks yet.
- **The encoder's input delay**: the SDC's 3.34 ns would read 3.35 ns with the drawn
  tree's CLK_E lead; the SR-window rows hold.

Not run: the model's long records and the sine check with mismatch, and any run of the
whole ADC with mismatch on transistors (the model carries mismatch instead).
