# Supply rejection by path

Written by sweeps/psrr_paths.py (`make psrr_paths`) from commit bf67b41, config signoff/lumquad.toml, conveyor and OTA extracted. Each path is v(bp) at 318 kHz for 1 V AC on that group's vdd alone, at the psrr bench's trimmed code.

### tt

psrr bench 43.79 dB; split deck, every group at AC 1: 43.79 dB; complex sum of the paths: 43.79 dB (sum against whole: 0.019 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 9.182 | 6.1 | 40.7 | -139.6 % |
| conveyor xp follower loads | 8.306 | -164.3 | 41.6 | +128.5 % |
| conveyor xn follower loads | 6.600 | 111.7 | 43.6 | +9.0 % |
| OTA mirror load | 6.381 | -172.0 | 43.9 | +97.6 % |
| conveyor xn output stage + ZN1 copy | 6.341 | -71.2 | 44.0 | -3.7 % |
| bias mirror | 0.598 | 162.7 | 64.5 | +7.7 % |
| comparator | 0.111 | -135.8 | 79.1 | +1.5 % |
| latch release | 0.072 | 95.0 | 82.9 | -0.2 % |
| bench iref 10 MOhm | 0.025 | 10.7 | 92.2 | -0.4 % |
| reset clamps | 0.024 | 44.8 | 92.3 | -0.3 % |
| clock delay cell | 0.001 | 101.5 | 117.1 | -0.0 % |
| conveyor dummies and wiring | 0.001 | 132.6 | 119.8 | +0.0 % |
| whole | 6.465 | -163.4 | 43.79 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 1.713 | -48.5 | 55.3 | -11.2 % |
| everything but the OTA | 0.966 | -82.8 | 60.3 | +2.4 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.418 | 162.0 | 67.6 | +5.3 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 1065.913 | -0.8 | -0.6 | -15728.9 % |
| dx_out_xp | 1056.799 | 179.1 | -0.5 | +15589.3 % |
| ota_out_device | 419.157 | 178.0 | 7.6 | +6145.3 % |
| ota_mirror_diode | 412.871 | -2.1 | 7.7 | -6047.1 % |
| dx_copy_zn1 | 410.055 | -92.8 | 7.7 | +2107.9 % |
| dx_out_xn | 404.164 | 86.9 | 7.9 | -2111.6 % |
| bias_vbp | 29.425 | 5.0 | 30.6 | -445.8 % |
| bias_vbnc_source | 28.217 | -156.6 | 31.0 | +433.4 % |
| bias_unit_line | 9.186 | 111.6 | 40.7 | +12.3 % |
| dx_load_xp | 8.306 | -164.3 | 41.6 | +128.5 % |
| dx_load_xn | 6.600 | 111.7 | 43.6 | +9.0 % |
| bias_vbpc | 0.666 | 153.3 | 63.5 | +7.5 % |
| ota_wiring_mirror | 0.166 | 87.2 | 75.6 | -0.9 % |
| comparator | 0.111 | -135.8 | 79.1 | +1.5 % |
| latch_release | 0.072 | 95.0 | 82.9 | -0.2 % |
| ota_wiring_out | 0.042 | -90.9 | 87.6 | +0.2 % |
| bench_reference | 0.025 | 10.7 | 92.2 | -0.4 % |
| reset_clamps | 0.024 | 44.8 | 92.3 | -0.3 % |
| bias_replica_gates | 0.013 | -155.3 | 97.9 | +0.2 % |
| clock_delay | 0.001 | 101.5 | 117.1 | -0.0 % |
| dx_other | 0.001 | 132.6 | 119.8 | +0.0 % |
| ota_other | 0.001 | 45.4 | 125.9 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 6.465 | -163.4 | 43.79 | |

### ss_cold

psrr bench 42.87 dB; split deck, every group at AC 1: 42.87 dB; complex sum of the paths: 42.87 dB (sum against whole: 0.003 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 8.078 | 5.7 | 41.9 | -111.6 % |
| conveyor xp follower loads | 7.310 | -165.6 | 42.7 | +101.6 % |
| OTA mirror load | 6.713 | -174.0 | 43.5 | +92.8 % |
| conveyor xn follower loads | 4.093 | 119.4 | 47.8 | +16.6 % |
| conveyor xn output stage + ZN1 copy | 3.758 | -70.6 | 48.5 | -6.4 % |
| bias mirror | 0.566 | 164.9 | 64.9 | +7.0 % |
| comparator | 0.086 | -140.4 | 81.3 | +1.1 % |
| bench iref 10 MOhm | 0.044 | 12.8 | 87.1 | -0.6 % |
| latch release | 0.031 | 68.8 | 90.3 | -0.2 % |
| reset clamps | 0.021 | 40.1 | 93.5 | -0.3 % |
| clock delay cell | 0.003 | 103.6 | 111.2 | +0.0 % |
| conveyor dummies and wiring | 0.003 | 112.3 | 111.8 | +0.0 % |
| whole | 7.187 | -167.6 | 42.87 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 1.392 | -46.5 | 57.1 | -10.0 % |
| everything but the OTA | 0.906 | -112.3 | 60.9 | +7.2 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.758 | 178.3 | 62.4 | +10.2 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 966.713 | -0.7 | 0.3 | -13099.5 % |
| dx_out_xp | 958.687 | 179.2 | 0.4 | +12987.9 % |
| dx_copy_zn1 | 441.869 | -91.8 | 7.1 | +1502.5 % |
| dx_out_xn | 438.366 | 88.1 | 7.2 | -1508.9 % |
| ota_out_device | 410.432 | 178.4 | 7.7 | +5542.0 % |
| ota_mirror_diode | 403.778 | -1.7 | 7.9 | -5448.9 % |
| bias_vbnc_source | 24.808 | 179.0 | 32.1 | +335.8 % |
| bias_vbp | 16.813 | -20.0 | 35.5 | -197.6 % |
| bias_unit_line | 10.374 | 30.5 | 39.7 | -137.2 % |
| dx_load_xp | 7.310 | -165.6 | 42.7 | +101.6 % |
| dx_load_xn | 4.093 | 119.4 | 47.8 | +16.6 % |
| bias_vbpc | 0.499 | 157.1 | 66.0 | +5.7 % |
| ota_wiring_mirror | 0.119 | 87.8 | 78.5 | -0.4 % |
| comparator | 0.086 | -140.4 | 81.3 | +1.1 % |
| bench_reference | 0.044 | 12.8 | 87.1 | -0.6 % |
| latch_release | 0.031 | 68.8 | 90.3 | -0.2 % |
| ota_wiring_out | 0.030 | -90.8 | 90.4 | +0.1 % |
| reset_clamps | 0.021 | 40.1 | 93.5 | -0.3 % |
| bias_replica_gates | 0.020 | -175.0 | 94.1 | +0.3 % |
| clock_delay | 0.003 | 103.6 | 111.2 | +0.0 % |
| dx_other | 0.003 | 112.3 | 111.8 | +0.0 % |
| ota_other | 0.000 | 40.6 | 127.9 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.187 | -167.6 | 42.87 | |

### ff_hot

psrr bench 44.18 dB; split deck, every group at AC 1: 44.18 dB; complex sum of the paths: 44.18 dB (sum against whole: 0.055 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn follower loads | 18.498 | 97.7 | 34.7 | -69.5 % |
| conveyor xn output stage + ZN1 copy | 18.283 | -82.2 | 34.8 | +67.9 % |
| conveyor xp output stage + ZP1 copy | 15.522 | 5.9 | 36.2 | -242.4 % |
| conveyor xp follower loads | 14.143 | -166.4 | 37.0 | +226.9 % |
| OTA mirror load | 6.574 | -170.3 | 43.6 | +104.3 % |
| bias mirror | 0.961 | 155.6 | 60.3 | +10.9 % |
| comparator | 0.150 | -130.6 | 76.5 | +2.1 % |
| latch release | 0.124 | 111.3 | 78.2 | +0.0 % |
| reset clamps | 0.029 | 49.6 | 90.7 | -0.4 % |
| bench iref 10 MOhm | 0.024 | -84.3 | 92.3 | +0.1 % |
| clock delay cell | 0.001 | 6.7 | 117.9 | -0.0 % |
| conveyor dummies and wiring | 0.001 | -56.1 | 118.9 | -0.0 % |
| whole | 6.180 | -158.9 | 44.18 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 2.421 | -45.7 | 52.3 | -15.5 % |
| everything but the OTA | 1.328 | -57.3 | 57.5 | -4.3 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.220 | 84.5 | 73.1 | -1.6 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 1341.936 | -1.4 | -2.6 | -20063.9 % |
| dx_out_xp | 1326.540 | 178.5 | -2.5 | +19821.5 % |
| ota_out_device | 454.927 | 177.1 | 6.8 | +6725.8 % |
| ota_mirror_diode | 448.508 | -3.1 | 7.0 | -6620.2 % |
| dx_copy_zn1 | 427.702 | -94.5 | 7.4 | +2984.7 % |
| dx_out_xn | 409.856 | 85.0 | 7.7 | -2916.8 % |
| bias_vbp | 42.729 | 21.1 | 27.4 | -691.4 % |
| bias_vbnc_source | 38.432 | -135.8 | 28.3 | +571.8 % |
| dx_load_xn | 18.498 | 97.7 | 34.7 | -69.5 % |
| bias_unit_line | 16.614 | 137.2 | 35.6 | +118.1 % |
| dx_load_xp | 14.143 | -166.4 | 37.0 | +226.9 % |
| bias_vbpc | 1.166 | 150.5 | 58.7 | +12.0 % |
| ota_wiring_mirror | 0.244 | 86.1 | 72.3 | -1.7 % |
| comparator | 0.150 | -130.6 | 76.5 | +2.1 % |
| latch_release | 0.124 | 111.3 | 78.2 | +0.0 % |
| ota_wiring_out | 0.061 | -91.4 | 84.3 | +0.4 % |
| reset_clamps | 0.029 | 49.6 | 90.7 | -0.4 % |
| bias_replica_gates | 0.027 | -131.7 | 91.5 | +0.4 % |
| bench_reference | 0.024 | -84.3 | 92.3 | +0.1 % |
| clock_delay | 0.001 | 6.7 | 117.9 | -0.0 % |
| dx_other | 0.001 | -56.1 | 118.9 | -0.0 % |
| ota_other | 0.001 | 50.2 | 123.4 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 6.180 | -158.9 | 44.18 | |

Config sweeps/crossings.toml:

### ss_cold_rc_low

psrr bench 42.08 dB; split deck, every group at AC 1: 42.08 dB; complex sum of the paths: 42.08 dB (sum against whole: 0.072 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 8.428 | 2.5 | 41.5 | -96.3 % |
| OTA mirror load | 7.945 | -166.3 | 42.0 | +97.6 % |
| conveyor xn follower loads | 6.976 | 116.7 | 43.1 | -2.6 % |
| conveyor xp follower loads | 6.958 | -159.7 | 43.2 | +87.5 % |
| conveyor xn output stage + ZN1 copy | 6.904 | -65.9 | 43.2 | +6.7 % |
| bias mirror | 0.696 | 153.9 | 63.1 | +5.1 % |
| comparator | 0.148 | -124.4 | 76.6 | +1.7 % |
| latch release | 0.115 | 132.1 | 78.8 | +0.3 % |
| reset clamps | 0.036 | 55.5 | 88.8 | -0.4 % |
| bench iref 10 MOhm | 0.036 | -103.6 | 89.0 | +0.3 % |
| clock delay cell | 0.002 | -12.8 | 114.5 | -0.0 % |
| conveyor dummies and wiring | 0.002 | -35.2 | 115.1 | -0.0 % |
| whole | 7.871 | -151.6 | 42.08 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 2.797 | -47.3 | 51.1 | -8.7 % |
| everything but the OTA | 2.033 | -66.7 | 53.8 | +2.3 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.332 | -167.0 | 69.6 | +4.1 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 2063.479 | 1.1 | -6.3 | -23289.4 % |
| dx_out_xp | 2055.053 | -178.9 | -6.3 | +23193.1 % |
| dx_copy_zn1 | 580.910 | -90.5 | 4.7 | +3564.1 % |
| dx_out_xn | 574.635 | 89.3 | 4.8 | -3557.4 % |
| ota_out_device | 510.806 | -179.9 | 5.8 | +5711.4 % |
| ota_mirror_diode | 503.083 | -0.2 | 6.0 | -5612.6 % |
| bias_vbnc_source | 66.266 | -138.6 | 23.6 | +820.4 % |
| bias_vbp | 61.415 | 41.0 | 24.2 | -761.4 % |
| dx_load_xn | 6.976 | 116.7 | 43.1 | -2.6 % |
| dx_load_xp | 6.958 | -159.7 | 43.2 | +87.5 % |
| bias_unit_line | 4.719 | 43.9 | 46.5 | -57.8 % |
| bias_vbpc | 0.819 | 139.8 | 61.7 | +3.8 % |
| ota_wiring_mirror | 0.257 | 89.2 | 71.8 | -1.6 % |
| comparator | 0.148 | -124.4 | 76.6 | +1.7 % |
| latch_release | 0.115 | 132.1 | 78.8 | +0.3 % |
| ota_wiring_out | 0.065 | -88.9 | 83.8 | +0.4 % |
| reset_clamps | 0.036 | 55.5 | 88.8 | -0.4 % |
| bench_reference | 0.036 | -103.6 | 89.0 | +0.3 % |
| bias_replica_gates | 0.009 | -163.3 | 100.9 | +0.1 % |
| clock_delay | 0.002 | -12.8 | 114.5 | -0.0 % |
| dx_other | 0.002 | -35.2 | 115.1 | -0.0 % |
| ota_other | 0.001 | 56.2 | 123.2 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.871 | -151.6 | 42.08 | |

### ff_hot_rc_high

psrr bench 43.18 dB; split deck, every group at AC 1: 43.18 dB; complex sum of the paths: 43.18 dB (sum against whole: 0.007 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 15.356 | 6.4 | 36.3 | -221.0 % |
| conveyor xp follower loads | 14.716 | -171.0 | 36.6 | +211.0 % |
| conveyor xn follower loads | 11.279 | 100.9 | 39.0 | +22.8 % |
| conveyor xn output stage + ZN1 copy | 10.868 | -81.2 | 39.3 | -16.5 % |
| OTA mirror load | 6.451 | -176.9 | 43.8 | +93.0 % |
| bias mirror | 0.891 | 162.4 | 61.0 | +12.0 % |
| bench iref 10 MOhm | 0.095 | 5.2 | 80.4 | -1.4 % |
| comparator | 0.088 | -146.2 | 81.1 | +1.1 % |
| latch release | 0.059 | 3.7 | 84.6 | -0.8 % |
| reset clamps | 0.019 | 35.3 | 94.5 | -0.2 % |
| clock delay cell | 0.006 | 96.1 | 104.7 | +0.0 % |
| conveyor dummies and wiring | 0.005 | 101.6 | 105.9 | +0.0 % |
| whole | 6.935 | -177.2 | 43.18 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 0.928 | -38.7 | 60.7 | -10.0 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.566 | 143.3 | 64.9 | +6.3 % |
| everything but the OTA | 0.485 | 178.4 | 66.3 | +7.0 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 612.959 | -1.9 | 4.3 | -8808.5 % |
| dx_out_xp | 597.768 | 177.9 | 4.5 | +8587.5 % |
| ota_out_device | 362.081 | 176.9 | 8.8 | +5193.5 % |
| ota_mirror_diode | 355.666 | -3.2 | 9.0 | -5100.3 % |
| dx_copy_zn1 | 314.522 | -94.2 | 10.0 | +549.5 % |
| dx_out_xn | 303.942 | 85.4 | 10.3 | -566.0 % |
| bias_vbp | 19.982 | -85.1 | 34.0 | -10.4 % |
| dx_load_xp | 14.716 | -171.0 | 36.6 | +211.0 % |
| bias_vbnc_source | 11.486 | 118.0 | 38.8 | +70.4 % |
| dx_load_xn | 11.279 | 100.9 | 39.0 | +22.8 % |
| bias_unit_line | 10.376 | 69.7 | 39.7 | -58.6 % |
| bias_vbpc | 0.797 | 158.2 | 62.0 | +10.4 % |
| ota_wiring_mirror | 0.108 | 86.3 | 79.4 | -0.2 % |
| bench_reference | 0.095 | 5.2 | 80.4 | -1.4 % |
| comparator | 0.088 | -146.2 | 81.1 | +1.1 % |
| latch_release | 0.059 | 3.7 | 84.6 | -0.8 % |
| ota_wiring_out | 0.027 | -92.1 | 91.3 | +0.0 % |
| reset_clamps | 0.019 | 35.3 | 94.5 | -0.2 % |
| bias_replica_gates | 0.016 | 164.2 | 96.0 | +0.2 % |
| clock_delay | 0.006 | 96.1 | 104.7 | +0.0 % |
| dx_other | 0.005 | 101.6 | 105.9 | +0.0 % |
| ota_other | 0.000 | 35.8 | 128.1 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 6.935 | -177.2 | 43.18 | |

### hot_crossing

psrr bench 43.23 dB; split deck, every group at AC 1: 43.23 dB; complex sum of the paths: 43.23 dB (sum against whole: 0.011 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 9.339 | 9.0 | 40.6 | -135.5 % |
| conveyor xp follower loads | 8.843 | -165.5 | 41.1 | +127.7 % |
| OTA mirror load | 6.552 | -174.5 | 43.7 | +94.9 % |
| conveyor xn follower loads | 5.143 | 115.8 | 45.8 | +21.6 % |
| conveyor xn output stage + ZN1 copy | 4.805 | -68.5 | 46.4 | -15.1 % |
| bias mirror | 0.545 | 163.7 | 65.3 | +7.1 % |
| comparator | 0.085 | -143.4 | 81.4 | +1.1 % |
| bench iref 10 MOhm | 0.072 | 8.8 | 82.9 | -1.0 % |
| latch release | 0.038 | 31.7 | 88.5 | -0.5 % |
| reset clamps | 0.022 | 37.9 | 93.2 | -0.3 % |
| clock delay cell | 0.004 | 100.0 | 108.1 | +0.0 % |
| conveyor dummies and wiring | 0.004 | 106.2 | 108.6 | +0.0 % |
| whole | 6.893 | -171.0 | 43.23 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 1.009 | -48.9 | 59.9 | -7.8 % |
| everything but the OTA | 0.532 | -122.7 | 65.5 | +5.1 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.504 | 161.7 | 66.0 | +6.5 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 691.169 | -1.3 | 3.2 | -9865.8 % |
| dx_out_xp | 681.980 | 178.6 | 3.3 | +9730.3 % |
| ota_out_device | 391.510 | 177.7 | 8.1 | +5569.2 % |
| ota_mirror_diode | 385.019 | -2.4 | 8.3 | -5474.0 % |
| dx_copy_zn1 | 334.184 | -93.1 | 9.5 | +1020.5 % |
| dx_out_xn | 329.822 | 86.5 | 9.6 | -1035.6 % |
| bias_vbnc_source | 14.902 | 167.6 | 36.5 | +201.3 % |
| bias_vbp | 14.609 | -56.2 | 36.7 | -88.8 % |
| bias_unit_line | 10.952 | 54.4 | 39.2 | -111.5 % |
| dx_load_xp | 8.843 | -165.5 | 41.1 | +127.7 % |
| dx_load_xn | 5.143 | 115.8 | 45.8 | +21.6 % |
| bias_vbpc | 0.482 | 156.8 | 66.3 | +5.9 % |
| ota_wiring_mirror | 0.116 | 87.0 | 78.7 | -0.3 % |
| comparator | 0.085 | -143.4 | 81.4 | +1.1 % |
| bench_reference | 0.072 | 8.8 | 82.9 | -1.0 % |
| latch_release | 0.038 | 31.7 | 88.5 | -0.5 % |
| ota_wiring_out | 0.029 | -91.4 | 90.7 | +0.1 % |
| reset_clamps | 0.022 | 37.9 | 93.2 | -0.3 % |
| bias_replica_gates | 0.015 | 159.9 | 96.4 | +0.2 % |
| clock_delay | 0.004 | 100.0 | 108.1 | +0.0 % |
| dx_other | 0.004 | 106.2 | 108.6 | +0.0 % |
| ota_other | 0.000 | 38.4 | 127.9 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 6.893 | -171.0 | 43.23 | |

### cold_crossing

psrr bench 42.65 dB; split deck, every group at AC 1: 42.65 dB; complex sum of the paths: 42.66 dB (sum against whole: 0.082 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn follower loads | 12.311 | 104.2 | 38.2 | -13.9 % |
| conveyor xn output stage + ZN1 copy | 11.855 | -77.0 | 38.5 | +16.6 % |
| conveyor xp output stage + ZP1 copy | 9.760 | 3.6 | 40.2 | -127.8 % |
| conveyor xp follower loads | 8.327 | -162.6 | 41.6 | +113.0 % |
| OTA mirror load | 7.587 | -170.2 | 42.4 | +101.7 % |
| bias mirror | 0.946 | 152.9 | 60.5 | +8.9 % |
| comparator | 0.153 | -127.4 | 76.3 | +1.7 % |
| latch release | 0.080 | 124.8 | 81.9 | +0.3 % |
| bench iref 10 MOhm | 0.035 | -45.7 | 89.1 | -0.2 % |
| reset clamps | 0.031 | 52.5 | 90.2 | -0.3 % |
| clock delay cell | 0.002 | 44.9 | 113.7 | -0.0 % |
| conveyor dummies and wiring | 0.001 | 37.3 | 118.6 | -0.0 % |
| whole | 7.368 | -161.0 | 42.65 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp side, loads + stage + ZP1 copy | 2.590 | -46.2 | 51.7 | -14.8 % |
| everything but the OTA | 1.220 | -65.0 | 58.3 | -1.7 % |
| conveyor xn side, loads + stage + ZN1 copy | 0.517 | 131.6 | 65.7 | +2.7 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 1836.554 | -0.3 | -5.3 | -23530.8 % |
| dx_out_xp | 1826.818 | 179.7 | -5.2 | +23403.0 % |
| dx_copy_zn1 | 535.675 | -92.3 | 5.4 | +2641.5 % |
| dx_out_xn | 524.254 | 87.3 | 5.6 | -2625.0 % |
| ota_out_device | 465.274 | 178.5 | 6.6 | +5914.6 % |
| ota_mirror_diode | 457.832 | -1.7 | 6.8 | -5812.0 % |
| bias_vbnc_source | 38.967 | -139.9 | 28.2 | +493.1 % |
| bias_vbp | 36.216 | 33.9 | 28.8 | -474.9 % |
| dx_load_xn | 12.311 | 104.2 | 38.2 | -13.9 % |
| dx_load_xp | 8.327 | -162.6 | 41.6 | +113.0 % |
| bias_unit_line | 4.810 | 92.6 | 46.4 | -18.4 % |
| bias_vbpc | 1.043 | 148.3 | 59.6 | +9.0 % |
| ota_wiring_mirror | 0.246 | 87.5 | 72.2 | -1.2 % |
| comparator | 0.153 | -127.4 | 76.3 | +1.7 % |
| latch_release | 0.080 | 124.8 | 81.9 | +0.3 % |
| ota_wiring_out | 0.062 | -90.3 | 84.2 | +0.3 % |
| bench_reference | 0.035 | -45.7 | 89.1 | -0.2 % |
| reset_clamps | 0.031 | 52.5 | 90.2 | -0.3 % |
| bias_replica_gates | 0.006 | -167.1 | 104.8 | +0.1 % |
| clock_delay | 0.002 | 44.9 | 113.7 | -0.0 % |
| dx_other | 0.001 | 37.3 | 118.6 | -0.0 % |
| ota_other | 0.001 | 53.1 | 123.4 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.368 | -161.0 | 42.65 | |
