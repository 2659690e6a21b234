# binflash design review: findings and the runs that answer them

The findings are those of the design review of the plan (R1-R9) and of the second
review of the plan (cases 1-3), in the project's own words. "The full run" is
`signoff run signoff/binflash.toml -j 8` of 2026-12-21 on commit 7e0a259 (the circuit of
this commit; later commits changed documents and the pending list only); every
figure below comes from the schematic (no layout is drawn yet), at the corner named.

## First review (R1-R9)

| id | finding | run that answers it | figure | status |
|---|---|---|---|---|
| R1 | pfet thresholds near 1 V break every pfet signal path | headroom bench, slices at T1, T16, T31 at their decision points, every corner; own rows headroom_margin and headroom_margin_mismatch | least stack margin 176.6 / 98.9 / 135.9 mV (tt / ss_cold / ff_hot); with 10 mismatch samples 42.7 mV at ss_cold (T31 slice) | met without mismatch; with mismatch open (pending) |
| R2 | common mode of the regulated node undefined | headroom bench prints a_cm, also with 10 fixed-seed mismatch samples; startup bench shows the servo settling, with 31 preamplifiers as its load | a_cm at T16 1.438 / 1.361 / 1.516 V (target: middle of 1.23-1.51 V at ss_cold); sigma(a_cm) over 10 samples 19-30 / 23-28 / 16-30 mV at T1, T16, T31 (tt / ss_cold / ff_hot; `signoff sim headroom --samples 10`, same circuit) against 30 mV; start-up 1.29 / 4.52 / 0 us (0: within 5 % before the supply ramp ended) | met (sigma(a_cm) at the 30 mV target with no margin; 10 samples only) |
| R3 | preamp rails after a full-scale sample and recovers too late | decision bench: 10 mV after a full-scale opposite sample, both signs, every corner | 0.371 / 0.676 / 0.270 ns, correct decisions; the bench steps VIN 0.5 ns after the sampling edge, leaving 9.5 ns to recover | partly: the swing is now bounded by a diode clamp and a threefold keep-alive (low output 0.26 V instead of 0.03 V at ss_cold), but the zero crossing still comes 8.7 ns after a full-scale step at ss_cold, because node AB collapses while the tail exceeds the fold current; a sample taken 5 ns after a full-scale step fails (design notes, items 17, 18, 24); open in pending (bf_pre_targets) |
| R4 | sampling skew between slices invisible to the model | one polarity for all 31 slices (R1); preamp pole; the model's aperture delays | pole 201 / 197 / 202 MHz (scratch .ac) against >= 250 MHz; the model is not built | open: pending (model, bf_pre_targets) |
| R5 | the regulation bench watches the wrong node and mode | reg_step: steps both differential and common mode, observes node A differentially and in common mode and M5's current through a 2 kOhm drain resistor, with the latch as load; prints the worst | overshoot 7.2 / 6.9 / 12.0 %; settling 2.60 / 5.28 / 4.64 ns against 1.0 ns | bench as the finding asks; settling missed (pending, three attempts below) |
| R6 | CI would take 1.5-2 hours | every bench prints its runtime; offsets by successive approximation, 8 decisions in a .control loop | full run 14 min 16 s wall on 8 cores (86 CPU-minutes): ramp 819-855 s a corner, startup 203 s at most, offset 26 s a sample at most (90 samples, 31 CPU-minutes), others under 15 s | met |
| R7 | the ramp's DNL resolution equals the agreement limit | ramp: DNL normalised to the run's mean code width; 5 mV steps, 4 samples a code | DNL 0.244 / 0.244 / 0.237 LSB, 0 code errors; the model side (same 128 VIN values and ladder-end voltages) is not built | ramp met; model side pending |
| R8 | offset budget has no room for a 30-sample estimate | offset bench, 30 fixed-seed samples, every corner | sigma 2.68 / 2.80 / 2.63 mV against 3.0 (design target 2.4 not reached) | met |
| R9 | latency stated two ways | one output register in the encoder; the ramp reads sample i's code between edges i+4 and i+5 | 0 code errors at every corner | met |

### The regulation loop's settling: three recorded attempts

1. First cut (level-shifter drop resistor 18.6 kOhm, M5 W = 16 um): overshoot 45-52 %,
   settling 5.6-9 ns at tt (scratch runs of the first reg_step bench).
2. Drop resistor 3.7 kOhm, follower in strong inversion, M5 W = 8 um, lighter loads:
   overshoot 8.4-15.0 %, settling 7.3-7.9 ns, common mode the worst (reg_step, all corners).
3. Bench corrected (design notes, items 27-28), 2 pF MIM on VBN and VBP; tried and
   rejected: a tail common-mode feedback, M5 L = 0.5 / 1 um, a cap across the drop
   resistor, a feedforward cap, shorter fold sources, a wider follower (design notes,
   item 31). Best kept: 2.74 / 4.94 / 3.92 ns; with the later output stage 2.60 / 5.28 /
   4.64 ns (the full run).

Analysis: node A is one pole, C_A (about 120 fF: fold source 55 fF, input pair 39 fF,
follower gate, cascode) over gm5(1 + alpha) + gds3 (about 0.31 mS): tau about 0.4 ns,
so 1 % takes about 1.8 ns at tt even with an ideal, lag-free shifter (scratch run). The
common mode settles with C_A/(gm5(1 - alpha)), 2-3 ns. Reaching 1 ns needs C_A halved
or gm5 doubled; the input pair's width is set by offset, the fold sources' length by
the Ro formula, and the current by the budget. The row stays missed and pending.

## Second review of the plan (cases 1-3)

| case | what the review found | status | what was done |
|---|---|---|---|
| 1 | the encoder's hold rows pass whatever is built, because the 3 ns latest arrival is also used as the earliest | not built yet | the flow is not built; its SDC rule is written into its pending row: input delays referenced to CLK_E, maximum 3 ns plus the CLK_S-to-CLK_E lag, minimum the earliest simulated SR change at ff_hot less CLK_E's lead. The clock tree already makes CLK_E lead CLK_S (by 0.25 / 0.37 / 0.22 ns, scratch deck of bf_clk) |
| 2 | no configuration of kind analog judges the drawn slice, so its extracted rows can pass on the schematic | not built yet | the slice is not drawn; pending rows bf_slice_layout and bf_slice_analog say that signoff/bf_slice.toml (kind analog, slice drawn with its ladder tap) runs offset, noise, kickback and decision on the extracted netlist, with limits locked by the specification's owner |
| 3 | the replica servo's stability is judged with one slice as its load and by a current it does not control | fixed | the startup bench loads bf_bias with all 31 preamplifiers on the real ladder plus one latch, steps the supply by 20 mV after start-up and reads node A's common mode; own rows servo_overshoot (<= 20 %) and servo_settle (<= 200 ns): 0.47 / 0.08 / 0.52 % and 76.6 / 95.9 / 85.4 ns. A 2 pF capacitor on VBS was tried and slowed it to 232 ns at ss_cold (design notes, item 30) |
