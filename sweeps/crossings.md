# Crossing runs

Written by sweeps/crossings.py (`make crossings`) from commit 1795caa, schematic unless a layout
key in signoff/lumquad.toml names the drawn cell. Mismatch rows are left out (--samples 0).

| corner | bench | figures | rows |
|---|---|---|---|
| ss_cold_rc_low | conveyor | vos_p_mv=0.075753, vos_n_mv=0.095183, copy_error_zp1_ua=7.3771e-06, copy_error_zn1_ua=2.2197e-06, gain_zp1=1.0026, gain_zn1=1.0035, phase_zp1_mrad=64.416, phase_zn1_mrad=84.773 |  |
| ff_hot_rc_high | conveyor | vos_p_mv=0.27717, vos_n_mv=0.53126, copy_error_zp1_ua=1.9226e-05, copy_error_zn1_ua=1.0142e-05, gain_zp1=1.0029, gain_zn1=1.0116, phase_zp1_mrad=79.912, phase_zn1_mrad=151.76 |  |
| hot_crossing | conveyor | vos_p_mv=0.0883, vos_n_mv=0.13505, copy_error_zp1_ua=6.9225e-06, copy_error_zn1_ua=3.9525e-06, gain_zp1=1.0028, gain_zn1=1.0097, phase_zp1_mrad=78.611, phase_zn1_mrad=139.17 |  |
| cold_crossing | conveyor | vos_p_mv=0.18327, vos_n_mv=0.34376, copy_error_zp1_ua=1.6451e-05, copy_error_zn1_ua=7.9365e-06, gain_zp1=1.0026, gain_zn1=1.0042, phase_zp1_mrad=66.126, phase_zn1_mrad=93.181 |  |
| ss_cold_rc_low | stability | trim_code=10, crossing_p=2.109e+07, pm_xp_deg=51.609, crossing_n=3.7214e+06, pm_xn_deg=48.434 | stability_xp met (51.60925 deg, at least 45); stability_xn met (48.4339 deg, at least 45) |
| ff_hot_rc_high | stability | trim_code=73, crossing_p=1.0965e+07, pm_xp_deg=61.697, crossing_n=2.1689e+06, pm_xn_deg=51.313 | stability_xp met (61.69654 deg, at least 45); stability_xn met (51.31305 deg, at least 45) |
| hot_crossing | stability | trim_code=66, crossing_p=1.1834e+07, pm_xp_deg=63.031, crossing_n=2.4766e+06, pm_xn_deg=51.687 | stability_xp met (63.03056 deg, at least 45); stability_xn met (51.68723 deg, at least 45) |
| cold_crossing | stability | trim_code=11, crossing_p=1.9372e+07, pm_xp_deg=49.558, crossing_n=3.1124e+06, pm_xn_deg=48.206 | stability_xp met (49.55752 deg, at least 45); stability_xn met (48.20576 deg, at least 45) |
| ss_cold_rc_low | comparator | decision=0.65078..1.62, logic=1.62, vos_mv=0.00030517 |  |
| ff_hot_rc_high | comparator | decision=1.0949e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| hot_crossing | comparator | decision=1.5227e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| cold_crossing | comparator | decision=5.7356e-09..1.6197, logic=1.62, vos_mv=-0.00030517 |  |
| ss_cold_rc_low | clock_delay | trim_code=10, follower_delay_ns=25.547, xp_delay_ns=10.711, xn_delay_ns=40.384, peak_frequency=3.221e+05, lag_trim=0.027852, firing=0.063693, peak_khz=322.1, firing_delay_ns=31.472, lsb_delay_ns=26.123, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6812e-06, reset_in=2.0726e-06, reset_out=2.3806e-06, cell_current=-9.3132e-06, clock_delay_ns=36.397, reset_delay_ns=308.02, cell_supply_ua=9.3132, delay_error_ns=4.9251, delay_error_lsb=0.18853 |  |
| ff_hot_rc_high | clock_delay | trim_code=73, follower_delay_ns=47.188, xp_delay_ns=24.092, xn_delay_ns=70.284, peak_frequency=3.224e+05, lag_trim=0.092792, firing=0.11362, peak_khz=322.4, firing_delay_ns=56.09, lsb_delay_ns=3.0217, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.7007e-06, reset_in=2.0726e-06, reset_out=2.1761e-06, cell_current=-9.1664e-06, clock_delay_ns=55.863, reset_delay_ns=103.54, cell_supply_ua=9.1664, delay_error_ns=-0.2274, delay_error_lsb=-0.075255 |  |
| hot_crossing | clock_delay | trim_code=66, follower_delay_ns=40.858, xp_delay_ns=19.347, xn_delay_ns=62.368, peak_frequency=3.218e+05, lag_trim=0.079326, firing=0.098506, peak_khz=321.8, firing_delay_ns=48.719, lsb_delay_ns=3.598, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6979e-06, reset_in=2.0726e-06, reset_out=2.2175e-06, cell_current=-9.0069e-06, clock_delay_ns=53.053, reset_delay_ns=144.88, cell_supply_ua=9.0069, delay_error_ns=4.3342, delay_error_lsb=1.2046 |  |
| cold_crossing | clock_delay | trim_code=11, follower_delay_ns=29.606, xp_delay_ns=11.796, xn_delay_ns=47.416, peak_frequency=3.193e+05, lag_trim=0.062028, firing=0.072857, peak_khz=319.3, firing_delay_ns=36.315, lsb_delay_ns=23.691, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6839e-06, reset_in=2.0726e-06, reset_out=2.1842e-06, cell_current=-9.2424e-06, clock_delay_ns=39.051, reset_delay_ns=111.61, cell_supply_ua=9.2424, delay_error_ns=2.7356, delay_error_lsb=0.11547 |  |
| ss_cold_rc_low | power | trim_code=10, supply_current=-0.00015192, supply_volts=1.62, p_mw=0.24612 | power met (0.246116 mW, at most 0.4) |
| ff_hot_rc_high | power | trim_code=73, supply_current=-0.00016649, supply_volts=1.62, p_mw=0.26972 | power met (0.269718 mW, at most 0.4) |
| hot_crossing | power | trim_code=66, supply_current=-0.0001629, supply_volts=1.62, p_mw=0.26391 | power met (0.263906 mW, at most 0.4) |
| cold_crossing | power | trim_code=11, supply_current=-0.00015413, supply_volts=1.62, p_mw=0.24969 | power met (0.249692 mW, at most 0.4) |
| ss_cold_rc_low | psrr | trim_code=10, psrr_db=41.893 | psrr met (41.893 dB, at least 30); psrr_stretch met (41.893 dB, at least 40); psrr_margin missed (41.893 dB, at least 42) |
| ff_hot_rc_high | psrr | trim_code=73, psrr_db=42.278 | psrr met (42.2778 dB, at least 30); psrr_stretch met (42.2778 dB, at least 40); psrr_margin met (42.2778 dB, at least 42) |
| hot_crossing | psrr | trim_code=66, psrr_db=42.413 | psrr met (42.4125 dB, at least 30); psrr_stretch met (42.4125 dB, at least 40); psrr_margin met (42.4125 dB, at least 42) |
| cold_crossing | psrr | trim_code=11, psrr_db=42.437 | psrr met (42.4366 dB, at least 30); psrr_stretch met (42.4366 dB, at least 40); psrr_margin met (42.4366 dB, at least 42) |
| ss_cold_rc_low | startup | settle_us=6.1522 | startup met (6.1522 us, at most 20) |
| ff_hot_rc_high | startup | settle_us=9.5093 | startup met (9.5093 us, at most 20) |
| hot_crossing | startup | settle_us=8.8554 | startup met (8.8554 us, at most 20) |
| cold_crossing | startup | settle_us=6.8355 | startup met (6.8355 us, at most 20) |
| ss_cold_rc_low | calibration | lock_cycles=48, code=9, ideal_code=9, code_error=0, f0_khz=315.47, q=1.3959 | lock_code met (0 LSB, at most 1); f0 met (315.469 kHz, at least 302.1, at most 333.9); q met (1.3959, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (315.469 kHz, at least 308.46, at most 327.54); q_margin missed (1.3959, at least 0.707, at most 1.386) |
| ff_hot_rc_high | calibration | lock_cycles=48, code=71, ideal_code=70, code_error=1, f0_khz=319.56, q=0.7006 | lock_code met (1 LSB, at most 1); f0 met (319.5582 kHz, at least 302.1, at most 333.9); q met (0.7006, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (319.5582 kHz, at least 308.46, at most 327.54); q_margin missed (0.7006, at least 0.707, at most 1.386) |
| hot_crossing | calibration | lock_cycles=48, code=62, ideal_code=64, code_error=2, f0_khz=315.38, q=0.7684 | lock_code missed (2 LSB, at most 1); f0 met (315.3833 kHz, at least 302.1, at most 333.9); q met (0.7684, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (315.3833 kHz, at least 308.46, at most 327.54); q_margin met (0.7684, at least 0.707, at most 1.386) |
| cold_crossing | calibration | lock_cycles=48, code=11, ideal_code=11, code_error=0, f0_khz=319.3, q=1.2896 | lock_code met (0 LSB, at most 1); f0 met (319.3018 kHz, at least 302.1, at most 333.9); q met (1.2896, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (319.3018 kHz, at least 308.46, at most 327.54); q_margin met (1.2896, at least 0.707, at most 1.386) |

Runs failed or rows missed: 4.
