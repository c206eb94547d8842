# Crossing corners of the gain trim

The gain trim's own benches at the crossing corners of doc/crossings.md (crossings/acarect_crossings.toml):
the strings bench (rtrim and rref at every code), the comparator's bench, the bias bench and the
trim bench, which plays the search on the whole circuit and reads the trimmed gain. The mismatch
rows are not run here. At ss_hot the resistor is at its highest, so the search needs the lowest
codes; the range of the trim is read from the code found at each corner.

<!-- Generated below by python/acarect/crossings.py from the runs of `make crossings`; do not edit below. -->

## Summary

| corner | conditions | rows missed | rows without figure | runs failed |
|---|---|---|---|---|
| ss_cold_hv | ss, 1.98 V, -40 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| ss_hot | ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| ff_hot_lv | ff, 1.71 V, 85 °C, res low, cap low, vcm 1 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| sf_cold | sf, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| sf_hot | sf, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 0 | 3 | 1 |
| fs_cold | fs, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| fs_hot | fs, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| ff_hot_rc_high | ff, 1.98 V, 85 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V | 1 | 0 | 0 |
| ss_cold_rc_low | ss, 1.71 V, -40 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 3 | 0 | 0 |
| ss_cold_vcm_high | ss, 1.71 V, -40 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |
| ff_hot_vcm_low | ff, 1.98 V, 85 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V | 0 | 0 | 0 |

## Corners

### ss_cold_hv

ss, 1.98 V, -40 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.6399 … 0.6404 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.02261 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.429 | us | ≤ 4 | met |
| cmp_current | cmp | 3.512 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.009375 | nA | ≤ 2 | met |
| bias_spread | bias | 0.001004 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.07604 | nA | ≤ 20 | met |
| bias_wake | bias | 1.761 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.09105 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1091 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | -0.1218 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | -0.07244 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 13 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.085 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.09105 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1074 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ss_cold_hv --samples 0 --out build/crossings_trim/strings_ss_cold_hv` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ss_cold_hv --samples 0 --out build/crossings_trim/cmp_ss_cold_hv` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_cold_hv --samples 0 --out build/crossings_trim/bias_ss_cold_hv` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ss_cold_hv --samples 0 --out build/crossings_trim/trim_ss_cold_hv` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### ss_hot

ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.6639 … 0.6656 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.03801 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.937 | us | ≤ 4 | met |
| cmp_current | cmp | 3.522 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.03442 | nA | ≤ 2 | met |
| bias_spread | bias | 0.002623 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.1107 | nA | ≤ 20 | met |
| bias_wake | bias | 1.607 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.1092 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1384 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | -0.2926 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | -0.197 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 4 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.491 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.1092 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1354 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ss_hot --samples 0 --out build/crossings_trim/strings_ss_hot` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ss_hot --samples 0 --out build/crossings_trim/cmp_ss_hot` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_hot --samples 0 --out build/crossings_trim/bias_ss_hot` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ss_hot --samples 0 --out build/crossings_trim/trim_ss_hot` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### ff_hot_lv

ff, 1.71 V, 85 °C, res low, cap low, vcm 1 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.5118 … 0.5131 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.02792 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.237 | us | ≤ 4 | met |
| cmp_current | cmp | 3.536 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.1513 | nA | ≤ 2 | met |
| bias_spread | bias | 0.002185 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.1334 | nA | ≤ 20 | met |
| bias_wake | bias | 1.311 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.1033 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1591 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | -0.1184 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | -0.0105 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 51 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.74 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.1033 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.154 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ff_hot_lv --samples 0 --out build/crossings_trim/strings_ff_hot_lv` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ff_hot_lv --samples 0 --out build/crossings_trim/cmp_ff_hot_lv` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_lv --samples 0 --out build/crossings_trim/bias_ff_hot_lv` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ff_hot_lv --samples 0 --out build/crossings_trim/trim_ff_hot_lv` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### sf_cold

sf, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.5689 … 0.5694 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.01976 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.288 | us | ≤ 4 | met |
| cmp_current | cmp | 3.507 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.007874 | nA | ≤ 2 | met |
| bias_spread | bias | 0.03062 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.0576 | nA | ≤ 20 | met |
| bias_wake | bias | 1.397 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.09663 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1104 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | 0.2285 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | 0.3122 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 33 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.071 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.09663 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.103 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner sf_cold --samples 0 --out build/crossings_trim/strings_sf_cold` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner sf_cold --samples 0 --out build/crossings_trim/cmp_sf_cold` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner sf_cold --samples 0 --out build/crossings_trim/bias_sf_cold` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner sf_cold --samples 0 --out build/crossings_trim/trim_sf_cold` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### sf_hot

