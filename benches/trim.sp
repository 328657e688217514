lumquad band-pass peak at the trimmed code
.include ../spice/lumquad_core.spice
* Blocks that stay schematic here. A configuration that lists them as cells puts its own netlists first.
.include ../spice/dxccii.spice
.include ../spice/dxccii_comp.spice
.include ../spice/tail_dac.spice
.include ../spice/bias_mirror.spice
.include ../spice/strongarm.spice
.include ../spice/clock_delay.spice
.include ../spice/filter_passives.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.include trim.spice

.control
set num_threads=1
ac dec 200 30k 3meg
let response = v(bp)/v(v3)
wrdata trim_bp.txt real(response) imag(response)
.endc
.end
