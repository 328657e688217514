lumquad distortion for 20 mVpp at f0
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0.01 tone_ac=1 supply_ac=0 t_reset=2u
.include trim.spice

* START IN RESET
* The transient's operating point is solved in reset, with the clamps on. With the hold open, ngspice's
* Newton and gmin stepping fail there at ss_cold and it falls back to a transient operating point. Holding
* y and zn1 at vcm while it is solved, as the clamps do, lets gmin or source stepping converge.
.ic v(xcore.y)=0.9 v(xcore.zn1)=0.9

.control
set num_threads=1
alterparam hold_ohms = 1e15
reset
save v(bp)
tran 5n 40u 0 5n
linearize v(bp)
wrdata thd_bp.txt v(bp)
.endc
.end
