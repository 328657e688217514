# Crossing runs

Written by sweeps/crossings.py (`make crossings`) from commit 5b715b2, schematic unless a layout
key in signoff/lumquad.toml names the drawn cell. Mismatch rows are left out (--samples 0).

| corner | bench | figures | rows |
|---|---|---|---|
| ss_cold_rc_low | conveyor | vos_p_mv=0.075771, vos_n_mv=0.20898, copy_error_zp1_ua=7.0809e-06, copy_error_zn1_ua=4.8688e-06, gain_zp1=1.003, gain_zn1=1.0012, phase_zp1_mrad=64.225, phase_zn1_mrad=74.814 |  |
| ff_hot_rc_high | conveyor | vos_p_mv=0.27729, vos_n_mv=0.96535, copy_error_zp1_ua=1.8728e-05, copy_error_zn1_ua=1.7011e-05, gain_zp1=1.0034, gain_zn1=1.0049, phase_zp1_mrad=79.521, phase_zn1_mrad=133.95 |  |
| hot_crossing | conveyor | vos_p_mv=0.088343, vos_n_mv=0.381, copy_error_zp1_ua=6.6278e-06, copy_error_zn1_ua=7.4961e-06, gain_zp1=1.0033, gain_zn1=1.0039, phase_zp1_mrad=78.168, phase_zn1_mrad=122.52 |  |
| cold_crossing | conveyor | vos_p_mv=0.18329, vos_n_mv=0.46841, copy_error_zp1_ua=1.6154e-05, copy_error_zn1_ua=1.087e-05, gain_zp1=1.003, gain_zn1=1.0015, phase_zp1_mrad=65.947, phase_zn1_mrad=82.442 |  |
| ss_cold_rc_low | stability | trim_code=9, crossing_p=2.1198e+07, pm_xp_deg=51.748, crossing_n=3.7584e+06, pm_xn_deg=47.056 | stability_xp met (51.74797 deg, at least 45); stability_xn met (47.05596 deg, at least 45) |
| ff_hot_rc_high | stability | trim_code=71, crossing_p=1.0992e+07, pm_xp_deg=61.719, crossing_n=2.2179e+06, pm_xn_deg=49.724 | stability_xp met (61.71854 deg, at least 45); stability_xn met (49.72375 deg, at least 45) |
| hot_crossing | stability | trim_code=64, crossing_p=1.187e+07, pm_xp_deg=63.214, crossing_n=2.513e+06, pm_xn_deg=49.788 | stability_xp met (63.21357 deg, at least 45); stability_xn met (49.78823 deg, at least 45) |
| cold_crossing | stability | trim_code=11, crossing_p=1.9476e+07, pm_xp_deg=49.528, crossing_n=3.1681e+06, pm_xn_deg=46.288 | stability_xp met (49.52767 deg, at least 45); stability_xn met (46.28826 deg, at least 45) |
| ss_cold_rc_low | comparator | decision=0.65078..1.62, logic=1.62, vos_mv=0.00030517 |  |
| ff_hot_rc_high | comparator | decision=1.0949e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| hot_crossing | comparator | decision=1.5227e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| cold_crossing | comparator | decision=5.7356e-09..1.6197, logic=1.62, vos_mv=-0.00030517 |  |
| ss_cold_rc_low | clock_delay | trim_code=9, follower_delay_ns=23.989, xp_delay_ns=10.669, xn_delay_ns=37.308, peak_frequency=3.155e+05, lag_trim=0.077485, firing=0.054611, peak_khz=315.5, firing_delay_ns=27.549, lsb_delay_ns=28.641, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6778e-06, reset_in=2.0726e-06, reset_out=2.3606e-06, cell_current=-9.2401e-06, clock_delay_ns=32.919, reset_delay_ns=287.97, cell_supply_ua=9.2401, delay_error_ns=5.3701, delay_error_lsb=0.1875 |  |
| ff_hot_rc_high | clock_delay | trim_code=71, follower_delay_ns=44.493, xp_delay_ns=24.127, xn_delay_ns=64.86, peak_frequency=3.21e+05, lag_trim=0.088752, firing=0.10308, peak_khz=321, firing_delay_ns=51.106, lsb_delay_ns=3.2042, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6946e-06, reset_in=2.0726e-06, reset_out=2.1698e-06, cell_current=-9.0841e-06, clock_delay_ns=49.83, reset_delay_ns=97.233, cell_supply_ua=9.0841, delay_error_ns=-1.2761, delay_error_lsb=-0.39826 |  |
| hot_crossing | clock_delay | trim_code=64, follower_delay_ns=38.38, xp_delay_ns=19.238, xn_delay_ns=57.522, peak_frequency=3.196e+05, lag_trim=0.079902, firing=0.088131, peak_khz=319.6, firing_delay_ns=43.888, lsb_delay_ns=3.8586, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6919e-06, reset_in=2.0726e-06, reset_out=2.2072e-06, cell_current=-8.9269e-06, clock_delay_ns=47.083, reset_delay_ns=134.65, cell_supply_ua=8.9269, delay_error_ns=3.1952, delay_error_lsb=0.82807 |  |
| cold_crossing | clock_delay | trim_code=11, follower_delay_ns=27.851, xp_delay_ns=11.771, xn_delay_ns=43.931, peak_frequency=3.199e+05, lag_trim=0.048128, firing=0.064095, peak_khz=319.9, firing_delay_ns=31.888, lsb_delay_ns=23.662, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.68e-06, reset_in=2.0726e-06, reset_out=2.1779e-06, cell_current=-9.1853e-06, clock_delay_ns=35.216, reset_delay_ns=105.3, cell_supply_ua=9.1853, delay_error_ns=3.3277, delay_error_lsb=0.14064 |  |
| ss_cold_rc_low | power | trim_code=9, supply_current=-0.00015165, supply_volts=1.62, p_mw=0.24566 | power met (0.245665 mW, at most 0.4) |
| ff_hot_rc_high | power | trim_code=71, supply_current=-0.00016585, supply_volts=1.62, p_mw=0.26868 | power met (0.26868 mW, at most 0.4) |
| hot_crossing | power | trim_code=64, supply_current=-0.0001622, supply_volts=1.62, p_mw=0.26277 | power met (0.262765 mW, at most 0.4) |
| cold_crossing | power | trim_code=11, supply_current=-0.00015409, supply_volts=1.62, p_mw=0.24962 | power met (0.249621 mW, at most 0.4) |
| ss_cold_rc_low | psrr | trim_code=9, psrr_db=37.255 | psrr met (37.2553 dB, at least 30); psrr_stretch missed (37.2553 dB, at least 40) |
| ff_hot_rc_high | psrr | trim_code=71, psrr_db=37.743 | psrr met (37.7435 dB, at least 30); psrr_stretch missed (37.7435 dB, at least 40) |
| hot_crossing | psrr | trim_code=64, psrr_db=38.082 | psrr met (38.0819 dB, at least 30); psrr_stretch missed (38.0819 dB, at least 40) |
| cold_crossing | psrr | trim_code=11, psrr_db=37.097 | psrr met (37.0969 dB, at least 30); psrr_stretch missed (37.0969 dB, at least 40) |
| ss_cold_rc_low | startup | settle_us=6.3106 | startup met (6.3106 us, at most 20) |
| ff_hot_rc_high | startup | settle_us=9.5354 | startup met (9.5354 us, at most 20) |
| hot_crossing | startup | settle_us=9.0313 | startup met (9.0313 us, at most 20) |
| cold_crossing | startup | settle_us=6.857 | startup met (6.857 us, at most 20) |
| ss_cold_rc_low | calibration | lock_cycles=48, code=10, ideal_code=9, code_error=1, f0_khz=322.01, q=1.3918 | lock_code met (1 LSB, at most 1); f0 met (322.0064 kHz, at least 302.1, at most 333.9); q met (1.3918, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (322.0064 kHz, at least 308.46, at most 327.54) |
| ff_hot_rc_high | calibration | lock_cycles=48, code=70, ideal_code=69, code_error=1, f0_khz=319.46, q=0.7062 | lock_code met (1 LSB, at most 1); f0 met (319.4588 kHz, at least 302.1, at most 333.9); q met (0.7062, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (319.4588 kHz, at least 308.46, at most 327.54) |
| hot_crossing | calibration | lock_cycles=48, code=63, ideal_code=63, code_error=0, f0_khz=317.96, q=0.7733 | lock_code met (0 LSB, at most 1); f0 met (317.9644 kHz, at least 302.1, at most 333.9); q met (0.7733, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (317.9644 kHz, at least 308.46, at most 327.54) |
| cold_crossing | calibration | lock_cycles=48, code=12, ideal_code=11, code_error=1, f0_khz=325.87, q=1.2826 | lock_code met (1 LSB, at most 1); f0 met (325.8708 kHz, at least 302.1, at most 333.9); q met (1.2826, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (325.8708 kHz, at least 308.46, at most 327.54) |

Runs failed or rows missed: 4.
