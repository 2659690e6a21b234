binflash design review
======================

The findings of the reviews of the plan (R1-R9, the second review's cases 1-3), of the
first cut (R10-R16), of the revised plan (R17-R22), of the drawn slice (R23-R29) and of
the third revision (R30-R34; R31 belongs to the drawn core, not built yet) and of a later
fault report (R35), each with its failing case, its
severity, the fix (or the reason for none) and the run that covers it. Figures name their
run, corner (tt / ss_cold / ff_hot) and view.

Runs named below:

- **full run**: ``signoff run signoff/binflash.toml`` (8 cores) of 2026-12-23 on the
  circuit of commit be02b41 (attempt seven on the preamplifier, R23-R25): 45 of 53 spec
  items passed; the five missed rows are the pending rows, and the three other failed
  items were pending rows that this circuit met, removed since. 3 of 3 planted faults
  caught. Its time is under R6 and R28. The slice's
  leaves (bf_tap, bf_pre, bf_latch) are their extracted netlists, capacitance only, with
  parallel fingers merged by ``make extracted``; bf_bias and bf_clk are schematics.
  Figures are given tt / ss_cold / ff_hot.
- **hot run**: ``signoff run signoff/bf_hot.toml`` of the same day and circuit, at
  ss_hot_low / ff_rc_high: 10 of 14 items passed; fold_ro1_ro3 at ss_hot_low is missed and
  pending, and the three other failed items were pending rows that this circuit met,
  removed since.
- **slice run**: ``signoff run signoff/bf_slice.toml`` of the same day and circuit (kind
  analog, the drawn strip): SIGNOFF PASS.
- **check run**: ``make check`` of 2026-12-23 on commit 1ab4744's circuit with the model's
  noise deck of 799bc91 (power-down built; bf_bias and bf_clk drawn, extracted and
  listed by every bench that uses them): bf_bias and bf_clk SIGNOFF PASS, bf_slice
  SIGNOFF PASS, 4 of 4 planted faults caught in binflash. Its model bench gave no value
  in one ss_cold sample, which 799bc91 fixed (design notes, item 95), so its model rows
  are quoted from the CI run of commit 799bc91. Figures tt / ss_cold / ff_hot.
- **CI run**: ``.ci/run`` on a clean clone of commit f282ea8 with an empty HOME, alone
  on the machine: green, 2357 s wall, 231 CPU-minutes; binflash 51 of 56 spec items (the
  five missed pending), 4 of 4 faults caught; bf_hot open on fold_ro1_ro3 alone; bf_slice,
  bf_bias and bf_clk SIGNOFF PASS; 136 tests. Earlier CI runs: commit 799bc91 (2272 s,
  236 CPU-minutes with other simulations on the machine) and 2401e5d (1794 s, 183
  CPU-minutes, alone), on the circuit before R35.
- **schematic runs**: ``signoff sim`` runs of the named bench on the schematic (before the
  drawn cells had their layout keys), as recorded in the design notes.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering run and result
   * - R1
     - pfet thresholds near 1 V (Vsg 1.27 V at ss_cold, 10 uA) break every pfet signal path: a pfet-input preamplifier accepts VIN <= 0.3 V at 1.71 V.
     - high
     - One polarity for all 31 slices: nfet input pair folded into pfet regulated cascodes, nfet loads, nfet StrongARM, ladder at 0.90-1.54 V.
     - full run, headroom_margin: least stack margin 220.4 / 144.8 / 283.0 mV; headroom_margin_mismatch, 10 samples: least 217.5 / 111.0 / 265.3 mV (limit 50): met. At the crossings the least of 10 samples reads 94.3 mV (ss_rc_low, doc/crossings.md)
   * - R2
     - The regulated node's common mode is undefined at alpha < 1: a_cm = (Vsg5 - V0)/(1 - alpha) multiplies any shifter-to-cascode difference by 3-10.
     - high
     - Replica half-slice in bf_bias servos V0 so a_cm sits mid-window at every corner; per-slice sigma(a_cm) <= 30 mV by device area.
     - full run, a_cm_sigma (10 samples, T16): 10.6 / 17.0 / 8.9 mV (limit 30): met. The local common-mode loop on G5/G6 (design notes, item 47) takes the shifter's common-mode gain to 0.33-0.41, so errors reach node A about 1.6 times instead of 1/(1 - alpha) times; a_cm at T16 within 7-11 mV of the replica's target once the replica's fingers match the drawn ones (design notes, item 45). Servo rows under case 3
   * - R3
     - The preamplifier rails after a full-scale sample and recovers too late for the next one.
     - high
     - Fold current above the whole tail (R10), so that a fully steered half keeps its cascode on; diode loads with bleed resistors bound the swing; an own recovery row (R21).
     - full run, recovery (320 mV for 5 ns, then 10 mV of the other sign 2 ns before the edge, both signs): 0 wrong decisions at every corner, the preamplifier's output 33.6 / 7.5 / 43.9 mV on the right side at the clock edge (own row recovery_margin, >= 5 mV); decision 0.76 / 1.72 / 0.43 ns; hot run, 0 wrong decisions, 12.9 / 7.0 mV at ss_hot_low / ff_rc_high: met (attempt seven, design notes, item 72)
   * - R4
     - Sampling skew between slices is invisible to a model fed clock-to-Q delays.
     - medium
     - One polarity (R1); per-slice aperture delay in the model; preamplifier pole >= 250 MHz.
     - One polarity built. The model samples each slice at its own aperture delay, found by a 0.1 V/ns ramp through its tap on the 31 extracted slices (full run, model bench, which prints each slice's delays): skew 36.4 / 74.2 / 33.2 ps rms without mismatch, 37-45 / 81-117 / 33-40 ps over 5 mismatch samples, against the architecture's 50 ps; the model's SNDR with these delays is 29.6-31.3 dB (binding 28 dB met; the 30 dB stretch row missed in ss_cold samples). Open at ss_cold, where the end slices T1, T2, T30 and T31 carry the spread (design notes, item 73), and the output pole is 0.294 / 0.259 / 0.299 GHz (make compare, extracted) against 0.6 GHz (pending, bf_pre_targets)
   * - R5
     - The regulation bench watched the outputs and the differential mode only.
     - medium
     - reg_step observes node A differentially and in common mode and the cascode current, with the latch as load, and steps both modes.
     - full run, reg_step: overshoot 15.4 / 14.0 / 18.8 % (met); settling 2.94 / 3.00 / 4.47 ns against 1 ns (7.62 / 6.76 / 7.39 ns before the common-mode loop): missed, pending after seven recorded attempts (design notes)
   * - R6
     - CI would take 1.5-2 hours.
     - medium
     - Offsets by successive approximation in a .control loop; a small encoder; only needed nodes saved; every bench prints its runtime.
     - ``.ci/run`` from a clean clone of commit 7bb39f1 with an empty HOME: 1434 s in all on 8 cores and 145 CPU-minutes as it prints them (binflash spec check 1003 s, its faults 320 s, bf_hot 64 s; SIGNOFF PASS for bf_slice, SIGNOFF OPEN for binflash, bf_hot, bf_bias and bf_clk, 123 tests passed; its values tables identical to the full and hot runs'); commit 9210540 took 1607 s and 162 CPU-minutes; commit a0edbc6 took 1411 s and, at the review, 171 CPU-minutes. The whole-ADC ramp 741 / 740 / 715 s a corner in the full run, with more simulations than cores (bound 20 minutes). Commit f96f1ff took 1831 s, over the 30 minutes aimed at, before the ladder fault moved to a row of three runs (design notes): met
   * - R7
     - The ramp's DNL resolution (0.26 LSB a sample) equals the model-agreement limit.
     - medium
     - DNL normalised to the run's mean code width; the model runs the transistor ramp's 128 VIN values and ladder-end voltages.
     - full run, ramp: DNL 0.244 / 0.244 / 0.244 LSB, 0 code errors; model_agreement (the model without mismatch on the ramp's 128 VIN values and ladder ends): gap 0.028 / 0 / 0.017 LSB against 0.25; on its own 2048-point ramp the model reads 0.042 / 0.053 / 0.069 LSB (own row model_dnl_systematic): fixed
   * - R8
     - The offset budget has no room for a 30-sample estimate (13 % standard error).
     - high
     - Designed for sigma <= 2.4 mV on the schematic at every corner.
     - full run, offset (30 samples, extracted): 2.03 / 1.89 / 2.10 mV against 3.0, with the 80/0.15 input pair of attempt seven (2.24 / 2.23 / 2.26 mV on the schematic of the 120/0.15 pair, against the 2.4 mV design target): met
   * - R9
     - Latency stated two ways.
     - low
     - One output register, latency one cycle, stated once.
     - full run, ramp: 0 code errors at every corner, sample i read between edges i+4 and i+5: met
   * - case 1
     - The encoder's hold rows would pass whatever is built if the 3 ns latest arrival were also the earliest.
     - medium
     - SDC input delays referred to CLK_E, maximum from the slowest decision plus CLK_E's lead at ss_cold, minimum from the earliest simulated SR change at ff_hot.
     - full run, clk_timing: CLK_E leads CLK_S by 0.237 / 0.340 / 0.205 ns and the SR outputs change 0.668 / 1.193 / 0.482 ns (full scale) to 1.023 / 2.098 / 0.657 ns (10 mV) after CLK_E, inside the SDC's 0.40-3.34 ns (own rows sr_window_min, sr_window_max); encoder_flow at 10 ns with 5 % derate: setup slack 3.92 / 5.96 ns, hold slack 0.146 / 0.133 ns (slow / fast), 0 route violations: fixed
   * - case 2
     - No configuration of kind analog judged the drawn slice, so its extracted rows could pass on the schematic.
     - high
     - signoff/bf_slice.toml, kind analog, with the locked slice_kickback row on the drawn cells; offset, noise, kickback and decision on the extracted netlist in signoff/binflash.toml.
     - slice run: DRC (Magic and KLayout), LVS and extraction pass on bf_tap, bf_pre, bf_latch and the abutted bf_strip; slice_kickback on the extracted strip 0.110 / 0.071 / 0.184 mV. Full run: offset, noise, kickback, decision, preamp_ac, reg_step, recovery and the ramp on the extracted leaves: fixed
   * - case 3
     - The replica servo's stability was judged with one slice as its load.
     - medium
     - startup loads bf_bias with all 31 preamplifiers and steps the supply by 20 mV after start-up; own rows servo_overshoot and servo_settle.
     - full run, servo_overshoot 2.17 / 1.60 / 3.70 % (limit 20), servo_settle 83.4 / 102.0 / 73.0 ns (limit 200), with the extracted preamplifiers as load: met. The servo tail was made four times as wide when the extracted load took ff_hot to 228 ns and the ff_rc_high crossing to 247 ns (design notes, item 43); at the ff_rc_high crossing it now reads 99.0 ns (doc/crossings.md)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering run and result
   * - R10
     - Fold 29 uA against a 32 uA tail left the cascode 13 uA: a 2 mV differential step moved A - AB by 2.72 mV (node ratio 1.36); fully steered, one cascode cut off (recovery 8.7 ns at ss_cold).
     - high
     - Fold sources 220/4 (1.79 times the whole tail at every corner), M5 16/0.2 (about 40 uA at tt); own rows node_ratio (<= 0.6) and recovery.
     - full run, node_ratio 0.548 / 0.541 / 0.575; recovery 0 wrong decisions at every corner: fixed at the locked corners; at the ff_cold_high and ss_rc_low crossings 0.612 / 0.616 (doc/crossings.md; pending, crossings_node_ratio)
   * - R11
     - Regulation settling followed the output pole: 2.6 / 2.9 / 2.7 ns differential against 1 ns.
     - high
     - A low-gain, wide-band FRC (gain about 3.5), diode loads with bleed resistors, no sense resistors. Four attempts recorded in the design notes; the fourth, a local common-mode loop on G5/G6, took the common mode from 6.8-7.6 ns to 2.4-4.6 ns, and the differential part settles in 2.8-3.0 ns.
     - full run, reg_step settle 2.94 / 3.00 / 4.47 ns against 1 ns (7.62 / 6.76 / 7.39 before the common-mode loop): missed, pending (regulation_settle) with the analysis
   * - R12
     - Offset sigma 2.68 / 2.80 / 2.63 mV on the schematic left no margin for the drawn slice.
     - high
     - Input pair 120/0.15, latch pair 24/0.2, loads 2/2 with bleed resistors; designed to 2.4 mV on the schematic.
     - full run, offset on the extracted slice 2.03 / 1.89 / 2.10 mV (30 samples) against 3.0: fixed
   * - R13
     - The preamplifier's own kickback isolation was not shown against a resistor-loaded pair.
     - medium
     - A reference resistor-loaded pair kept with the benches (bf_rpair, same input pair, tail and latch, the same lowest gain over the corners) and the comparison "The FRC preamplifier against a resistor-loaded pair".
     - make compare on commit 6561b43: kickback at T16 0.115 / 0.074 / 0.181 mV against the pair's 1.53 / 1.18 / 1.85 mV with the tap capacitor, 0.331 / 0.230 / 0.460 against 4.37 / 3.54 / 4.96 mV without it, at VIN 0.303 / 0.191 / 0.442 against 4.03 / 2.98 / 4.82 mV (bf_pre, bf_latch, bf_tap extracted); the datasheet carries the table: shown
   * - R14
     - The review table was not where the specification keeps it, and had no severity.
     - low
     - This file, doc/design_review.rst; the project's documents moved to doc/.
     - this file
   * - R15
     - Files opened with summaries.
     - low
     - An RTL file begins with one short sentence, other files with no header; labels over prose, as files are touched.
     - no run (a style finding): applied to the files touched in this round; top/binflash.spice lost its port summary
   * - R16
     - Ladder units of 0.17 square: the contact heads carried much of R_u and of its spread.
     - medium
     - Each unit is six res_high_po_5p73 segments of L = 5.6 um (about one square each) in parallel, heads joined by metal; R_u 65.0 / 71.9 / 57.9 ohm.
     - full run, ramp on extracted ladder units: DNL 0.244 LSB at every corner: fixed

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering run and result
   * - R17
     - Settling in 1 ns does not fit a gain of 10 with a 250 MHz pole: node A's late part x grows with the gain.
     - high
     - Gain 3.5-3.8 into diode-and-bleed loads, cascode current about 40 uA (x small: node_ratio <= 0.53). The output pole reached 0.32-0.37 GHz, not the 0.6 GHz aimed at.
     - full run, noise bench gain_pre 3.79 / 4.19 / 3.84; reg_step as R11 (missed, pending); output pole 0.294 / 0.259 / 0.299 GHz (make compare, extracted; pending, bf_pre_targets)
   * - R18
     - Gain 10 at a 0.7-0.9 V output common mode breaks the offset budget.
     - high
     - Offset budget at a gain of about 3.5: input pair 120/0.15, latch pair 24/0.2, loads 2/2 with bleed resistors.
     - full run, offset 2.03 / 1.89 / 2.10 mV: fixed
   * - R19
     - The Ro formula alone is 22 % off at alpha = 0.85 and ro1 = 8 ro3.
     - high
     - ro1 >= 15 ro3 by fold sources at L = 4 (own row fold_ro1_ro3). alpha >= 0.88 (own row shifter_alpha): followers' bodies on their sources in isolated p-wells, with a local common-mode loop on G5/G6 so that node A's common mode no longer carries 1/(1 - alpha) (R2). The first two attempts, bodies on sources without the loop (a_cm 85-106 mV) and bodies on VSS (alpha 0.79-0.84), are in the design notes.
     - full run, fold_ro1_ro3 18.6 / 18.3 / 17.5; shifter_alpha 0.966 / 0.908 / 0.979 with the followers' bodies on their sources and the common-mode loop (design notes, item 47; 0.824 / 0.794 / 0.836 before); preamp_ro 7.0 / 10.3 / 6.5 % against 20: fixed
   * - R20
     - Drawn leaves joined by a SPICE level above leave the slice's own wiring unextracted.
     - high
     - The leaves abut pin to pin in bf_strip (layout/bf_strip.tcl), so every wire of the slice lies in a drawn leaf; top/bf_slice.spice carries no wire loads; the top level's buses keep their estimates.
     - slice run: LVS of the abutted bf_strip matches; slice_kickback 0.110 / 0.071 / 0.184 mV on the extracted strip: fixed
   * - R21
     - A near-Nyquist input shows the slow large-signal response (first cut, tt: 26.3 dB sine-fit SNDR against 32.1 dB for an ideal quantiser).
     - high
     - R10's currents and an own recovery row. The output pole stayed at 0.32-0.37 GHz.
     - full run, recovery: 0 wrong decisions at every corner, 7.5 mV of margin at ss_cold (see R3). ``make sine-check`` on commit 6561b43 (64 samples at 31/64 fs, no mismatch, doc/model-records.md): sine-fit SNDR on transistors 32.31 / 28.60 / 31.56 dB against 31.24 dB for an ideal quantiser, the model 32.46 / 30.36 / 31.67 dB on the same input, 4 / 16 / 10 codes of 64 differ by 1 LSB: fixed at tt and ff_hot; at ss_cold 2.6 dB remain lost and the model is 1.8 dB optimistic (memory left out). The sine check was not run again on the circuit of attempt seven; at every crossing recovery decides right (doc/crossings.md)
   * - R22
     - Sense resistors RD5/RD6 in the cascode drains cost 60 mV of headroom at ss_cold and add a pole.
     - low
     - RD5/RD6 removed; reg_step reads the cascode current on a bench copy of bf_pre whose outputs are held by 1 nF through 0 V meters.
     - full run, headroom_margin 220.4 / 144.8 / 283.0 mV; reg_step prints the cascode current's settling (2.57 / 2.61 / 2.65 ns): fixed

Review of the drawn slice
-------------------------

Read when the model, the flow and the datasheet had landed (commit 5467c15), with reg_step
re-run at tt and an operating point of its deck. The fifth round on the preamplifier
answered R23-R25 with two attempts, on the schematic and then on a redrawn bf_pre; neither
landed (design notes, items 54-70). The sixth round's attempt seven landed (design notes,
items 72-75): the tail from 31 to 37 uA, the input pair from 120/0.15 to 80/0.15, loads
2/1.6 and CF5/CF6 4 x 4 um, with the replica alike and bf_pre redrawn. Figures are from
the full run and the hot run unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering run and result
   * - R23
     - The regulation's slow part is the level shifter: with the outputs held, G5 - G6 reaches 49 % of its step 0.70 ns after the input edge, and the cascode current settles in 2.57 ns at tt.
     - high
     - reg_step prints shifter_tau_ns on the held copy (own row shifter_tau, <= 0.2 ns). A sweep of three followers and five drop resistors at tt and ss_cold (design notes, the shifter sweep) halved the shifter's output resistance (7.0 to 2.3 kohm) but took its time constant only from 0.65 to 0.48 ns: node A's own difference takes 0.30 ns to 63 %, and with an ideal shifter G5 - G6 still takes 0.34 ns. Attempts five and six of regulation_settle: 4.57 / 3.57 / 2.83 ns and 3.87 / 3.03 / 5.04 ns on the schematic; attempt seven, which did not aim at the shifter, 2.94 / 3.00 / 4.47 ns extracted. Meeting 1 ns would take about 0.47 mA a slice, 26 mW for 31 slices (design notes).
     - full run, shifter_tau 0.74 / 0.75 / 0.77 ns, regulation_settle 2.94 / 3.00 / 4.47 ns: missed, both pending; regulation_settle after seven recorded attempts, shifter_tau after three
   * - R24
     - The preamplifier spends its current away from its input pair: fold sources 2 x 56 uA at gm1 = 1.55 gm3, noise 0.552 mV at tt and over 0.6 mV at the hot crossings, power 12.46 mW.
     - high
     - Own rows fold_ratio (>= 1.2, T1/T16/T31, with mismatch), fold_ratio_tt (<= 1.4), gm1_gm3 (<= 0.7, the degenerated value where the fold source has source resistors), noise_margin (<= 0.54 mV), power_budget (<= 12.3 mW); preamp_ac prints idd_ua and gm1_gm3, headroom each slice's fold ratio. Attempt six (fold 1.34 times the tail on 2 k source resistors, loads 1.7/1.7 with a 200 um bleed) met every row on the schematic, noise 0.515 / 0.467 / 0.515 mV and 0.548 / 0.576 mV at the hot crossings, but on the redrawn cell recovery decided wrong at every corner (design notes, item 69), so it was reverted. The noise at ss_hot_low is 39 % the shifter sinks' (item 71). Attempt seven spends the current on the input pair instead: the tail from 31 to 37 uA (gm3 0.38 to 0.44 mS at tt) refers every other device's noise through a larger gm3, and the fold ratio falls to 1.51 since the cascode's current stays at node A's target; a larger tail takes the node ratio over 0.6 (sweep in the design notes, sixth round).
     - full run, fold_ratio least 1.46 with mismatch, noise_margin 0.487 / 0.422 / 0.492 mV, power_budget 12.15 mW: met; hot run, noise 0.570 / 0.549 mV: met; fold_ratio_tt 1.51 and gm1_gm3 1.33: missed after three recorded attempts, pending
   * - R25
     - A slice keeps memory of a full-scale sample at the hot crossings: one wrong decision each, the output 18.4 / 14.5 mV on the wrong side.
     - high
     - recovery prints the output's margin at the clock edge for both signs (vod_fall_mv, vod_rise_mv, vod_mv); own row recovery_margin (>= 5 mV) in binflash and bf_hot. At 105 C the full-scale sample drives the outputs furthest apart (464 mV at ss_hot_low against 254 at ss_cold) and the diode load is slowest; wider loads mend recovery there but take noise over 0.6 mV (design notes, item 67). Attempt seven: at ss_cold the tail node, left 0.25 V high by the sample above the tap, is discharged by the tail alone; the input pair at 80/0.15 takes a third of its capacitance away, and loads of 3.2 um2 (2/1.6) put less gate on the outputs (design notes, item 72).
     - full run, recovery_margin 33.6 / 7.5 / 43.9 mV; hot run, recovery 0 / 0 wrong decisions, margin 12.9 / 7.0 mV: met
   * - R26
     - CI's corners miss the corner where noise is worst.
     - high
     - signoff/bf_hot.toml at ss_hot_low and ff_rc_high includes the locked bf_hot limits: offset, noise, kickback and decision on the extracted slice with binflash's cells, and own rows for recovery, headroom and fold ratio with 10 samples, alpha and ro1/ro3. The locked offset row names no corners and samples ss_hot_low alone, so an own row samples ff_rc_high, and the own sampled rows name both crossings.
     - hot run: offset 2.12 mV (ss_hot_low, 30 samples), 2.21 mV at ff_rc_high (the own row, 30 samples), noise 0.570 / 0.549 mV, kickback 0.077 / 0.100 mV, decision 0.73 / 0.57 ns, recovery right with 12.9 / 7.0 mV, headroom least 174.4 mV with mismatch, alpha 0.973 / 0.980: met; ro1/ro3 10.9 at ss_hot_low: missed after three recorded attempts, pending (a lower node A target raised it to 12.4-13.7 but took alpha at ss_cold under 0.88; M1 300/4 12.28, M1 275/5 10.73, scratch; design notes, items 74 and 77). In the hot run 68 s on 8 cores, about 8 CPU-minutes (its benches' time: user 497 s) and 64 s in CI of commit 7bb39f1
   * - R27
     - Sampling skew at ss_cold costs SNDR: 68 ps rms in the model without mismatch, 64-115 ps with it.
     - medium
     - Own row skew (<= 50 ps rms, model without mismatch). The spread at ss_cold is the end slices' (T1, T2, T30, T31), whose search ramps start or end 20-60 mV from their taps at the ladder's ends (design notes, item 73). Three attempts aimed at it (eight to ten: the latch's input pair, the preamplifier's loads, the latch's clock and tail; design notes, item 76) left it missed: the end slices see the preamplifier's output time constant (0.61 ns at ss_cold), which only more current or less output capacitance shortens.
     - full run, skew 36.4 / 74.2 / 33.2 ps rms (68.2 ps at ss_cold before attempt seven; 86.3 ps with a 60/0.15 pair, scratch; attempts eight to ten 56.8-89.8 ps at ss_cold, scratch, the best with 0.624 mV of noise at ss_hot_low against the locked 0.6 mV); sndr_stretch 29.59 dB at least in the ss_cold samples: missed, pending
   * - R28
     - CI's CPU time leaves little room on a small machine (171 CPU-minutes).
     - medium
     - .ci/run prints its CPU time (user and system, children included). The offset deck's transient step went from 5 to 20 ps: the same offsets to the last digit in 20 samples at three corners, 17 s a run down to 6 s, which pays for bf_hot.
     - see R6: 145 CPU-minutes, printed by ``.ci/run``
   * - R29
     - Files still open with summaries.
     - low
     - rtl/bf_encoder.sv opens with one sentence; the decks keep their title lines and labels; the Python drivers lost their docstrings.
     - reading

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering run and result
   * - R30
     - A high-gm follower makes the shifter slower: the common-mode loop fixes the shift, so R_sh = (S - V_T - Vov/2)/I_F, lowest with no drop resistor.
     - high
     - The sweep came before any redraw (design notes, the shifter sweep): at 52 uA a 4/1.2 follower with no R5 gave 3.66 kohm, an 8/0.5 one with 1 um of R5 at 67 uA 3.44 kohm, so R30 holds for the resistance; with no R5 the follower current follows a pfet and an nfet threshold and spreads six times over the corners, so the loop runs out of range. The time constant is bounded by node A (R23).
     - sweep at tt and ss_cold, schematic: 3.3 kohm reached, 0.2 ns not
   * - R31
     - Capacitance-only extraction hides what the core's buses do: no rail drop, no VIN lag, no spine skew.
     - high
     - Not built: it belongs to the drawn core (bf_core), a later part. bf_bias and bf_clk are now drawn leaves, so only the buses between them and the 31 strips remain estimated wire loads on the top level.
     - none yet
   * - R32
     - CI's CPU budget had 9 minutes left for bf_hot and the next issue.
     - high
     - bf_hot takes about 8 CPU-minutes; the offset step saves about 11 s in each of the 150 offset runs (binflash and bf_hot). The model bench (about 3 CPU-minutes a run, 18 runs) was searched for savings: ramps without per-slice breakpoints moved the end slices' delays by up to 175 ps, reusing the circuit between search steps was slower, and fewer noise slices saved 7 s a run; none was taken (design notes, CI time).
     - see R6 until commit 7bb39f1 (145 CPU-minutes). CI run with power-down and the drawn bias and clock: 231 CPU-minutes alone in the CI run (f282ea8), 183 alone on the machine (2401e5d), 236 with other simulations beside it (799bc91), over the budget; the model's noise deck converges its operating points in fewer steps (design notes, item 95), and no saving pays for the rest yet: open (pending, ci_cpu_budget)
   * - R33
     - An asynchronous PD can make the runt pulse the clock gate is there to stop.
     - high
     - Two falling-edge kit flops synchronise PD in bf_clk, and the kit clock gate (dlclkp) takes its enable from them, so the enable moves half a period before a rising edge; the clocks stop first and PD_BIAS rises a cycle later; on exit PD_BIAS falls with PD at once. The synchroniser's own clock stops once its flops hold PD (13.0 uA from VDDD otherwise, design notes, bf_clk section).
     - clk_gate (PD bisected across a rising edge, entry and exit, at ss_cold and ff_hot): narrowest CLK_S / CLK_E pulse 4.997 / 5.022 ns and 4.997 / 4.999 ns, every pulse whole or absent; check run: met. The planted fault boost_held_off aims at the wake-up (R34's part) instead.
   * - R34
     - The power-down current misses 10 uA with the bias as it is (divider 6.4 uA, the start-up's always-on branch 1.4 uA, the running clock receiver 4.2 uA).
     - high
     - PD_BIAS opens the divider (series pfet MSD, RD1 0.95 um shorter for its on-resistance), removes the start-up branch's supply (MSS) and holds its node low (MSU), pulls VBN to VSS and VBP to VDD and cuts the beta multiplier's mirror; VBS is held at VSS through a switch (MSV). Waking from VBP at VDD missed 5 us at ss_cold (6.64 us), so a boost on VBP, compared against four fingers of the VBP diode, switches itself off at 0.69 of its final current (design notes, items 79-83).
     - check run: pd_current 4.14 / 3.88 / 5.05 uA (VDD 0.003 / 0.001 / 0.43 uA), wake_time 2.91 / 3.19 / 2.31 us, 0 wrong decisions in 20 cycles, ramp codes unchanged with PD low (item 96): met. Planted fault boost_held_off (MKP on PD_BIAS, schematic and layout): caught by wake_time at ss_cold.
   * - R35
     - Noise at T1 at ss_hot_low 0.609 mV: the L = 1 tail loses 3.6 % of its current at the lowest common mode.
     - low
     - M7 and MR7 at L = 1.9; the noise bench holds T1, T16 and T31 (noise_taps).
     - CI run: 0.594 mV, met.
