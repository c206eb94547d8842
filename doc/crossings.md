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
| ss_cold_hv | ss, 1.98 V, -40 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| ss_hot | ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| ff_hot_lv | ff, 1.71 V, 85 °C, res low, cap low, vcm 1 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| sf_cold | sf, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| sf_hot | sf, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| fs_cold | fs, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| fs_hot | fs, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| ff_hot_rc_high | ff, 1.98 V, 85 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V | 4 | 0 | 0 |
| ss_cold_rc_low | ss, 1.71 V, -40 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| ss_cold_vcm_high | ss, 1.71 V, -40 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |
| ff_hot_vcm_low | ff, 1.98 V, 85 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 2 | 0 | 0 |

## Corners

### ss_cold_hv

ss, 1.98 V, -40 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| sensor_p_ratio | sensor | 0.08426 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6565 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.27 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.239 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8193 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.6873 | V | ≥ 0.2 | met |
| dda_gain | dda | 112.3 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 79.56 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.0142 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0005595 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.0006034 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.02162 | nA | ≤ 20 | met |
| bias_wake | bias | 0.8362 | us | ≤ 2 | met |
| pedestal | dc | 61.97 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 168.1 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 172.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1576 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1195 | %FS | ≤ 2 | met |
| slope_match | dc | -0.04928 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 230 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 234.9 | nA | ≥ 150 | met |
| wakeup_neg | wake | 15.14 | us | ≤ 20 | met |
| wake_no_source | wake | -75.57 … -73.28 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.00726 | nA | ≤ 20 | met |
| wakeup | wake | 9.43 | us | ≤ 20 | met |
| supply_current | wake | 43.54 … 45.32 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.08394 | nA | ≤ 200 | met |
| startup_no_source | startup | -72.73 | nA | ≥ -10 | missed |
| startup | startup | 7.592 | us | ≤ 20 | met |
| loop_op_error | loop | -0.1153 … -0.01424 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 6.341e-09 … 5.808e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 92.09 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 65.67 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 101.6 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.86 | deg | ≥ 50 | met |
| pm_main_pos | loop | 83.73 | deg | ≥ 50 | met |
| pm_main_neg | loop | 63.75 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 69.6 … 74.86 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 68.34 … 83.65 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.01216 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5162 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.09529 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.019 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4458 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.5857 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.7 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 77.53 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.02132 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004622 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.002457 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.03751 | nA | ≤ 20 | met |
| bias_wake | bias | 0.7523 | us | ≤ 2 | met |
| pedestal | dc | 76.86 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 162.5 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 160.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.2051 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1608 | %FS | ≤ 2 | met |
| slope_match | dc | -0.1061 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 239.4 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 237.8 | nA | ≥ 150 | met |
| wakeup_neg | wake | 13.4 | us | ≤ 20 | met |
| wake_no_source | wake | -70.86 … -59.09 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.05682 | nA | ≤ 20 | met |
| wakeup | wake | 6.888 | us | ≤ 20 | met |
| supply_current | wake | 43.63 … 45.25 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.6435 | nA | ≤ 200 | met |
| startup_no_source | startup | -50.47 | nA | ≥ -10 | missed |
| startup | startup | 8.358 | us | ≤ 20 | met |
| loop_op_error | loop | -0.136 … -0.02141 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 3.313e-09 … 8.327e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 83 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 61.41 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 97.03 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 92.84 | deg | ≥ 50 | met |
| pm_main_pos | loop | 80.38 | deg | ≥ 50 | met |
| pm_main_neg | loop | 65.31 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 73.51 … 76.22 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 68.7 … 83.77 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.03872 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.567 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.1167 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.043 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4682 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.6072 | V | ≥ 0.2 | met |
| dda_gain | dda | 102.1 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 69.46 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.02112 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.003514 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.00293 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.04529 | nA | ≤ 20 | met |
| bias_wake | bias | 0.6886 | us | ≤ 2 | met |
| pedestal | dc | 94.25 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 189 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 205.4 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.3721 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.2288 | %FS | ≤ 2 | met |
| slope_match | dc | -0.09082 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 283.3 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 299.6 | nA | ≥ 150 | met |
| wakeup_neg | wake | 11.87 | us | ≤ 20 | met |
| wake_no_source | wake | -72.61 … -45.84 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.1373 | nA | ≤ 20 | met |
| wakeup | wake | 5.942 | us | ≤ 20 | met |
| supply_current | wake | 43.73 … 45.9 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 19.75 | nA | ≤ 200 | met |
| startup_no_source | startup | -42.21 | nA | ≥ -10 | missed |
| startup | startup | 8.446 | us | ≤ 20 | met |
| loop_op_error | loop | -0.4119 … 0.1 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 1.273e-09 … 5.157e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 72.61 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 54.35 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 93.69 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.97 | deg | ≥ 50 | met |
| pm_main_pos | loop | 72.36 | deg | ≥ 50 | met |
| pm_main_neg | loop | 59.01 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 71.76 … 76.25 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 67.64 … 83.6 (3 values) | deg | ≥ 50 | met |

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
| sensor_n_ratio | sensor | 0.6919 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2451 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.011 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8493 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.3912 | V | ≥ 0.2 | met |
| dda_gain | dda | 102.8 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 74.55 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.003689 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0004764 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.03073 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.0159 | nA | ≤ 20 | met |
| bias_wake | bias | 0.7695 | us | ≤ 2 | met |
| pedestal | dc | 68.39 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 184.6 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 215.2 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.2267 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.189 | %FS | ≤ 2 | met |
| slope_match | dc | -0.06251 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 252.9 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 283.6 | nA | ≥ 150 | met |
| wakeup_neg | wake | 14.54 | us | ≤ 20 | met |
| wake_no_source | wake | -76.19 … -73.44 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.004712 | nA | ≤ 20 | met |
| wakeup | wake | 10.55 | us | ≤ 20 | met |
| supply_current | wake | 42.71 … 44.69 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.06519 | nA | ≤ 200 | met |
| startup_no_source | startup | -71.99 | nA | ≥ -10 | missed |
| startup | startup | 8.563 | us | ≤ 20 | met |
| loop_op_error | loop | -0.3041 … 0.01703 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.989e-09 … 4.852e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 86.92 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 64.02 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 100.2 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 89.45 | deg | ≥ 50 | met |
| pm_main_pos | loop | 78.84 | deg | ≥ 50 | met |
| pm_main_neg | loop | 60.37 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 68.49 … 74.77 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 67.3 … 83.48 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.01764 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5932 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.07574 | V | ≥ 0.1 | missed |
| sensor_n_source | sensor | 1.061 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4859 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.5596 | V | ≥ 0.2 | met |
| dda_gain | dda | 102.5 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 74 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.02916 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004093 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.001297 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.04969 | nA | ≤ 20 | met |
| bias_wake | bias | 0.7071 | us | ≤ 2 | met |
| pedestal | dc | 84.75 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 175.5 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 183.6 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.2889 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1451 | %FS | ≤ 2 | met |
| slope_match | dc | -0.1098 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 260.2 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 268.4 | nA | ≥ 150 | met |
| wakeup_neg | wake | 12.75 | us | ≤ 20 | met |
| wake_no_source | wake | -79.2 … -75.92 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.1771 | nA | ≤ 20 | met |
| wakeup | wake | 7.502 | us | ≤ 20 | met |
| supply_current | wake | 43.77 … 45.63 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.4148 | nA | ≤ 200 | met |
| startup_no_source | startup | -40.45 | nA | ≥ -10 | missed |
| startup | startup | 10.19 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2974 … -0.002258 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 1.844e-09 … 6.626e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 78.83 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 58.42 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 96.28 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 91.82 | deg | ≥ 50 | met |
| pm_main_pos | loop | 77.21 | deg | ≥ 50 | met |
| pm_main_neg | loop | 62.46 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 73.04 … 76.17 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 68.37 … 83.74 (3 values) | deg | ≥ 50 | met |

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
| sensor_n_ratio | sensor | 0.7095 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2819 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9569 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.7924 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.4632 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.3 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 73.73 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.02883 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.000476 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.01984 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.01589 | nA | ≤ 20 | met |
| bias_wake | bias | 0.7819 | us | ≤ 2 | met |
| pedestal | dc | 54.71 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 199.6 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 195.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1547 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1221 | %FS | ≤ 2 | met |
| slope_match | dc | -0.04919 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 254.3 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 250.6 | nA | ≥ 150 | met |
| wakeup_neg | wake | 15.16 | us | ≤ 20 | met |
| wake_no_source | wake | -72.81 … -68.13 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.004072 | nA | ≤ 20 | met |
| wakeup | wake | 8.547 | us | ≤ 20 | met |
| supply_current | wake | 42.59 … 44.53 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.07501 | nA | ≤ 200 | met |
| startup_no_source | startup | -63.77 | nA | ≥ -10 | missed |
| startup | startup | 8.119 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2204 … 0.05337 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 5.114e-10 … 3.822e-07 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 85.02 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 61.56 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 96.06 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.01 | deg | ≥ 50 | met |
| pm_main_pos | loop | 76.1 | deg | ≥ 50 | met |
| pm_main_neg | loop | 59.52 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 67.63 … 74.85 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 67.15 … 83.59 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.02899 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.3655 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.1787 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9908 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4336 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.6334 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.3 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 73.28 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.01849 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004089 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.0007136 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.03613 | nA | ≤ 20 | met |
| bias_wake | bias | 0.7194 | us | ≤ 2 | met |
| pedestal | dc | 91.46 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 164.2 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 167 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.3453 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.3043 | %FS | ≤ 2 | met |
| slope_match | dc | -0.08787 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 255.6 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 258.5 | nA | ≥ 150 | met |
| wakeup_neg | wake | 13.03 | us | ≤ 20 | met |
| wake_no_source | wake | -64.84 … -52.88 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.04476 | nA | ≤ 20 | met |
| wakeup | wake | 5.401 | us | ≤ 20 | met |
| supply_current | wake | 43.58 … 45.42 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 68.17 | nA | ≤ 200 | met |
| startup_no_source | startup | -56.47 | nA | ≥ -10 | missed |
| startup | startup | 8.136 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2228 … 0.045 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.866e-09 … 7.344e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 77.27 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 57.24 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 94.52 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 92.15 | deg | ≥ 50 | met |
| pm_main_pos | loop | 75.67 | deg | ≥ 50 | met |
| pm_main_neg | loop | 61.91 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 72.62 … 76.3 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 67.75 … 83.72 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.03979 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5654 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.1166 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.313 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4661 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.8772 | V | ≥ 0.2 | met |
| dda_gain | dda | 103.5 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 78.01 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.01287 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.004705 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02447 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.0533 | nA | ≤ 20 | met |
| bias_wake | bias | 0.6917 | us | ≤ 2 | met |
| pedestal | dc | 94.61 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 138.3 | nA | ≥ 150 | missed |
| out_minus_2mv_above_min | dc | 148.5 | nA | ≥ 150 | missed |
| nonlinearity_pos | dc | 0.4259 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.2908 | %FS | ≤ 2 | met |
| slope_match | dc | -0.09938 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 232.9 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 243.1 | nA | ≥ 150 | met |
| wakeup_neg | wake | 5.263 | us | ≤ 20 | met |
| wake_no_source | wake | -69.3 … -45.73 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.134 | nA | ≤ 20 | met |
| wakeup | wake | 4.992 | us | ≤ 20 | met |
| supply_current | wake | 44.41 … 46.05 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 20.65 | nA | ≤ 200 | met |
| startup_no_source | startup | -47.42 | nA | ≥ -10 | missed |
| startup | startup | 7.751 | us | ≤ 20 | met |
| loop_op_error | loop | -0.3912 … 0.08848 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 8.202e-09 … 1.026e-05 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 83.21 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 62.39 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 95.43 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 92.95 | deg | ≥ 50 | met |
| pm_main_pos | loop | 80.02 | deg | ≥ 50 | met |
| pm_main_neg | loop | 66.15 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 73.18 … 76.29 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 69.96 … 84.01 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.08814 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6584 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2701 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9685 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8226 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.4172 | V | ≥ 0.2 | met |
| dda_gain | dda | 108.9 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 68.45 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.01248 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0004031 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02418 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.01585 | nA | ≤ 20 | met |
| bias_wake | bias | 0.8332 | us | ≤ 2 | met |
| pedestal | dc | 61.85 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 250.5 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 248.9 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1886 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1378 | %FS | ≤ 2 | met |
| slope_match | dc | -0.04945 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 312.4 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 310.7 | nA | ≥ 150 | met |
| wakeup_neg | wake | 14.22 | us | ≤ 20 | met |
| wake_no_source | wake | -71.67 … -69.82 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.004726 | nA | ≤ 20 | met |
| wakeup | wake | 9.718 | us | ≤ 20 | met |
| supply_current | wake | 42.6 … 44.91 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.06416 | nA | ≤ 200 | met |
| startup_no_source | startup | -69.18 | nA | ≥ -10 | missed |
| startup | startup | 8.414 | us | ≤ 20 | met |
| loop_op_error | loop | -0.1308 … -0.01285 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 6.768e-10 … 4.002e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 80.7 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 58.47 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 99.08 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 88.55 | deg | ≥ 50 | met |
| pm_main_pos | loop | 73.21 | deg | ≥ 50 | met |
| pm_main_neg | loop | 55.75 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 67.25 … 74.75 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 65.2 … 83.22 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.08814 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.6584 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.2701 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 0.9685 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.8226 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.4172 | V | ≥ 0.2 | met |
| dda_gain | dda | 109.2 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 79.18 | deg | ≥ 50 | met |
| dda_op_error | dda | 0.0587 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.0005373 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02418 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.01585 | nA | ≤ 20 | met |
| bias_wake | bias | 0.8332 | us | ≤ 2 | met |
| pedestal | dc | 61.02 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 168 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 173 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.1631 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.1249 | %FS | ≤ 2 | met |
| slope_match | dc | -0.06187 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 229.1 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 234.1 | nA | ≥ 150 | met |
| wakeup_neg | wake | 14.77 | us | ≤ 20 | met |
| wake_no_source | wake | -71.65 … -69.81 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.004726 | nA | ≤ 20 | met |
| wakeup | wake | 9.985 | us | ≤ 20 | met |
| supply_current | wake | 42.6 … 44.32 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 0.06527 | nA | ≤ 200 | met |
| startup_no_source | startup | -69.18 | nA | ≥ -10 | missed |
| startup | startup | 7.979 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2784 … 0.1167 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 9.515e-10 … 5.994e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 91.37 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 65.53 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 101.3 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 90.68 | deg | ≥ 50 | met |
| pm_main_pos | loop | 83.11 | deg | ≥ 50 | met |
| pm_main_neg | loop | 63.4 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 69.3 … 74.82 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 68.05 … 83.61 (3 values) | deg | ≥ 50 | met |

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
| sensor_p_ratio | sensor | 0.03979 | % | ≤ 0.5 | met |
| sensor_n_ratio | sensor | 0.5654 | % | ≤ 1 | met |
| sensor_n_follower | sensor | 0.1166 | V | ≥ 0.1 | met |
| sensor_n_source | sensor | 1.313 | V | ≥ 0.2 | met |
| sensor_p_follower | sensor | 0.4661 | V | ≥ 0.1 | met |
| sensor_p_sink | sensor | 0.8772 | V | ≥ 0.2 | met |
| dda_gain | dda | 103.5 | dB | ≥ 80 | met |
| dda_phase_margin | dda | 69.75 | deg | ≥ 50 | met |
| dda_op_error | dda | -0.07184 | mV | ≥ -0.5 and ≤ 0.5 | met |
| dda_op_follower | dda | 0.003534 | % | ≥ -20 and ≤ 20 | met |
| bias_spread | bias | 0.02447 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.0533 | nA | ≤ 20 | met |
| bias_wake | bias | 0.6917 | us | ≤ 2 | met |
| pedestal | dc | 95.65 | nA | ≥ 0 and ≤ 100 | met |
| out_plus_2mv_above_min | dc | 188 | nA | ≥ 150 | met |
| out_minus_2mv_above_min | dc | 204.3 | nA | ≥ 150 | met |
| nonlinearity_pos | dc | 0.375 | %FS | ≤ 2 | met |
| nonlinearity_neg | dc | 0.2306 | %FS | ≤ 2 | met |
| slope_match | dc | -0.08177 | % | ≥ -1.5 and ≤ 1.5 | met |
| out_plus_2mv | dc | 283.6 | nA | ≥ 150 | met |
| out_minus_2mv | dc | 300 | nA | ≥ 150 | met |
| wakeup_neg | wake | 6.506 | us | ≤ 20 | met |
| wake_no_source | wake | -69.3 … -45.73 (2 values) | nA | ≥ -10 | missed |
| powerdown_return_current | wake | 0.134 | nA | ≤ 20 | met |
| wakeup | wake | 6.094 | us | ≤ 20 | met |
| supply_current | wake | 44.41 … 46.61 (2 values) | uA | ≤ 120 | met; bound at tt only |
| powerdown_current | wake | 20.65 | nA | ≤ 200 | met |
| startup_no_source | startup | -47.38 | nA | ≥ -10 | missed |
| startup | startup | 7.971 | us | ≤ 20 | met |
| loop_op_error | loop | -0.2117 … -0.07165 (6 values) | mV | ≥ -1 and ≤ 1 | met |
| loop_op_drift | loop | 2.96e-10 … 4.776e-06 (36 values) | mV | ≤ 0.1 | met |
| pm_main_p100mv | loop | 73.02 | deg | ≥ 50 | met |
| pm_main_n100mv | loop | 54.58 | deg | ≥ 50 | met |
| pm_main_p5mv | loop | 93.86 | deg | ≥ 50 | met |
| pm_main_n5mv | loop | 91.1 | deg | ≥ 50 | met |
| pm_main_pos | loop | 72.74 | deg | ≥ 50 | met |
| pm_main_neg | loop | 59.29 | deg | ≥ 50 | met |
| pm_sensor_p | loop | 72.05 … 76.25 (3 values) | deg | ≥ 50 | met |
| pm_sensor_n | loop | 67.84 … 83.63 (3 values) | deg | ≥ 50 | met |

