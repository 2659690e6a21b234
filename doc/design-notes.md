# binflash design notes

Each design failure met on the way: what failed (bench, corner, figure), the cause,
the fix, and the run that showed the fix. "Scratch" runs are ngspice decks run by
hand outside the project's benches; all others are `signoff sim` runs of the
named bench, on the schematic up to the section The drawn slice and on the
extracted slice from there on.

## FRC preamplifier and bias (bf_pre, bf_bias)

1. **bf_bias operating point, ss_cold: fatal model error.** Cause: the start-up
   pull-up pfet at W = 0.42 um, L = 20 um lies outside the kit's model bins. Fix:
   L = 8 um. Shown by a scratch operating point at ss_cold.
2. **Ro formula off by about 50 % (scratch operating-point sweep).** Cause: with
   the input device M3 at L = 0.5 um, ro1/ro3 was only 0.8-3.2, so the fold source
   loaded node A and the formula's ro1 >> ro3 did not hold. Fix: M3 at L = 0.15 um
   (W = 80 um for matching) and M1 at L = 4 um, giving ro1/ro3 = 13-21. Shown by
   preamp_ac ro_err_pct 14.4 / 16.2 / 15.1 % (tt / ss_cold / ff_hot).
3. **preamp_ac ro_err_pct 21.5 % at ss_cold** with M1 at L = 2 um, W = 52 um (tried
   to cut node A's capacitance). Cause: ro1 fell to a few ro3 at the cold corner.
   Fix: back to L = 4 um. Shown by the same preamp_ac runs as item 2.
4. **reg_step at tt, first cut: overshoot 45-52 %, settling 5.6-9 ns.** Cause: the
   level shifter's 18.6 kOhm drop resistor and the follower's output resistance into
   M5's gate (W = 16 um) delayed the feedforward path by about 0.9 ns, and node A
   carried about 115 fF. Fix: drop resistor 3.7 kOhm, follower in strong inversion
   making most of the shift, M5 W = 8 um, lighter short-L loads. Shown by reg_step
   overshoot_pct 9.3 / 8.4 / 15.0 %.
5. **reg_step settle_ns 7.3-7.9 ns at every corner (limit 1.0 ns): open.** Cause:
   the cross-coupled feedforward has loop gain +alpha (0.83) for the common mode, so
   node A's common-mode time constant is C_A/(gm5(1 - alpha)), 2-3 ns; the
   differential step settles in 2.6-2.8 ns at node A. Not fixed: see
   signoff/pending and the attempts recorded in the design review table.
6. **Beta-multiplier current moved by +30 % (10.5 against 8 uA).** Cause: a VBP slew
   branch added inside the core loop changed its effective mirror ratio. Fix: a
   separate VBP output diode fed by its own mirror. Shown by a scratch operating point
   (core current back to 7.99 uA).
7. **startup at ff_hot: settle_us 14.6 us (limit 10).** Cause: with VBS at 0 V the
   shifter sinks were off, the replica's sensed nodes floated up and the servo pair
   was cut off. Fix: a fixed part of every shifter sink driven from VBN. Shown by
   startup at ff_hot: settled before the supply ramp ended.
8. **startup at ss_cold: settle_us 12.2 us.** Cause: the servo tail was starved
   because the pair's sources sat near VDD, so VBS slewed at 0.09 V/us. Fix: tail
   W = 24 um, pair 32/0.5. Shown by startup at ss_cold: 3.83 us.
9. **headroom at ss_cold with mismatch: sigma(a_cm) 45 mV, least margin 28 mV.**
   Cause: the level shifter's follower at W = 1, L = 0.5 um, whose threshold mismatch
   is multiplied by 1/(1 - alpha), about 6. Fix: follower 2.4/1.2, sinks 16/2. Shown
   by headroom with 10 samples at ss_cold: sigma(a_cm) 27 mV at T16, least margin
   39 mV (still under the 50 mV target: open).

## Encoder, clock tree, top level, ramp (bf_encoder, bf_clk, binflash)

10. **Ladder taps shorted to the latch outputs (ramp, tt, operating point).** The
    taps read 0.998-1.657 V instead of 0.923-1.517 V and 1.3 mA flowed into VREFN.
    Cause: the top level named the SR outputs t1..t31 beside the taps T1..T31, and
    SPICE names are case-blind. Fix: the SR outputs are q1..q31. Shown by a 61 ns
    scratch run of the top level: taps 0.9229-1.5171 V in 20 mV steps.
11. **Encoder cells missing in the ramp (tt): "unknown subckt
    sky130_fd_sc_hd__a21oi_1".** Cause: signoff's leaf netlist carries only the kit
    cells that the leaf schematics use; the encoder is included by the deck. Fix:
    benches/ramp.py copies each kit cell that the encoder uses and the leaf netlist
    lacks, once, into the run folder. Shown by the ramp at tt that passed.
12. **Encoder synthesis: the flops' outputs had no driver (`make encoder`).** Cause:
    the dfrtp cells placed by dfflibmap were unknown to Yosys, so their Q pins had no
    direction. Fix: flow/synth.ys reads the Liberty with `read_liberty -lib` first.
    Shown by `make encoder`: 102 cells, 5 dfrtp_1, gate-level bench passes.
13. **Clock tree: CLK_S 10-90 % edge 0.55 ns with one clkbuf_16 (scratch, tt, 0.56 pF
    load).** Cause: one clkbuf_16 is weak for 31 latch clocks and their wiring. Fix:
    two clkbuf_16 in parallel on CLK_S. Shown by a scratch deck at all three corners:
    0.30 / 0.43 / 0.28 ns (tt / ss_cold / ff_hot).
14. **Encoder bench: 1 of 3521 checks failed.** Cause: the bench's reference model
    called a block of ones that does not start at slice 1 a clean thermometer (a
    bench bug; the RTL was right). Fix: the reference compares the corrected code bit
    by bit with the thermometer of its own count. Shown by encoder_tb: 0 failures of
    3521, on the RTL and on the synthesised netlist.

## Latch, ladder and slice benches (bf_latch, bf_ladder, bf_slice)

15. **Ladder unit 129 ohm instead of 65 (scratch ladder bench, tt).** Cause: ngspice did
    not apply `m=2` to the kit's nested resistor subcircuit. Fix: two separate
    res_high_po_5p73 instances a unit. Shown by the scratch bench: R_u 64.7 ohm, 0.306 mA.
16. **Latch decided 100 mV in 1.45 ns at ss_cold with a 2/0.5 input pair (scratch).**
    Cause: at ss_cold the 0.8 V input common mode leaves only about 0.15 V of overdrive.
    Fix: short L, W/L = 40 (8/0.2). Shown by decision at ss_cold: 0.76 ns.
17. **decision at ss_cold with a 12/0.2 latch pair: the 10 mV sample decided wrong.**
    Cause: the preamp's output crossed zero 9.5 ns after the full-scale step (the low
    output at 0.035 V), and the latch's input capacitance adds to that load. Fix: pair
    back to 8/0.2 (zero crossing 9.0 ns); the preamp's recovery was then improved at its
    cause (item 24).
18. **decision at tt with VIN stepping at the falling clock edge: wrong decision.** Cause:
    bf_pre recovered from full scale in about 6.5 ns at tt, and the bench left it 5 ns.
    Fix (a choice of the bench, stated in its header): VIN holds for a full cycle and
    steps 0.5 ns after the sampling edge, so the preamp has 9.5 ns. The stricter timing
    still fails at tt and ss_cold: the overdrive recovery (finding R3) is not fully
    fixed, see the design review table, finding R3.
19. **noise at tt: vn_mv 0.90 (limit 0.6).** Cause: the latch's .noise at its balanced DC
    point put its input pair in triode and let the cross pairs, which are off during a
    real decision, make 80 % of the noise. Fix: the latch term is taken with DN and DP
    held at VDD - 0.3 V (the integration phase), reading the pair's current noise.
    Shown by noise at tt: 0.374 mV (first-cut preamp).
20. **offset at tt: all 30 samples failed ("alterparam vprev=").** Cause: vectors made
    with `let` are lost when each transient makes a new plot. Fix: the loop state is kept
    in `set` variables. Shown by a 2-sample offset run that printed figures.
21. **Kickback with 31 real slices on the bare ladder (scratch, tt): T16 moved 3.27 mV.**
    Cause: all 31 latches fire at once, and the saturated preamps far from VIN pass their
    kicks to their taps (T8 moved +-4 mV). Fix: 0.8 pF MIM on every tap. Shown by the
    same scratch run: 0.47 mV (0.4 pF gave 1.39 mV).
22. **offset: adding the MIM caps moved sample 1 from 1.87 to 4.37 mV.** Cause: mismatch
    draws are dealt in netlist order, so new fixture devices reshuffled the slice's draws.
    Fix: the slice instance comes first in every slice deck. Shown by sample 1 reading
    1.626 mV with and without the caps.

## Second round on the preamplifier (offset, recovery, regulation bench)

