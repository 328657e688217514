lumquad supply rejection at 318 kHz
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.include trim.spice

.control
alterparam tone_ac = 0
alterparam supply_ac = 1
reset
ac lin 1 318k 318k
let rejection = -20 * log10(mag(v(bp)))
echo psrr_db = $&rejection
.endc
.end