sf, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.5902 … 0.5916 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.03508 | % | ≤ 0.05 | met |
| cmp_response | cmp | — | us | ≤ 4 | no figure |
| cmp_current | cmp | — | uA | ≤ 5 | no figure |
| cmp_off | cmp | — | nA | ≤ 2 | no figure |
| bias_spread | bias | 0.001835 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.1482 | nA | ≤ 20 | met |
| bias_wake | bias | 1.409 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.1155 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1209 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | -0.4331 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | -0.3344 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 24 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.833 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.1155 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1159 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner sf_hot --samples 0 --out build/crossings_trim/strings_sf_hot` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner sf_hot --samples 0 --out build/crossings_trim/cmp_sf_hot` | failed: error in the console log: row cmp_response, not measured: 1 of 1 runs gave no value: at sf_hot, the measure t_rise, t_fall, t_recover_rise found nothing, and other figures rest on it; s… | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner sf_hot --samples 0 --out build/crossings_trim/bias_sf_hot` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner sf_hot --samples 0 --out build/crossings_trim/trim_sf_hot` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### fs_cold

fs, 1.71 V, -40 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.5689 … 0.5694 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.02002 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.414 | us | ≤ 4 | met |
| cmp_current | cmp | 3.487 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.007798 | nA | ≤ 2 | met |
| bias_spread | bias | 0.0195 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.05773 | nA | ≤ 20 | met |
| bias_wake | bias | 1.393 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.07984 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1716 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | 0.07858 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | 0.1362 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 33 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.045 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.07984 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1578 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner fs_cold --samples 0 --out build/crossings_trim/strings_fs_cold` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner fs_cold --samples 0 --out build/crossings_trim/cmp_fs_cold` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner fs_cold --samples 0 --out build/crossings_trim/bias_fs_cold` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner fs_cold --samples 0 --out build/crossings_trim/trim_fs_cold` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### fs_hot

fs, 1.71 V, 85 °C, res and cap typical, vcm 0.925 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.5899 … 0.5928 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.03532 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.631 | us | ≤ 4 | met |
| cmp_current | cmp | 3.523 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.3654 | nA | ≤ 2 | met |
| bias_spread | bias | 0.0005747 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.1064 | nA | ≤ 20 | met |
| bias_wake | bias | 1.53 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.1005 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1657 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | 0.05467 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | 0.157 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 23 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.439 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.1005 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1628 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner fs_hot --samples 0 --out build/crossings_trim/strings_fs_hot` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner fs_hot --samples 0 --out build/crossings_trim/cmp_fs_hot` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner fs_hot --samples 0 --out build/crossings_trim/bias_fs_hot` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner fs_hot --samples 0 --out build/crossings_trim/trim_fs_hot` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### ff_hot_rc_high

ff, 1.98 V, 85 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.674 … 0.6756 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.03803 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.429 | us | ≤ 4 | met |
| cmp_current | cmp | 3.553 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.1542 | nA | ≤ 2 | met |
| bias_spread | bias | 0.02365 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.1551 | nA | ≤ 20 | met |
| bias_wake | bias | 2.088 | us | ≤ 2 | missed |
| bias_iref_pin | bias | 0.1371 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.06386 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | 0.4819 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | 0.577 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 1 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.47 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.1371 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.06441 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ff_hot_rc_high --samples 0 --out build/crossings_trim/strings_ff_hot_rc_high` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ff_hot_rc_high --samples 0 --out build/crossings_trim/cmp_ff_hot_rc_high` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_rc_high --samples 0 --out build/crossings_trim/bias_ff_hot_rc_high` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ff_hot_rc_high --samples 0 --out build/crossings_trim/trim_ff_hot_rc_high` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### ss_cold_rc_low

