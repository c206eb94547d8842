# Crossing corners

The sign-off runs three corners, each with a fixed pairing of supply, temperature, passives and
common mode. The corners here cross those pairings inside the specification's ranges: the supply
against the MOS corner and temperature, the skewed sf and fs MOS corners, the passives against the
MOS corner, and each end of the common-mode range against the opposite MOS corner. They are defined
in crossings/acarect_crossings.toml, which includes the sign-off configuration and so judges the same
rows against the same limits, but is kept out of signoff/ and is no part of the sign-off.

Where a corner crosses neither the passives nor the common mode, those follow the locked pairing:
ss with res and cap high and vcm 0.85 V, ff with res and cap low and vcm 1.0 V. The sf and fs corners
use typical passives and vcm 0.925 V. VRET is 0.8 V and the load 0.5 V at every corner.

`make crossings` builds the layout and runs seven benches at each corner with `signoff sim` and no
mismatch samples: sensor, dda and bias, the shortest bench of each block, and dc, wake, startup and
loop on the whole circuit. rect_core is simulated from its extracted layout (capacitance only,
build/gds/rect_core.gds), every other block from its schematic; the view column of each run table
lists the netlists that the run used. Rows with mismatch samples are not run. A row that the
configuration binds to other corners, such as the supply current at tt, is shown with its verdict
and not counted as a miss. A run that failed is marked as failed in its run table, with the reason,
and its rows read "no figure".

<!-- Generated below by python/acarect/crossings.py from the runs of `make crossings`; do not edit below. -->

## Summary

| corner | conditions | rows missed | rows without figure | runs failed |
|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -40 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| ss_hot | ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 5 | 0 | 0 |
| ff_hot_lv | ff, 1.71 V, 85 °C, res low, cap low, vcm 1 V, vret 0.8 V, vload 0.5 V | 4 | 0 | 0 |
| sf_cold | sf, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| sf_hot | sf, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 5 | 0 | 0 |
| fs_cold | fs, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| fs_hot | fs, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| ff_hot_rc_high | ff, 1.98 V, 85 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V | 6 | 0 | 0 |
| ss_cold_rc_low | ss, 1.71 V, -40 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| ss_cold_vcm_high | ss, 1.71 V, -40 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| ff_hot_vcm_low | ff, 1.98 V, 85 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 4 | 0 | 0 |

## Corners

### ss_cold_hv

