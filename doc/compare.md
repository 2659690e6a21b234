# The FRC preamplifier against a resistor-loaded pair

The specification judges the regulated cascode against the usual flash preamplifier, a
resistor-loaded pair, on kickback and gain. We keep such a pair with the benches as a
reference circuit, bf_rpair (benches/compare/bf_rpair.spice), and run both
preamplifiers in the same fixture with `make compare`.

## The reference pair

bf_rpair has bf_pre's ports and drops into a copy of the slice (bf_rslice) in bf_pre's
place, with the same bf_latch behind it. It keeps what the two circuits can share:

- the input pair of bf_pre (M3/M4, 80/0.15 um, nf = 16) with its drains on the outputs;
- the tail of bf_pre (M7 19.6/1 on VBN from bf_bias), so the tail current is the same
  device's (37 uA at tt in bf_pre's preamp_ac operating point);
- res_high_po loads, a resistor to VDD (30 k) and one to VSS (82 k) on each side, which
  set R_L (22 k) and the output common mode (0.91 V at tt, as bf_pre gives the latch)
  independently;
- the drawn bf_pre's wire capacitances on the same ports, as estimated wire loads.

R_L was first sized so that the pair's lowest gain over the three corners equals
bf_pre's (3.5, with the first cut's 31 uA tail). The latch's offset and noise, referred to
the input, are set by that lowest gain, so this is the gain a designer would hold equal.
With the 37 uA tail of attempt seven (design notes, sixth round) R_L stays at 22 k and
the resistors were re-divided for the same output common mode; the lowest gains are again
nearly equal, 3.79 (bf_pre, tt) against 3.82 (the pair, ff_hot, where the resistors are
low and ro3 falls at Vds = 0.24 V). At tt and ss_cold the pair's gain is higher than
bf_pre's. A single resistor to VDD needs 57 k to bring the output to 0.9 V at the first
cut's current and gave a gain of 8 with an 80 MHz pole (schematic, tt), too slow for the
slice, so it was not used.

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

`make compare`, run on 2026-12-23 on the circuit of attempt seven (design notes, sixth
round: bf_pre with the 80/0.15 input pair and the 19.6/1 tail, bf_latch and bf_tap as
committed with it):

    signoff sim benches/compare.toml compare_kick compare_ac --corner tt,ss_cold,ff_hot -j 2 --out build/compare
    signoff sim benches/compare.toml compare_kick compare_ac --corner tt,ss_cold,ff_hot -j 2 --schematic --out build/compare/schematic

The tables are `python3 -m measure.compare_table` of each run, which reads the views from
the runs' own netlists. bf_rpair and the ladder without tap capacitors are hand-written
SPICE in both runs; signoff labels the first run "schematic" in its own table although
bf_pre, bf_latch and bf_tap are extracted there. Every fixture decided correctly on every
edge in both runs. The earlier tables, of the circuit of commit 6561b43, are in this
file's history.

### bf_pre, bf_latch and bf_tap extracted, as in CI

| figure | unit | tt bf_pre | tt bf_rpair | ss_cold bf_pre | ss_cold bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.081 | 1.33 | 0.053 | 1.07 | 0.118 | 1.56 |
| kickback at T16, no tap capacitor | mV | 0.243 | 3.92 | 0.17 | 3.31 | 0.331 | 4.3 |
| kickback at VIN, 50 ohm source | mV | 0.222 | 3.55 | 0.14 | 2.75 | 0.322 | 4.17 |
| differential gain, latch as load | V/V | 3.79 | 5.45 | 4.19 | 6.35 | 3.84 | 3.82 |
| -3 dB bandwidth | GHz | 0.294 | 0.16 | 0.259 | 0.118 | 0.299 | 0.265 |
| gain x bandwidth | GHz | 1.11 | 0.872 | 1.08 | 0.751 | 1.15 | 1.01 |
| preamplifier supply current | uA | 178 | 59.7 | 179 | 48 | 196 | 75.4 |
| output common mode | V | 0.86 | 0.913 | 0.807 | 0.934 | 0.95 | 0.875 |

### All schematics

| figure | unit | tt bf_pre | tt bf_rpair | ss_cold bf_pre | ss_cold bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.064 | 1.39 | 0.039 | 1.11 | 0.115 | 1.59 |
| kickback at T16, no tap capacitor | mV | 0.161 | 3.53 | 0.104 | 2.96 | 0.238 | 3.81 |
| kickback at VIN, 50 ohm source | mV | 0.159 | 3.34 | 0.095 | 2.59 | 0.243 | 3.87 |
| differential gain, latch as load | V/V | 3.8 | 5.45 | 4.19 | 6.35 | 3.84 | 3.82 |
| -3 dB bandwidth | GHz | 0.367 | 0.169 | 0.321 | 0.125 | 0.375 | 0.281 |
| gain x bandwidth | GHz | 1.39 | 0.923 | 1.35 | 0.792 | 1.44 | 1.07 |
| preamplifier supply current | uA | 178 | 59.7 | 179 | 48 | 196 | 75.4 |
| output common mode | V | 0.86 | 0.913 | 0.807 | 0.934 | 0.951 | 0.875 |

![kickback at T16, both preamplifiers](kick_compare_tt.png)

The tt kick runs of the first table, from the clock edge of edge 5 to the VIN step
(drawn by `make plots` from build/compare).

## What the regulated cascode buys

- Kickback. With the tap capacitor as drawn, bf_pre's kick at the tap is 13-20 times
  lower than the pair's (extracted), 14-28 times on schematics; at ff_hot, where both
  gains are 3.8, the ratio is 13. Without the capacitor the pair kicks the tap by
  3.3-4.3 mV, over the specification's 3 mV, while bf_pre stays at 0.17-0.33 mV, inside
  even the 1 mV stretch row. The kick at VIN, which no capacitor guards, is 13-20 times
  lower. The isolation is the preamplifier's own, not the MIM's.
- Bandwidth at equal lowest gain. bf_pre's output pole is 1.1-2.2 times higher
  (0.26-0.30 GHz extracted against 0.12-0.27 GHz), because the regulated node keeps M3's
  drain capacitance off the output, and its gain holds within 3.79-4.19 over the corners,
  where the pair's spreads over 3.8-6.4. It is still under half the 0.6 GHz that the
  architecture asks of it (pending, bf_pre_targets).
- Gain. At this current and the latch's 0.9 V common mode the pair's gain is capped by
  ro3 at 0.24-0.42 V of Vds, not by headroom for R_L. bf_pre, as a low-gain wide-band
  transconductor (design review, R17), gives no more gain than the pair; its gain buys
  nothing here, its isolation and bandwidth do.
- Cost. bf_pre draws 178-196 uA against the pair's 48-75 uA: the fold sources (1.5 times
  the tail), the level shifters and their common-mode loop.

Not run: the pair's offset and noise, mismatch samples, the recovery case and a layout.
Its load-mismatch share of the offset (about 0.5 mV at the input) is a hand estimate from
the kit's mismatch coefficients.
