# The FRC preamplifier against a resistor-loaded pair

The specification judges the regulated cascode against the usual flash preamplifier, a
resistor-loaded pair, on kickback and gain. We keep such a pair with the benches as a
reference circuit, bf_rpair (benches/compare/bf_rpair.spice), and run both
preamplifiers in the same fixture with `make compare`.

## The reference pair

bf_rpair has bf_pre's ports and drops into a copy of the slice (bf_rslice) in bf_pre's
place, with the same bf_latch behind it. It keeps what the two circuits can share:

- the input pair of bf_pre (M3/M4, 120/0.15 um, nf = 24) with its drains on the outputs;
- the tail of bf_pre (M7 on VBN from bf_bias), so the tail current is the same. A
  scratch schematic operating point read 31.0 / 22.8 / 43.2 uA (bf_pre) and 30.9 / 22.7 / 43.0 uA
  (bf_rpair) at tt / ss_cold / ff_hot, and gm3 within 0.5 %;
- res_high_po loads, a resistor to VDD (31.7 k) and one to VSS (71.3 k) on each side,
  which set R_L (21.9 k) and the output common mode (0.91 V at tt, as bf_pre gives the
  latch) independently;
- the drawn bf_pre's wire capacitances on the same ports, as estimated wire loads.

We sized R_L so that the pair's lowest gain over the three corners equals bf_pre's
(3.5). The latch's offset and noise, referred to the input, are set by that lowest gain,
so this is the gain a designer would hold equal. The pair reaches it at ff_hot, where
the resistors are low and ro3 falls to 15 k at Vds = 0.24 V; at tt and ss_cold its gain
is then higher than bf_pre's. A single resistor to VDD needs 57 k to bring the output to
0.9 V at this current and gives a gain of 8 with an 80 MHz pole (schematic, tt), too slow
for the slice, so it was not used.

## Fixture and figures

Both benches copy the kickback bench's fixture: the slice at T16 of the real ladder (ends
through 10 ohm, the other 30 taps loaded by gate stand-ins), its own bf_bias, VIN through
50 ohm, the clock through 50 ohm and a kit buffer, Q loaded by three kit inverters. Each
fixture is built twice, on the drawn ladder (0.8 pF MIM on each tap) and on a copy whose
units have no capacitor (benches/compare/bf_ladder_nocap.spice).

| figure | bench | how |
|---|---|---|
| kickback at T16 | compare_kick | VIN at T16 +- 1 LSB on alternate cycles; largest peak of v(T16) from the clock edge to the VIN step over edges 3..7, as in the kickback bench |
| kickback at VIN | compare_kick | the same at v(VIN), behind the 50 ohm source |
| decisions | compare_kick | Q checked after each of the five edges; a fixture with a wrong decision prints no kick |
| gain, bandwidth | compare_ac | .ac at the decision point (VIN = T16, CLK low, latch as load); v(OUTP, OUTN) / v(VIN, T16) at 10 kHz, and where it falls by 3 dB |
| supply current, output common mode | compare_ac | operating point, the preamplifier on its own supply source |

## Runs

`make compare`, run on 2026-12-22 on the circuit of commit 6561b43 (bf_pre with its
common-mode loop, bf_latch and bf_tap as committed there):

    signoff sim benches/compare.toml compare_kick compare_ac --corner tt,ss_cold,ff_hot -j 2 --out build/compare
    signoff sim benches/compare.toml compare_kick compare_ac --corner tt,ss_cold,ff_hot -j 2 --schematic --out build/compare/schematic

The tables are `python3 -m measure.compare_table` of each run, which reads the views from
the runs' own netlists. bf_rpair and the ladder without tap capacitors are hand-written
SPICE in both runs; signoff labels the first run "schematic" in its own table although
bf_pre, bf_latch and bf_tap are extracted there. Every fixture decided correctly on every
edge in both runs. The first run of the day, on commit c302eae (bf_pre before its
common-mode loop), gave the same kicks within 3 %, a bandwidth of 0.27-0.31 GHz and
166-177 uA.