ss, 1.98 V, -40 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.08426 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6564 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.27 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.239 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8193 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.6873 | V | ≥ 0.2 | met |
| dda_gain | dda | 112.3 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 79.49 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.01417 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0005595 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.0006737 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.03569 | nA | ≤ 20 | met |
| bias_wake | bias | 1.573 | us | ≤ 2 | met |
| pedestal | dc | 61.97 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 168.1 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 172.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1575 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1195 | %FS | ≤ 2 | met |
| slope_match | dc | -0.04957 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 230 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 234.9 | nA | ≥ 150 | met |
| wakeup_neg | wake | 6.789 | us | ≤ 20 | met |
| wake_no_source | wake | -231.1 … -210.5 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.6 … 2.201 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.629 … 4.855 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 6.789 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.007261 | nA | ≤ 20 | met |
| wakeup | wake | 4.629 … 4.855 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 44.33 … 46.11 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.1292 | nA | ≤ 200 | met |
| startup_no_source | startup | -63.46 | nA | ≥ -10 | missed |
| startup | startup | 7.611 | us | ≤ 20 | met |
| loop_op_error | loop | -0.1153 … -0.01422 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.576e-09 … 5.484e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 92.01 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 65.62 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 101.7 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.74 | deg | ≥ 50 | met |
| pm_main_pos | loop | 83.55 | deg | ≥ 50 | met |
| pm_main_neg | loop | 63.63 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 69.56 … 74.7 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.55 … 84.01 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ss_cold_hv --samples 0 --out build/crossings/sensor_ss_cold_hv` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ss_cold_hv --samples 0 --out build/crossings/dda_ss_cold_hv` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_cold_hv --samples 0 --out build/crossings/bias_ss_cold_hv` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ss_cold_hv --samples 0 --out build/crossings/dc_ss_cold_hv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ss_cold_hv --samples 0 --out build/crossings/wake_ss_cold_hv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ss_cold_hv --samples 0 --out build/crossings/startup_ss_cold_hv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ss_cold_hv --samples 0 --out build/crossings/loop_ss_cold_hv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### ss_hot

ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.01217 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5638 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.09465 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.019 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4458 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.5857 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.7 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 77.48 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.0213 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004622 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.002457 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.05383 | nA | ≤ 20 | met |
| bias_wake | bias | 1.396 | us | ≤ 2 | met |
| pedestal | dc | 76.84 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 162.5 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 160.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.2051 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1608 | %FS | ≤ 2 | met |
| slope_match | dc | -0.1062 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 239.4 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 237.7 | nA | ≥ 150 | met |
| wakeup_neg | wake | 10.59 | us | ≤ 20 | met |
| wake_no_source | wake | -151.9 … -81.96 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 2.175 … 2.75 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.336 … 4.943 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 10.59 | us | ≤ 10 | missed |
| powerdown_return_current | wake | 0.05681 | nA | ≤ 20 | met |
| wakeup | wake | 4.336 … 4.943 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 44.42 … 46.04 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.6899 | nA | ≤ 200 | met |
| startup_no_source | startup | -44.37 | nA | ≥ -10 | missed |
| startup | startup | 8.353 | us | ≤ 20 | met |
| loop_op_error | loop | -0.136 … -0.02139 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 5.224e-10 … 1.926e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 82.87 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 61.41 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 97.09 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 92.75 | deg | ≥ 50 | met |
| pm_main_pos | loop | 80.28 | deg | ≥ 50 | met |
| pm_main_neg | loop | 65.19 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 73.48 … 76.08 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.32 … 84.06 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ss_hot --samples 0 --out build/crossings/sensor_ss_hot` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ss_hot --samples 0 --out build/crossings/dda_ss_hot` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_hot --samples 0 --out build/crossings/bias_ss_hot` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ss_hot --samples 0 --out build/crossings/dc_ss_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ss_hot --samples 0 --out build/crossings/wake_ss_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ss_hot --samples 0 --out build/crossings/startup_ss_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ss_hot --samples 0 --out build/crossings/loop_ss_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### ff_hot_lv

ff, 1.71 V, 85 °C, res low, cap low, vcm 1 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.03889 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5603 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.0898 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.048 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4686 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.6071 | V | ≥ 0.2 | met |
| dda_gain | dda | 102.1 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 69.42 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.02101 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.003514 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.00307 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.0657 | nA | ≤ 20 | met |
| bias_wake | bias | 1.105 | us | ≤ 2 | met |
| pedestal | dc | 94.21 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 189 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 205.4 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.3722 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.2288 | %FS | ≤ 2 | met |
| slope_match | dc | -0.09059 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 283.2 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 299.6 | nA | ≥ 150 | met |
| wakeup_neg | wake | 8.087 | us | ≤ 20 | met |
| wake_no_source | wake | -100.8 … -95.55 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.999 … 2.072 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.623 … 5.561 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 8.087 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.1373 | nA | ≤ 20 | met |
| wakeup | wake | 4.623 … 5.561 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 44.53 … 46.7 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 19.8 | nA | ≤ 200 | met |
| startup_no_source | startup | -43.24 | nA | ≥ -10 | missed |
| startup | startup | 8.462 | us | ≤ 20 | met |
| loop_op_error | loop | -0.4118 … 0.09996 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 5.038e-09 … 3.707e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 72.51 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 54.56 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 93.75 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.89 | deg | ≥ 50 | met |
| pm_main_pos | loop | 72.22 | deg | ≥ 50 | met |
| pm_main_neg | loop | 59.07 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 71.6 … 76.14 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.25 … 83.89 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ff_hot_lv --samples 0 --out build/crossings/sensor_ff_hot_lv` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ff_hot_lv --samples 0 --out build/crossings/dda_ff_hot_lv` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_lv --samples 0 --out build/crossings/bias_ff_hot_lv` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ff_hot_lv --samples 0 --out build/crossings/dc_ff_hot_lv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ff_hot_lv --samples 0 --out build/crossings/wake_ff_hot_lv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ff_hot_lv --samples 0 --out build/crossings/startup_ff_hot_lv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ff_hot_lv --samples 0 --out build/crossings/loop_ff_hot_lv` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### sf_cold

