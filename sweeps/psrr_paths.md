# Supply rejection by path

Written by sweeps/psrr_paths.py (`make psrr_paths`) from commit 4ebb7a5, config signoff/lumquad.toml, conveyor and OTA extracted. Each path is v(bp) at 318 kHz for 1 V AC on that group's vdd alone, at the psrr bench's trimmed code.

### tt

psrr bench 43.51 dB; split deck, every group at AC 1: 43.51 dB; complex sum of the paths: 43.52 dB (sum against whole: 0.026 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 9.195 | 6.3 | 40.7 | -136.3 % |
| conveyor xp follower loads | 8.427 | -164.8 | 41.5 | +126.3 % |
| OTA mirror load | 6.522 | -172.7 | 43.7 | +96.9 % |
| conveyor xn follower loads | 6.186 | 142.6 | 44.2 | +56.8 % |
| conveyor xn output stage + ZN1 copy | 3.420 | -42.9 | 49.3 | -27.3 % |
| bias mirror | 1.836 | -37.4 | 54.7 | -16.8 % |
| comparator | 0.110 | -136.5 | 79.2 | +1.4 % |
| latch release | 0.066 | 100.6 | 83.6 | -0.1 % |
| bench iref 10 MOhm | 0.033 | -7.9 | 89.7 | -0.5 % |
| reset clamps | 0.024 | 44.5 | 92.4 | -0.3 % |
| conveyor dummies and wiring | 0.007 | 21.8 | 102.9 | -0.1 % |
| clock delay cell | 0.002 | 82.9 | 114.6 | -0.0 % |
| whole | 6.673 | -165.2 | 43.51 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 2.801 | 149.3 | 51.1 | +29.4 % |
| conveyor xp side, loads + stage + ZP1 copy | 1.571 | -50.1 | 56.1 | -10.0 % |
| everything but the OTA | 0.886 | -88.6 | 61.1 | +3.1 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 1046.866 | -1.2 | -0.4 | -15079.2 % |
| dx_out_xp | 1037.750 | 178.7 | -0.3 | +14943.0 % |
| dx_copy_zn1 | 403.954 | -92.7 | 7.9 | +1823.2 % |
| dx_out_xn | 401.754 | 86.9 | 7.9 | -1850.6 % |
| ota_out_device | 362.436 | 178.3 | 8.8 | +5206.6 % |
| ota_mirror_diode | 355.993 | -1.9 | 9.0 | -5109.4 % |
| bias_vbp | 27.223 | 10.5 | 31.3 | -406.8 % |
| bias_vbnc_source | 26.368 | -163.8 | 31.6 | +395.0 % |
| dx_load_xp | 8.427 | -164.8 | 41.5 | +126.3 % |
| dx_load_xn | 6.186 | 142.6 | 44.2 | +56.8 % |
| bias_unit_line | 2.738 | 120.8 | 51.3 | +11.3 % |
| bias_vbpc | 1.750 | -36.3 | 55.1 | -16.5 % |
| ota_wiring_mirror | 0.111 | 87.8 | 79.1 | -0.5 % |
| comparator | 0.110 | -136.5 | 79.2 | +1.4 % |
| latch_release | 0.066 | 100.6 | 83.6 | -0.1 % |
| bench_reference | 0.033 | -7.9 | 89.7 | -0.5 % |
| ota_wiring_out | 0.028 | -91.2 | 90.9 | +0.1 % |
| reset_clamps | 0.024 | 44.5 | 92.4 | -0.3 % |
| dx_other | 0.007 | 21.8 | 102.9 | -0.1 % |
| bias_replica_gates | 0.004 | -147.0 | 108.7 | +0.1 % |
| clock_delay | 0.002 | 82.9 | 114.6 | -0.0 % |
| ota_other | 0.001 | 43.6 | 124.4 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 6.673 | -165.2 | 43.51 | |

### ss_cold

psrr bench 42.46 dB; split deck, every group at AC 1: 42.46 dB; complex sum of the paths: 42.46 dB (sum against whole: 0.010 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 8.079 | 6.0 | 41.9 | -106.8 % |
| conveyor xp follower loads | 7.403 | -166.1 | 42.6 | +98.1 % |
| OTA mirror load | 6.958 | -174.5 | 43.1 | +91.9 % |
| conveyor xn follower loads | 4.070 | 150.6 | 47.8 | +41.2 % |
| conveyor xn output stage + ZN1 copy | 1.863 | -41.1 | 54.6 | -15.2 % |
| bias mirror | 0.990 | -35.5 | 60.1 | -9.1 % |
| comparator | 0.085 | -140.9 | 81.4 | +1.0 % |
| bench iref 10 MOhm | 0.052 | 2.2 | 85.8 | -0.7 % |
| latch release | 0.024 | 74.4 | 92.5 | -0.1 % |
| reset clamps | 0.021 | 39.8 | 93.6 | -0.2 % |
| conveyor dummies and wiring | 0.006 | 52.2 | 104.5 | -0.1 % |
| clock delay cell | 0.003 | 93.0 | 109.8 | -0.0 % |
| whole | 7.537 | -169.2 | 42.46 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 2.278 | 160.2 | 52.8 | +26.0 % |
| conveyor xp side, loads + stage + ZP1 copy | 1.266 | -47.9 | 57.9 | -8.7 % |
| everything but the OTA | 0.888 | -122.4 | 61.0 | +8.1 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 946.533 | -0.9 | 0.5 | -12299.3 % |
| dx_out_xp | 938.512 | 179.1 | 0.6 | +12192.4 % |
| dx_copy_zn1 | 436.648 | -91.5 | 7.2 | +1239.1 % |
| dx_out_xn | 435.463 | 88.3 | 7.2 | -1254.3 % |
| ota_out_device | 350.687 | 178.7 | 9.1 | +4550.1 % |
| ota_mirror_diode | 343.777 | -1.4 | 9.3 | -4458.0 % |
| bias_vbnc_source | 24.647 | 168.1 | 32.2 | +301.6 % |
| bias_vbp | 13.214 | -14.5 | 37.6 | -158.4 % |
| bias_unit_line | 11.413 | -9.1 | 38.9 | -142.4 % |
| dx_load_xp | 7.403 | -166.1 | 42.6 | +98.1 % |
| dx_load_xn | 4.070 | 150.6 | 47.8 | +41.2 % |
| bias_vbpc | 1.034 | -33.4 | 59.7 | -9.8 % |
| comparator | 0.085 | -140.9 | 81.4 | +1.0 % |
| ota_wiring_mirror | 0.079 | 88.4 | 82.0 | -0.2 % |
| bench_reference | 0.052 | 2.2 | 85.8 | -0.7 % |
| latch_release | 0.024 | 74.4 | 92.5 | -0.1 % |
| reset_clamps | 0.021 | 39.8 | 93.6 | -0.2 % |
| ota_wiring_out | 0.020 | -90.9 | 93.8 | +0.1 % |
| bias_replica_gates | 0.011 | 113.8 | 98.8 | +0.0 % |
| dx_other | 0.006 | 52.2 | 104.5 | -0.1 % |
| clock_delay | 0.003 | 93.0 | 109.8 | -0.0 % |
| ota_other | 0.000 | 38.9 | 126.4 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.537 | -169.2 | 42.46 | |

### ff_hot

psrr bench 43.98 dB; split deck, every group at AC 1: 43.98 dB; complex sum of the paths: 43.97 dB (sum against whole: 0.009 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 15.545 | 6.0 | 36.2 | -238.7 % |
| conveyor xp follower loads | 14.291 | -166.9 | 36.9 | +224.4 % |
| conveyor xn follower loads | 13.508 | 122.0 | 37.4 | +45.4 % |
| conveyor xn output stage + ZN1 copy | 10.044 | -65.6 | 40.0 | -12.9 % |
| OTA mirror load | 6.684 | -170.7 | 43.5 | +103.9 % |
| bias mirror | 2.813 | -38.0 | 51.0 | -23.8 % |
| comparator | 0.149 | -131.1 | 76.5 | +2.1 % |
| latch release | 0.122 | 116.0 | 78.3 | +0.2 % |
| bench iref 10 MOhm | 0.035 | -71.5 | 89.1 | +0.0 % |
| reset clamps | 0.029 | 49.8 | 90.8 | -0.4 % |
| conveyor dummies and wiring | 0.012 | 1.1 | 98.6 | -0.2 % |
| clock delay cell | 0.002 | 19.5 | 114.7 | -0.0 % |
| whole | 6.328 | -160.3 | 43.98 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 3.796 | 142.5 | 48.4 | +32.5 % |
| conveyor xp side, loads + stage + ZP1 copy | 2.236 | -46.4 | 53.0 | -14.3 % |
| everything but the OTA | 1.234 | -58.8 | 58.2 | -3.9 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 1319.009 | -1.3 | -2.4 | -19454.6 % |
| dx_out_xp | 1303.592 | 178.6 | -2.3 | +19215.9 % |
| dx_copy_zn1 | 419.019 | -93.8 | 7.6 | +2641.1 % |
| dx_out_xn | 410.191 | 85.5 | 7.7 | -2653.9 % |
| ota_out_device | 395.663 | 178.0 | 8.1 | +5808.8 % |
| ota_mirror_diode | 389.109 | -2.2 | 8.2 | -5704.2 % |
| bias_vbp | 42.217 | 25.7 | 27.5 | -663.6 % |
| bias_vbnc_source | 36.498 | -138.5 | 28.8 | +535.6 % |
| dx_load_xp | 14.291 | -166.9 | 36.9 | +224.4 % |
| dx_load_xn | 13.508 | 122.0 | 37.4 | +45.4 % |
| bias_unit_line | 12.008 | 151.2 | 38.4 | +125.8 % |
| bias_vbpc | 2.600 | -38.2 | 51.7 | -21.8 % |
| ota_wiring_mirror | 0.163 | 87.4 | 75.7 | -1.0 % |
| comparator | 0.149 | -131.1 | 76.5 | +2.1 % |
| latch_release | 0.122 | 116.0 | 78.3 | +0.2 % |
| ota_wiring_out | 0.041 | -91.4 | 87.7 | +0.2 % |
| bench_reference | 0.035 | -71.5 | 89.1 | +0.0 % |
| reset_clamps | 0.029 | 49.8 | 90.8 | -0.4 % |
| bias_replica_gates | 0.019 | -117.8 | 94.3 | +0.2 % |
| dx_other | 0.012 | 1.1 | 98.6 | -0.2 % |
| clock_delay | 0.002 | 19.5 | 114.7 | -0.0 % |
| ota_other | 0.001 | 49.0 | 121.9 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 6.328 | -160.3 | 43.98 | |

Config sweeps/crossings.toml:

### ss_cold_rc_low

psrr bench 41.89 dB; split deck, every group at AC 1: 41.89 dB; complex sum of the paths: 41.89 dB (sum against whole: 0.012 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 8.419 | 2.7 | 41.5 | -96.1 % |
| OTA mirror load | 8.076 | -167.5 | 41.9 | +97.6 % |
| conveyor xp follower loads | 7.105 | -160.5 | 43.0 | +87.8 % |
| conveyor xn follower loads | 6.781 | 148.0 | 43.4 | +44.7 % |
| conveyor xn output stage + ZN1 copy | 3.921 | -36.0 | 48.1 | -22.9 % |
| bias mirror | 1.953 | -32.2 | 54.2 | -12.8 % |
| comparator | 0.146 | -125.1 | 76.7 | +1.6 % |
| latch release | 0.112 | 132.4 | 79.0 | +0.4 % |
| bench iref 10 MOhm | 0.040 | -91.3 | 88.0 | +0.2 % |
| reset clamps | 0.036 | 54.9 | 89.0 | -0.4 % |
| conveyor dummies and wiring | 0.009 | 4.3 | 100.5 | -0.1 % |
| clock delay cell | 0.002 | -0.5 | 113.5 | -0.0 % |
| whole | 8.042 | -154.0 | 41.89 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 2.883 | 153.5 | 50.8 | +21.8 % |
| conveyor xp side, loads + stage + ZP1 copy | 2.620 | -49.1 | 51.6 | -8.3 % |
| everything but the OTA | 1.900 | -69.7 | 54.4 | +2.4 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 2019.927 | 0.6 | -6.1 | -22681.9 % |
| dx_out_xp | 2011.513 | -179.4 | -6.1 | +22585.8 % |
| dx_copy_zn1 | 571.373 | -90.5 | 4.9 | +3174.6 % |
| dx_out_xn | 569.106 | 89.2 | 4.9 | -3197.5 % |
| ota_out_device | 443.814 | -179.9 | 7.1 | +4964.8 % |
| ota_mirror_diode | 435.927 | -0.1 | 7.2 | -4866.4 % |
| bias_vbnc_source | 62.517 | -142.0 | 24.1 | +760.6 % |
| bias_vbp | 59.795 | 41.3 | 24.5 | -717.3 % |
| dx_load_xp | 7.105 | -160.5 | 43.0 | +87.8 % |
| dx_load_xn | 6.781 | 148.0 | 43.4 | +44.7 % |
| bias_unit_line | 4.553 | -15.3 | 46.8 | -42.5 % |
| bias_vbpc | 1.848 | -27.7 | 54.7 | -13.6 % |
| ota_wiring_mirror | 0.171 | 89.6 | 75.3 | -0.9 % |
| comparator | 0.146 | -125.1 | 76.7 | +1.6 % |
| latch_release | 0.112 | 132.4 | 79.0 | +0.4 % |
| ota_wiring_out | 0.044 | -89.4 | 87.1 | +0.2 % |
| bench_reference | 0.040 | -91.3 | 88.0 | +0.2 % |
| reset_clamps | 0.036 | 54.9 | 89.0 | -0.4 % |
| dx_other | 0.009 | 4.3 | 100.5 | -0.1 % |
| bias_replica_gates | 0.005 | 106.6 | 106.6 | -0.0 % |
| clock_delay | 0.002 | -0.5 | 113.5 | -0.0 % |
| ota_other | 0.001 | 54.3 | 121.8 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 8.042 | -154.0 | 41.89 | |

### ff_hot_rc_high

psrr bench 42.28 dB; split deck, every group at AC 1: 42.28 dB; complex sum of the paths: 42.28 dB (sum against whole: 0.011 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 15.344 | 6.5 | 36.3 | -198.7 % |
| conveyor xp follower loads | 14.788 | -171.2 | 36.6 | +190.7 % |
| conveyor xn follower loads | 8.451 | 123.7 | 41.5 | +58.3 % |
| OTA mirror load | 7.124 | -177.6 | 42.9 | +92.6 % |
| conveyor xn output stage + ZN1 copy | 5.997 | -66.9 | 44.4 | -28.5 % |
| bias mirror | 1.368 | -40.6 | 57.3 | -13.2 % |
| bench iref 10 MOhm | 0.105 | -4.0 | 79.6 | -1.4 % |
| comparator | 0.088 | -146.8 | 81.1 | +1.0 % |
| latch release | 0.040 | -9.4 | 87.9 | -0.5 % |
| reset clamps | 0.019 | 35.3 | 94.6 | -0.2 % |
| conveyor dummies and wiring | 0.010 | 52.9 | 100.1 | -0.1 % |
| clock delay cell | 0.006 | 87.0 | 103.8 | -0.0 % |
| whole | 7.693 | -178.3 | 42.28 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 2.783 | 147.0 | 51.1 | +29.7 % |
| conveyor xp side, loads + stage + ZP1 copy | 0.811 | -39.0 | 61.8 | -8.0 % |
| everything but the OTA | 0.578 | 172.2 | 64.8 | +7.4 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 607.996 | -2.1 | 4.3 | -7886.3 % |
| dx_out_xp | 592.828 | 177.7 | 4.5 | +7687.6 % |
| ota_out_device | 314.858 | 177.3 | 10.0 | +4080.9 % |
| dx_copy_zn1 | 310.095 | -93.9 | 10.2 | +392.5 % |
| ota_mirror_diode | 307.762 | -2.8 | 10.2 | -3988.3 % |
| dx_out_xn | 304.767 | 85.6 | 10.3 | -421.0 % |
| dx_load_xp | 14.788 | -171.2 | 36.6 | +190.7 % |
| bias_vbnc_source | 13.956 | 111.8 | 37.1 | +62.3 % |
| bias_vbp | 13.596 | -97.6 | 37.3 | +28.6 % |
| dx_load_xn | 8.451 | 123.7 | 41.5 | +58.3 % |
| bias_unit_line | 6.943 | 4.4 | 43.2 | -90.1 % |
| bias_vbpc | 1.434 | -40.0 | 56.9 | -13.9 % |
| bench_reference | 0.105 | -4.0 | 79.6 | -1.4 % |
| comparator | 0.088 | -146.8 | 81.1 | +1.0 % |
| ota_wiring_mirror | 0.072 | 87.0 | 82.8 | -0.1 % |
| latch_release | 0.040 | -9.4 | 87.9 | -0.5 % |
| reset_clamps | 0.019 | 35.3 | 94.6 | -0.2 % |
| ota_wiring_out | 0.019 | -92.3 | 94.6 | +0.0 % |
| bias_replica_gates | 0.011 | 96.4 | 99.6 | +0.0 % |
| dx_other | 0.010 | 52.9 | 100.1 | -0.1 % |
| clock_delay | 0.006 | 87.0 | 103.8 | -0.0 % |
| ota_other | 0.000 | 34.4 | 126.5 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.693 | -178.3 | 42.28 | |

### hot_crossing

psrr bench 42.41 dB; split deck, every group at AC 1: 42.41 dB; complex sum of the paths: 42.41 dB (sum against whole: 0.001 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xp output stage + ZP1 copy | 9.352 | 9.2 | 40.6 | -123.4 % |
| conveyor xp follower loads | 8.942 | -165.9 | 41.0 | +117.2 % |
| OTA mirror load | 7.164 | -175.4 | 42.9 | +94.5 % |
| conveyor xn follower loads | 4.816 | 150.8 | 46.3 | +51.3 % |
| conveyor xn output stage + ZN1 copy | 2.510 | -29.6 | 52.0 | -26.6 % |
| bias mirror | 1.284 | -36.2 | 57.8 | -12.3 % |
| comparator | 0.085 | -143.9 | 81.4 | +1.0 % |
| bench iref 10 MOhm | 0.081 | -3.7 | 81.8 | -1.1 % |
| reset clamps | 0.022 | 37.7 | 93.2 | -0.2 % |
| latch release | 0.018 | 28.9 | 94.8 | -0.2 % |
| conveyor dummies and wiring | 0.008 | 46.8 | 101.5 | -0.1 % |
| clock delay cell | 0.004 | 87.5 | 107.0 | -0.0 % |
| whole | 7.575 | -172.9 | 42.41 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 2.306 | 151.4 | 52.7 | +24.7 % |
| conveyor xp side, loads + stage + ZP1 copy | 0.888 | -50.9 | 61.0 | -6.2 % |
| everything but the OTA | 0.524 | -135.9 | 65.6 | +5.5 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 683.188 | -1.5 | 3.3 | -8916.7 % |
| dx_out_xp | 674.000 | 178.3 | 3.4 | +8793.3 % |
| ota_out_device | 335.637 | 177.9 | 9.5 | +4374.2 % |
| dx_copy_zn1 | 330.069 | -93.0 | 9.6 | +766.8 % |
| dx_out_xn | 328.952 | 86.6 | 9.7 | -793.3 % |
| ota_mirror_diode | 328.521 | -2.2 | 9.7 | -4279.6 % |
| bias_vbnc_source | 15.218 | 154.3 | 36.4 | +168.9 % |
| bias_unit_line | 9.771 | -3.3 | 40.2 | -126.9 % |
| dx_load_xp | 8.942 | -165.9 | 41.0 | +117.2 % |
| bias_vbp | 7.192 | -56.9 | 42.9 | -41.5 % |
| dx_load_xn | 4.816 | 150.8 | 46.3 | +51.3 % |
| bias_vbpc | 1.325 | -35.8 | 57.6 | -12.8 % |
| comparator | 0.085 | -143.9 | 81.4 | +1.0 % |
| bench_reference | 0.081 | -3.7 | 81.8 | -1.1 % |
| ota_wiring_mirror | 0.078 | 87.6 | 82.2 | -0.2 % |
| reset_clamps | 0.022 | 37.7 | 93.2 | -0.2 % |
| ota_wiring_out | 0.020 | -91.7 | 94.0 | +0.0 % |
| latch_release | 0.018 | 28.9 | 94.8 | -0.2 % |
| bias_replica_gates | 0.013 | 92.4 | 97.7 | -0.0 % |
| dx_other | 0.008 | 46.8 | 101.5 | -0.1 % |
| clock_delay | 0.004 | 87.5 | 107.0 | -0.0 % |
| ota_other | 0.000 | 36.8 | 126.3 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.575 | -172.9 | 42.41 | |

### cold_crossing

psrr bench 42.44 dB; split deck, every group at AC 1: 42.44 dB; complex sum of the paths: 42.43 dB (sum against whole: 0.079 %).

| block | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn follower loads | 11.613 | 124.0 | 38.7 | +45.6 % |
| conveyor xp output stage + ZP1 copy | 9.762 | 3.8 | 40.2 | -126.0 % |
| conveyor xp follower loads | 8.487 | -163.3 | 41.4 | +112.4 % |
| conveyor xn output stage + ZN1 copy | 7.726 | -65.7 | 42.2 | -13.4 % |
| OTA mirror load | 7.700 | -171.4 | 42.3 | +100.9 % |
| bias mirror | 2.779 | -39.3 | 51.1 | -20.5 % |
| comparator | 0.151 | -128.3 | 76.4 | +1.6 % |
| latch release | 0.078 | 126.0 | 82.2 | +0.3 % |
| bench iref 10 MOhm | 0.045 | -45.9 | 87.0 | -0.3 % |
| reset clamps | 0.030 | 51.9 | 90.4 | -0.3 % |
| conveyor dummies and wiring | 0.011 | 17.0 | 99.2 | -0.1 % |
| clock delay cell | 0.003 | 44.8 | 111.6 | -0.0 % |
| whole | 7.554 | -163.3 | 42.44 | |

| sum | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| conveyor xn side, loads + stage + ZN1 copy | 4.203 | 142.0 | 47.5 | +32.1 % |
| conveyor xp side, loads + stage + ZP1 copy | 2.409 | -48.0 | 52.4 | -13.6 % |
| everything but the OTA | 1.088 | -69.9 | 59.3 | -0.8 % |

| group | v(bp) per V of vdd, mV | phase, deg | alone, dB | share of the whole, in phase |
|---|---|---|---|---|
| dx_copy_zp1 | 1799.041 | -0.9 | -5.1 | -22691.5 % |
| dx_out_xp | 1789.314 | 179.0 | -5.1 | +22565.6 % |
| dx_copy_zn1 | 526.013 | -92.5 | 5.6 | +2289.1 % |
| dx_out_xn | 519.125 | 87.2 | 5.7 | -2302.5 % |
| ota_out_device | 404.320 | 178.5 | 7.9 | +5083.6 % |
| ota_mirror_diode | 396.740 | -1.7 | 8.0 | -4982.2 % |
| bias_vbnc_source | 36.061 | -145.1 | 28.9 | +453.6 % |
| bias_vbp | 35.198 | 35.0 | 29.1 | -442.4 % |
| dx_load_xn | 11.613 | 124.0 | 38.7 | +45.6 % |
| dx_load_xp | 8.487 | -163.3 | 41.4 | +112.4 % |
| bias_vbpc | 2.678 | -38.9 | 51.4 | -20.0 % |
| bias_unit_line | 0.893 | 22.5 | 61.0 | -11.8 % |
| ota_wiring_mirror | 0.164 | 87.9 | 75.7 | -0.7 % |
| comparator | 0.151 | -128.3 | 76.4 | +1.6 % |
| latch_release | 0.078 | 126.0 | 82.2 | +0.3 % |
| bench_reference | 0.045 | -45.9 | 87.0 | -0.3 % |
| ota_wiring_out | 0.042 | -90.9 | 87.5 | +0.2 % |
| reset_clamps | 0.030 | 51.9 | 90.4 | -0.3 % |
| dx_other | 0.011 | 17.0 | 99.2 | -0.1 % |
| clock_delay | 0.003 | 44.8 | 111.6 | -0.0 % |
| bias_replica_gates | 0.001 | 111.0 | 119.3 | +0.0 % |
| ota_other | 0.001 | 51.2 | 122.0 | -0.0 % |
| dx_dummies | 0.000 | 0.0 | inf | -0.0 % |
| whole | 7.554 | -163.3 | 42.44 | |
