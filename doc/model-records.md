# Model records and the sine check

The model's slice parameters come from block simulations on the 31 extracted slices at
the run's corner (measure/slices.py). CI judges the model on a 2048-point ramp and one
near-Nyquist sine, five mismatch samples a corner. The two records here are longer, so
they run outside CI. Both ran on 2026-12-22 on the circuit of commit f96f1ff, at the
three corners, with no mismatch. Their full tables (every code, every sample) are left
by make in build/model-long/table.md and build/sine-check/table.md.

## Sine through the transistors and the model

`make sine-check` runs 64 samples of a 48.4375 MHz sine (31/64 fs, 0.3168 V around
1.22 V, 0.99 of full scale) through the whole ADC on transistors (extracted slices, the
synthesised encoder as kit cells) and through the model on the same input and instants.
The run was `signoff sim benches/sine.toml sine --corner tt,ss_cold,ff_hot --samples 0 -j 3`,
391 s on three cores.

| corner | codes that differ | largest difference | SNDR, transistors | SNDR, model | SNDR, ideal quantiser | model encoder check |
|---|---:|---:|---:|---:|---:|---:|
| tt | 8 of 64 | 1 LSB | 32.40 dB | 31.38 dB | 31.24 dB | 0 mismatches |
| ss_cold | 12 of 64 | 1 LSB | 29.76 dB | 30.79 dB | 31.24 dB | 0 mismatches |
| ff_hot | 10 of 64 | 1 LSB | 31.96 dB | 31.26 dB | 31.24 dB | 0 mismatches |

SNDR is from a four-parameter sine fit to the 64 codes. With so few samples the fit
scatters by about 1 dB around the ideal figure, which is why the transistors read above
the ideal quantiser at tt. Every differing code sits where the sine is steep, one LSB
from the model's.

- The first cut lost 6 dB at tt and 11 dB at ss_cold against the ideal quantiser here
  (design review, R21). The transistors now lose nothing measurable at tt and ff_hot and
  1.5 dB at ss_cold.
- At ss_cold the model reads 1.0 dB better than the transistors. It leaves out memory
  from one sample to the next (the model file lists what it leaves out), and at ss_cold
  the preamplifier is slowest to recover, with its output still 7.9 mV on the wrong side
  at the clock edge in the recovery bench. We take 1 dB as the model's optimism for a
  near-Nyquist input at the slow corner. The locked SNDR rows keep 2.6 dB of margin over
  that (30.6 dB least against 28 dB).

## Long ramp and SNDR against frequency

`make model-long` runs the model (no mismatch) on a 16384-point full-scale ramp for
DNL and INL, and on 4096-point coherent sines at eight frequencies up to Nyquist. The
run was `signoff sim benches/model_long.toml model_long --corner tt,ss_cold,ff_hot --samples 0 -j 3`,
246 s on three cores. INL is against the line through the end points of codes 1..30.

| corner | largest \|DNL\| | largest \|INL\| | missing codes | encoder check |
|---|---:|---:|---:|---:|
| tt | 0.038 LSB | 0.032 LSB | none | 0 mismatches |
| ss_cold | 0.017 LSB | 0.018 LSB | none | 0 mismatches |
| ff_hot | 0.015 LSB | 0.016 LSB | none | 0 mismatches |

SNDR of a 0.3168 V sine around 1.22 V, 4096 points:

| cycles | input (MHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---:|---:|---:|---:|---:|
| 17 | 0.415 | 31.63 | 31.67 | 31.60 |
| 293 | 7.153 | 31.65 | 31.72 | 31.63 |
| 587 | 14.331 | 31.68 | 31.76 | 31.65 |
| 877 | 21.411 | 31.68 | 31.72 | 31.67 |
| 1171 | 28.589 | 31.68 | 31.65 | 31.64 |
| 1463 | 35.718 | 31.67 | 31.60 | 31.60 |
| 1757 | 42.896 | 31.63 | 31.47 | 31.63 |
| 2047 | 49.976 | 31.61 | 31.33 | 31.57 |

The fall toward Nyquist at ss_cold (0.4 dB) comes with the largest sampling skew,
57 ps rms there against 37-40 ps at tt and ff_hot (datasheet, Timing). The architecture
estimates about 0.5 dB at 50 ps. No record failed. Not run: the
long records with mismatch samples, and the sine check with mismatch.