sf, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.0938 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6918 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2451 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.011 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8493 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.3912 | V | ≥ 0.2 | met |
| dda_gain | dda | 102.8 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 74.52 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.0038 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0004764 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.03073 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.02637 | nA | ≤ 20 | met |
| bias_wake | bias | 1.235 | us | ≤ 2 | met |
| pedestal | dc | 68.4 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 184.5 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 215.3 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.227 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1898 | %FS | ≤ 2 | met |
| slope_match | dc | -0.06207 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 252.9 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 283.7 | nA | ≥ 150 | met |
| wakeup_neg | wake | 8.809 | us | ≤ 20 | met |
| wake_no_source | wake | -169.1 … -149.4 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.651 … 2.475 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.755 … 5.199 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 8.809 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.004712 | nA | ≤ 20 | met |
| wakeup | wake | 4.755 … 5.199 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 43.49 … 45.47 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.09867 | nA | ≤ 200 | met |
| startup_no_source | startup | -58.39 | nA | ≥ -10 | missed |
| startup | startup | 8.61 | us | ≤ 20 | met |
| loop_op_error | loop | -0.3039 … 0.01703 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.214e-09 … 1.401e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 86.82 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 64.07 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 100.2 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 89.35 | deg | ≥ 50 | met |
| pm_main_pos | loop | 78.7 | deg | ≥ 50 | met |
| pm_main_neg | loop | 60.39 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 68.39 … 74.63 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.31 … 83.87 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner sf_cold --samples 0 --out build/crossings/sensor_sf_cold` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner sf_cold --samples 0 --out build/crossings/dda_sf_cold` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner sf_cold --samples 0 --out build/crossings/bias_sf_cold` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner sf_cold --samples 0 --out build/crossings/dc_sf_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner sf_cold --samples 0 --out build/crossings/wake_sf_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner sf_cold --samples 0 --out build/crossings/startup_sf_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner sf_cold --samples 0 --out build/crossings/loop_sf_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### sf_hot

sf, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.01765 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6027 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.07561 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.061 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.486 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.5596 | V | ≥ 0.2 | met |
| dda_gain | dda | 102.5 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 73.98 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.02927 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004093 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.001297 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.07375 | nA | ≤ 20 | met |
| bias_wake | bias | 1.242 | us | ≤ 2 | met |
| pedestal | dc | 84.7 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 175.5 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 183.6 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.2891 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1451 | %FS | ≤ 2 | met |
| slope_match | dc | -0.1097 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 260.2 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 268.3 | nA | ≥ 150 | met |
| wakeup_neg | wake | 10.08 | us | ≤ 20 | met |
| wake_no_source | wake | -150.3 … -88.04 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 2.087 … 2.365 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.458 … 5.041 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 10.08 | us | ≤ 10 | missed |
| powerdown_return_current | wake | 0.1771 | nA | ≤ 20 | met |
| wakeup | wake | 4.458 … 5.041 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 44.57 … 46.43 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.4711 | nA | ≤ 200 | met |
| startup_no_source | startup | -40.07 | nA | ≥ -10 | missed |
| startup | startup | 10.15 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2972 … -0.002296 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 1.529e-09 … 4.676e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 78.7 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 58.57 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 96.34 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 91.74 | deg | ≥ 50 | met |
| pm_main_pos | loop | 77.11 | deg | ≥ 50 | met |
| pm_main_neg | loop | 62.46 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 72.93 … 76.05 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.56 … 84.04 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner sf_hot --samples 0 --out build/crossings/sensor_sf_hot` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner sf_hot --samples 0 --out build/crossings/dda_sf_hot` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner sf_hot --samples 0 --out build/crossings/bias_sf_hot` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner sf_hot --samples 0 --out build/crossings/dc_sf_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner sf_hot --samples 0 --out build/crossings/wake_sf_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner sf_hot --samples 0 --out build/crossings/startup_sf_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner sf_hot --samples 0 --out build/crossings/loop_sf_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### fs_cold

