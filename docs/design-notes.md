# binflash design notes

Each design failure met on the way: what failed (bench, corner, figure), the cause,
the fix, and the run that showed the fix. "Scratch" runs are ngspice decks run by
hand outside the project's benches; all others are `signoff sim` runs of the
named bench on the schematic (no layout exists yet).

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
   signoff/pending and the attempts recorded in docs/design-review.md.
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
