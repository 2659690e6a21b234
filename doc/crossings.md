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

Both invocations of `make crossings`, run on 2026-12-23 on the circuit of attempt seven
(design notes, sixth round: the 19.6/1 tail, the 80/0.15 input pair, loads 2/1.6 and
CF5/CF6 4 x 4 um), with `-j 8`:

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
| power | mW | 10.17 | 12.38 | 15.02 | 15 | 10.11 | schematic |
| model_agreement | LSB | 0.0168 | 0.0275 | 0.0339 | 0.0339 | 0.0168 | schematic |
| noise | mV rms | 0.5696 | 0.4908 | 0.3822 | 0.3712 | 0.5495 | schematic |
| kickback | mV | 0.077 | 0.106 | 0.084 | 0.061 | 0.1 | schematic |
| kickback_stretch | mV | 0.077 | 0.106 | 0.084 | 0.061 | 0.1 | schematic |
| decision | ns | 0.7337 | 0.4734 | 0.8591 | 1.165 | 0.5735 | schematic |
| preamp_gm | % | 0.2845 | 0.3835 | 0.2131 | 0.3341 | 0.239 | schematic |
| preamp_ro | % | 10.35 | 7.329 | 5.968 | 13.31 | 5.502 | schematic |
| regulation_overshoot | % | 16.97 | 16.82 | 12.69 | 12.89 | 17.77 | schematic |
| regulation_settle | ns | 4.071 | 4.563 | 2.192 | 2.305 | 4.316 | schematic |
| startup | us | 1.422 | 0.2748 | 1.578 | 2.264 | 0.5503 | schematic |
| servo_overshoot | % | 2.784 | 3.572 | 1.875 | 1.937 | 3.809 | schematic |
| servo_settle | ns | 96.72 | 74.76 | 72.69 | 74.08 | 99.04 | schematic |
| node_ratio | V/V | 0.5144 | 0.593 | 0.6123 | 0.616 | 0.5138 | schematic |
| recovery | decisions | 0 | 0 | 0 | 0 | 0 | schematic |
| shifter_alpha | V/V | 0.973 | 0.9761 | 0.9597 | 0.8656 | 0.9805 | schematic |
| fold_ro1_ro3 | ratio | 10.92 | 15.53 | 24.71 | 16.35 | 21.23 | schematic |
| fold_ratio_tt | ratio | 1.526 | 1.493 | 1.504 | 1.519 | 1.52 | schematic |
| gm1_gm3 | ratio | 1.446 | 1.262 | 1.203 | 1.252 | 1.435 | schematic |
| shifter_tau | ns | 0.9483 | 0.8003 | 0.5664 | 0.612 | 0.9497 | schematic |
| noise_margin | mV rms | 0.5696 | 0.4908 | 0.3822 | 0.3712 | 0.5495 | schematic |
| power_budget | mW | 10.17 | 12.38 | 15.02 | 15 | 10.11 | schematic |
| recovery_margin | mV | 12.86 | 39.04 | 40.9 | 41.28 | 7.029 | schematic |

The ramp took 761 / 763 / 822 / 812 / 782 s a crossing on one core each, with more
simulations than cores. Rows that judge tt alone (power, power_budget, fold_ratio_tt,
gm1_gm3) and noise_margin, which binflash judges at tt, ss_cold and ff_hot, are printed
here, not judged: power 15.0 mW at ff_cold_high and ss_rc_low, where the low resistors
raise the beta multiplier's current.

## Mismatch, 10 samples

| row | unit | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high | view |
|---|---|---|---|---|---|---|---|
| offset_sigma | mV | 2.299 (sigma of 10 samples) | 2.26 (sigma of 10 samples) | 1.871 (sigma of 10 samples) | 1.856 (sigma of 10 samples) | 2.211 (sigma of 10 samples) | schematic |
| headroom_margin | mV | 210.4 | 184.8 | 240.7 | 120.1 | 299.4 | schematic |
| headroom_margin_mismatch | mV | 174.4 .. 217.9 (10) | 148.8 .. 237 (10) | 238 .. 244.9 (10) | 94.32 .. 139.7 (10) | 285.1 .. 304.1 (10) | schematic |
| a_cm_sigma | V | 0.009414 (sigma of 10 samples) | 0.008796 (sigma of 10 samples) | 0.01387 (sigma of 10 samples) | 0.01298 (sigma of 10 samples) | 0.009316 (sigma of 10 samples) | schematic |
| fold_ratio | ratio | 1.49 | 1.461 | 1.46 | 1.474 | 1.487 | schematic |
| fold_ratio_mismatch | ratio | 1.476 .. 1.521 (10) | 1.447 .. 1.489 (10) | 1.441 .. 1.502 (10) | 1.454 .. 1.514 (10) | 1.471 .. 1.518 (10) | schematic |

## What missed, and what was done

| crossing | row | figure | limit | what was done |
|---|---|---|---|---|
| every one | regulation_settle | 2.19-4.56 ns | <= 1 ns | as at the locked corners: pending after seven recorded attempts |
| ss_hot_low | fold_ro1_ro3 | 10.9 (15.5 at ff_hot_low, 16.4 at ss_rc_low) | >= 15 | judged in CI by bf_hot, and pending there (bf_hot:spec:fold_ro1_ro3): M1's Vsd at ss, 105 C; a lower node A target raised it to 12.4-13.7 but took alpha at ss_cold under 0.88 (design notes, item 74); preamp_ro stays at 10.4 % |
| ff_cold_high, ss_rc_low | node_ratio | 0.612 / 0.616 | <= 0.6 | pending (crossings_node_ratio): at low resistors the tails carry the most current while the cascodes' current stays at node A's target (design notes, item 75); 0.509 / 0.536 before attempt seven |
| ss_rc_low | shifter_alpha | 0.866 | >= 0.88 | pending (crossings_alpha): not analysed yet; 0.851 before attempt seven |
| every one | shifter_tau | 0.57-0.95 ns | <= 0.2 ns | as at the locked corners: pending after three recorded attempts |
| ss_hot_low, ff_rc_high | noise, recovery | 0.570 / 0.549 mV; right decisions, 12.9 / 7.0 mV | <= 0.6 mV; 0, >= 5 mV | met, and judged in CI by bf_hot (0.635 / 0.626 mV and one wrong decision each before attempt seven) |
| ff_rc_high | regulation_overshoot | 17.8 % | <= 20 % | met |

The earlier runs (on commits c58c4d6 and 6561b43, and on the circuit before the
common-mode loop) and the cases mended after them are in this file's history. Every case
stays in `make crossings`, which runs them again. ss_hot_low and ff_rc_high are CI rows
(signoff/bf_hot.toml); the hot run of 2026-12-23 on the same circuit gave the same noise,
recovery and ro1/ro3 figures as this table there.
