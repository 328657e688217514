lumquad distortion for 20 mVpp at f0
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0.01 tone_ac=1 supply_ac=0 t_reset=2u
.include trim.spice

.control
alterparam hold_ohms = 1e15
reset
save v(bp)
tran 5n 40u 0 5n
linearize v(bp)
wrdata thd_bp.txt v(bp)
.endc
.end
