lumquad loop stability of each conveyor follower
.include ../spice/lumquad_core.spice
* Blocks that stay schematic here. A configuration that lists them as cells puts its own netlists first.
.include ../spice/dxccii_comp.spice
.include ../spice/ota.spice
.include ../spice/tail_dac.spice
.include ../spice/bias_mirror.spice
.include ../spice/strongarm.spice
.include ../spice/clock_delay.spice
.include ../spice/filter_passives.spice
.include receiver.spice
.include held_core.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.include trim.spice
.include loop_gain.spice

* One figure for both loops, so that one row holds each: xp first, then xn.
.control
set num_threads=1
echo pm_deg = $margin_xp
echo pm_deg = $margin_xn
.endc
.end
