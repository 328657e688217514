lumquad output noise, 10 kHz to 3 MHz
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.options sparse
.include trim.spice

.control
* The integrated plot is the current one after the analysis.
noise v(bp) vtone dec 50 10k 3meg
let microvolts = onoise_total * 1e6
echo vn_uvrms = $&microvolts
.endc
.end
