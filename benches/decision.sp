lumquad comparator decision instant after the reference clock's edge
.include ../spice/clock_delay.spice
.include ../spice/strongarm.spice
.include ../spice/bias_mirror.spice
.param vdig=1.8 f_tone=318k

* BIAS AND SUPPLIES
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
ireference vdd iref 5u
rreference vdd iref 10meg
xbias vdd 0 iref vbn vbnc vbp vbpc vbn_unit bias_mirror
vcommon vcm 0 0.9

* CLOCK PATH
* The reference clock as the calibration bench drives it, the core's clock buffer and delay cell, and
* the comparator as its load. The logic between clk and the buffer adds about 20 ps and is left out.
vclock clock_source 0 pulse(0 {vdig} 0.5u 1n 1n {0.5/f_tone-1n} {1/f_tone})
rclock clock_source clock_in 50
xclock_inv clock_in 0 0 vdig vdig clock_b sky130_fd_sc_hd__inv_1
xclock_buf clock_b 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2
xcmp_clock clk 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__clkbuf_1
xdelay vdd 0 vdig cmp_clk cmp_clk_buffered vbn clock_delay
cw_clk cmp_clk_buffered 0 5f
xcomparator vdd 0 vcm vcm cmp_clk_buffered q strongarm
cq q 0 5f

* DELAY
* From the source's mid-swing to the delayed clock's, on the second rising edge, which starts from a
* ramp reset by the previous falling edge.
.control
set num_threads=1
save v(clock_source) v(cmp_clk_buffered) v(vdig)
tran 0.1n 4.5u 0 1n
let logic = -1
let source = -1
let delayed = -1
meas tran logic find v(vdig) at=0.4u
let half = logic / 2
meas tran source when v(clock_source)=$&half rise=2
meas tran delayed when v(cmp_clk_buffered)=$&half rise=2
if logic < 0 or source < 0 or delayed < 0
  echo Error: a measure of the decision delay did not run
else
  let decision_ns = (delayed - source) * 1e9
  echo decision_delay_ns = $&decision_ns
end
.endc
.end
