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

Both invocations of `make crossings`, run on 2026-12-22 on the circuit of the commit
that brings this file, with `-j 5` and `-j 2` in place of `-j $(nproc)` (they ran
beside the full run):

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
| power | mW | 9.669 | 11.74 | 14.33 | 15.36 | 9.185 | schematic |
| noise | mV rms | 0.6004 | 0.5103 | 0.4306 | 0.413 | 0.5684 | schematic |
| kickback | mV | 0.111 | 0.208 | 0.124 | 0.086 | 0.146 | schematic |
| kickback_stretch | mV | 0.111 | 0.208 | 0.124 | 0.086 | 0.146 | schematic |
| decision | ns | 0.6092 | 0.3923 | 0.6837 | 0.9338 | 0.4631 | schematic |
| preamp_gm | % | 0.4285 | 0.6145 | 0.3195 | 0.3799 | 0.4225 | schematic |
| preamp_ro | % | 20.34 | 15.78 | 13.96 | 19.69 | 13.7 | schematic |
| regulation_overshoot | % | 15.91 | 12.51 | 9.35 | 11.25 | 23.77 | schematic |
| regulation_settle | ns | 7.63 | 7.105 | 6.536 | 5.765 | 4.397 | schematic |
| startup | us | 1.203 | 0.1515 | 1.143 | 2.926 | 0.3789 | schematic |
| servo_overshoot | % | 5.54 | 5.753 | 2.904 | 2.745 | 8.192 | schematic |
| servo_settle | ns | 123.6 | 117.1 | 61.37 | 65.85 | 180.8 | schematic |
| node_ratio | V/V | 0.4762 | 0.5624 | 0.5448 | 0.5576 | 0.4612 | schematic |
| recovery | decisions | 0 | 0 | 0 | 0 | 0 | schematic |
| shifter_alpha | V/V | 0.8252 | 0.8287 | 0.8243 | 0.777 | 0.8386 | schematic |
| fold_ro1_ro3 | ratio | 9.519 | 14.61 | 22.33 | 14.39 | 19.33 | schematic |

The ramp took 1240 / 1218 / 1308 / 1275 / 1247 s a crossing, one core each but with
sixteen simulations sharing eight cores. The power row judges tt alone (the
specification states power at typical); at the crossings it is printed, not judged:
15.4 mW at ss_rc_low and 14.3 mW at ff_cold_high, where the low resistors raise the
beta multiplier's current.

## Mismatch, 10 samples

| row | unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | view |
|---|---|---|---|---|---|---|---|
| offset_sigma | mV | 2.582 (sigma of 10 samples) | 2.663 (sigma of 10 samples) | 2.239 (sigma of 10 samples) | 2.125 (sigma of 10 samples) | 2.652 (sigma of 10 samples) | schematic |
| headroom_margin | mV | 151.1 | 100.9 | 256.9 | 114.6 | 325 | schematic |
| headroom_margin_mismatch | mV | 96.53 .. 209 (10) | 49.9 .. 160 (10) | 253.6 .. 260.8 (10) | 75.47 .. 151.1 (10) | 292.6 .. 322.5 (10) | schematic |
| a_cm_sigma | V | 0.01479 (sigma of 10 samples) | 0.01275 (sigma of 10 samples) | 0.01968 (sigma of 10 samples) | 0.01958 (sigma of 10 samples) | 0.01371 (sigma of 10 samples) | schematic |

## What missed, and what was done

| crossing | row | figure | limit | what was done |
|---|---|---|---|---|
| every one | regulation_settle | 4.40-7.63 ns | <= 1 ns | as at the locked corners: pending after three recorded attempts |
| every one | shifter_alpha | 0.777-0.839 | >= 0.88 | as at the locked corners: pending |
| ss_hot_low | fold_ro1_ro3 | 9.52 | >= 15 | pending (crossings_fold_ro): M1's Vsd is 0.24 VDD, and at ss, 105 C its Vdsat leaves too little of it; also 14.61 at ff_hot_low and 14.39 at ss_rc_low |
| ss_hot_low | preamp_ro | 20.34 % | <= 20 % | pending (crossings_fold_ro): the same cause, ro1 / ro3 |
| ss_hot_low | noise | 0.6004 mV | <= 0.6 mV | pending (crossings_noise) |
| ff_rc_high | regulation_overshoot | 23.77 % | <= 20 % | pending (crossings_overshoot): the shifter's lag at ff, 105 C (design notes, item 39) |
| ff_hot_low | headroom_margin_mismatch | 49.9 mV, sample 7 of 10 | >= 50 mV | pending (crossings_headroom): the sinks MS5/MS6 at G5 near 0.2 V |
| ss_hot_low, ff_rc_high | recovery | 0 wrong decisions, but the output is 8.2 / 8.0 mV on the wrong side at the clock edge | 0 | met without margin; with the output pole in pending (bf_pre_targets) |

A first run of the same benches on commit c58c4d6 (servo tail 14 uA, the replica's
fingers wider than the drawn ones) missed more, and was mended before this run:

| crossing | row | figure on c58c4d6 | mend | figure now |
|---|---|---|---|---|
| ff_hot_low | headroom_margin | 21.7 mV (-19.4 mV with mismatch, 11 of 50 samples under 50 mV) | schematic and replica fingers as drawn (design notes, item 45); servo mirror 4/2 (item 46) | 100.9 mV (49.9 mV least with mismatch) |
| ss_hot_low | recovery | 1 wrong decision | as item 45 (node A's common mode back at its target) | 0 |
| ff_rc_high | servo_settle | 246.6 ns | servo tail four times the first (design notes, item 43) | 180.8 ns |
| ff_hot_low | node_ratio | 0.657 | as item 45 | 0.562 |
| ss_rc_low | preamp_ro | 20.17 % | as item 45 | 19.69 % |

The mended cases stay in `make crossings`, which runs them again; they are not CI
rows, since CI runs the three locked corners only.