### bf_pre, bf_latch and bf_tap extracted, as in CI

| figure | unit | tt bf_pre | tt bf_rpair | ss_cold bf_pre | ss_cold bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.115 | 1.53 | 0.074 | 1.18 | 0.181 | 1.85 |
| kickback at T16, no tap capacitor | mV | 0.331 | 4.37 | 0.23 | 3.54 | 0.46 | 4.96 |
| kickback at VIN, 50 ohm source | mV | 0.303 | 4.03 | 0.191 | 2.98 | 0.442 | 4.82 |
| differential gain, latch as load | V/V | 3.48 | 4.96 | 3.78 | 5.82 | 3.59 | 3.54 |
| -3 dB bandwidth | GHz | 0.285 | 0.121 | 0.252 | 0.0903 | 0.286 | 0.198 |
| gain x bandwidth | GHz | 0.991 | 0.599 | 0.951 | 0.525 | 1.03 | 0.703 |
| preamplifier supply current | uA | 181 | 56.4 | 181 | 46.3 | 199 | 70.3 |
| output common mode | V | 0.912 | 0.908 | 0.84 | 0.913 | 1.03 | 0.882 |

### All schematics

| figure | unit | tt bf_pre | tt bf_rpair | ss_cold bf_pre | ss_cold bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.094 | 1.65 | 0.056 | 1.23 | 0.196 | 1.99 |
| kickback at T16, no tap capacitor | mV | 0.225 | 4.04 | 0.142 | 3.14 | 0.44 | 4.63 |
| kickback at VIN, 50 ohm source | mV | 0.219 | 3.69 | 0.129 | 2.75 | 0.344 | 4.46 |
| differential gain, latch as load | V/V | 3.48 | 4.96 | 3.78 | 5.82 | 3.59 | 3.54 |
| -3 dB bandwidth | GHz | 0.356 | 0.126 | 0.314 | 0.0942 | 0.359 | 0.208 |
| gain x bandwidth | GHz | 1.24 | 0.626 | 1.19 | 0.548 | 1.29 | 0.737 |
| preamplifier supply current | uA | 181 | 56.4 | 181 | 46.3 | 199 | 70.3 |
| output common mode | V | 0.912 | 0.908 | 0.84 | 0.913 | 1.03 | 0.882 |

![kickback at T16, both preamplifiers](kick_compare_tt.png)

The tt kick runs of the first table, from the clock edge of edge 5 to the VIN step
(drawn by `make plots` from build/compare).

## What the regulated cascode buys

- Kickback. With the tap capacitor as drawn, bf_pre's kick at the tap is 10-16 times
  lower than the pair's (extracted), 10-22 times on schematics; at ff_hot, where both
  gains are 3.5, the ratio is 10. Without the capacitor the pair kicks the tap by
  3.5-5.0 mV, over the specification's 3 mV, while bf_pre stays at 0.23-0.46 mV, inside
  even the 1 mV stretch row. The kick at VIN, which no capacitor guards, is 11-16 times
  lower. The isolation is the preamplifier's own, not the MIM's.
- Bandwidth at equal lowest gain. bf_pre's output pole is 1.4-2.8 times higher
  (0.25-0.29 GHz extracted against 0.09-0.20 GHz), because the regulated node keeps M3's
  drain capacitance off the output and its gain holds within 3.48-3.78 over the corners,
  where the pair's spreads over 3.5-5.8.
- Gain. At this current and the latch's 0.9 V common mode the pair's gain is capped by
  ro3 at 0.24-0.42 V of Vds, not by headroom for R_L. bf_pre, as a low-gain wide-band
  transconductor (design review, R17), gives no more gain than the pair; its gain buys
  nothing here, its isolation and bandwidth do.
- Cost. bf_pre draws 181-199 uA against the pair's 46-70 uA: the fold sources (1.8 times
  the tail), the level shifters and their common-mode loop.

Not run: the pair's offset and noise, mismatch samples, the recovery case and a layout.
Its load-mismatch share of the offset (about 0.5 mV at the input) is a hand estimate from
the kit's mismatch coefficients.