23. **offset_sigma missed: 3.71 mV at tt (30 samples), 3.92 / 4.08 at ss_cold / ff_hot
    (10 samples).** Cause, from a sensitivity budget (1 mV in series with each gate,
    times each device's sigma from 40 draws): the diode loads 0.6/0.5 gave 3.0 mV
    referred (short-L devices match far worse than their area predicts), the
    cross-coupled loads 1.0 mV, the input pair 2.0 mV; the level shifters only 0.1 mV.
    Fix: diode loads 1.2/1.2, cross-coupled 0.5/1.3, input pair W 80 -> 100 (nf 20).
    With the loads alone tt gave 3.09 mV. Shown by offset at tt: 2.92 mV (30 samples,
    scratch copy); the project's figures are in the README.
24. **decision at ss_cold, wrong decision in cycle 2, with loads 1.1/1.0 and 0.84/2.0.**
    Cause: about 12 fF more on each output slowed the recovery from the full-scale
    sample. Fix: small cross-coupled pair, keep-alive current x3 (W 5.2 -> 15.6), and a
    pair of nfet diodes between OUTP and OUTN that bounds the swing (off at signal
    levels). Shown by decision at ss_cold: 0.676 ns.
25. **preamp_ac ro_err_pct 23.6 % (M3 L = 0.2) and 29.4 % (L = 0.18) at ff_hot.** Cause:
    ro3 rises, and the formula's ro1 >> ro3 fails. Fix: keep L = 0.15. Shown by
    preamp_ac at ff_hot: 15.2 %.
26. **Input pair W = 120: the differential output was -5 mV at the sampling edge after a
    full-scale sample (scratch recovery deck, ss_cold).** Cause: more capacitance on A
    and AB. Fix: W = 100 (+42 mV at the edge).
27. **reg_step's common-mode figure timed the ladder (9.2 ns at every corner).** Cause:
    the bench stepped the ladder ends, and T16 settles in about 6 ns behind its MIM. Fix:
    both inputs hang on T16, each through its own series step source and 50 ohm. Shown
    by reg_step on the unchanged cells: 7.90 / 7.30 / 7.65 ns.
28. **reg_step at ss_cold: differential M5 current settled in 6.76 ns.** Cause: the SR
    latch of the load started balanced at the operating point and resolved by itself at
    11.7 ns, kicking the outputs inside the window. Fix: `.ic v(q)=0`. Shown by a
    scratch run: 2.96 ns.
29. **reg_step at tt: common mode of A 7.9 ns after item 27.** Cause: the step kicked
    VBN, VBS and VBP through the devices' Cgd, the lines recovered over 5-10 ns, and A's
    common mode turns any current error into 1/(gm5(1 - alpha)) of voltage. Fix: 2 pF
    MIM on VBN and on VBP in bf_bias. Shown by reg_step at tt: common mode 1.22 ns.
30. **servo_settle 232 ns at ss_cold (own row, 200 ns) with 2 pF on VBS as well.** Cause:
    the capacitance slowed the replica servo. Fix: no capacitor on VBS. Shown by startup
    at ss_cold: 95.5 ns.
31. **A tail common-mode feedback (A and AB coupled by 15-30 fF into the tail gate)
    broke the decision bench at ss_cold (wrong decision) and slowed it at tt (0.87 ns).**
    Cause: after a full-scale sample A's large common-mode swing starved the tail for
    about 10 ns. Fix: dropped. Other tries of the same attempt (M5 L = 0.5 / 1; a cap
    across the drop resistor; a feedforward cap A -> G6; fold sources L = 2 or 3; a wider
    follower) each broke another row (overshoot, ro_err, current) and were rejected.

## Tool facts met on the way

- Running a signoff run deck by hand with plain `ngspice -b` fails at ff_hot (BSIM4
  fatal error in the latch's nfet at 105 C) and gives wrong currents: signoff's runs set
  the compatibility mode `hsa`; scratch folders need a `.spiceinit` with
  `set ngbehavior=hsa`.
- Two `signoff sim` runs of the same bench at once clash on their output folder: give
  each its own `--out`.

## Third round on the preamplifier (regulation, recovery, mismatch)

The cascodes now carry more than the whole tail (fold 1.79x the tail), the sense
resistors RD5/RD6 and the keep-alives MK1/MK2 are gone, and the loads are a diode in
parallel with a bleed resistor. reg_step reads the cascode currents on a copy of bf_pre
whose outputs are held by 1 nF through 0 V meters, and prints node_ratio; preamp_ac
prints ro1_ro3; benches/recovery.sp is new. Every figure below is from `signoff sim`
on the schematic.

32. **reg_step node ratio 1.36 (tt, first cut).** Cause: fold 29 uA against a 32 uA
    tail left 12 uA in M5 (gm5 151 uS against gm3 373 uS). Fix: fold sources
    W/L = 220/4 (1.79x the tail at every corner), M5 16/0.2 (40 uA, 484 uS at tt).
    Shown by reg_step node_ratio 0.497 / 0.497 / 0.526 (tt / ss_cold / ff_hot).
33. **headroom a_cm 85-106 mV sigma (10 samples, tt / ss_cold / ff_hot) with the
    followers' bodies on their sources.** Cause: alpha rose to 0.97, and node A's
    common mode takes every shifter or cascode error times 1/(1 - alpha), about 30.
    Fix: bodies on VSS (alpha 0.78-0.84). The own row shifter_alpha (>= 0.88) is
    missed for this reason (met since item 47). Shown by headroom a_cm_v sigma 27-36 mV.
34. **offset_sigma 4.22 mV at tt (30 samples) with diode loads 1.2/0.6 and a
    cross-coupled pair, gain 3.8.** Cause: at a gain near 4 the loads' and the
    latch's mismatch are divided by 4, not 8. Fix: diode 2/2 with a bleed resistor
    (RB1/RB2, 31 kOhm) in place of the cross-coupled pair, input pair 120/0.15, latch
    pair 24/0.2. Shown by offset 2.24 / 2.23 / 2.26 mV.
35. **headroom a_cm still 34-39 mV sigma at ss_cold, correlated across T1, T16, T31.**
    Cause: most of it was common to the three slices, from the replica half-slice and
    the servo pair, whose errors move node A of every slice. Fix: replica and target
    shifter built twice as wide (twice the current, the same densities; resistors as
    parallel pairs), servo pair 64/1. Shown by headroom a_cm_v sigma 17 / 22 / 10 mV.
36. **startup settle_us 8.76 at ss_cold.** Cause: VBP slews about 500 pF of fold-source
    gates on the 4 Iref of MB3. Fix: MB3 8 Iref, MP3 244/4. Shown by startup 2.0 /
    5.5 / 0 us.
37. **headroom_margin_mismatch 35-44 mV at ss_cold (sinks MS5/MS6, then MS5N).** Cause:
    G5 sits near 0.2 V there. Fix: M5 W = 16 (lower Vsg5), sinks 42/1, node A target
    0.76 VDD (was 0.75). Shown by headroom min_margin_mv 58.8 mV least of 10 samples.
38. **fold_ro1_ro3 14.5 at ff_hot after the target moved to 0.76 VDD.** Cause: less
    Vsd on M1. Fix: M1 W = 220 (from 189) at L = 4 (L = 3.5, 5 and 6 gave less: model
    bins). Shown by preamp_ac ro1_ro3 16.2 / 15.9 / 15.4.
39. **reg_step overshoot 24.9 % at ff_hot.** Cause: the servo sets the shifter current
    to 7-13 uA at ff_hot, so G5 lags node A. Fix: follower W = 8, drop resistor
    L = 2 (1.8 kOhm). Shown by reg_step overshoot 11.1 / 13.3 / 15.3 %.

### regulation_settle: three attempts, still missed

- Attempt 1 (fold 1.38x the tail at L = 2, M5 12/0.2, followers' bodies on their
  sources, cross-coupled loads): differential node A 1.69 / 1.32 / 1.33 ns,
  common mode 9.35 / 7.51 / 9.60 ns, overshoot 19.7 / 16.7 / 21.8 %.
- Attempt 2 (the sizes now in bf_pre: bodies on VSS, bleed-resistor loads, fold 1.79x
  at L = 4, M5 16/0.2, shifter about 31 uA at tt): differential node A 1.79 / 1.86 /
  2.10 ns, cascode current 1.75 / 1.84 / 1.92 ns, common mode 5.66 / 5.63 / 3.20 ns.
- Attempt 3 (CDN and CDP 2 pF to 8 pF, with M5 W = 14): common mode 4.32 / 4.99 /
  4.00 ns. The bias lines move 10-30 uV after the common-mode step and a_cm moves
  about 10 V/V with each of VBN, VBP and VBS, but the larger capacitors did not shorten
  the tail; reverted.

Analysis: the differential figure is set by the shifter's output resistance (about
0.2 V over the follower current) into C_G5, against C_A/gm5; node A's own time constant
is about 0.25 ns. The common mode settles with C_A/(gm5(1 - alpha)), about 250 fF over
85 uS, 3 ns, and the bench judges it against 1 % of a scale that shrank with the node
ratio (about 50 uV). With alpha near 0.8 the cross-coupling keeps that pole slow; the
next step would be a local common-mode feedback on A and AB, which this round did not
try.

## The drawn slice (layout, extraction, extracted rows)

The leaves bf_tap, bf_pre and bf_latch are drawn by the Magic scripts in layout/ and
abut in bf_strip; signoff's extraction (capacitance only) stands in for their
schematics in every bench. Figures below are from `signoff sim` on the extracted slice
unless named otherwise.

40. **startup ran more than 15 minutes a corner on the extracted slice (31 preamps).**
    Cause: Magic extracts every finger and every shorted dummy as a device of its own
    (bf_pre 146 devices, bf_latch 28), and ngspice's time goes with the device count.
    Fix: `make extracted` merges the parallel fingers of signoff's extraction
    (measure/merge_fingers.py: same terminals, model and length) into one device with
    the summed width, nf and junction areas, and drops the shorted dummies; every
    wiring capacitance stays (bf_pre 15 devices, bf_latch 19). Shown by the ramp at tt
    on 31 extracted slices in 696 s on one core
    (`signoff sim signoff/binflash.toml ramp --corner tt`).
41. **slice_kickback failed as "no layout" in signoff/bf_slice.toml.** Cause: bf_bias,
    the bench's bias generator, was listed among the slice's cells with no layout.
    Fix: it is no part of the slice; it enters as its schematic netlist through
    [spice] include. Shown by `signoff run signoff/bf_slice.toml`: slice_kickback met.
42. **a_cm_sigma 33.3 mV at ss_cold (10 samples) on the extracted slice, 22 mV on the
    schematic.** Cause: part of it is the draw (extracted devices are renumbered, so the
    samples differ), but 30 samples showed the design itself at the edge: 29.1 mV at
    T16 and 36.9 mV at T1, with a spread common to the three slices of about 27 mV
    against 19 mV of each slice's own. The common part is the replica half-slice in
    bf_bias, whose shifter and cascode errors move node A of every slice times
    1/(1 - alpha). Fix: replica and target shifter four halves wide (x4 W, x4 current,
    same densities; twice the previous round's copy), about 0.25 mA more at tt. Shown by
    headroom with 30 samples: a_cm sigma 18.6 / 23.4 / 13.4 mV, least stack margin
    67 mV (was 49.5 mV at ff_hot).
43. **servo_settle 228 ns at ff_hot (limit 200) on the extracted slice, 127 ns on the
    schematic; 247 ns at the ff_rc_high crossing after a first fix.** Cause: after the
    20 mV supply step, node A's common mode overshoots by 5-7 % and the slow tail of that
    overshoot (VBP drifting back over about 1 us) crosses the 5 % band late; a faster
    servo follows it sooner. A larger CC (0.8 pF) changed nothing (233 ns), a weaker tail
    made it worse (255 ns). Fix: servo tail MA7 four times as wide (about 28 uA at tt).
    Shown by scratch copies of the startup deck: ff_rc_high 163 ns (247 ns with twice
    the first tail), tt / ss_cold / ff_hot 67 / 73 / 107 ns.
44. **recovery at ss_cold: the preamplifier's output is on the wrong side at the latch's
    clock edge on the extracted slice (0.8 mV; 7.9 mV after item 45), 6.8 mV on the
    right side on the schematic.** Cause: the drawn wiring of A/AB (47 fF each) and of
    the outputs slows the large-signal return from 320 mV. The latch still decides right
    (row met), but the margin is gone; the first crossings run (before item 45) had one
    wrong decision at ss_hot_low. No fix in this round; it stands with the output pole
    in pending (bf_pre_targets).
45. **headroom at the ff_hot_low crossing: least margin 21.7 mV, -19.4 mV with mismatch
    (make crossings); node A's common mode of the extracted slices 50-80 mV below the
    replica's target at every corner.** Cause: the schematic and the replica had fewer,
    wider fingers than bf_pre as drawn (M1 8 against 20, M5 4 against 8, MF5 1 against
    4, MS5 2 against 8). The kit's models bin by finger width, so the drawn devices had
    other thresholds than the replica that sets VBS for them; LVS matches total widths
    and did not see it. Fix: nf of bf_pre's schematic as drawn, and the replica's and
    MP3's fingers as wide as the drawn ones. Shown by headroom: a_cm at T16 1.362 /
    1.297 / 1.425 V against the targets 1.368 / 1.300 / 1.436 V, least margin at
    ff_hot_low 101 mV (scratch `signoff sim` of headroom at the eight corners).
46. **headroom at ff_hot after the fix of item 45, with the servo tail at 28 uA: margin
    -340 mV, both shifters' outputs near 0 V.** Cause: a second operating point. With the
    2/2 mirror diode MA3 at up to 28 uA, XA sat at 0.96 V and left MA1 in triode once GR
    fell, so the servo lost its gain with VBS high. Fix: MA3/MA4 4/2 (XA lower, MA1
    saturated). Shown by headroom at the eight corners: a_cm 1.29-1.43 V, no sample in
    the collapsed state.

## The drawn bias generator (bf_bias)

layout/bf_bias.tcl draws bf_bias in bands: gate bars below each row, strips and taps up
to met2 tracks above it, and every net that leaves its band on a met3 bus at the left
edge (VDD, VSS, VBN, VBP, VBS and PD_BIAS run to the top edge as the ports). The pfet
mirror MP1/MP2 is drawn A B | B A, MB2 around MB1, the replica's and the target's sinks
(MRS/MTS, MRSN/MTSN) and the loop pair MRC1/MRC2 A B B A with dummies, the followers
MRF/MTF in three isolated p-wells (SR | ST | SR), RR/RT interleaved, the divider RD1-RD3
as snakes of equal segments, and the MIMs as kit arrays, CDN and CDP over MR1. MP3 and
the wake-up boost's MPK share two mirrored rows (P5 | P K K P | P4), and the boost's sink
MBK/MBE lies at the top right of the servo's band, beside CC. The block is 131.65 x
220.20 um (138.0 x 214.2 um before the boost was drawn, item 92). Figures are from `signoff run signoff/bf_bias.toml` (extracted,
merged fingers) unless named otherwise.

84. **CDN and CDP could not be drawn as one kit MIM.** Cause: 32 x 32 um is past the
    kit cell's 30 um. Fix: 2 x 2 units of 16 x 16 um (schematic W = L = 16, MF = 4,
    2.10 pF against 2.07 pF), the columns' bottom plates joined on met3 and the top
    plates by a met4 bar over the kit's stubs. Shown by LVS (match).
85. **The isolated p-wells of MRF/MTF gave 66 nwell.2a, 488 tap.11 and LU errors.**
    Cause: the rows were drawn before the deep nwell and its ring, and nwell painted
    over the drawn n-diffusion changed it; erasing the nwell afterwards did not bring it
    back. Fix: the script computes the islands' widths first, paints dnwell, ring and
    islands, then draws the rows. A first fix still left LU.2.1 on MTF's island (one tap
    for 16.8 um of fingers): each island has a tap at both ends. Shown by `--only drc`:
    clean in Magic and KLayout.
86. **capm.11 and capm.2b at each MIM's top-plate contact.** Cause: the via stack from the
    top plate down to met2 sat 1.1 um from the capm and 0.9 um from the bottom plate
    (1.34 and 1.2 um needed). Fix: the stack 1.8 um above the plates. Shown by `--only drc`.
87. **`make extracted` failed on bf_bias: merge_fingers could not read `ps=2.14206k`.**
    Cause: Magic gives one device the junction of a whole net, and VDD's perimeter
    (80 MR1 fingers, MP3, ...) is over 1000 um, which ext2spice writes with an SI suffix.
    Fix: merge_fingers reads SPICE scale suffixes (a first fix wrote such values out in
    the Makefile before merging). Shown by `make extracted`: 383 extracted fets, 38 after
    merging, and two unit cases (tests of merge_fingers).
88. **The divider's snakes extracted 0.15 % long (RD1 73.11 um, RRB 34.11 um).** Cause:
    the segment length came from bf_pre's 7-segment RB1 (l = 7 s - 3.38), spread as
    -4.32 + 0.157 per bend; snakes of 3 and 9 segments show -4.16 + 0.13 per bend.
    Fix: s = (l + 4.16 - 0.13 (n - 1)) / n. Shown by the merged netlist: RD1 72.99,
    RD3 203.43, RRB 33.99 um (schematic 73, 203.4, 34).
