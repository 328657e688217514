lumquad analog power at the calibrated code
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0.02 tone_ac=1 supply_ac=0 t_reset=2u
.include trim.spice

.control
alterparam hold_ohms = 1e15
reset
save i(vsupply) v(vdd)
tran 10n 40u 0 10n
meas tran supply_current avg i(vsupply) from=15.72u to=37.74u
meas tran supply_volts avg v(vdd) from=15.72u to=37.74u
let milliwatts = -supply_current * supply_volts * 1e3
echo p_mw = $&milliwatts
.endc
.end