fs, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.1618 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.7143 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2819 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9569 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.7924 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.4632 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.3 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 73.63 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.02892 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.000476 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.01984 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.02629 | nA | ≤ 20 | met |
| bias_wake | bias | 1.238 | us | ≤ 2 | met |
| pedestal | dc | 54.7 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 199.6 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 195.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1546 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.122 | %FS | ≤ 2 | met |
| slope_match | dc | -0.04934 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 254.3 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 250.6 | nA | ≥ 150 | met |
| wakeup_neg | wake | 8.921 | us | ≤ 20 | met |
| wake_no_source | wake | -171.3 … -156.2 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.653 … 2.859 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.437 … 5.06 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 8.921 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.004074 | nA | ≤ 20 | met |
| wakeup | wake | 4.437 … 5.06 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 43.37 … 45.31 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.1094 | nA | ≤ 200 | met |
| startup_no_source | startup | -55.21 | nA | ≥ -10 | missed |
| startup | startup | 8.115 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2205 … 0.05341 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.465e-09 … 9.271e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 84.93 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 61.6 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 96.14 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 89.89 | deg | ≥ 50 | met |
| pm_main_pos | loop | 75.89 | deg | ≥ 50 | met |
| pm_main_neg | loop | 59.46 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 67.6 … 74.71 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 70.62 … 83.94 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner fs_cold --samples 0 --out build/crossings/sensor_fs_cold` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner fs_cold --samples 0 --out build/crossings/dda_fs_cold` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner fs_cold --samples 0 --out build/crossings/bias_fs_cold` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner fs_cold --samples 0 --out build/crossings/dc_fs_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner fs_cold --samples 0 --out build/crossings/wake_fs_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner fs_cold --samples 0 --out build/crossings/startup_fs_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner fs_cold --samples 0 --out build/crossings/loop_fs_cold` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### fs_hot

fs, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.0291 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.4795 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.1114 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.007 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.434 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.6333 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.3 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 73.2 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.01858 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004089 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.0008744 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.05151 | nA | ≤ 20 | met |
| bias_wake | bias | 1.249 | us | ≤ 2 | met |
| pedestal | dc | 91.45 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 164.2 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 167 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.3453 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.3043 | %FS | ≤ 2 | met |
| slope_match | dc | -0.08806 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 255.6 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 258.4 | nA | ≥ 150 | met |
| wakeup_neg | wake | 8.152 | us | ≤ 20 | met |
| wake_no_source | wake | -83.49 … -73.89 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.616 … 2.269 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.346 … 5.401 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 8.152 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.04476 | nA | ≤ 20 | met |
| wakeup | wake | 4.346 … 5.401 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 44.37 … 46.21 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 68.22 | nA | ≤ 200 | met |
| startup_no_source | startup | -44.06 | nA | ≥ -10 | missed |
| startup | startup | 8.149 | us | ≤ 20 | met |
| loop_op_error | loop | -0.223 … 0.04506 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 3.058e-10 … 4.255e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 77.11 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 57.33 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 94.58 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 92.07 | deg | ≥ 50 | met |
| pm_main_pos | loop | 75.52 | deg | ≥ 50 | met |
| pm_main_neg | loop | 61.84 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 72.56 … 76.18 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 70.62 … 84 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner fs_hot --samples 0 --out build/crossings/sensor_fs_hot` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner fs_hot --samples 0 --out build/crossings/dda_fs_hot` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner fs_hot --samples 0 --out build/crossings/bias_fs_hot` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner fs_hot --samples 0 --out build/crossings/dc_fs_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner fs_hot --samples 0 --out build/crossings/wake_fs_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner fs_hot --samples 0 --out build/crossings/startup_fs_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner fs_hot --samples 0 --out build/crossings/loop_fs_hot` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### ff_hot_rc_high