ss, 1.71 V, -40 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.4862 … 0.4866 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.01415 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.362 | us | ≤ 4 | met |
| cmp_current | cmp | 3.49 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.007717 | nA | ≤ 2 | met |
| bias_spread | bias | 0.02393 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.05769 | nA | ≤ 20 | met |
| bias_wake | bias | 1.14 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.06862 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.2307 | % | ≥ -0.2 and ≤ 0.2 | missed |
| trimmed_gain_pos | trim | 0.6007 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | 0.6781 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 63 |  | ≥ 1 and ≤ 62 | missed |
| cal_current | trim | 5.127 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.06862 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.2208 | % | ≥ -0.2 and ≤ 0.2 | missed |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ss_cold_rc_low --samples 0 --out build/crossings_trim/strings_ss_cold_rc_low` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ss_cold_rc_low --samples 0 --out build/crossings_trim/cmp_ss_cold_rc_low` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_cold_rc_low --samples 0 --out build/crossings_trim/bias_ss_cold_rc_low` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ss_cold_rc_low --samples 0 --out build/crossings_trim/trim_ss_cold_rc_low` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### ss_cold_vcm_high

ss, 1.71 V, -40 °C, res high, cap high, vcm 1 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.6399 … 0.6404 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.02284 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.362 | us | ≤ 4 | met |
| cmp_current | cmp | 3.49 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.007717 | nA | ≤ 2 | met |
| bias_spread | bias | 0.02386 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.05769 | nA | ≤ 20 | met |
| bias_wake | bias | 1.592 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.08801 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1377 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | 0.05342 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | 0.1177 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 13 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.002 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.08801 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1334 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ss_cold_vcm_high --samples 0 --out build/crossings_trim/strings_ss_cold_vcm_high` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ss_cold_vcm_high --samples 0 --out build/crossings_trim/cmp_ss_cold_vcm_high` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ss_cold_vcm_high --samples 0 --out build/crossings_trim/bias_ss_cold_vcm_high` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ss_cold_vcm_high --samples 0 --out build/crossings_trim/trim_ss_cold_vcm_high` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |

### ff_hot_vcm_low

ff, 1.98 V, 85 °C, res low, cap low, vcm 0.85 V, vret 0.8 V, vload 0.5 V.

| row | run | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| trim_step | strings | 0.5118 … 0.5131 (2 values) | % | ≥ 0.3 and ≤ 0.8 | met |
| trim_ratio | strings | 0.02782 | % | ≤ 0.05 | met |
| cmp_response | cmp | 2.429 | us | ≤ 4 | met |
| cmp_current | cmp | 3.553 | uA | ≤ 5 | met |
| cmp_off | cmp | 0.1542 | nA | ≤ 2 | met |
| bias_spread | bias | 0.02285 | % | ≤ 1 | met |
| bias_powerdown | bias | 0.1551 | nA | ≤ 20 | met |
| bias_wake | bias | 1.441 | us | ≤ 2 | met |
| bias_iref_pin | bias | 0.1054 | V | ≤ 0.15 | met |
| bias_cal_copy | bias | -0.1385 | % | ≥ -0.2 and ≤ 0.2 | met |
| trimmed_gain_pos | trim | -0.3197 | % | ≥ -1 and ≤ 1 | met |
| trimmed_gain_neg | trim | -0.2239 | % | ≥ -1 and ≤ 1 | met |
| trim_range | trim | 51 |  | ≥ 1 and ≤ 62 | met |
| cal_current | trim | 5.932 | uA | ≤ 8 | met |
| trim_iref_pin | trim | 0.1054 | V | ≤ 0.15 | met |
| trim_rref_current | trim | -0.1374 | % | ≥ -0.2 and ≤ 0.2 | met |

| run | command | status | view |
|---|---|---|---|
| strings | `signoff sim crossings/acarect_crossings.toml strings --corner ff_hot_vcm_low --samples 0 --out build/crossings_trim/strings_ff_hot_vcm_low` | ran | rref schematic, rtrim schematic |
| cmp | `signoff sim crossings/acarect_crossings.toml cmp --corner ff_hot_vcm_low --samples 0 --out build/crossings_trim/cmp_ff_hot_vcm_low` | ran | cmp schematic |
| bias | `signoff sim crossings/acarect_crossings.toml bias --corner ff_hot_vcm_low --samples 0 --out build/crossings_trim/bias_ff_hot_vcm_low` | ran | bias schematic |
| trim | `signoff sim crossings/acarect_crossings.toml trim --corner ff_hot_vcm_low --samples 0 --out build/crossings_trim/trim_ff_hot_vcm_low` | ran | bias schematic, cmp schematic, core_support schematic, dda schematic, rect_core extracted, rref schematic, rtrim schematic |