89. **bias_startup took 3.6 CPU-minutes at tt alone (the bench's 2 ns step), against 6
    CPU-minutes for the whole configuration.** Cause: ngspice holds its step under the
    print step, 14,500 steps for 29 us. Fix: the fixture (benches/bias_startup.sp) has no
    latch and no supply step after start-up (only the servo's rows read it) and runs
    with 10 ns steps: settle_us 1.307 us at tt against 1.305 us with 2 ns steps (first
    drawing), 40 s a corner. A comparison of step sizes run by hand without
    `ngbehavior=hsa` read 1.075 us for every step size; it was void (the kit's scale
    option is not applied) and is not used.
90. **The first drawing was 138 x 250 um, a third of it empty.** Cause: the MIMs stood
    beside the servo pair, whose single 64 um fingers set that band's height, and the
    resistors had a band of their own. Fix: CDN and CDP over MR1, their plates on met4
    to the buses, and the resistors and CC beside the servo pair: 138.0 x 214.2 um.
    Shown by `--only drc,lvs` (clean, match).
91. **After that change, `signoff run` passed on the old drawing's netlist.** Cause:
    `signoff extract` returns the netlist that a configuration names in `extracted`, so
    `make extracted` copied the stale merged netlist instead of extracting the new
    layout (its log read 38 extracted fets, not 383). Fix: bf_bias.toml names it through
    [vars] (`merged`), which the Makefile sets to "" when it extracts. Shown by
    `make extracted` (383 fets, "extracted by Magic") and `signoff run
    signoff/bf_bias.toml`: SIGNOFF PASS, settle_us 1.32 / 3.44 / 0 us at tt / ss_cold /
    ff_hot (the bias is up before the ramp ends at ff_hot), 45 s wall and 2.3
    CPU-minutes in all (59 s and 2.8 CPU-minutes in a second run on a loaded machine). The same fixture with the schematic bias reads 3.65 us at
    ss_cold.
92. **LVS failed once the schematic had the wake-up boost: 4 nfets and 3 pfets missing
    from the layout.** Cause: MBK, MBE, MPK, MNK, MKP, MPB and MNB came into the
    schematic, and RD1 went from 73 to 72.05 um (1.3 %, past LVS's 1 %), after the
    layout was drawn. Fix: the seven devices drawn and RD1's snake set from its new
    length (merged netlist: 72.06 um). MBK/MBE in the empty top right of the servo's
    band; MBE's two single strips carry the boost's whole 0.35 mA (tt), over one via1
    cut's 0.29 mA (kit), so BKS, VBP and VSS take 0.9 um tracks there with two via1 cuts
    a strip and two rows of via2 cuts into the buses. MPK inside MP3's rows: in MP3's
    one row it would have widened the block by about 18 um, so MP3 and MPK take two
    mirrored rows of the same width, with MP1/MP2 and MRCT beside them and the small
    switches moved to the top band; MNK beside MB1/MB2. Shown by `--only drc,lvs` (clean
    in Magic and KLayout, match) and `signoff run signoff/bf_bias.toml -j 2`: SIGNOFF
    PASS, settle_us 0 / 0.575 / 0 us at tt / ss_cold / ff_hot (the boost now also
    speeds up the supply ramp's start), 90 s wall and 2.4 CPU-minutes.
93. **poly.2 and li.3 between MKP and MPB (Magic and KLayout).** Cause: drawn in one
    diffusion (BK VDD BST), their 0.15 um gates of two nets got contact bars 0.27 um
    wide 0.43 um apart, 0.16 um of space against 0.21 um. Fix: each in a diffusion of
    its own. Shown by `--only drc`.
94. **The planted fault boost_held_off moved MKP's gate in the schematic only.** Cause:
    it was written before bf_bias was drawn, but binflash simulates the extracted
    netlist, so the wake bench would not see it. Fix: the patch moves the gate to
    PD_BIAS in cells/bf_bias.sch and layout/bf_bias.tcl alike, and its fault entry builds
    `make netlists layout extracted`. Shown on a patched copy: DRC clean, LVS match,
    and `signoff sim signoff/binflash.toml wake --corner ss_cold --samples 0` not settled
    within its 6 us run (printed 6 us against the 5 us row); unpatched, 3.23 us with no
    wrong decision.

## The encoder's flow (flow/, clk_timing, encoder_flow)

- **clk_timing at ss_cold: the first decision wrong (Q = 1 after a sample 320 mV
  below T16).** Cause: VIN stepped 0.5 ns after each source edge, as in the decision
  bench, but through bf_clk and the 31 latch loads CLK_S lags the source by about
  0.7 ns at ss_cold, so the latch took the next cycle's value. Fix: VIN steps 2.5 ns
  after each source edge, once the slowest (10 mV) decision is made. Shown by
  clk_timing at ss_cold: all six decisions right.
- **clk_timing's CLK_S load was one bf_latch with m=30** (and the encoder's flops one
  dfrtp_1 with m=5), to cut the run from 113 s to 25 s. ngspice can drop m= on a
  subcircuit without a word, so the other 30 latches and the five flops are instances
  of their own again. The lead read 0.2365 ns at tt either way, so m= was kept here,
  but nothing would have told had it not been. Shown by clk_timing with 30 instances:
  lead 0.340 / 0.205 ns and sr_min 1.100 / 0.457 ns at ss_cold / ff_hot, 105 s a corner.
- **Removal check at the output flops' RESET_B, -0.82 ns before repair (flow, after
  the tree).** Cause: rst_n may be released right at the clock edge (minimum input
  delay 0), while the flops want it about 0.9 ns after their clock (removal time at the
  slow corner), which reaches them 0.5 ns late through the tree. Fix: the timing repair after the tree (flow/post_cts.tcl, hold
  margin 0.1 ns) put one delay gate on rst_n. Shown by `make flow`: hold slack 0.146 /
  0.133 ns (slow / fast) on the final layout.
- **flow/report.tcl: openroad crashed (signal 11 in PathExpanded) reading a path's
  points.** Cause: path ends found before check_antennas go stale once the timing is
  updated. Fix: each path end is read as soon as it is found, check_antennas last.
- **derate_pct read back as 4.9998 % at the fast corner.** Cause: the timer keeps
  delays in single precision, and the path's arrivals carry the 3.34 ns input delay,
  so the ratio of two data delays is good to about 2e-4 %. Fix: the ratio from the
  timer's own arrivals (not the six-digit text), printed to 0.01 %. Shown by
  `make flow`: derate_pct 5.00.

## The real-number model (model/, benches/model.py, measure/slices.py)

The model's slice parameters come from two decks of 31 slices on the ladder
(measure/slices.py): a search by successive approximation for each slice's static trip
point and the instants at which a rising and a falling ramp of 0.1 V/ns cross it, and
.noise of the preamplifiers and one latch. Figures below are from scratch runs of those
decks at tt and ss_cold with no mismatch, unless a bench is named.

- **Static offsets of -2.4 to +0.6 mV, scattered over the slices, with no mismatch
  (search at tt); decisions at -1.5, -0.5 and +0.5 mV not in order.** Cause: the
  operating point leaves every SR latch balanced (Q at 0.8 V), and the search took its
  decision at the first clock edge after it. The second edge of the same transient
  decided in order. Fix: an edge before the static decision, as in the offset bench.
  Shown by the search at tt: offsets 0.1 to 0.9 mV.
- **The slice at T1 decided 1 with its preamplifier's output 62 mV negative at the
  edge (tt).** Cause: VIN moved 0.5 ns after each bench edge, as in the decision bench,
  but through bf_clk CLK_S lags the bench edge by 0.46 ns, and a 0.62 V move reversed
  the preamplifier while the latch decided. Fix: VIN moves 3 ns after an edge.
- **Aperture delays at the end of their search range at tt (-0.2 ns, every slice).**
  Cause: the range (-0.2 to 1.8 ns) assumed that a slice samples after the bench edge,
  but at tt the preamplifier's lag exceeds the clock tree's delay. Fix: -1.3 to 1.9 ns,
  with ramps that start 0.3 V beyond the tap so that they fit between the edges; a
  figure at the end of its range now fails the bench.
- **Runtime over the budget of about 3 CPU-minutes a run: 230-250 s for the search with
  four more edges for memory (a sample at each end of the range and the decision after
  it), and 139 s for .noise of all 31 slices.** Fix: memory is left out of the model
  (the model file gives its scratch figures, -5.3 to +1.0 mV), .noise runs for slices 1,
  8, 16, 24 and 31 and the others are interpolated along the ladder (0.565 mV at T1 to
  0.512 mV at T31 at tt), each Q carries one encoder gate input instead of three (a
  third less time), and the time step is held below 1 ns instead of 100 ps (the same
  decisions at three overdrives, a quarter fewer points). Shown by
  `signoff sim signoff/binflash.toml model --corner tt,ss_cold,ff_hot -j 2` (five
  samples a corner, two runs at a time): search 84-137 s, noise 24-67 s, 114-199 s a run.
- **.noise refused under KLU, and `option sparse` with `reset` does not change the
  solver within one ngspice process.** Fix: the search (KLU) and the noise (default
  solver) are two decks, run one after the other.
- **Every model code one sample late (the model's test on an ideal ramp).** Cause: the
  model's bench read the output register from the edge that took sample 0. Fix: it reads
  from the next edge on. The first five-sample run at tt had the shift; a coherent sine
  and a histogram do not move with it.
- **Sine check at tt: 35 of 64 codes differ between the transistors and the model, the
  transistors sampling about 0.2 ns earlier.** Cause: in the ADC one 50 ohm source
  drives the 31 preamplifier inputs, and VIN at the pins lags it by 0.16 ns; the search
  gave each slice its own 50 ohm. Fix: each search input through its share, 31 x 50 ohm.
  Shown by `make sine-check SINE_CORNERS=tt`: 8 of 64 codes differ, each by 1 LSB; the
  model's mean delays moved from -249 / -329 ps to -414 / -451 ps (rising / falling).
- **CI took 1831 s from a clean clone of commit f96f1ff, over its aim of 30 minutes.**
  Cause: the planted ladder fault was aimed at model_dnl, and a fault run repeats its
  row at every corner and sample, so 15 more model runs of about 2-4 CPU-minutes each.
  Fix: an own row without mismatch, model_dnl_systematic (<= 0.25 LSB at every corner;
  0.074 / 0.073 / 0.052 LSB), which the fault now moves, in three runs. Shown by the full
  run of 2026-12-22: faults 247 s, the whole run 1152 s on 8 cores.

## Fourth round on the preamplifier (level shifter, common-mode loop)

The followers' bodies go on their own sources, each in an isolated p-well (deep n-well),
and a small loop in each slice holds the mean of G5 and G6 on VBS: a pfet tail MCT from
VBP, a sense pair MC1A/MC1B on G5 and G6 against a reference pair MC2A/MC2B on VBS, and
the diode MSD on SK, which drives the sinks MS5/MS6. The replica in bf_bias copies it.
Figures are from `signoff sim` at tt / ss_cold / ff_hot, on the schematic where it says
so and otherwise on the extracted slice.

47. **shifter_alpha, third attempt (the first two under item 33).** With bodies on their
    sources the differential alpha is 0.964 / 0.901 / 0.978. The loop takes the
    shifter's common-mode gain to 0.33-0.41 with VBS held (0.79-0.84 before), so shifter
    and cascode errors reach node A about 1.6 times, not 1/(1 - alpha) times. Shown by
    preamp_ac and headroom with 10 samples on the schematic: a_cm sigma 13.5 / 20.7 /
    11.7 mV (22.5 / 28.8 / 16.2 before), preamp_ro 7.8 / 11.3 / 7.3 % (15.8 / 18.0 /
    15.0 before).
48. **The loop ran out of range in its first cut (schematic).** Cause: with bodies on
    sources the follower shifts about 0.1 V less, and with R5 at 2 um the sinks could not
    carry the current that the loop asked for. R5 at 5 um with 8/1.2 followers gave 26-28 %
    differential overshoot, G5 lagging node A. Fix: followers 4/1.2 (more of the shift in
    their overdrive, a lower output resistance), R5/R6 at 1.5 um, sinks 16/1, and CA5/CA6
    (A and AB to SK) as a fast common-mode path into the sinks.
49. **noise 0.689 mV at ff_hot and 0.678 mV at tt with the loop (schematic).** Cause: the
    sinks' thermal noise reaches M5's gate above the shifter's pole. Fix on the
    schematic: CGG (20 fF across G5-G6) with CF5/CF6 (76 fF, AB to G5 and A to G6), a
    noiseless fast path around each shifter; CGG alone gave 27-30 % overshoot.
50. **fold_ro1_ro3 14.88 at ff_hot (schematic).** Cause: the tighter loop put node A
    6.6 mV higher than the old servo did. Fix: the divider's target 0.757 VDD (was 0.76).
51. **A stacked two-device SK diode, tried for matching, left its lower device in triode
    (margin -77 mV).** Reverted to one 1/1 diode.
52. **recovery at ss_cold on the extracted slice: one wrong decision, the preamplifier's
    output 23.2 mV on the wrong side at the clock edge (+7.6 mV on the schematic).**
    Cause: the 76 fF CF5/CF6 and CGG slow the large-signal return of G5/G6 after 320 mV,
    and the drawn wiring of A/AB, which the old layout already had, takes the rest of the
    margin (without the A/AB wiring capacitance the scratch run read -7.2 mV and decided
    right). Sweeping the three capacitors in the extracted netlist: without CGG and with
    CF5/CF6 of 3 x 3 um the output is 10.7 mV on the wrong side and the latch decides
    right, overshoot 17.2 % and noise 0.554 mV at ff_hot; with a 1 x 1 um CGG kept, 4 x 4 um
    CF decided wrong (14.1 mV) and 2 x 2 um left 19.9 % of overshoot. Fix: CF5/CF6 3 x 3 um, CGG removed.
    Shown by recovery 0 wrong decisions at every corner (vod 16.0 / -10.7 / 27.3 mV).
53. **Metal-1 spacing at MSD in the first slice run of the redrawn bf_pre.** Cause: Tcl's
    integer division put the row at `15.0-$wK/2` half a micron too high, beside the SK
    wire. Fix: `/2.0`.

The redrawn bf_pre (layout/bf_pre.tcl) puts each follower in its own isolated p-well
inside a deep n-well ring that merges with the fold sources' n-well, the loop's pfets in
an n-well on CS, MSD on the axis and the MIM capacitors between the met3 buses; the cell
grew from 4898 to 5108 um2. Full run on commit 6561b43, extracted: shifter_alpha 0.964 /
0.901 / 0.978, a_cm sigma 13.7 / 21.4 / 12.7 mV, preamp_ro 7.7 / 11.3 / 7.3 %, offset
1.82 / 1.65 / 1.91 mV, noise 0.552 / 0.468 / 0.555 mV, recovery 0 wrong decisions,
power 12.46 mW at tt (11.65 before). The sampling skew at ss_cold rose from 57 to 68 ps
rms (64-115 ps with mismatch), and one ss_cold sample's model SNDR fell to 29.78 dB, under
the 30 dB stretch row.

regulation_settle, fourth attempt (this round): node A settles in 2.78 / 2.86 / 4.65 ns
on the extracted slice (7.62 / 6.76 / 7.39 before), differentially in 2.78 / 2.86 /
3.01 ns and in common mode in 2.67 / 2.36 / 4.65 ns. The loop removed the slow
common-mode pole; what is left is the shifter's output resistance into G5 (with CF5/CF6,
which overshoot needs and recovery limits) and node A's late part, which follows the
0.25-0.29 GHz output pole. The row stays missed; a pole near 0.6 GHz, which the
architecture asks for, is the next step, and it needs the output stage and the latch's
input redrawn.

- **`make sine-check` at tt and ss_cold: ngspice exited -9.** Cause: the kernel's
  out-of-memory killer; the sine check ran beside `make crossings` and `make model-long`,
  and each whole-ADC ngspice run holds about 1.6 GB. Fix: run the sine check with
  JOBS=2 once the crossings had finished (`make sine-check JOBS=2 SINE_CORNERS=tt,ss_cold`).

## Fifth round on the preamplifier (current, shifter)

Targets from the architecture, section Where the preamplifier's current goes: fold at
1.2-1.4 times the tail, gm1 <= 0.7 gm3, shifter time constant <= 0.2 ns, noise <= 0.54 mV,
<= 185 uA a slice, regulation_settle <= 1 ns. reg_step now prints shifter_tau_ns (G5 - G6
of the held copy to 63 % of its change, from the input edge's 50 % point), preamp_ac
gm1_gm3 and ipre_ua (the preamplifier's own supply), headroom fold_ratio_1/16/31 and
fold_ratio_min. Figures are from `signoff sim` on the schematic at tt / ss_cold / ff_hot
unless marked scratch.

Start (the sizes of commit 5467c15, schematic): regulation_settle 2.25 / 2.32 / 3.01 ns,
node_ratio 0.463 / 0.467 / 0.496, overshoot 12.9 / 18.0 / 15.3 %, noise 0.620 mV at tt
(0.552 on the extracted slice), shifter time constant 0.648 / 0.674 / 0.662 ns (scratch).

### Shifter sweep (scratch, outputs held)

A copy of bf_pre on T16 with its outputs on 1 nF, bias from bf_bias, fold as before
(220/4), the slice's loop tail doubled so that the sinks never ran out; the replica was not
changed, so node A sat 1.20-1.44 V in these runs. I_F as the loop set it; R_sh =
1/gm_F + R5 (R5 = drop / I_F); tau = G5 - G6 to 63 %. F1 = 4/1.2 (2 fingers), F2 = 8/0.5
(4), F3 = 16/0.5 (8); R5 is 0.35 um wide, L as given (0 = none).

| follower | R5 L | tt I_F | gm_F | drop | R_sh | tau | ss_cold I_F | gm_F | drop | R_sh | tau |
|---|---|---|---|---|---|---|---|---|---|---|---|
| F1 | 0   | 52.0 uA | 0.273 mS | 0 | 3.66 k | 0.518 ns | 94.6 uA | 0.423 mS | 0 | 2.36 k | 0.524 ns |
| F1 | 0.5 | 38.2 | 0.238 | 56 mV | 5.67 | 0.594 | 59.6 | 0.346 | 94 mV | 4.47 | 0.640 |
| F1 | 1.0 | 35.2 | 0.229 | 69 | 6.32 | 0.619 | 53.5 | 0.329 | 113 | 5.15 | 0.674 |
| F1 | 1.5 | 32.7 | 0.221 | 80 | 6.97 | 0.642 | 48.6 | 0.315 | 129 | 5.82 | 0.705 |
| F1 | 3   | 27.2 | 0.203 | 107 | 8.88 | 0.709 | 38.5 | 0.282 | 164 | 7.79 | 0.790 |
| F2 | 0   | 149 (loop out of range) | 1.003 | 0 | 1.00 | 1.72 | 128 (out of range) | 1.081 | 0 | 0.93 | 3.69 |
| F2 | 0.5 | 78.3 | 0.736 | 114 | 2.82 | 0.483 | 109 | 1.007 | 173 | 2.58 | 0.531 |
| F2 | 1.0 | 67.1 | 0.677 | 131 | 3.44 | 0.508 | 91.4 | 0.920 | 194 | 3.20 | 0.563 |
| F2 | 1.5 | 59.0 | 0.630 | 145 | 4.04 | 0.533 | 78.9 | 0.851 | 209 | 3.82 | 0.598 |
| F2 | 3   | 43.7 | 0.527 | 173 | 5.84 | 0.604 | 56.5 | 0.704 | 240 | 5.67 | 0.694 |
| F3 | 0   | 151 (out of range) | 1.433 | 0 | 0.70 | 2.96 | 129 (out of range) | 1.507 | 0 | 0.66 | 3.90 |
| F3 | 0.5 | 104 | 1.169 | 152 | 2.32 | 0.477 | 126 (out of range) | 1.491 | 199 | 2.26 | 2.13 |
| F3 | 1.0 | 86.6 | 1.047 | 170 | 2.91 | 0.495 | 111 | 1.395 | 236 | 2.83 | 0.551 |
| F3 | 1.5 | 74.4 | 0.952 | 183 | 3.51 | 0.518 | 94.7 | 1.266 | 251 | 3.44 | 0.578 |
| F3 | 3   | 53.1 | 0.760 | 210 | 5.26 | 0.588 | 65.7 | 1.002 | 279 | 5.24 | 0.675 |

What the sweep shows:
- R30 holds for R_sh: at a given current the whole shift in the overdrive (R5 = 0) gives
  the lowest R_sh (F1 at 52 uA: 3.66 k; F2 with 1 um of R5 at 67 uA: 3.44 k).
- The time constant does not follow R_sh: halving R_sh (7.0 -> 2.3 k) takes it only from
  0.65 to 0.48 ns. Node A's own difference reaches 63 % in 0.30 ns (same runs), and with
  an ideal shifter (G5 - G6 = 0.96 (AB - A), no delay, scratch) G5 - G6 takes 0.34 ns: the
  floor is node A, C_A / (gm5 (1 + alpha)). On top of it G5 lags A by about 0.25 ns
  (waveform of the scratch run): M5's gate-source capacitance is driven from both sides
  (G5 moves against A), so C_G5 is about 70 fF with CF5 and the sink's drain.
- With R5 = 0 the follower current is set by S - V_T, the difference of a pfet and an nfet
  threshold: 12 / 35 / 74 uA (ff_hot / tt / ss_cold) for 4/1.2 with the new cascode, a
  spread of six, so the loop either runs out of range at ss_cold or starves the shifter at
  ff_hot. R5 narrows the spread (F2, 1.5 um: 1.34 from tt to ss_cold).
- The input step first kicks node A the wrong way through M3's gate-drain capacitance
  (-0.19 of the step at 0.05 ns), which every time constant here includes.

### Design failures of this round

54. **fold_ro1_ro3 10.5 at tt and 5.9 at ff_hot with M1 96/8 at A = 0.757 VDD.** Cause: at
    gm1 = 0.66 gm3 M1's Vdsat is 0.29 V at tt against a Vsd of 0.44 V, and ro1 falls steeply
    as the two close (16.2 in a scratch run with A 56 mV lower). Fix tried: node A's target
    0.74 VDD (RD1 78, RD2 18.6 um) and L = 10 (120/10): 13.7 / 13.7 / 9.6. Still missed: the
    fold source at 0.7 gm3 wants more Vsd than 0.26 VDD or an L past 10 um.
55. **Loop out of range at ss_cold with followers 5/1.2 and no R5: VBS at 11 mV, node A
    1.47 V (target 1.29), node_ratio 0.61, settle 5.19 ns.** Cause: the followers took
    101 uA at ss_cold (48 at tt), past what the sinks could carry from the loop tail's
    1.5 uA (and the replica's loop in the same way). Fix: R5 back (1 um) with 8/0.5
    followers, sinks 24/1, loop tail 15/10.
56. **node_ratio 0.612 at ss_cold with M5 24/0.2 (27 uA, gm5 328 uS at tt).** Cause: the
    cascode carries the fold less half the tail, 27 uA against 40 uA before. Fix: M5 32/0.2
    (gm5 397 / 365 / 443 uS): 0.549 / 0.591 / 0.558.
57. **Common-mode settling of node A 4.99 / 3.91 / 2.66 ns (2.04 / 1.97 / 3.01 before).** Cause: a
    weaker cascode and a heavier SK node (sinks 32/1) slow the loop's fast path through
    CA5/CA6. Sinks back to 24/1: 4.57 / 3.57 / 2.35 ns. Open.
58. **recovery at ss_cold: one wrong decision, the preamplifier's output 134 mV on the
    wrong side at the clock edge; 35 mV on the wrong side at tt (right decision); 5.2 mV
    right at ff_hot.** Cause: with the fold at 1.36 times the tail, a fully steered half
    keeps 0.36 of the tail in its cascode (0.8 before), so after the full-scale sample
    node A and the output of that half return on about 11 uA, and the load diodes at
    27 uA put the gain at 4.8 / 7.9 / 4.4 (noise bench), slowing the output pole. Not
    fixed: the fold rule of this round (<= 1.4 at tt) and the recovery row pull against
    each other in this topology.
59. **headroom at ff_hot: 20 mV at MCT (loop tail 15/10).** Cause: the loop tail's Vsd at
    ff_hot with the sense pair's sources high. Fix not run: a wider MCT.

### regulation_settle: attempt five (sixth and seventh not made)

Attempt five (the sizes now in bf_pre and bf_bias: fold 120/10 at 1.36 times the tail,
M5 32/0.2, followers 8/0.5 with 1 um of R5, sinks 24/1, MCT 15/10, node A at 0.74 VDD):
settle_ns 4.57 / 3.57 / 2.83, differential node A 2.53 / 2.80 / 2.83 ns, common mode
4.57 / 3.57 / 2.35 ns, overshoot 8.6 / 12.9 / 12.8 %, shifter_tau_ns 0.746 / 0.750 /
0.886 (0.648 / 0.674 / 0.662 before). Missed, and worse than before: the cascode current
that the fold rule took away cost node A's speed more than the faster follower gave.

What would meet it, from these runs: a 1 % settle in 1 ns needs node A's differential
time constant near 0.2 ns and the shifter's lag well under it. With an ideal shifter node
A takes 0.34 ns at gm5 = 477 uS, so gm5 (1 + alpha) must grow about 1.7 times at the same
C_A: gm5 about 0.8 mS, about 70 uA a cascode at its gm/I, a fold of about 85 uA a side
(2.7 times the tail). The shifter's lag of 0.25 ns must fall to about 0.05 ns into its
70 fF: R_sh about 0.7 kohm, gm_F about 1.4 mS with R5 = 0, which F3 (16/0.5) reached at
150 uA in the sweep, with a loop tail that covers the 3:1 spread of that current over
corners. Per slice: 2 x 85 + 2 x 150 uA, about 0.47 mA, 0.85 mW; 31 slices 26 mW, against
the 10.3 mW that the power budget leaves the preamplifiers. regulation_settle is out of
reach of this topology inside the budget.

### Attempt six: the rows of the old circuit back (schematic)

60. **Fold sources as source resistors with mult: VBP at 0.08 V, every fold source in
    triode (preamp_ac, first run).** Cause: the kit's res_high_po ignores `mult` in
    ngspice, so RP3 was one 10 k unit, not seven in parallel. Fix: each unit drawn as its
    own device (R1A..R1E, RP3A..RP3G, RR1A..RR1T). Shown by preamp_ac: fold 43.7 uA at tt.
61. **Fold 1.41 times the tail at tt with MP3 28 fingers over 7 units and MB3 at 8 Iref
    (T1 1.41, T16 1.37).** Cause: M1 and MP3 must keep one R unit per 4 fingers, so their
    ratio moves in steps of 1/7. Fix: MB3 30.4/1 (7.6 Iref). Shown by headroom: T1 1.384,
    T16 1.341, T31 1.310 at tt; least 1.261 with mismatch (ss_cold, T31).
62. **Recovery at ss_cold, the preamplifier's output 130 mV on the wrong side (v2: the
    new fold sources with the attempt-five loads).** Cause: at ss_cold the 2/2 diode ran at
    0.8-1.3 uA beside the 31 k bleed (gain 7.6). Loads tried (noise at tt, recovery vod at
    ss_cold): 4/2 with RB 68 um, gain 2.7, 0.552 mV, -20.6 mV; 3/2 with 60 um, 3.3, 0.518,
    -42.8; 2/2 with 90 um, 3.9, 0.497, -4.9; 2/2 with 200 um, 3.7, 0.500, +2.6; 2/1.5 with
    200 um, 3.2, 0.573, +13.7; 1.5/1.5 with 200 um, 3.7, 0.537, +12.2. The diode's gate
    capacitance sets the output pole, and its flicker noise and its gm set the noise. Fix:
    1.7/1.7 with RB1 at 200 um. Shown by recovery +21.8 / +6.4 / +29.2 mV, noise 0.515 /
    0.467 / 0.515 mV.
63. **Recovery at the hot crossings: 2 wrong decisions at ss_hot_low (output 95 mV on the
    wrong side) and 1 at ff_rc_high (27.5 mV).** Cause: the output common mode is 1.05 V
    at ss_hot_low, so M5 keeps 0.18 V of Vsd over a Vdsat of 0.11 V and leaves saturation as
    the output swings. RB1 at 110 um: 61 and 27.6 mV on the wrong side and 3.4 mV at
    ss_cold (under 5). Open (the old circuit missed both too: 18.4 / 14.5 mV).
64. **fold_ro1_ro3 12.1 at ss_hot_low (9.83 in the old circuit).** Cause: M1's Vsd is
    0.38 V there. Open.

Attempt six (commit of this note; schematic, tt / ss_cold / ff_hot): the fold sources are
220/4 (20 fingers of 11 um), each on R1, five 0.69 x 20 um units in parallel (2 k); the
VBP diode MP3 (308/4, 28 fingers on 7 units), the replica MR1 (880/4 on 20 units), the loop
tail MCT (22/4 on two units in series) and MRCT are degenerated alike; node A's target is
0.72 VDD; the loads are 1.7/1.7 with RB1 0.35 x 200 um; MB3 30.4/1. gm1_gm3 in preamp_ac
reads the device's gm1 (1.28 / 1.33 / 1.23); the fold source's own figure is
gm1/(1 + gm1 R1), 0.66 gm3 at tt. ro1_ro3 reads the device alone: the source's real
output resistance is about twice it. Figures: fold 1.34 / 1.33 / 1.34 at T16, least 1.261
with mismatch; ro1_ro3 22.9 / 23.4 / 20.5; noise 0.515 / 0.467 / 0.515 mV (0.548 / 0.576 at
ss_hot_low / ff_rc_high); gain 3.8 / 3.5 / 4.2; ipre 178 / 209 / 160 uA; recovery 0 wrong,
vod +21.8 / +6.4 / +29.2 mV; node_ratio 0.553 / 0.551 / 0.594; overshoot 10.9 / 13.2 /
15.4 %; alpha 0.971 / 0.911 / 0.982; gm_err 0.16 / 0.18 / 0.21 %, ro_err 5.7 / 8.9 / 5.6 %;
headroom 202 / 101 / 140 mV, least 51.4 mV with mismatch (ss_cold); a_cm sigma 14.2 /
25.6 / 11.7 mV, a_cm on the replica's target; shifter_tau 0.717 / 0.762 / 0.775 ns and
settle_ns 3.87 / 3.03 / 5.04 ns (old circuit 0.65 / 0.67 / 0.66 and 2.25 / 2.32 / 3.01 ns;
attempt five 0.75 / 0.75 / 0.89 and 4.57 / 3.57 / 2.83); decision 0.318 / 0.533 / 0.221 ns;
kickback 0.177 / 0.111 / 0.353 mV; startup 1.93 / 3.95 / 0.31 us, servo overshoot 1.9 / 1.6 /
4.8 %, servo settle 68 / 75 / 65 ns; offset 1.89 mV at tt (30 samples). The cascode current that the fold
rule took is not back, and at ff_hot the common mode of A settles last (5.0 ns). Not run:
a follower other than 8/0.5 with the final M5, and the redrawn cell.

The redrawn cell for attempt six (layout/bf_pre.tcl): the fold rows keep their
common-centroid order (ABBA over BAAB) and end dummies, but each piece of five fingers
now has its own diffusion, with its sources on FS1 or FS2, so no strip is shared
between M1 and M2. The ten 0.69 x 20 um source units stand over the substrate between
the input quad and the fold's n-well, in the order R1 R2 R2 R1 R2 | RCT | R1 R2 R1 R1 R2:
each side is the mirror image of the other about RCT, and their centroids are 0.2 pitch
apart. RCT is a two-segment snake (extracted l = 41.11 um), and the MCT sources are
joined across the axis. RB1/RB2 are 19-segment snakes (199.96 um). The cell is
202.51 x 30 um, 6075 um2 (170.25 um and 5108 um2 before). Merged extraction: M1 and M2
are one 220/4 device each, with five l = 20 units on each of FS1 and FS2. Wiring:
A/AB 61.0 fF (52.1 before), OUTP/OUTN 12.1 fF (7.9), G5/G6 17.6 fF (13.9).
`signoff run signoff/bf_slice.toml -j 2`: SIGNOFF PASS, kickback 0.293 mV. Not run:
the extracted rows of signoff/binflash.toml on the new cell.

65. **LVS of the first redraw: the pieces on FS1 and on FS2 each drained into both A
    and AB.** Cause: the A/AB jumpers cross between the halves, so the upper row's strips
    drawn as A are AB, but both rows named their source net from the strip label. Fix:
    in the upper row, A strips sit on FS2 and AB strips on FS1. Shown by `signoff run
    signoff/bf_slice.toml --only drc,lvs`: LVS match.

### After attempt six: node A's target, the loads and the hot crossings

The figures below are from `signoff sim` on the schematic, with bf_bias and bf_pre as in
attempt six unless a change is named.

66. **headroom_margin_mismatch 19.9 mV at ss_hot_low (bf_hot, 10 samples, slice at T1), and
    27.7 mV at the ff_hot_low crossing without mismatch.** Cause: node A at 0.72 VDD left
    the cascodes 0.15 V of Vsd at 105 C and 1.71 V, with the output common mode near 1.06 V.
    M1 and its source resistors kept 219 mV of margin there. Fix, within attempt six
    and reverted with it (item 69): the divider's target 0.745 VDD (RD1 76.5 um, RD2 20.1 um, RD3 unchanged, so VMID stays). Shown by headroom
    with 10 samples: least 62.6 mV at ss_hot_low and 95.8 mV at ss_cold (was 51.4), nominal
    72 mV at ff_hot_low. Noise did not move (0.516 / 0.474 / 0.517 mV). At 0.76 VDD
    recovery at ss_cold fell to 4.4 mV and ro1/ro3 at ss_hot_low to 14.2.
67. **Recovery at the hot crossings is not the cascodes' headroom (item 63).** With the
    cascodes kept in saturation (item 66), ss_hot_low still reads 85 mV on the wrong side.
    Waveforms of the recovery deck show why: the full-scale sample drives the output 464 mV
    apart at ss_hot_low (340 at tt, 254 at ss_cold), and the return to zero is set by the
    output node's time constant, C_out over the diode's gm, which is lowest at 105 C, where
    the strong-inversion diode loses mobility. The followers run at 12-20 uA at the hot
    crossings against 45 uA at tt. Wider diodes (load W 1.7 / 2.2 / 2.8 um at L = 1.7)
    trade the one row for the other: recovery at ss_hot_low -95 / -18 / -4.5 mV,
    at ff_rc_high -27.5 / -18 / -11 mV, but noise at ss_hot_low 0.548 / 0.601 / 0.640 mV
    and at ff_rc_high 0.576 / 0.609 / 0.641 mV against the locked 0.6 mV. We kept 1.7 um,
    since noise is a binding row and recovery an own one. Open: more Gm for the same
    output capacitance (input pair current) or a swing bound that engages near 150 mV.
68. **preamp_ac read the degenerated fold source as its bare device** (gm1_gm3 1.28 at tt,
    ro1_ro3 22.9). Fix: the bench reads R1 as the resistors' drop over M1's current and
    prints gm1 / (1 + (gm1 + gmb1 + gds1) R1) and ro1 (1 + (gm1 + gmb1) R1) + R1, which
    the .ac Ro also uses; the device's own gm1 and ro1 are printed beside. Shown by
    preamp_ac at tt: gm1_gm3 0.582, ro1_ro3 50.4, ro_err_pct 3.3 %.
69. **Attempt six on the extracted cell: recovery decides wrong at every corner.** After
    the redraw (item 65), recovery at tt / ss_cold / ff_hot read 1 / 1 / 2 wrong
    decisions, the output 20.0 / 31.8 / 28.1 mV on the wrong side at the clock edge
    (+19.7 / +5.5 / +29.2 mV on the schematic), and regulation_settle 3.81-6.48 ns. The
    drawn wiring of the new cell is larger (A/AB 61 fF against 52, the outputs 12.1 fF
    against 7.9, 68 fF on each of FS1 and FS2), and removing single groups of the
    extracted capacitors in scratch copies gave back part of the margin only: without
    every capacitor on A and AB, +3.2 / -7.7 mV at tt / ss_cold; without those on the
    outputs, -6.1 / -20.0 mV. A cascode that keeps 0.34 of the tail when the pair is
    steered leaves no room for the drawn parasitics. More fold current (MB3 at 8.6 and
    9.6 Iref, fold 1.51 and 1.68 times the tail) mended tt and ss_cold (+12.2 / +4.8 mV at
    1.68) but made ff_hot worse (-31.9 and -73.9 mV) and took the preamplifier to 196 and
    215 uA. Not fixed.
70. **Two probes on the circuit of commit 5467c15 (scratch netlists, schematic, five
    corners).** The fold sources degenerated alike (2 k a side, the VBP mirrors in bf_bias
    with the same density) raised noise to 0.671 mV at tt and 0.768 mV at ss_hot_low (the
    resistors' own noise at 56 uA), against 0.620 / 0.711 mV without. Narrower or longer
    fold sources at the same current (W/2 at L = 4, 6 or 8; 0.7 W at L = 6) gave noise
    0.587-0.606 mV at tt and 0.678-0.714 mV at ss_hot_low, with ro1/ro3 3.6-13.8 and, at
    L = 8, ro_err_pct 37.7 % at ss_hot_low; the smaller M1 did help recovery (+23.4 mV at
    ss_hot_low with W/2 at L = 4, +15.5 mV before). Flicker noise of the smaller fold
    sources takes back what the lower gm1 gives.

Outcome of the fifth round: neither attempt lands. Attempt five broke recovery on the
schematic, and attempt six, which met every row on the schematic, broke it on the drawn
cell (item 69). bf_pre, bf_bias and layout/bf_pre.tcl are back at the circuit of commit
5467c15, drawn by the size-driven script, whose extracted netlist is identical to before.
What the runs show for the next round: the fold ratio of 1.2-1.4 and the recovery row
pull against each other in this output stage, since the steered cascode returns the
output on (ratio - 1) times the tail into a node that the layout loads by a third more than
the schematic; the noise at the hot crossings then needs either more input-pair current
for the same output capacitance, or a load whose gain does not fall at 105 C.
71. **Where the noise goes at ss_hot_low (bf_hot noise 0.635 mV, the circuit of commit
    5467c15, extracted).** The noise bench's preamplifier .noise with its per-device
    contributions printed (a scratch copy of the bf_hot run's deck, output noise power):
    the shifter sinks MS5/MS6 38.7 %, the fold sources 14.4 %, the followers 13.9 %, the
    input pair 12.5 %, the cascodes 10.1 %, the loads 7.9 %, MS5N/MS6N 2.2 %, nearly all of
    it thermal. The sinks' current noise reaches M5's gate through the shifter's output
    resistance, above the shifter's pole (item 49). Sinks with a lower gm at the same
    current (8/2 and 4/4 in place of 16/1, SK diode and the replica's sinks alike;
    scratch netlists, schematic) cut the noise at ss_hot_low from 0.711 to 0.684 and
    0.612 mV on the schematic, but G5 sits near 0.25 V at ss_cold and the sinks left
    saturation there (headroom -3 and -179 mV). Not taken. For the next round the sinks
    are the first lever: a sink degenerated by a resistor, or less of the shifter's
    output resistance above its pole.

## Sixth round on the preamplifier (attempt seven: tail, loads, input pair)

Attempt seven spends the preamplifier's current on the input pair rather than taking it
from the fold sources: the tail grows, the fold sources keep their size, and the
cascode's current stays where node A's target puts it, so the fold ratio falls as the
tail grows. The input devices are in weak inversion (gm3/I about 24 /V), so gm3 grows
with the tail, and every other device's noise is referred to the input through a larger
gm3. The limits that bound it are the node ratio (own row, <= 0.6), which grows with
gm3 over gm5, and the regulation's overshoot (locked, <= 20 %), which grows as the
output pole gets faster.

Sweep (scratch): the extracted bf_pre of commit 5467c15 with the tail M7 and the loads
MD1/MD2 resized in its netlist (their junctions scaled with W, the wiring capacitance
unchanged), the schematic netlist alike, and bf_bias's replica following (MR7 twice M7,
MRD four MD1, RRB as RB1); `signoff sim` of noise, recovery, reg_step and decision at
five corners. Noise in mV (tt / ss_cold / ff_hot / ss_hot_low / ff_rc_high); recovery is
vod_mv, the smaller of both signs (mV on the right side), at the same corners; node
ratio and overshoot at ff_hot, decision at ss_cold. Loads are nfet_01v8 unless marked
lvt (nfet_01v8_lvt); RB1 at 34 um unless given.

| M7 | loads | noise | recovery vod | wrong decisions | node ratio | overshoot | decision |
|---|---|---|---|---|---|---|---|
| 16/1 (4) | 2/2 | 0.552 / 0.468 / 0.554 / 0.635 / 0.625 | 16.0 / -10.7 / 27.3 / -18.4 / -14.5 | 0 / 0 / 0 / 1 / 1 | 0.493 | 17.2 % | 1.39 ns |
| 18/1 (4) | 2.5/2 | 0.500 / 0.420 / 0.505 / 0.579 / 0.569 | 17.6 / -18.7 / 30.3 / -9.8 / -13.4 | 0 / 0 / 0 / 0 / 1 | 0.548 | 18.2 % | 1.65 ns |
| 18/1 (4) | 3/2 | 0.514 / 0.430 / 0.520 / 0.600 / 0.588 | 17.6 / -16.9 / 29.7 / -6.0 / -9.2 | 0 / 0 / 0 / 0 / 0 | | | |
| 20/1 (5) | 2.5/2 | 0.443 / 0.366 / 0.453 / 0.520 / 0.509 | 13.4 / -41.9 / 31.2 / -17.7 / -22.1 | 0 / 0 / 0 / 0 / 1 | | | |
| 20/1 (5) | 2/2 lvt | 0.458 / 0.397 / 0.473 / 0.531 / 0.521 | 21.8 / -11.5 / 36.4 / -14.5 / -20.8 | 0 / 0 / 0 / 0 / 0 | 0.618 | 18.5 % | |
| 20/1 (5) | 2/2 lvt, RB1 100 um | 0.485 / 0.437 / 0.496 / 0.545 / 0.546 | 26.7 / 13.1 / 34.4 / -31.5 / -15.9 | 0 / 0 / 0 / 2 / 1 | | | |
| 20/1 (5) | 2/2, RB1 100 um | 0.446 / 0.409 / 0.424 / 0.437 / 0.493 | 21.7 / 8.9 / -10.3 / -101.3 / -24.8 | 0 / 0 / 1 / 2 / 2 | | | |
| 18/1 (4) | 2/2 lvt | 0.517 / 0.450 / 0.530 / 0.594 / 0.585 | 22.5 / -1.0 / 34.8 / -6.8 / -12.0 | 0 / 0 / 0 / 0 / 0 | 0.549 | 18.7 % | 2.64 ns |
| 18/1 (4) | 2.5/2 lvt | 0.537 / 0.470 / 0.548 / 0.618 / 0.607 | 22.3 / 1.4 / 34.0 / -2.3 / -6.8 | 0 / 0 / 0 / 0 / 0 | 0.535 | 19.5 % | 3.14 ns |
| 18/1 (4) | 1.9/1.5 | 0.539 / 0.449 / 0.542 / 0.617 / 0.608 | 28.2 / -2.7 / 40.9 / 4.7 / 0.6 | 0 / 0 / 0 / 0 / 0 | 0.548 | 19.4 % | 1.65 ns |
| 18/1 (4) | 1.25/1 | 0.566 / 0.468 / 0.570 / 0.639 / 0.637 | 34.9 / 6.4 / 47.5 / 13.1 / 9.7 | 0 / 0 / 0 / 0 / 0 | 0.550 | 20.1 % | 1.57 ns |
| 19/1 (4) | 1.9/1.5 | 0.506 / 0.419 / 0.510 / 0.578 / 0.570 | 28.5 / -8.9 / 42.9 / 2.8 / -2.0 | 0 / 0 / 0 / 0 / 0 | 0.585 | 19.3 % | 1.74 ns |
| 19/1 (4) | 1.5/1 | 0.553 / 0.454 / 0.559 / 0.628 / 0.623 | 35.9 / 6.7 / 48.5 / 16.8 / 12.0 | 0 / 0 / 0 / 0 / 0 | 0.575 | 20.7 % | 1.75 ns |
| 19/1 (8) | 1.9/1.5 | 0.522 / 0.448 / 0.527 / 0.610 / 0.589 | 28.4 / -3.3 / 41.9 / 4.3 / -0.6 | 0 / 0 / 0 / 0 / 0 | 0.565 | 19.4 % | 1.66 ns |
| 20/1 (8) | 1.9/1.5 | 0.489 / 0.414 / 0.498 / 0.575 / 0.557 | 28.2 / -10.9 / 43.5 / 2.4 / -3.6 | 0 / 0 / 0 / 0 / 0 | 0.599 | 19.3 % | 1.76 ns |
| 19.6/1 (8) | 1.9/1.5 | 0.502 / 0.427 / 0.509 / 0.588 / 0.570 | 28.4 / -7.5 / 42.9 / 3.3 / -2.3 | 0 / 0 / 0 / 0 / 0 | 0.585 | 19.3 % | 1.72 ns |
| 19.6/1 (8) | 2/1.6 | 0.494 / 0.421 / 0.502 / 0.581 / 0.562 | 26.2 / -10.9 / 41.0 / 0.3 / -5.3 | 0 / 0 / 0 / 0 / 0 | 0.586 | 19.1 % | 1.71 ns |

What the sweep shows:
- The tail buys noise at every corner: 16 to 20 um (4 um fingers) took the hot crossings
  from 0.635 / 0.625 to 0.520 / 0.509 mV. It costs the node ratio (0.618 at ff_hot with
  20/1), since the cascode's current, and so gm5, stays where the replica's target puts it.
- Recovery after full scale is two faults. At ss_cold the falling case is slowest: the
  tail node sits 0.25 V high after the sample above the tap, M4 conducts little until
  it has fallen (1 ns and more), and the starved half's output, its diode nearly off,
  returns on the bleed alone (0.445 V at ss_cold with 20/1). At 105 C the high side's
  cascode leaves saturation (item 63). More tail current deepens the first.
- The load's gate area sets the output's capacitance: 2/2 to 1.25/1 at the same W/L moved
  every recovery margin up by 15-25 mV, but its flicker noise took the hot crossings over
  0.6 mV and the overshoot at ff_hot to 20.1 %.
- lvt loads kept every decision right, but they lower the output common mode (0.73 V at
  ss_cold) under what the nfet StrongARM wants: decision at ss_cold 2.64-3.14 ns against
  the locked 3 ns (1.39 before).
- A weaker bleed (RB1 100 or 200 um) raises the output common mode at 105 C and makes
  the high side's cascode leave saturation: two wrong decisions at ss_hot_low.
- M7 in 2.45 um fingers (nf = 8, which the strip needs past 17 um) gives about 2.5 %
  less current than 4.75 um fingers at the same W.

First cut of attempt seven: M7 19.6/1 in eight fingers, MD1/MD2 2/1.6, RB1 unchanged,
the replica's MR7 39.2/1 (16 fingers) and MRD 8/1.6; bf_pre redrawn by the size-driven
script, bf_slice SIGNOFF PASS. Full run of 2026-12-23 on that tree (binflash, extracted):
noise 0.496 / 0.422 / 0.503 mV (noise_margin met), power 12.15 mW (power_budget met),
fold ratio 1.51 at tt, gm1_gm3 1.30, node ratio 0.586 and overshoot 19.1 % at ff_hot,
decision 1.71 ns at ss_cold; hot run: noise 0.582 / 0.563 mV, recovery right at both
crossings. Two rows moved the wrong way:

72. **skew 96.2 ps rms at ss_cold (68.2 before) and recovery_margin -10.1 mV at ss_cold
    (first cut of attempt seven, full run).** The end slices carry the spread (slice 1
    rising 0.46 ns and slice 31 falling 0.56 ns against about 0.23 / 0.15 ns for the
    others), and the recovery deck's waveforms at ss_cold show the cause: after the
    sample above the tap the tail node sits 0.25 V high, both input devices conduct little
    until the tail alone has discharged it (0.76 to 0.57 V in the first nanosecond), and the
    starved half's output returns on its bleed with the diode nearly off. The tail node's
    capacitance is mostly the input devices' sources and gate overlap (120 um each), plus
    28 fF of wiring. Fix: input pair 80/0.15 in 16 fingers (5 um fingers, as before; the
    replica's MR3 320/0.15), which also moved the overshoot up, and CF5/CF6 4 x 4 um
    against it. Sweep (scratch, the extracted netlist with M3/M4 and CF5/CF6 resized, as
    above; M7 19.6/1, loads 2/1.6 unless given; columns as above, kickback at ff_hot):

| M3 | loads | CF5 | noise | recovery vod | overshoot | node ratio |
|---|---|---|---|---|---|---|
| 120/0.15 | 2/1.6 | 3 x 3 | 0.494 / 0.421 / 0.502 / 0.581 / 0.562 | 26.2 / -10.9 / 41.0 / 0.3 / -5.3 | 19.1 % | 0.586 |
| 80/0.15 | 2/1.6 | 3 x 3 | 0.501 / 0.429 / 0.508 / 0.589 / 0.568 | 34.9 / 8.4 / 46.5 / 16.5 / 10.4 | 20.1 % | 0.575 |
| 60/0.15 | 2/1.6 | 3 x 3 | 0.507 / 0.435 / 0.513 / 0.596 / 0.573 | 37.8 / 15.6 / 48.1 / 23.2 / 16.8 | 20.6 % | 0.567 |
| 80/0.15 | 2/1.6 | 3.5 x 3.5 | 0.495 / 0.426 / 0.501 / 0.580 / 0.559 | 33.9 / 7.1 / 45.0 / 14.1 / 8.0 | 19.4 % | 0.575 |
| 80/0.15 | 2/1.6 | 4 x 4 | 0.489 / 0.423 / 0.494 / 0.571 / 0.551 | 32.8 / 5.6 / 43.5 / 11.6 / 5.8 | 18.6 % | 0.576 |
| 80/0.15 | 2.1/1.7 | 3.5 x 3.5 | 0.487 / 0.420 / 0.493 / 0.572 / 0.551 | 32.0 / 3.9 / 43.3 / 11.3 / 5.3 | 19.1 % | 0.576 |
| 80/0.15 | 2.2/1.8 | 3 x 3 | 0.485 / 0.416 / 0.492 / 0.573 / 0.551 | 30.8 / 1.8 / 42.8 / 10.6 / 4.6 | 19.5 % | 0.577 |
| 80/0.15 | 2/2 | 3 x 3 | 0.457 / 0.393 / 0.463 / 0.537 / 0.518 | 26.1 / -7.2 / 39.2 / -3.7 / -6.0 | 18.1 % | 0.593 |
| 80/0.15 | 2/2 | 3.5 x 3.5 | 0.452 / 0.391 / 0.457 / 0.529 / 0.510 | 25.0 / -8.6 / 37.7 / -6.4 / -8.4 | 17.6 % | 0.593 |

    The kickback fell with the smaller pair (0.124 mV at ff_hot with 80/0.15, 0.103 with
    60/0.15). Offset with 80/0.15 (30 samples, scratch): 1.81 / 2.10 / 2.19 mV at ss_cold
    / ff_hot / ff_rc_high. 60/0.15 was not taken: its overshoot needs more CF, which takes
    the recovery margin back. Shown by the full run (below): recovery_margin 7.5 mV at
    ss_cold; skew 74.2 ps at ss_cold, still missed (item 73).
73. **skew 74.2 ps rms at ss_cold (attempt seven, full run).** Still the end slices: at
    ss_cold slice 1 rises 0.54 ns and slice 31 falls 0.56 ns after the bench edge against
    0.33-0.38 and 0.24-0.29 ns for slices 3-29, while slice 1 falls at -0.01 ns and slice
    31 rises at 0.05 ns. The model bench's ramps start min(tap - 0.90 V, 0.3 V) below and
    min(1.54 V - tap, 0.3 V) above each tap, so the two end slices cross 20 mV from where
    their ramp starts, on one side, and the others 0.3 V. At tt and ff_hot the spread
    fell (36.4 / 33.2 ps, 40.2 / 42.9 before). A smaller input pair does not mend it: 60/0.15
    (scratch, as in item 72, CF5/CF6 4 x 4 um) gave 86.3 ps at ss_cold, with the recovery
    output 15.0 mV on the right side there. Not analysed further this round; open.
74. **fold_ro1_ro3 10.9 at ss_hot_low (attempt seven).** M1's Vsd at 105 C, ss, 1.71 V
    (item 64). Node A's target lowered (scratch, bf_bias's divider only, extracted slice):
    at 0.745 VDD (RD1 76.5, RD2 20.1 um) ro1/ro3 12.4 at ss_hot_low, at 0.735 VDD (79.5,
    17.1 um) 13.7, but shifter_alpha at ss_cold fell to 0.889 and 0.865 against 0.88,
    and the least headroom at ss_cold to 125 and 108 mV. Not taken: the target stays
    0.757 VDD, and the row stays missed at ss_hot_low.
75. **node_ratio 0.612 / 0.616 at ff_cold_high / ss_rc_low (make crossings, attempt seven;
    0.509 / 0.536 before).** Both crossings have low resistors, where the beta
    multiplier's current, and with it every tail, is highest (power 15.0 mW there), while
    the cascode's current stays where node A's target puts it: gm3 grows and gm5 does not.
    Outside CI's corners (tt, ss_cold, ff_hot: 0.548 / 0.541 / 0.575); open, pending as
    crossings_node_ratio. A smaller tail would take back the noise margin at the hot
    crossings (19/1 in eight fingers: 0.610 mV at ss_hot_low in the sweep).

Attempt seven (the sizes now in bf_pre and bf_bias): tail M7 19.6/1 (nf = 8), input
pair M3/M4 80/0.15 (nf = 16), loads MD1/MD2 2/1.6 with RB1 at 34 um, CF5/CF6 4 x 4 um;
in bf_bias MR7 39.2/1 (nf = 16), MR3 320/0.15 (nf = 64), MRD 8/1.6. bf_pre was redrawn by
the size-driven script (the cell is 165.22 um wide, 170.25 before); the merged extraction
has 21.7 fF of wiring on the tail node (27.8 fF before), 50.4 fF on A and AB (52.1) and
7.5 fF on the outputs (7.9). `signoff run signoff/bf_slice.toml -j 2`: SIGNOFF PASS.

Full run `signoff run signoff/binflash.toml` of 2026-12-23 on the circuit of attempt
seven (extracted, tt / ss_cold / ff_hot): noise 0.487 / 0.422 / 0.492 mV, noise_margin
and power_budget met (12.15 mW), recovery 0 wrong decisions with the output 33.6 / 7.5 /
43.9 mV on the right side (recovery_margin met), offset 1.89-2.10 mV (30 samples),
kickback 0.081 / 0.053 / 0.118 mV, decision 0.76 / 1.72 / 0.43 ns, overshoot 15.4 / 14.0 /
18.8 %, node ratio 0.548 / 0.541 / 0.575, alpha 0.965 / 0.908 / 0.979, ro1/ro3 18.6 / 18.3 /
17.5, a_cm sigma 17.0 mV at ss_cold (21.4 before), headroom least 111 mV with mismatch,
fold ratio 1.51 at tt and 1.45 least with mismatch, gm1_gm3 1.33, shifter_tau 0.74 / 0.75 /
0.77 ns, regulation_settle 2.94 / 3.00 / 4.47 ns, skew 36.4 / 74.2 / 33.2 ps rms, model SNDR least 29.59 dB of 5 samples at ss_cold (locked 28 dB met; the 30 dB stretch missed in some ss_cold samples). Hot run (ss_hot_low /
ff_rc_high): noise 0.570 / 0.549 mV, recovery right with 12.9 / 7.0 mV, offset 2.12 / 2.21
mV, kickback 0.077 / 0.100 mV, decision 0.73 / 0.57 ns, ro1/ro3 10.9 / 21.2.

regulation_settle, attempt seven: 2.94 / 3.00 / 4.47 ns on the extracted slice (2.78 / 2.86 /
4.65 before). Missed; the record of attempt five stands for what would meet it (about
0.47 mA a slice, 26 mW). The rows fold_ratio_tt (1.51), gm1_gm3 (1.33) and shifter_tau
(0.74-0.77 ns) are missed after three recorded attempts (five, six, seven); this attempt
took the fold ratio and gm1/gm3 down by raising gm3, not by changing the fold sources,
and did not aim at the shifter.

## Sampling skew at the ladder's ends: three attempts (eight to ten)

The own row skew (<= 50 ps rms, model without mismatch) reads 74.2 ps at ss_cold (item 73).
Every figure below is from `signoff sim signoff/binflash.toml model --corner ss_cold
--samples 0` on a scratch tree of the present circuit with the named sizes changed in the
schematic and in the layout scripts, redrawn and extracted by `make netlists layout
extracted encoder` (the drawn slice extracted, bf_bias and bf_clk as schematics), run
of 2026-12-23; the present circuit gives 74.15 ps and noise_mv 0.424 in the same run.

Analysis. At ss_cold slice 1 rises 535 ps and slice 31 falls 555 ps after the bench
edge, against 335-383 and 242-292 ps for slices 3-29; slice 2 rises 433 ps, slice 3 383
ps. Their search ramps start 20, 40 and 60 mV below the tap, 0.2, 0.4 and 0.6 ns before
the crossing, from a settled preamplifier; the others start 0.3 V away, 3 ns before it.
For a single pole of time constant tau, an input ramp that starts T0 before the crossing
gives an output crossing t* after it with t* = tau (1 - exp(-(t* + T0) / tau)), against
tau for a long ramp: the end slice samples tau - t* later. With the output pole of make
compare at ss_cold (0.259 GHz, tau = 0.61 ns) that is 0.24 ns for T0 = 0.2 ns, as
measured (0.19 ns at slice 1); with a 0.6 GHz pole (the architecture's target, tau =
0.27 ns) it would be 0.06 ns. The mirror case (the ramp ends 20 mV beyond the tap)
moves the other direction by about as much. So the row needs the preamplifier's output
pole, not the latch: the three attempts below tried the output capacitance and the
latch's aperture, the two levers that do not cost preamplifier current.

| attempt | change (scratch) | skew at ss_cold | noise_mv at ss_cold | sndr_db |
|---|---|---|---|---|
| present | latch input pair 24/0.2, MT 6/0.15, loads 2/1.6, CLK_S on two clkbuf_16 | 74.2 ps | 0.424 | 30.82 |
| eight | latch input pair M1/M2 16/0.2 (less output capacitance) | 73.9 ps | 0.457 | 31.08 |
| eight | latch input pair 12/0.2 | 66.2 ps | 0.479 | 31.28 |
| nine | loads MD1/MD2 1.5/1.2 (same W/L, 44 % less gate area) | 75.9 ps | 0.443 | 30.86 |
| ten | CLK_S on four clkbuf_16 (sharper latch clock) | 89.8 ps | 0.424 | 30.71 |
| ten | latch tail MT 12/0.15 | 71.0 ps | 0.422 | 30.90 |
| ten | latch tail MT 24/0.15 | 84.2 ps | 0.421 | 30.91 |
| ten | input pair 16/0.2 with MT 24/0.15 | 66.3 ps | 0.454 | 30.93 |
| ten | input pair 12/0.2 with MT 12/0.15 | 56.8 ps | 0.478 | 31.26 |

76. **skew still 56.8 ps at best (attempts eight to ten, scratch).** Cause: the
    preamplifier's output time constant (item 73's analysis); the latch's input
    capacitance is only part of the output node's, and a sharper or shorter latch
    aperture weighs the preamplifier's lag more, not less (four clkbuf_16: 89.8 ps; MT
    24/0.15: 84.2 ps). The best case, a 12/0.2 latch input pair with MT 12/0.15, raises
    the latch's input-referred noise: 0.478 mV at ss_cold and 0.624 mV at ss_hot_low
    (`signoff sim signoff/bf_hot.toml noise --corner ss_hot_low` on the same scratch
    tree) against the locked 0.6 mV. The smaller loads (nine) add flicker noise and do
    not move the skew. None was taken; the row stays missed at 74.2 ps (full run) after
    three recorded attempts. What would meet it: the output pole near 0.6 GHz, by halving
    the output capacitance or doubling gm3 at the same gain; doubling the input pair's
    and the fold sources' current costs about 8.3 mW for 31 slices (37 uA of tail and
    2 x 56 uA of fold source a slice at 1.8 V), where the own power row leaves 0.15 mW.

## fold_ro1_ro3 at ss_hot_low: three attempts

The own row in bf_hot (ro1/ro3 >= 15 at T16) reads 10.92 at ss_hot_low (`signoff sim
signoff/bf_hot.toml preamp_ac --corner ss_hot_low`, extracted slice, run of 2026-12-23:
ro1 622 kohm at 57.1 uA, ro3 56.9 kohm). Attempt one was node A's lower target (item
74: 12.4 and 13.7, with alpha at ss_cold under 0.88). Two more, on scratch trees of the
present circuit (fold sources M1/M2 redrawn by layout/bf_pre.tcl and extracted; the
replica's MR1 and the VBP diode MP3 scaled alike in bf_bias's schematic, so that the
currents stay; same bench and corner):

77. **fold_ro1_ro3 12.28 with M1 300/4 and 10.73 with M1 275/5 (attempts two and three,
    scratch).** A wider fold source (300/4 in 28 fingers, MR1 1200/4, MP3 330/4) lowers
    its overdrive and gives ro1 699 kohm, ro1/ro3 12.28, but gm1_gm3 1.61 (1.45 before) and
    36 % more gate capacitance on VBP; a longer one at the same W/L (275/5 in 24 fingers,
    MR1 1100/5, MP3 302.5/5) gives ro1 611 kohm, 10.73: at 105 C and 1.71 V M1 keeps
    little more than its saturation voltage (item 64), so its output resistance is set by
    the Vsd that node A's target leaves it, not by L. Not taken; the row stays missed at
    10.92 after three recorded attempts. What would meet it is more Vsd for M1 at
    ss_hot_low (node A's target lower than 0.735 VDD), which the shifter's alpha at
    ss_cold does not allow in this topology (item 74), or the degenerated fold sources of
    attempt six (ro1/ro3 22.9 at tt), which took the recovery margin (item 69).
## Power-down of the bias (bf_bias, pd, wake)

PD_BIAS high pulls VBN to VSS (MSN) and VBP to VDD (MSP), cuts the core's pfet mirror
(MSB on PB), removes the supply of the start-up's always-on branch (MSS in series with
MSU1), holds SU low (MSU), opens the target divider (MSD in series with RD1) and holds VBS
at VSS (MSV). The benches pd and wake run the bias, the 31 preamplifiers on the bias
lines, the slice at T16, the ladder and a stand-in of the clock block with its PD ports
(kit cells: receiver, two flops on the falling edge, clock gate, tree), with the slice
extracted and bf_bias as a schematic. The wake-up time is the last instant at which the
tail and fold currents that VBN and VBP set (one finger of M7 and of M1 in the bench, drains
held at fixed levels) or VBS lie outside 1 % of their values in normal operation.

78. **Node A's target fell 4.3 mV with MSD in series with the divider (preamp_ac, tt,
    schematic: VT 1.3561 against 1.3604 V, ro1 842 against 824 kohm, VBS 445.5 against
    450.1 mV).** Cause: MSD (4/0.15) drops 5.7 mV at the divider's 6.5 uA, about 0.88 kohm.
    Fix: RD1 0.95 um shorter (72.05 um). Shown by a scratch operating point of the divider
    at the three corners (VT within 0.06 / 0.31 / 0.06 mV of the divider without MSD) and
    by startup and preamp_ac at tt against commit f473349, schematic / extracted slice:
    start-up 1.520 / 1.526 us (1.522 / 1.528 before), servo overshoot 0.856 / 2.170 %
    (0.853 / 2.171), servo settling 79.56 / 83.39 ns (79.54 / 83.37), preamp_ac Ro error
    6.977 / 6.964 % (6.979 / 6.966), ro1/ro3 18.54 / 18.65 (18.53 / 18.65), fold ratio
    1.513 / 1.511 (unchanged), the preamplifier's current 178.09 / 178.17 uA (178.10 /
    178.17).