ff, 1.98 V, 85 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.03997 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5585 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.08974 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.318 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4665 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.8771 | V | ≥ 0.2 | met |
| dda_gain | dda | 103.5 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 77.98 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.01276 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004705 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02457 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.07778 | nA | ≤ 20 | met |
| bias_wake | bias | 1.584 | us | ≤ 2 | met |
| pedestal | dc | 94.57 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 138.3 | nA | ≥ 150 | missed |
| out_minus_2mv_above_min | dc | 148.5 | nA | ≥ 150 | missed |
| nonlinearity_pos | dc | 0.4261 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.2908 | %FS | ≤ 2 | met |
| slope_match | dc | -0.09917 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 232.8 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 243.1 | nA | ≥ 150 | met |
| wakeup_neg | wake | 6.769 | us | ≤ 20 | met |
| wake_no_source | wake | -150.6 … -136.9 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.447 … 2.439 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.894 … 5.677 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 6.769 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.134 | nA | ≤ 20 | met |
| wakeup | wake | 4.894 … 5.677 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 45.22 … 46.86 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 20.71 | nA | ≤ 200 | met |
| startup_no_source | startup | -47.51 | nA | ≥ -10 | missed |
| startup | startup | 7.79 | us | ≤ 20 | met |
| loop_op_error | loop | -0.3911 … 0.08842 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 3.146e-10 … 4.606e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 83.1 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 62.44 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 95.47 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 92.89 | deg | ≥ 50 | met |
| pm_main_pos | loop | 79.96 | deg | ≥ 50 | met |
| pm_main_neg | loop | 66.09 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 73.12 … 76.17 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 72.93 … 84.29 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ff_hot_rc_high --samples 0 --out build/crossings/sensor_ff_hot_rc_high` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ff_hot_rc_high --samples 0 --out build/crossings/dda_ff_hot_rc_high` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_rc_high --samples 0 --out build/crossings/bias_ff_hot_rc_high` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ff_hot_rc_high --samples 0 --out build/crossings/dc_ff_hot_rc_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ff_hot_rc_high --samples 0 --out build/crossings/wake_ff_hot_rc_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ff_hot_rc_high --samples 0 --out build/crossings/startup_ff_hot_rc_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ff_hot_rc_high --samples 0 --out build/crossings/loop_ff_hot_rc_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### ss_cold_rc_low

ss, 1.71 V, -40 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.08815 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6583 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2701 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9685 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8226 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.4172 | V | ≥ 0.2 | met |
| dda_gain | dda | 108.9 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 68.35 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.01246 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0004031 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02418 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.02633 | nA | ≤ 20 | met |
| bias_wake | bias | 1.102 | us | ≤ 2 | met |
| pedestal | dc | 61.84 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 250.7 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 247.7 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1898 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1289 | %FS | ≤ 2 | met |
| slope_match | dc | -0.05108 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 312.5 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 309.6 | nA | ≥ 150 | met |
| wakeup_neg | wake | 9.533 | us | ≤ 20 | met |
| wake_no_source | wake | -144.7 … -126.5 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.769 … 2.264 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.427 … 5.319 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 9.533 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.004726 | nA | ≤ 20 | met |
| wakeup | wake | 4.427 … 5.319 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 43.38 … 45.69 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.09885 | nA | ≤ 200 | met |
| startup_no_source | startup | -63.02 | nA | ≥ -10 | missed |
| startup | startup | 8.471 | us | ≤ 20 | met |
| loop_op_error | loop | -0.1309 … -0.01282 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 1.543e-10 … 2.569e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 80.61 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 58.64 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 99.17 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 88.4 | deg | ≥ 50 | met |
| pm_main_pos | loop | 72.98 | deg | ≥ 50 | met |
| pm_main_neg | loop | 55.78 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 67.18 … 74.61 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 68.84 … 83.62 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ss_cold_rc_low --samples 0 --out build/crossings/sensor_ss_cold_rc_low` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ss_cold_rc_low --samples 0 --out build/crossings/dda_ss_cold_rc_low` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_cold_rc_low --samples 0 --out build/crossings/bias_ss_cold_rc_low` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ss_cold_rc_low --samples 0 --out build/crossings/dc_ss_cold_rc_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ss_cold_rc_low --samples 0 --out build/crossings/wake_ss_cold_rc_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ss_cold_rc_low --samples 0 --out build/crossings/startup_ss_cold_rc_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ss_cold_rc_low --samples 0 --out build/crossings/loop_ss_cold_rc_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### ss_cold_vcm_high

