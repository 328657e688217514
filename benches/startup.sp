lumquad start-up from a supply ramp and from the second DC state
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_core.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=0 supply_ac=0
.param supply_start=0 t_ramp=2u t_reset=27u

* SUPPLY RAMP
* Supplies ramp from zero over 2 us with reset held, as at power-up; reset is released 25 us after the
* ramp. The settle time counts from the end of the ramp, and every branch must then stay settled to the end.
* The drawn conveyor's devices are renumbered by extraction, so its tail and sink branches are read at their
* drain nodes, whose voltage stands for the branch current (5 percent of it is 12 to 15 mV there).

* SECOND DC STATE
* The second case starts with the supplies up, reset released, and y and zn1 at 0 V with the followers
* off, and counts from time zero. Only the latch release can lift y there. The .ic holds y and zn1 while
* the operating point is solved; the ramp case runs with uic and starts from 0 V anyway.
.ic v(xcore.y)=0 v(xcore.zn1)=0

.control
set num_threads=1
save v(vdd) v(vcm) v(bp) v(bpn) v(xcore.y) v(xcore.zn1)
+ @m.xcore.xloop.xbias.xref.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xloop.xbias.xvbp_diode.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xcore.xloop.xconveyor.p_t)
+ v(xcore.xloop.xconveyor.n_ta)
+ v(xcore.xloop.xconveyor.p_om)
+ v(xcore.xloop.xconveyor.n_om)
+ @m.xcore.xloop.xdac.xbase.msky130_fd_pr__nfet_01v8[id]

* RAMP CASE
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

* SECOND STATE CASE
alterparam supply_start = 1
alterparam t_ramp = 1n
alterparam release_at_start = 1
reset
tran 20n 30u 0 20n
wrdata second_state_nodes.txt v(vdd) v(vcm) v(bp) v(bpn) v(xcore.y) v(xcore.zn1)
wrdata second_state_branches.txt
+ @m.xcore.xloop.xbias.xref.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xloop.xbias.xvbp_diode.msky130_fd_pr__pfet_01v8_lvt[id]
+ v(xcore.xloop.xconveyor.p_t)
+ v(xcore.xloop.xconveyor.n_ta)
+ v(xcore.xloop.xconveyor.p_om)
+ v(xcore.xloop.xconveyor.n_om)
+ @m.xcore.xloop.xdac.xbase.msky130_fd_pr__nfet_01v8[id]
.endc
.end
