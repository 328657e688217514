lumquad conveyor loop stability by Tian's double injection
.include ../spice/lumquad_core.spice
.include receiver.spice
.include held_core.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.include trim.spice
.include loop_gain.spice
.end
