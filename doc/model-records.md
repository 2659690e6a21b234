# Model records and the sine check

The model's slice parameters come from block simulations on the 31 extracted slices at
the run's corner (measure/slices.py). CI judges the model on a 2048-point ramp and one
near-Nyquist sine, five mismatch samples a corner. The two records here are longer, so
they run outside CI. Both ran on 2026-12-22 on the circuit of commit 6561b43 (bf_pre
with its local common-mode loop), at the three corners, with no mismatch. Their full tables (every code, every sample) are left
by make in build/model-long/table.md and build/sine-check/table.md.

## Sine through the transistors and the model

`make sine-check` runs 64 samples of a 48.4375 MHz sine (31/64 fs, 0.3168 V around
1.22 V, 0.99 of full scale) through the whole ADC on transistors (extracted slices, the
synthesised encoder as kit cells) and through the model on the same input and instants.
The ff_hot corner ran in `make sine-check JOBS=3`; tt and ss_cold, whose ngspice runs were
killed for want of memory while the crossings ran beside them, ran again in
`make sine-check JOBS=2 SINE_CORNERS=tt,ss_cold` (455 s).

| corner | codes that differ | largest difference | SNDR, transistors | SNDR, model | SNDR, ideal quantiser | model encoder check |
|---|---:|---:|---:|---:|---:|---:|
| tt | 4 of 64 | 1 LSB | 32.31 dB | 32.46 dB | 31.24 dB | 0 mismatches |
| ss_cold | 16 of 64 | 1 LSB | 28.60 dB | 30.36 dB | 31.24 dB | 0 mismatches |
| ff_hot | 10 of 64 | 1 LSB | 31.56 dB | 31.67 dB | 31.24 dB | 0 mismatches |

SNDR is from a four-parameter sine fit to the 64 codes. With so few samples the fit
scatters by about 1 dB around the ideal figure, which is why both read above the ideal
quantiser at tt. Every differing code sits where the sine is steep, one LSB from the
model's.

- The first cut lost 6 dB at tt and 11 dB at ss_cold against the ideal quantiser here
  (design review, R21). The transistors now lose nothing measurable at tt and ff_hot and
  2.6 dB at ss_cold.
- At ss_cold the model reads 1.8 dB better than the transistors. It leaves out memory
  from one sample to the next (the model file lists what it leaves out), and at ss_cold
  the preamplifier is slowest to recover, with its output still 10.7 mV on the wrong side
  at the clock edge in the recovery bench. Before the common-mode loop (commit f96f1ff)
  the same check read 29.76 dB on transistors and 30.79 dB on the model, a gap of 1.0 dB.
  We take 2 dB as the model's optimism for a near-Nyquist input at the slow corner; the
  locked SNDR rows, 29.78 dB least against 28 dB, keep no margin beyond it.

## Long ramp and SNDR against frequency

`make model-long` runs the model (no mismatch) on a 16384-point full-scale ramp for
DNL and INL, and on 4096-point coherent sines at eight frequencies up to Nyquist. The
run was `signoff sim benches/model_long.toml model_long --corner tt,ss_cold,ff_hot --samples 0 -j 3`,
530 s on three cores, beside other runs. INL is against the line through the end points of codes 1..30.

| corner | largest \|DNL\| | largest \|INL\| | missing codes | encoder check |
|---|---:|---:|---:|---:|
| tt | 0.030 LSB | 0.029 LSB | none | 0 mismatches |
| ss_cold | 0.017 LSB | 0.021 LSB | none | 0 mismatches |
| ff_hot | 0.022 LSB | 0.040 LSB | none | 0 mismatches |

SNDR of a 0.3168 V sine around 1.22 V, 4096 points:

| cycles | input (MHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---:|---:|---:|---:|---:|
| 17 | 0.415 | 31.64 | 31.67 | 31.57 |
| 293 | 7.153 | 31.64 | 31.72 | 31.60 |
| 587 | 14.331 | 31.67 | 31.72 | 31.63 |
| 877 | 21.411 | 31.66 | 31.63 | 31.66 |
| 1171 | 28.589 | 31.66 | 31.46 | 31.60 |
| 1463 | 35.718 | 31.60 | 31.30 | 31.58 |
| 1757 | 42.896 | 31.55 | 31.01 | 31.54 |
| 2047 | 49.976 | 31.47 | 30.80 | 31.48 |

The fall toward Nyquist at ss_cold (0.9 dB) comes with the largest sampling skew,
68 ps rms there against 40-43 ps at tt and ff_hot (datasheet, Timing). Before the
common-mode loop (commit f96f1ff) the same run read 57 ps and lost 0.4 dB. The architecture
estimates about 0.5 dB at 50 ps. No record failed. Not run: the
long records with mismatch samples, and the sine check with mismatch.
