# binflash at the crossings of the ranges

The five crossings that the specification's ranges allow, beyond the three locked
corners (benches/crossings.toml):

| crossing | process | VDD, VDDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.71 V | 105 C | high |
| ff_hot_low | ff | 1.71 V | 105 C | low |
| ff_cold_high | ff | 1.89 V | -40 C | low |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 105 C | high |

## Runs

Both invocations of `make crossings`, run on 2026-12-22 on the circuit of commit
6561b43 (bf_pre with its followers in isolated p-wells and a local common-mode loop),
with `-j 8` and beside other runs:

    signoff sim benches/crossings.toml ramp noise kickback decision preamp_ac reg_step startup recovery \
        --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high --out build/crossings/once
    signoff sim benches/crossings.toml offset headroom \
        --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low,ff_rc_high --samples 10 --out build/crossings/samples

View: the extracted slice (bf_tap, bf_pre, bf_latch from their layouts, fingers merged
by `make extracted`), bf_bias and bf_clk as schematics; signoff labels such mixed runs
"schematic" in its table. The tables are `python3 -m measure.values_table` of each
run's spec/values.csv. Each bench once a crossing; offset and headroom with 10 fixed-seed
samples (offset_sigma is then a sigma of 10 samples, not of the locked row's 30).

## Each bench once

| row | unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | view |
|---|---|---|---|---|---|---|---|
| ramp_typical | LSB | 0.2437 | 0.2437 | 0.2373 | 0.2373 | 0.2437 | schematic |
| ramp_typical_codes | codes | 0 | 0 | 0 | 0 | 0 | schematic |
| ramp_corners | LSB | 0.2437 | 0.2437 | 0.2373 | 0.2373 | 0.2437 | schematic |
| ramp_corners_codes | codes | 0 | 0 | 0 | 0 | 0 | schematic |
| power | mW | 10.38 | 12.68 | 15.46 | 15.34 | 10.31 | schematic |
| model_agreement | LSB | 0.0168 | 0.0275 | 0.0339 | 0.0339 | 0 | schematic |
| noise | mV rms | 0.6351 | 0.5449 | 0.4364 | 0.4025 | 0.6255 | schematic |
| kickback | mV | 0.11 | 0.201 | 0.119 | 0.087 | 0.148 | schematic |
| kickback_stretch | mV | 0.11 | 0.201 | 0.119 | 0.087 | 0.148 | schematic |
| decision | ns | 0.6147 | 0.3958 | 0.6807 | 0.9455 | 0.4657 | schematic |
| preamp_gm | % | 0.2571 | 0.3455 | 0.1776 | 0.3007 | 0.2105 | schematic |
| preamp_ro | % | 11.45 | 8.179 | 6.613 | 14.98 | 6.115 | schematic |
| regulation_overshoot | % | 16.7 | 14.11 | 11.17 | 14.93 | 17.39 | schematic |
| regulation_settle | ns | 3.834 | 4.66 | 2.069 | 2.456 | 4.213 | schematic |
| startup | us | 1.383 | 0.3039 | 1.551 | 2.236 | 0.5792 | schematic |
| servo_overshoot | % | 3.405 | 3.977 | 2.288 | 2.451 | 4.482 | schematic |
| servo_settle | ns | 99.97 | 77.25 | 75 | 76.8 | 102 | schematic |
| node_ratio | V/V | 0.4434 | 0.5214 | 0.509 | 0.5364 | 0.43 | schematic |
| recovery | decisions | 1 | 0 | 0 | 0 | 1 | schematic |
| shifter_alpha | V/V | 0.9719 | 0.9749 | 0.9585 | 0.851 | 0.9799 | schematic |
| fold_ro1_ro3 | ratio | 9.826 | 13.87 | 21.72 | 14.59 | 18.96 | schematic |

The ramp took 1058 / 984 / 997 / 985 / 1018 s a crossing on one core each, with more
simulations than cores. The power row judges tt alone (the specification states power
at typical); at the crossings it is printed, not judged: 15.5 mW at ff_cold_high and
15.3 mW at ss_rc_low, where the low resistors raise the beta multiplier's current.

## Mismatch, 10 samples

| row | unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | view |
|---|---|---|---|---|---|---|---|
| offset_sigma | mV | 1.62 (sigma of 10 samples) | 1.557 (sigma of 10 samples) | 1.348 (sigma of 10 samples) | 1.352 (sigma of 10 samples) | 1.668 (sigma of 10 samples) | schematic |
| headroom_margin | mV | 143 | 104.3 | 257 | 114.1 | 325 | schematic |
| headroom_margin_mismatch | mV | 89.35 .. 198.1 (10) | 51.66 .. 162.1 (10) | 255.3 .. 260.1 (10) | 78.86 .. 131 (10) | 289.5 .. 325.3 (10) | schematic |
| a_cm_sigma | V | 0.01307 (sigma of 10 samples) | 0.01241 (sigma of 10 samples) | 0.01694 (sigma of 10 samples) | 0.01573 (sigma of 10 samples) | 0.01337 (sigma of 10 samples) | schematic |

## What missed, and what was done

| crossing | row | figure | limit | what was done |
|---|---|---|---|---|
| every one | regulation_settle | 2.07-4.66 ns | <= 1 ns | as at the locked corners: pending after four recorded attempts |
| ss_hot_low, ff_rc_high | recovery | 1 wrong decision each; the output 18.4 / 14.5 mV on the wrong side at the clock edge | 0 | judged in CI by bf_hot since, and pending there (bf_hot:spec:recovery, recovery_margin): the output pole and CF5/CF6 (design notes, items 52 and 67); 8.2 / 8.0 mV on the wrong side and right decisions before the common-mode loop |
| ss_hot_low, ff_rc_high | noise | 0.635 / 0.626 mV | <= 0.6 mV | judged in CI by bf_hot since, and pending there (bf_hot:spec:noise): the fold sources at 1.55 gm3 and the sinks' noise on G5/G6 without CGG (design notes, items 49 and 52); 0.600 / 0.568 mV before |
| ss_hot_low | fold_ro1_ro3 | 9.83 (13.87 at ff_hot_low, 14.59 at ss_rc_low) | >= 15 | judged in CI by bf_hot since, and pending there (bf_hot:spec:fold_ro1_ro3): M1's Vsd is 0.24 VDD, and at ss, 105 C its Vdsat leaves too little of it; preamp_ro stays at 11.5 % there (20.3 % before) |
| ss_rc_low | shifter_alpha | 0.851 | >= 0.88 | pending (crossings_alpha): not analysed yet; 0.777 before the common-mode loop |
| ff_hot_low | headroom_margin_mismatch | 51.7 mV least of 10 | >= 50 mV | met, with 1.7 mV to spare (49.9 mV before) |
| ff_rc_high | regulation_overshoot | 17.4 % | <= 20 % | met (23.8 % before the common-mode loop) |

The earlier runs (on commit c58c4d6, and on the circuit before the common-mode loop) and
the cases mended after them are in this file's history. Every case stays in
`make crossings`, which runs them again. ss_hot_low and ff_rc_high are CI rows since
(signoff/bf_hot.toml, the slice's binding rows with recovery, headroom with 10 samples,
alpha and ro1/ro3); the hot run of 2026-12-22 on commit a02a960 gave the same noise,
recovery and ro1/ro3 figures as
this table there. `make crossings` was not run again: the circuit is still that of
commit 6561b43, which this table records, since the fifth round on the preamplifier did
not land (design notes, items 54-70).