79. **wake_us 4.98 / 6.64 / 3.85 us (tt / ss_cold / ff_hot) with the switches alone (tt and
    ss_cold with RD1 still at 73 um).**
    Cause: VBP starts at VDD and slews the fold sources' gates (about 400 pF) with MB3's
    8 Iref (45 uA at ss_cold) down to 0.43 V, which took 4.5 us at ss_cold, and then
    settles with the node's own time constant, C / gm of MP3, about 0.7 us at ss_cold:
    from 10 % to 1 % of the fold current took 1.6 us. Fix: a boost that switches itself
    off (item 82). Three attempts (scratch runs of the wake bench's first run, the
    extracted slice):
80. **Attempt one: the boost never switched off (ss_cold).** MBK 64/0.5 through MBE from
    VBP (about 19 Iref), enabled while BK is low; BK compared one finger of MP3 (MPK 11/4) with MNK at
    4.65/4, meant as 0.8 of that finger's final current. The operating point in normal
    operation moved: VBP 0.402 against 0.434 V, fold current 3.05 against 2.03 uA a
    finger. Cause: MNK at L = 4 carries far more than its W/L share of MB1's current (L =
    1), so the threshold lay above the final current and the boost held VBP there. Fix:
    MNK at MB1's length.
81. **Attempt two: met, but not robust.** MNK 1.16/1 (0.8 of the finger's current): wake
    2.89 / 3.69 us (tt / ss_cold). A 1.16 um2 nfet has 9.2 % current mismatch (30 seeds at
    ss_cold, scratch), so the 20 % margin below the final current is 2.2 sigma, and a chip
    whose threshold lies above it keeps its boost on. Not taken.
82. **Attempt three, taken.** MPK four fingers of MP3 (44/4, 1.45 Iref when settled)
    against MNK at MB1's size (4/1, 1 Iref): the boost stops at 0.69 of MP3's final
    current, and the pair's mismatch is 3.6 % (30 seeds at ss_cold, scratch), so the
    margin is 8 sigma. With MBK 64/0.5: 2.92 / 3.83 / 2.19 us; with MBK 128/0.5 and MBE
    8/0.15 (about 43 Iref, 0.35 mA at tt, 0.24 mA at ss_cold): 2.61 / 3.27 / 2.18 us (wake bench,
    both runs, 0 wrong decisions of 20 at every corner). MKP holds BK high in
    power-down, so the boost is off there and starts when VBN rises. The comparator
    draws 1 Iref in normal operation: bf_bias alone 580.6 against 572.1 uA at tt
    (scratch operating point), about 15 uW, 12.17 mW estimated against the 12.3 mW row
    (the ramp was not run: it needs the clock block with PD). The boost also acts on the
    supply ramp: startup settle_us 0 / 0.52 / 0 us (1.53 / 3.65 / 0 before), servo
    overshoot 2.07 / 1.49 / 3.58 %, servo settling 83.6 / 102.4 / 73.3 ns (extracted
    slice).
83. **VBN is kicked when the preamplifiers wake (wake, the taken circuit).** As the fold
    sources turn on, the 31 tail nodes rise from VSS and their devices leave triode,
    whose gate charge lifts VBN by 34 / 29 / 41 mV (tail current up to +55 / +61 / +51 %)
    for a few hundred ns. The comparator then sees a higher MNK current and stops the
    boost late, so the fold current overshoots by 27 / 31 / 23 % before it settles. The fold's own time constant
    sets the wake-up either way (from a 31 % shortfall it would take as long), so this was
    not mended; the tail current is within 1 % by 1.8 us.

Figures of the committed circuit (signoff sim, bf_bias schematic, slice extracted):

| figure | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| pd: current from VDD, uA | 0.003 | 0.001 | 0.43 |
| pd: current from VDDD, uA | 4.92 | 4.37 | 5.55 |
| pd: together (row <= 10 at tt), uA | 4.92 | 4.38 | 5.99 |
| pd: reference current from VREFP, uA | 304.8 | 275.7 | 341.5 |
| wake: tail / fold / VBS within 1 %, us | 1.35 / 2.61 / 1.79 | 1.82 / 3.27 / 1.24 | 1.08 / 2.18 / 1.51 |
| wake_us (row <= 5) | 2.61 | 3.27 | 2.18 |
| wrong decisions of 20 from wake_us | 0 | 0 | 0 |
| CPU time, pd + wake, s | 15 + 66 | 15 + 99 | 15 + 73 |

On entry (scratch, the wake fixture from its normal operating point, PD_BIAS rising), the
current from VDD fell under 10 uA 0.74 / 2.5 / 0.36 us after PD_BIAS rose (tt / ss_cold /
ff_hot), and was 1.2 / 2.7 / 0.9 uA 3 us after it, still falling towards the pd figures
as the preamplifiers' floating nodes discharge. The pd fixture has one whole slice, as startup has; all 31 latches added 0.03 uA at
ff_hot (5.93 against 5.90 uA, before the boost). The planted fault boost_held_off (MKP's
gate on PD_BIAS) gives wake_us 6 (the first run's length, not settled) at ss_cold.

## CI time (design review, R28 and R32)

- **The offset deck spent most of its time on a 5 ps transient step.** Each of its eight
  decisions is a 15.5 ns transient, and ngspice holds its step under the print step.
  Fix: `tran 20p 15.5n`. Shown by 10 samples at tt and 5 each at ss_cold and ff_hot, run
  both ways: every offset the same to the printed digit, 17 s a run down to 6.3 s. With
  90 offset runs in binflash and 60 in bf_hot that is about 27 CPU-minutes.
- **The model bench, 3 CPU-minutes a run, was not made shorter.** Per search step about
  1.5 s goes to loading the circuit, 1.2 s to the operating point and 11-12 s to the
  transient, about 45 % of whose points come from the 31 slices' own ramp corners. Tried
  (runs at tt and ss_cold without mismatch and two mismatch samples at ss_cold): ramps
  without per-slice breakpoints (search 137 to 97 s at tt, but the end slices' delays
  moved by up to 175 ps and sndr_db from 31.47 to 30.86 dB), altering the sources
  instead of reloading the circuit (slower, since each operating point starts from the
  last state), skipping the first direct operating-point attempt (2 s a run), three
  noise slices in place of five (7 s a run, noise_mv moved up to 1.3 %), seven search
  decisions over half the range (17 s a run, but an ss_cold sample needs +0.48 ns and
  ff_hot -0.76 ns of the 0.79 ns reach). None was taken.

## Power-down in the clock block, and bf_clk drawn (bf_clk, clk_gate, clk_decision)

bf_clk synchronises PD with two dfrtn_1 on the falling edge of the received clock
(xs1, xs2), and a dlclkp_1 in front of the tree takes its enable from xs2, so CLK_E and
CLK_S stop low together and CLK_E still leads CLK_S. A third flop (xs3) delays PD_BIAS by
a cycle after the clocks stop, and an and3 releases it with PD at once. The block is two
rows of kit cells with their taps (layout/bf_clk.tcl): the clock path below, the PD
logic flipped onto the same VDDD rail above, 34.04 x 5.44 um (signoff's area figure
206.5 um2). Figures below are from `signoff sim` or `signoff run` on the extracted bf_clk.

- **clk_timing at ff_hot: decisions 1-3 wrong (Q low after cycles 1-3) with PD tied
  low (bf_clk schematic).** Cause: the flops' resets are tied off, so their state after
  the operating point is open; at ff_hot it left pd_s2 high, and the gate held the first
  two edges. An asynchronous clear from PD cannot be used, since on exit it would open the
  gate at any instant. Fix: the benches that use the first edges (clk_timing,
  clk_decision, clk_gate, the model's search deck) clear the synchroniser with two 0.5 ns
  clock pulses before their first edge; the search deck's E1 moves from 1 to 3.5 ns (its
  fall and E2-E4 stay). The ramp needs none, since its first sample comes at the fourth
  edge. Shown by clk_timing at ss_cold and ff_hot (bf_clk schematic): CLK_E lead 0.340 /
  0.205 ns, earliest SR change 1.193 / 0.482 ns and latest 2.098 / 0.657 ns, the
  figures recorded before the gate, to the printed digit; and by the ramp at tt on the
  first layout (three flops on clk_r): largest |DNL| 0.244 LSB, no code error, 12.19 mW
  (12.15 mW before).
- **KLayout DRC, psdm.1 (0.38 um), one error at (31.175, 2.369).** Cause: row 0 ended
  tap | fill | fill | fill under the flipped row's inv_1, and the implants that Magic
  grows around the tap's and the inverter's diffusion came 0.21 um apart. Fix: the fills
  sit before the row's last tap, so that both rows end in taps one above the other.
  Shown by `signoff run signoff/bf_clk.toml --only drc`: no error in Magic or KLayout.
- **LVS: and3 wired differently in layout and schematic.** Cause: the layout took PD on
  input C and pd_s3 on A for its routing, the schematic the other way round. Fix: the
  schematic follows the layout (the inputs of an AND are interchangeable). Shown by lvs:
  match.
- **Power-down: 13.0 uA from VDDD at tt with CLK running (12.1 / 14.2 uA at ss_cold /
  ff_hot), against about 4 uA for the clock path.** Scratch deck: bf_clk extracted with
  its loads, PD high from 9 ns, I(VDDD) averaged from 50 to 150 ns. Cause: the three
  dfrtn_1 on the running clock take 2.3 uA each inside (the Liberty's internal power at
  tt, 0.041 pJ a cycle) plus their pins and the clk_r wiring; the dlclkp takes 1.45 uA.
  Fix: the flops run on sclk, clk_r through an and2_1 enabled by nand2(PD_BIAS, pd_s1),
  which stops only when PD and all three flops are high. Then every flop holds its own
  input, so neither the stop nor the asynchronous restart by PD can move one, except xs1,
  whose metastability xs2 resamples a cycle later. Shown by the same deck: 4.20 / 3.89 /
  4.57 uA (tt / ss_cold / ff_hot), and by clk_gate below.
- **clk_gate, first version: 4 minutes a corner, and every run counted as failed.**
  Causes: each `tran` opens a plot of its own, and vectors made by `let` in one run are
  gone in the next; `vddd` is a parameter, not a vector. Fix: what outlives a run is kept
  in `set` variables, the 10 % level comes from `.csparam`; 84 ns at a 50 ps step, the
  five encoder flops replaced by their clock inverters and wiring, and 10 bisection steps
  a direction (10 ps). Shown by clk_gate at ss_cold and ff_hot: 54 / 47 s a corner.

Runs on the drawn block (the last layout):

| figure | tt | ss_cold | ff_hot | run |
|---|---:|---:|---:|---|
| clk_decision: CLK pin to Q at 10 mV overdrive (ns) | 1.465 | 2.731 | 1.021 | `signoff run signoff/bf_clk.toml` |
| CLK pin to CLK_S, 31 latch loads (ns) | 0.673 | 0.947 | 0.565 | the same |
| narrowest CLK_S / CLK_E pulse, PD bisected (ns) | | 4.997 / 5.022 | 4.997 / 4.999 | clk_gate |
| ordinary CLK_S pulse (ns) | | 5.010 | 5.002 | clk_gate |
| PD_BIAS rise after the last CLK_S pulse falls (ns) | | 10.43 | 10.14 | clk_gate |
| PD falling to PD_BIAS falling (ns) | | 0.30 | 0.16 | clk_gate |
| I(VDDD) in power-down, CLK running (uA) | 4.20 | 3.89 | 4.57 | scratch deck above |

The clk_decision bench loads CLK_S with the other 30 latches' clock inputs as two lumped
kit devices of their gate area and their extracted CLK wiring. Against 30 bf_latch
instances at ss_cold its delay reads 2.4 ps longer (2.7910 against 2.7886 ns, the first
layout), in a fifth of the time. The whole bf_clk configuration took 34 s and 0.94
CPU-minutes with two jobs (budget 3), and clk_gate about 1.7 CPU-minutes at its two
corners (the power-down budget is 8).

- **Model skew at ss_cold 88.2 ps rms against 74.2 (model bench, no mismatch, extracted
  bf_clk).** The gate adds about 0.3 ns to the tree, and every aperture delay moved by
  about that much, but the falling-ramp delays of slices 16-31 by up to 0.15 ns more.
  The circuit before the gate, with only its bench clock moved 0.3 ns later, reads
  93.0 ps with the same pattern, so the figure depends on where the clock edge sits
  against the search deck's fixed input steps, not on the gate. The search now reads
  E4's decision 4.5 ns after its edge instead of 4 ns, which the longer tree had made
  short for one slice (86.0 ps). The row was missed before and stays pending with the
  new figure; at ff_hot it reads 34.2 ps (33.2 before, bf_clk schematic).

Two things stay open. With the drawn tree the CLK_E lead over CLK_S is 0.353 / 0.229 ns
at ss_cold / ff_hot (clk_timing, 0.340 / 0.205 before), so the SDC's maximum input delay
of 3.34 ns (the 3 ns decision limit plus the lead) would read 3.35 ns; the SR outputs
change 1.206-2.109 ns after CLK_E at ss_cold and 0.506-0.681 ns at ff_hot, inside the
window that the rows hold. And after power-up the first two rising edges may be gated
until the synchroniser has seen two falling edges, which the datasheet should state.

## Power-down in the converter (integration of bf_bias, bf_clk and the benches)

The pd and wake benches were first written against a stand-in of the clock block with
PD ports; they now run the drawn bf_clk, whose three flops' nets are set in the
power-down operating point. Figures are from `make check` of 2026-12-23 on commit
799bc91's circuit (every analog leaf drawn and extracted), tt / ss_cold / ff_hot.

95. **The model bench at ss_cold sample 1 ran past its time-out (make check: model_dnl,
    sndr and two more rows gave no value in 2 of 15 runs).** Cause: the noise deck's
    operating point of that mismatch sample failed Newton's default 100 iterations,
    then dynamic gmin stepping, and spent minutes in true gmin stepping; every model run
    had spent 55-231 s in that deck's operating points (18-32 gmin-stepping notes in its
    log). Setting the synchroniser's flops (.nodeset) and the 31 SR latches did not
    help (162 s, by hand). Fix: `.options itl1=400` in the noise deck: the same sample's
    deck converges directly in 33 s, and every NOISE and LATCH figure it prints is the
    same to the last digit (ss_cold sample 1, run by hand with `ngbehavior=hsa`).
96. **The ramp's codes with PD tied low.** The ramp at tt, ss_cold and ff_hot gives the
    same 128 codes as the run of commit 755380d before power-down, with bf_bias and
    bf_clk then schematics (compared sample by sample; only the pin voltage's last digit
    moved, at 113 / 0 / 10 samples). Largest |DNL| 0.2437 LSB at every corner, power
    12.18 mW at tt (12.15 before).
97. **regulation_settle at ff_hot 3.77 ns (4.47 before bf_bias and bf_clk were drawn).**
    The bias lines now carry the drawn generator's decoupling and wiring; the row stays
    missed (2.94 / 3.00 / 3.77 ns against 1 ns).

| figure (own rows unless named) | tt | ss_cold | ff_hot |
|---|---|---|---|
| pd_current: I(VDD) + I(VDDD) in power-down, CLK running (uA) | 4.14 | 3.88 | 5.05 |
| wake_time: PD falling to the bias within 1 % (us) | 2.91 | 3.19 | 2.31 |
| wake_decisions: wrong decisions at T16 in 20 cycles | 0 | 0 | 0 |
| clk_gate_s / clk_gate_e: narrowest pulse, PD bisected (ns) | | 4.997 / 5.022 | 4.997 / 4.999 |
| startup (locked): bias within 5 % after the supply ramp (us) | 0 | 0.577 | 0 |
| servo settle (ns) | 89.3 | 110.7 | 76.1 |

The hot run (`signoff run signoff/bf_hot.toml`, the drawn bias now listed there too):
noise 0.571 / 0.551 mV, offset 2.08 / 2.27 mV, kickback 0.077 / 0.101 mV, decision 0.736
/ 0.580 ns, recovery right with 12.6 / 6.0 mV, ro1/ro3 10.8 / 21.0 at ss_hot_low /
ff_rc_high.

98. **CI at 183 CPU-minutes (`.ci/run` on a clean clone of commit 2401e5d, 1794 s
    wall, alone on the machine; 236 for commit 799bc91 with other simulations beside
    it), against 180 and 145 at commit 7bb39f1.** The new parts' own runs account for
    about 13 (bf_bias 2.4, bf_clk 0.9, pd and wake about 5, clk_gate about 1.7, the
    wake fault about 3). The rest is in the old benches' longer runs: the whole-ADC
    ramp took 747-802 s a corner (715-741 s before) and the 18 model runs 73 CPU-minutes,
    196-367 s each (about 3 minutes each before),
    with more simulations than cores. The 53 CPU-minutes between the two CI runs are
    the machine's load (the same benches, identical values tables); the other 25 or so
    over 145 + 13 are not analysed yet (the drawn clock block's three flops toggle in
    every transient now, and its extracted netlist replaces four kit buffers), and no
    saving pays for them yet: open (pending, ci_cpu_budget).

## Noise at the bottom of the ladder (noise_taps)

The noise bench now holds a slice at T1, T16 and T31, each driven from its own input
source at its tap, and the own row noise_taps judges the worst of the three at every
corner of binflash and bf_hot.

99. **noise_taps 0.609 mV at ss_hot_low, at T1 (noise bench, extracted; T16 0.571, T31
    0.545 mV; ff_rc_high 0.580 at T1).** Cause: at T1 the tail node sits at 0.34 V
    (0.59 V at T16), where M7 (19.6/1) has 7.5 uS of output conductance (4.1 uS at T16)
    and carries 3.6 % less current. With the body effect on top (gm/Id 18.4 /V against
    18.9 /V at T16), the input device's gm fell 6.1 % (0.330 against 0.352 mS) and the
    gain from 3.40 to 3.18. Integrated output noise at T16 there (scratch .noise with
    per-device totals): shifter sinks MS5/MS6 32 %, fold sources 14 %, input pair 14 %,
    followers 12 %, cascodes 11 %, loads 9 %. Every share is referred through the gain,
    so the 6 % loss of gain shows as 6 % of noise.
100. **Tail shapes tried on scratch netlists (M7 and the replica's MR7 resized together,
    noise at ss_hot_low, tail current against 19.6/1).** With the current of T16 held,
    a tail without any slope would leave about 0.590 mV at T1, since the body effect
    stays. Two 39.2/1 in series lost 1.5 % from T16 to T1 and a 24.5/1 under a 98/1
    (self-cascode) 0.8 %, but against the L = 1 diode their current moved by 6-8 %
    from corner to corner. 23.6/1.5 lost 2.7 % and read 0.605 mV at T1; 38/3 moved
    +5.5 % at ss_cold and -7.9 % at ff_hot against tt.
101. **Attempt one, M7 28.56/2 (MR7 57.12/2): noise at T1 0.584 mV, recovery_margin 3.9 mV
    at ss_cold (scratch netlists).** Cause: the L = 2 mirror from the L = 1 diode gives
    3.6 % more current at ss_cold, and the recovery margin there falls about 1.5 mV for
    each percent of tail current (19.6/1 widened to 20.3/1 gave 1.9 mV). At 27.57/2,
    the current of 19.6/1 at ss_cold, recovery read 8.7 mV and the noise at T1 0.612 mV;
    at 28.1/2 0.596 mV and 6.3 mV, and offset, noise, kickback, decision, preamp_ac,
    reg_step, recovery, startup and headroom at tt / ss_cold / ff_hot and the whole hot
    run met every row that they met before. The longer tail moves the trade between the two rows: 19.6/1 sat at
    0.609 mV and 7.2 mV.
102. **The first layout at L = 2 shorted VSS to VBN (make extracted).** Cause: four
    fingers a half at L = 2 are 9.41 um wide against the input quad's 9.15 um of
    diffusion, under which M7 lies; its gate bar crossed the quad's inner dummy strips
    on their way down to the VSS track, and the script centred M7 on the quad's end
    coordinate, which includes the row's 0.27 um gap. Fix: M7 at L = 1.9, the longest
    that fits, centred on the quad's diffusion; the quad's inner dummy strips are tied
    to the outer ones by their bars only, and the outer ones run down over M7's outer
    VSS strips. bf_slice and bf_bias: SIGNOFF PASS.

Taken: M7 27.36/1.9 (nf = 8, 3.42 um fingers) and MR7 54.72/1.9 (nf = 16). At ss_hot_low
the tail loses 2.2 % from T16 to T1 and gm3 4.9 % (scratch operating point on the
extracted netlist). `signoff sim` on the extracted leaves: noise_taps 0.594 / 0.572 mV
(ss_hot_low / ff_rc_high), 0.522 / 0.439 / 0.528 mV (tt / ss_cold / ff_hot);
recovery_margin 6.0 mV at ss_cold and 12.4 / 6.2 mV at the hot crossings; node ratio
0.535-0.554, decision 1.76 ns at ss_cold, wake_time 3.70 us at ss_cold (3.19 before: the
31 tails' gates on VBN are 2.6 times larger), headroom with mismatch 121 mV at least.
Of the listed misses, regulation_settle reads 3.55 ns at ff_hot (3.77), fold_ro1_ro3
10.89 at ss_hot_low (10.8), fold_ratio_tt 1.54 (1.51) and gm1_gm3 1.36 at tt (1.33).
103. **CI at 231 CPU-minutes (`.ci/run` on a clean clone of commit f282ea8, 2357 s wall,
    alone on the machine; 183 for commit 2401e5d).** Its whole-ADC ramp took 963-1024 s a
    corner (747-802 s before). Run alone afterwards (`signoff sim` of the ramp at tt), the
    circuit of commit 1b62d8f took 747 s and this one 749 s, with 15590 and 15592 time
    points and the same 128 codes, so the rise is not in the tail change. Its cause is not
    analysed; open (pending, ci_cpu_budget).
