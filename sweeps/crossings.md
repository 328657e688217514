# Crossing runs

Written by sweeps/crossings.py (`make crossings`) from commit c07e904, schematic unless a layout
key in signoff/lumquad.toml names the drawn cell. Mismatch rows are left out (--samples 0).

| corner | bench | figures | rows |
|---|---|---|---|
| ss_cold_rc_low | conveyor | vos_p_mv=0.07577, vos_n_mv=0.20099, copy_error_zp1_ua=7.1012e-06, copy_error_zn1_ua=4.6816e-06, gain_zp1=1.003, gain_zn1=1.0005, phase_zp1_mrad=64.233, phase_zn1_mrad=58.806 |  |
| ff_hot_rc_high | conveyor | vos_p_mv=0.27728, vos_n_mv=0.93351, copy_error_zp1_ua=1.8763e-05, copy_error_zn1_ua=1.6499e-05, gain_zp1=1.0034, gain_zn1=1.0022, phase_zp1_mrad=79.53, phase_zn1_mrad=105.67 |  |
| hot_crossing | conveyor | vos_p_mv=0.08834, vos_n_mv=0.36656, copy_error_zp1_ua=6.6448e-06, copy_error_zn1_ua=7.2858e-06, gain_zp1=1.0033, gain_zn1=1.0018, phase_zp1_mrad=78.179, phase_zn1_mrad=97.602 |  |
| cold_crossing | conveyor | vos_p_mv=0.18329, vos_n_mv=0.45381, copy_error_zp1_ua=1.6186e-05, copy_error_zn1_ua=1.0525e-05, gain_zp1=1.003, gain_zn1=1.0006, phase_zp1_mrad=65.955, phase_zn1_mrad=63.975 |  |
| ss_cold_rc_low | stability | trim_code=9, crossing_p=2.1177e+07, pm_xp_deg=51.767, crossing_n=4.3005e+06, pm_xn_deg=47.593 | stability_xp met (51.76679 deg, at least 45); stability_xn met (47.59321 deg, at least 45) |
| ff_hot_rc_high | stability | trim_code=69, crossing_p=1.0983e+07, pm_xp_deg=61.711, crossing_n=2.5552e+06, pm_xn_deg=49.898 | stability_xp met (61.71119 deg, at least 45); stability_xn met (49.89811 deg, at least 45) |
| hot_crossing | stability | trim_code=63, crossing_p=1.1864e+07, pm_xp_deg=63.203, crossing_n=2.8973e+06, pm_xn_deg=49.408 | stability_xp met (63.20288 deg, at least 45); stability_xn met (49.40781 deg, at least 45) |
| cold_crossing | stability | trim_code=10, crossing_p=1.9452e+07, pm_xp_deg=49.558, crossing_n=3.6241e+06, pm_xn_deg=47.522 | stability_xp met (49.55787 deg, at least 45); stability_xn met (47.5218 deg, at least 45) |
| ss_cold_rc_low | comparator | decision=0.65078..1.62, logic=1.62, vos_mv=0.00030517 |  |
| ff_hot_rc_high | comparator | decision=1.0949e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| hot_crossing | comparator | decision=1.5227e-08..1.62, logic=1.62, vos_mv=-0.00030517 |  |
| cold_crossing | comparator | decision=5.7356e-09..1.6197, logic=1.62, vos_mv=-0.00030517 |  |
| ss_cold_rc_low | clock_delay | trim_code=9, follower_delay_ns=21.565, xp_delay_ns=10.654, xn_delay_ns=32.476, peak_frequency=3.184e+05, lag_trim=0.046216, firing=0.049894, peak_khz=318.4, firing_delay_ns=24.94, lsb_delay_ns=28.639, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6719e-06, reset_in=2.0726e-06, reset_out=2.3276e-06, cell_current=-9.1214e-06, clock_delay_ns=27.019, reset_delay_ns=255.04, cell_supply_ua=9.1214, delay_error_ns=2.0789, delay_error_lsb=0.07259 |  |
| ff_hot_rc_high | clock_delay | trim_code=69, follower_delay_ns=39.846, xp_delay_ns=24.07, xn_delay_ns=55.621, peak_frequency=3.203e+05, lag_trim=0.081835, firing=0.092979, peak_khz=320.3, firing_delay_ns=46.2, lsb_delay_ns=3.359, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.6846e-06, reset_in=2.0726e-06, reset_out=2.1587e-06, cell_current=-8.9481e-06, clock_delay_ns=39.765, reset_delay_ns=86.118, cell_supply_ua=8.9481, delay_error_ns=-6.4354, delay_error_lsb=-1.9159 |  |
| hot_crossing | clock_delay | trim_code=63, follower_delay_ns=34.291, xp_delay_ns=19.217, xn_delay_ns=49.365, peak_frequency=3.202e+05, lag_trim=0.068342, firing=0.079766, peak_khz=320.2, firing_delay_ns=39.648, lsb_delay_ns=3.9621, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.682e-06, reset_in=2.0726e-06, reset_out=2.1894e-06, cell_current=-8.7945e-06, clock_delay_ns=37.198, reset_delay_ns=116.83, cell_supply_ua=8.7945, delay_error_ns=-2.4496, delay_error_lsb=-0.61825 |  |
| cold_crossing | clock_delay | trim_code=10, follower_delay_ns=25.042, xp_delay_ns=11.744, xn_delay_ns=38.341, peak_frequency=3.169e+05, lag_trim=0.067383, firing=0.057828, peak_khz=316.9, firing_delay_ns=29.043, lsb_delay_ns=25.722, logic_supply=1.62, clock_in=3.6448e-06, clock_out=3.674e-06, reset_in=2.0726e-06, reset_out=2.1669e-06, cell_current=-9.0927e-06, clock_delay_ns=29.214, reset_delay_ns=94.322, cell_supply_ua=9.0928, delay_error_ns=0.1715, delay_error_lsb=0.0066675 |  |
| ss_cold_rc_low | power | trim_code=9, supply_current=-0.00015166, supply_volts=1.62, p_mw=0.24569 | power met (0.245692 mW, at most 0.4) |
| ff_hot_rc_high | power | trim_code=69, supply_current=-0.00016543, supply_volts=1.62, p_mw=0.26799 | power met (0.26799 mW, at most 0.4) |
| hot_crossing | power | trim_code=63, supply_current=-0.000162, supply_volts=1.62, p_mw=0.26245 | power met (0.262447 mW, at most 0.4) |
| cold_crossing | power | trim_code=10, supply_current=-0.00015388, supply_volts=1.62, p_mw=0.24929 | power met (0.249291 mW, at most 0.4) |
| ss_cold_rc_low | psrr | trim_code=9, psrr_db=37.376 | psrr met (37.3764 dB, at least 30); psrr_stretch missed (37.3764 dB, at least 40) |
| ff_hot_rc_high | psrr | trim_code=69, psrr_db=37.982 | psrr met (37.9819 dB, at least 30); psrr_stretch missed (37.9819 dB, at least 40) |
| hot_crossing | psrr | trim_code=63, psrr_db=38.222 | psrr met (38.2216 dB, at least 30); psrr_stretch missed (38.2216 dB, at least 40) |
| cold_crossing | psrr | trim_code=10, psrr_db=37.313 | psrr met (37.3133 dB, at least 30); psrr_stretch missed (37.3133 dB, at least 40) |
| ss_cold_rc_low | startup | settle_us=6.2315 | startup met (6.2315 us, at most 20) |
| ff_hot_rc_high | startup | settle_us=9.4343 | startup met (9.4343 us, at most 20) |
| hot_crossing | startup | settle_us=8.9464 | startup met (8.9464 us, at most 20) |
| cold_crossing | startup | settle_us=6.8367 | startup met (6.8367 us, at most 20) |
| ss_cold_rc_low | calibration | lock_cycles=48, code=9, ideal_code=9, code_error=0, f0_khz=318.44, q=1.4372 | lock_code met (0 LSB, at most 1); f0 met (318.4384 kHz, at least 302.1, at most 333.9); q missed (1.4372, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (318.4384 kHz, at least 308.46, at most 327.54) |
| ff_hot_rc_high | calibration | lock_cycles=48, code=70, ideal_code=68, code_error=2, f0_khz=321.77, q=0.7153 | lock_code missed (2 LSB, at most 1); f0 met (321.7687 kHz, at least 302.1, at most 333.9); q met (0.7153, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (321.7687 kHz, at least 308.46, at most 327.54) |
| hot_crossing | calibration | lock_cycles=48, code=63, ideal_code=62, code_error=1, f0_khz=320.17, q=0.7825 | lock_code met (1 LSB, at most 1); f0 met (320.1675 kHz, at least 302.1, at most 333.9); q met (0.7825, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (320.1675 kHz, at least 308.46, at most 327.54) |
| cold_crossing | calibration | lock_cycles=48, code=11, ideal_code=10, code_error=1, f0_khz=323.08, q=1.3226 | lock_code met (1 LSB, at most 1); f0 met (323.077 kHz, at least 302.1, at most 333.9); q met (1.3226, at least 0.7, at most 1.4); lock_cycles met (48 cycles, at most 60); f0_stretch met (323.077 kHz, at least 308.46, at most 327.54) |

Runs failed or rows missed: 6.
