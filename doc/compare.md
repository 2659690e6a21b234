# The FRC preamplifier against a resistor-loaded pair

The specification judges the regulated cascode against the usual flash preamplifier, a
resistor-loaded pair, on kickback and gain. We keep such a pair with the benches as a
reference circuit, bf_rpair (benches/compare/bf_rpair.spice), and run both
preamplifiers in the same fixture with `make compare`.

## The reference pair

bf_rpair has bf_pre's ports and drops into a copy of the slice (bf_rslice) in bf_pre's
place, with the same bf_latch behind it. It keeps what the two circuits can share:

- the input pair of bf_pre (M3/M4, 80/0.15 um, nf = 16) with its drains on the outputs;
- the tail of bf_pre (M7 27.36/1.9 on VBN from bf_bias), so the tail current is the same
  device's (36 uA at tt in bf_pre's preamp_ac operating point);
- res_high_po loads, a resistor to VDD (30 k) and one to VSS (82 k) on each side, which
  set R_L (22 k) and the output common mode (0.91 V at tt, as bf_pre gives the latch)
  independently;
- the drawn bf_pre's wire capacitances on the same ports, as estimated wire loads.

R_L was first sized so that the pair's lowest gain over the three corners equals
bf_pre's (3.5, with the first cut's 31 uA tail). The latch's offset and noise, referred to
the input, are set by that lowest gain, so this is the gain a designer would hold equal.
With the 36 uA tail of the 27.36/1.9 device (design notes, item 102) R_L stays at 22 k,
with the resistors divided for the same output common mode; the lowest gains are again nearly equal, 3.70 (bf_pre, ff_hot)
against 3.86 (the pair, ff_hot, where the resistors are low and ro3 falls at Vds =
0.24 V). At tt and ss_cold the pair's gain is higher than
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

`make compare`, run on 2026-12-23 on the circuit of commit f282ea8 (bf_pre with the
80/0.15 input pair and the 27.36/1.9 tail, bf_rpair's tail alike), with six jobs:

    signoff sim benches/compare.toml compare_kick compare_ac --corner tt,ss_cold,ff_hot -j 6 --out build/compare
    signoff sim benches/compare.toml compare_kick compare_ac --corner tt,ss_cold,ff_hot -j 6 --schematic --out build/compare/schematic

The tables are `python3 -m measure.compare_table` of each run, which reads the views from
the runs' own netlists. bf_rpair and the ladder without tap capacitors are hand-written
SPICE in both runs; signoff labels the first run "schematic" in its own table although
bf_pre, bf_latch and bf_tap are extracted there. Every fixture decided correctly on every
edge in both runs. The earlier tables, of the circuit of commit 6561b43, are in this
file's history, and so are those of the 19.6/1 tail.

### bf_pre, bf_latch and bf_tap extracted, as in CI

| figure | unit | tt bf_pre | tt bf_rpair | ss_cold bf_pre | ss_cold bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.081 | 1.35 | 0.052 | 1.06 | 0.118 | 1.61 |
| kickback at T16, no tap capacitor | mV | 0.243 | 3.97 | 0.169 | 3.28 | 0.33 | 4.43 |
| kickback at VIN, 50 ohm source | mV | 0.221 | 3.6 | 0.138 | 2.73 | 0.321 | 4.29 |
| differential gain, latch as load | V/V | 3.71 | 5.42 | 4.31 | 6.41 | 3.7 | 3.86 |
| -3 dB bandwidth | GHz | 0.295 | 0.158 | 0.256 | 0.119 | 0.3 | 0.255 |
| gain x bandwidth | GHz | 1.09 | 0.858 | 1.1 | 0.761 | 1.11 | 0.984 |
| preamplifier supply current | uA | 178 | 59.2 | 179 | 48.3 | 195 | 74.1 |
| output common mode | V | 0.862 | 0.921 | 0.803 | 0.929 | 0.952 | 0.892 |

### All schematics

| figure | unit | tt bf_pre | tt bf_rpair | ss_cold bf_pre | ss_cold bf_rpair | ff_hot bf_pre | ff_hot bf_rpair |
|---|---|---:|---:|---:|---:|---:|---:|
| kickback at T16, tap capacitor as drawn | mV | 0.064 | 1.41 | 0.04 | 1.09 | 0.116 | 1.65 |
| kickback at T16, no tap capacitor | mV | 0.162 | 3.58 | 0.104 | 2.92 | 0.239 | 3.94 |
| kickback at VIN, 50 ohm source | mV | 0.159 | 3.38 | 0.094 | 2.55 | 0.244 | 3.99 |
| differential gain, latch as load | V/V | 3.72 | 5.42 | 4.31 | 6.42 | 3.71 | 3.85 |
| -3 dB bandwidth | GHz | 0.368 | 0.168 | 0.318 | 0.125 | 0.377 | 0.272 |
| gain x bandwidth | GHz | 1.37 | 0.911 | 1.37 | 0.805 | 1.4 | 1.05 |
| preamplifier supply current | uA | 178 | 59.3 | 179 | 48.3 | 196 | 74.2 |
| output common mode | V | 0.863 | 0.919 | 0.804 | 0.928 | 0.954 | 0.89 |

![kickback at T16, both preamplifiers](kick_compare_tt.png)

The tt kick runs of the first table, from the clock edge of edge 5 to the VIN step
(drawn by `make plots` from build/compare).

## What the regulated cascode buys

- Kickback. With the tap capacitor as drawn, bf_pre's kick at the tap is 14-20 times
  lower than the pair's (extracted), 14-27 times on schematics; at ff_hot, where both
  gains are about 3.8, the ratio is 14. Without the capacitor the pair kicks the tap by
  3.3-4.4 mV, over the specification's 3 mV, while bf_pre stays at 0.17-0.33 mV, inside
  even the 1 mV stretch row. The kick at VIN, which no capacitor guards, is 13-20 times
  lower. The isolation is the preamplifier's own, not the MIM's.
- Bandwidth at equal lowest gain. bf_pre's output pole is 1.2-2.2 times higher
  (0.26-0.30 GHz extracted against 0.12-0.26 GHz), because the regulated node keeps M3's
  drain capacitance off the output, and its gain holds within 3.70-4.31 over the corners,
  where the pair's spreads over 3.9-6.4. It is still under half the 0.6 GHz that the
  architecture asks of it (pending, bf_pre_targets).
- Gain. At this current and the latch's 0.9 V common mode the pair's gain is capped by
  ro3 at 0.24-0.42 V of Vds, not by headroom for R_L. bf_pre, as a low-gain wide-band
  transconductor (design review, R17), gives no more gain than the pair; its gain buys
  nothing here, its isolation and bandwidth do.
- Cost. bf_pre draws 178-195 uA against the pair's 48-74 uA: the fold sources (1.5 times
  the tail), the level shifters and their common-mode loop.

Not run: the pair's offset and noise, mismatch samples, the recovery case and a layout.
Its load-mismatch share of the offset (about 0.5 mV at the input) is a hand estimate from
the kit's mismatch coefficients.