| run | command | status | view |
|---|---|---|---|
| sensor | `signoff sim crossings/acarect_crossings.toml sensor --corner ff_hot_vcm_low --samples 0 --out build/crossings/sensor_ff_hot_vcm_low` | ran | core_support schematic, rect_core extracted |
| dda | `signoff sim crossings/acarect_crossings.toml dda --corner ff_hot_vcm_low --samples 0 --out build/crossings/dda_ff_hot_vcm_low` | ran | dda schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_vcm_low --samples 0 --out build/crossings/bias_ff_hot_vcm_low` | ran | bias schematic |
| dc | `signoff sim crossings/acarect_crossings.toml dc --corner ff_hot_vcm_low --samples 0 --out build/crossings/dc_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| wake | `signoff sim crossings/acarect_crossings.toml wake --corner ff_hot_vcm_low --samples 0 --out build/crossings/wake_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| startup | `signoff sim crossings/acarect_crossings.toml startup --corner ff_hot_vcm_low --samples 0 --out build/crossings/startup_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
| loop | `signoff sim crossings/acarect_crossings.toml loop --corner ff_hot_vcm_low --samples 0 --out build/crossings/loop_ff_hot_vcm_low` | ran | bias schematic, core_support schematic, dda schematic, rect_core extracted, rret schematic |
