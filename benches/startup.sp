lumquad start-up from a supply ramp
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_core.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=0 supply_ac=0
.param supply_start=0 t_ramp=2u t_reset=27u

* Supplies ramp from zero over 2 us with reset held, as at power-up; reset is released 25 us after the
* ramp. The settle time counts from the end of the ramp, and every branch must then stay settled to the end.
* The drawn conveyor's devices are renumbered by extraction, so its tail and sink branches are read at their
* drain nodes, whose voltage stands for the branch current (5 percent of it is 12 to 15 mV there).
.control
save v(vdd) v(vcm) v(bp) v(bpn) v(xcore.y) v(xcore.zn1)
+ @m.xcore.xloop.xbias.xref.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xloop.xbias.xvbp_diode.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xcore.xloop.xconveyor.p_t)
+ v(xcore.xloop.xconveyor.n_ta)
+ v(xcore.xloop.xconveyor.p_om)
+ v(xcore.xloop.xconveyor.n_om)
+ @m.xcore.xloop.xdac.xbase.msky130_fd_pr__nfet_01v8[id]
tran 20n 50u 0 20n uic
wrdata startup_nodes.txt v(vdd) v(vcm) v(bp) v(bpn) v(xcore.y) v(xcore.zn1)
wrdata startup_branches.txt
+ @m.xcore.xloop.xbias.xref.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xloop.xbias.xvbp_diode.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xcore.xloop.xconveyor.p_t)
+ v(xcore.xloop.xconveyor.n_ta)
+ v(xcore.xloop.xconveyor.p_om)
+ v(xcore.xloop.xconveyor.n_om)
+ @m.xcore.xloop.xdac.xbase.msky130_fd_pr__nfet_01v8[id]
.endc
.end