ss, 1.71 V, -40 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.08815 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6583 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2701 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9685 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8226 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.4172 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.2 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 79.11 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.05881 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0005373 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02418 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.02633 | nA | ≤ 20 | met |
| bias_wake | bias | 1.39 | us | ≤ 2 | met |
| pedestal | dc | 61.02 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 168 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 173 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.163 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1248 | %FS | ≤ 2 | met |
| slope_match | dc | -0.06199 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 229.1 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 234.1 | nA | ≥ 150 | met |
| wakeup_neg | wake | 8.713 | us | ≤ 20 | met |
| wake_no_source | wake | -144.7 … -126.6 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.877 … 2.405 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 4.402 … 5.311 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 8.713 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.004726 | nA | ≤ 20 | met |
| wakeup | wake | 4.402 … 5.311 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 43.38 … 45.1 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.09885 | nA | ≤ 200 | met |
| startup_no_source | startup | -62.92 | nA | ≥ -10 | missed |
| startup | startup | 8.022 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2785 … 0.1167 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 1.652e-10 … 2.126e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 91.31 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 65.49 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 101.4 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.55 | deg | ≥ 50 | met |
| pm_main_pos | loop | 82.94 | deg | ≥ 50 | met |
| pm_main_neg | loop | 63.29 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 69.26 … 74.66 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.32 … 83.98 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ss_cold_vcm_high --samples 0 --out build/crossings/sensor_ss_cold_vcm_high` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ss_cold_vcm_high --samples 0 --out build/crossings/dda_ss_cold_vcm_high` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_cold_vcm_high --samples 0 --out build/crossings/bias_ss_cold_vcm_high` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ss_cold_vcm_high --samples 0 --out build/crossings/dc_ss_cold_vcm_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ss_cold_vcm_high --samples 0 --out build/crossings/wake_ss_cold_vcm_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ss_cold_vcm_high --samples 0 --out build/crossings/startup_ss_cold_vcm_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ss_cold_vcm_high --samples 0 --out build/crossings/loop_ss_cold_vcm_high` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |

### ff_hot_vcm_low

ff, 1.98 V, 85 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.03997 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5585 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.08974 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.318 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4665 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.8771 | V | ≥ 0.2 | met |
| dda_gain | dda | 103.5 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 69.72 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.07189 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.003534 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02457 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.07778 | nA | ≤ 20 | met |
| bias_wake | bias | 1.275 | us | ≤ 2 | met |
| pedestal | dc | 95.61 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 187.9 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 204.3 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.3751 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.2306 | %FS | ≤ 2 | met |
| slope_match | dc | -0.08151 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 283.5 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 299.9 | nA | ≥ 150 | met |
| wakeup_neg | wake | 8.015 | us | ≤ 20 | met |
| wake_no_source | wake | -138.2 … -137 (3 values) | nA | ≥ -10 | missed |
| wake_peak | wake | 1.918 … 2.281 (3 values) |  | ≤ 1.1 | missed |
| wake_fast_pos | wake | 5.215 … 6.026 (2 values) | us | ≤ 10 | met |
| wake_fast_neg | wake | 8.015 | us | ≤ 10 | met |
| powerdown_return_current | wake | 0.134 | nA | ≤ 20 | met |
| wakeup | wake | 5.215 … 6.026 (2 values) | us | ≤ 20 | met |
| supply_current | wake | 45.22 … 47.42 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 20.71 | nA | ≤ 200 | met |
| startup_no_source | startup | -47.51 | nA | ≥ -10 | missed |
| startup | startup | 8.012 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2116 … -0.07171 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.041e-09 … 1.506e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 72.92 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 54.78 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 93.92 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 91.02 | deg | ≥ 50 | met |
| pm_main_pos | loop | 72.61 | deg | ≥ 50 | met |
| pm_main_neg | loop | 59.35 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 71.9 … 76.15 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 71.4 … 83.93 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ff_hot_vcm_low --samples 0 --out build/crossings/sensor_ff_hot_vcm_low` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ff_hot_vcm_low --samples 0 --out build/crossings/dda_ff_hot_vcm_low` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_vcm_low --samples 0 --out build/crossings/bias_ff_hot_vcm_low` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ff_hot_vcm_low --samples 0 --out build/crossings/dc_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ff_hot_vcm_low --samples 0 --out build/crossings/wake_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ff_hot_vcm_low --samples 0 --out build/crossings/startup_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ff_hot_vcm_low --samples 0 --out build/crossings/loop_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
