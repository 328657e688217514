# Crossing runs

Written by sweeps/crossings.py (`make crossings`) from commit 0e580e1, schematic unless a layout
key in signoff/lumquad.toml names the drawn cell. Mismatch rows are left out (--samples 0).

| corner | bench | figures | rows |
|---|---|---|---|
| ss_cold_rc_low | conveyor | vos_p_mv=0.07577, vos_n_mv=0.20099, copy_error_zp1_ua=7.1012e-06, copy_error_zn1_ua=4.6816e-06, gain_zp1=1.0027, gain_zn1=1.0005, phase_zp1_mrad=59.068, phase_zn1_mrad=58.807 |  |
| ff_hot_rc_high | conveyor | vos_p_mv=0.27728, vos_n_mv=0.93351, copy_error_zp1_ua=1.8763e-05, copy_error_zn1_ua=1.6499e-05, gain_zp1=1.0029, gain_zn1=1.0022, phase_zp1_mrad=72.915, phase_zn1_mrad=105.67 |  |
| hot_crossing | conveyor | vos_p_mv=0.08834, vos_n_mv=0.36656, copy_error_zp1_ua=6.6448e-06, copy_error_zn1_ua=7.2858e-06, gain_zp1=1.0028, gain_zn1=1.0018, phase_zp1_mrad=71.572, phase_zn1_mrad=97.605 |  |
| cold_crossing | conveyor | vos_p_mv=0.18329, vos_n_mv=0.45381, copy_error_zp1_ua=1.6186e-05, copy_error_zn1_ua=1.0525e-05, gain_zp1=1.0027, gain_zn1=1.0006, phase_zp1_mrad=60.783, phase_zn1_mrad=63.976 |  |
| ss_cold_rc_low | stability | trim_code=9, crossing_p=2.3689e+07, pm_xp_deg=45.314, crossing_n=4.3003e+06, pm_xn_deg=47.599 | stability_xp met (45.31416 deg, at least 45); stability_xn met (47.59925 deg, at least 45) |
| ff_hot_rc_high | stability | trim_code=70, crossing_p=1.226e+07, pm_xp_deg=57.375, crossing_n=2.5552e+06, pm_xn_deg=49.897 | stability_xp met (57.37471 deg, at least 45); stability_xn met (49.89729 deg, at least 45) |
| hot_crossing | stability | trim_code=63, crossing_p=1.3307e+07, pm_xp_deg=58.581, crossing_n=2.8972e+06, pm_xn_deg=49.418 | stability_xp met (58.58109 deg, at least 45); stability_xn met (49.41763 deg, at least 45) |
| cold_crossing | stability | trim_code=10, crossing_p=2.1571e+07, pm_xp_deg=43.652, crossing_n=3.624e+06, pm_xn_deg=47.529 | RUN FAILED: Not a sign-off. Schematic of sky130_fd_sc_hd__buf_1, bias_mirror, dxccii_comp, tail_dac, strongarm and 2 more; runs in build/crossings/cold_crossing_stability/spec; stability_xp missed (43.65176 deg, at least 45); stability_xn met (47.52856 deg, at least 45) |
| ss_cold_rc_low | comparator | decision=0.65078..1.62, logic=1.62, vos_mv=0.00030517 |  |
| ff_hot_rc_high | comparator | decision=1.0949e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| hot_crossing | comparator | decision=1.5227e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| cold_crossing | comparator | decision=5.7356e-09..1.6197, logic=1.62, vos_mv=-0.00030517 |  |
| ss_cold_rc_low | clock_delay | trim_code=9, follower_delay_ns=21.147, xp_delay_ns=9.8179, xn_delay_ns=32.476, peak_frequency=3.175e+05, lag_trim=0.054115, firing=0.0495, peak_khz=317.5, firing_delay_ns=24.813, lsb_delay_ns=28.816, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6719e-06, reset_in=2.0726e-06, reset_out=2.3276e-06, cell_current=-9.1215e-06, clock_delay_ns=27.019, reset_delay_ns=255.04, cell_supply_ua=9.1215, delay_error_ns=2.2058, delay_error_lsb=0.076549 |  |
| ff_hot_rc_high | clock_delay | trim_code=70, follower_delay_ns=39.093, xp_delay_ns=22.564, xn_delay_ns=55.623, peak_frequency=3.207e+05, lag_trim=0.07796, firing=0.090996, peak_khz=320.7, firing_delay_ns=45.159, lsb_delay_ns=3.299, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6846e-06, reset_in=2.0726e-06, reset_out=2.1587e-06, cell_current=-8.9481e-06, clock_delay_ns=39.765, reset_delay_ns=86.118, cell_supply_ua=8.9481, delay_error_ns=-5.3939, delay_error_lsb=-1.635 |  |
| hot_crossing | clock_delay | trim_code=63, follower_delay_ns=33.566, xp_delay_ns=17.767, xn_delay_ns=49.366, peak_frequency=3.191e+05, lag_trim=0.071662, firing=0.077393, peak_khz=319.1, firing_delay_ns=38.6, lsb_delay_ns=3.985, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.682e-06, reset_in=2.0726e-06, reset_out=2.1894e-06, cell_current=-8.7945e-06, clock_delay_ns=37.198, reset_delay_ns=116.83, cell_supply_ua=8.7945, delay_error_ns=-1.4025, delay_error_lsb=-0.35194 |  |
| cold_crossing | clock_delay | trim_code=10, follower_delay_ns=24.607, xp_delay_ns=10.872, xn_delay_ns=38.341, peak_frequency=3.159e+05, lag_trim=0.074725, firing=0.056417, peak_khz=315.9, firing_delay_ns=28.424, lsb_delay_ns=25.872, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.674e-06, reset_in=2.0726e-06, reset_out=2.1669e-06, cell_current=-9.0926e-06, clock_delay_ns=29.214, reset_delay_ns=94.322, cell_supply_ua=9.0926, delay_error_ns=0.7902, delay_error_lsb=0.030542 |  |
| ss_cold_rc_low | power | trim_code=9, supply_current=-0.00015166, supply_volts=1.62, p_mw=0.24569 | power met (0.245692 mW, at most 0.4) |
| ff_hot_rc_high | power | trim_code=70, supply_current=-0.00016565, supply_volts=1.62, p_mw=0.26836 | power met (0.268356 mW, at most 0.4) |
| hot_crossing | power | trim_code=63, supply_current=-0.000162, supply_volts=1.62, p_mw=0.26245 | power met (0.262447 mW, at most 0.4) |
| cold_crossing | power | trim_code=10, supply_current=-0.00015388, supply_volts=1.62, p_mw=0.24929 | power met (0.249291 mW, at most 0.4) |
| ss_cold_rc_low | psrr | trim_code=9, psrr_db=37.297 | psrr met (37.2967 dB, at least 30); psrr_stretch missed (37.2967 dB, at least 40) |
| ff_hot_rc_high | psrr | trim_code=70, psrr_db=37.963 | psrr met (37.9631 dB, at least 30); psrr_stretch missed (37.9631 dB, at least 40) |
| hot_crossing | psrr | trim_code=63, psrr_db=38.2 | psrr met (38.1996 dB, at least 30); psrr_stretch missed (38.1996 dB, at least 40) |
| cold_crossing | psrr | trim_code=10, psrr_db=37.228 | psrr met (37.2279 dB, at least 30); psrr_stretch missed (37.2279 dB, at least 40) |
| ss_cold_rc_low | startup | settle_us=6.3527 | startup met (6.3527 us, at most 20) |
| ff_hot_rc_high | startup | settle_us=9.683 | startup met (9.683 us, at most 20) |
| hot_crossing | startup | settle_us=9.2277 | startup met (9.2277 us, at most 20) |
| cold_crossing | startup | settle_us=7.0842 | startup met (7.0842 us, at most 20) |
| ss_cold_rc_low | calibration | lock_cycles=48, code=9, ideal_code=9, code_error=0, f0_khz=317.45, q=1.4409 | RUN FAILED: Not a sign-off. Schematic of dxccii_comp, tail_dac, bias_mirror, strongarm, clock_delay and 4 more; runs in build/crossings/ss_cold_rc_low_calibration/spec; lock_code met (0 LSB, at most 1); f0 met (317.4509 kHz, at least 302.1, at most 333.9); q missed (1.4409, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (317.4509 kHz, at least 308.46, at most 327.54) |
| ff_hot_rc_high | calibration | lock_cycles=48, code=70, ideal_code=68, code_error=2, f0_khz=320.7, q=0.7176 | RUN FAILED: Not a sign-off. Schematic of dxccii_comp, tail_dac, bias_mirror, strongarm, clock_delay and 4 more; runs in build/crossings/ff_hot_rc_high_calibration/spec; lock_code missed (2 LSB, at most 1); f0 met (320.6994 kHz, at least 302.1, at most 333.9); q met (0.7176, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (320.6994 kHz, at least 308.46, at most 327.54) |
| hot_crossing | calibration | lock_cycles=48, code=63, ideal_code=62, code_error=1, f0_khz=319.13, q=0.7848 | lock_code met (1 LSB, at most 1); f0 met (319.1275 kHz, at least 302.1, at most 333.9); q met (0.7848, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (319.1275 kHz, at least 308.46, at most 327.54) |
| cold_crossing | calibration | lock_cycles=48, code=11, ideal_code=10, code_error=1, f0_khz=322.07, q=1.326 | lock_code met (1 LSB, at most 1); f0 met (322.0718 kHz, at least 302.1, at most 333.9); q met (1.326, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (322.0718 kHz, at least 308.46, at most 327.54) |

Runs failed or rows missed: 10.
