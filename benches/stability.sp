lumquad conveyor loop stability by Tian's double injection
.include ../spice/lumquad_core.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.param p_voltage=0 p_current=0 n_voltage=0 n_current=0

* FILTER WITH ITS LOOPS OPEN
* The receiver fixture is rebuilt here around lumquad_loop, whose sense inputs are free, so that a probe
* can sit between each conveyor output and its feedback input with every filter load in place.
vsupply vdd 0 dc {vdd} ac {supply_ac}
vlogic vdig 0 {vdig}
vcommon vcm_source 0 0.9
rcommon vcm_source vcm 100
ireference vdd iref 5u
rreference vdd iref 10meg
vtone tone 0 dc 0.9 ac {tone_ac}
rtone tone v3 100
vreset reset_source 0 {vdig}
rreset reset_source reset_in 50
xreset_buffer reset_in 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_1
xcore vdd 0 vdig vcm iref v3 bp bpn bp_sense bpn_sense rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q probed_core
cnext_bp bp 0 0.5p
cnext_bpn bpn 0 0.5p
cnext_q cmp_q 0 5f
.nodeset v(xcore.xloop.y)=0.9 v(xcore.xloop.zn1)=0.9

.subckt probed_core vdd vss vdig vcm iref v3 bp bpn bp_sense bpn_sense rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q
xloop vdd vss vdig vcm iref vss vcm v3 bp bpn bp_sense bpn_sense rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q lumquad_loop
.ends probed_core

* PROBES
* V(sense) = V(out) + v_inject, and i_inject flows into the sense side.
vprobe_p bp_sense bp dc 0 ac {p_voltage}
iprobe_p 0 bp_sense dc 0 ac {p_current}
vprobe_n bpn_sense bpn dc 0 ac {n_voltage}
iprobe_n 0 bpn_sense dc 0 ac {n_current}

.include static_code.spice
.include trim.spice

* LOOP GAIN
* Voltage ratio Tv = -V(out)/V(sense); current ratio Ti = i(out side)/i(sense side).
* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2). The margin is read at the last unity crossing.
.control
alterparam tone_ac = 0
alterparam p_voltage = 1
reset
ac dec 40 1k 2g
let tv = -v(bp)/v(bp_sense)
set voltage_run = "$curplot"
alterparam p_voltage = 0
alterparam p_current = 1
reset
ac dec 40 1k 2g
let ti = i(vprobe_p)/(1 - i(vprobe_p))
let tv = {$voltage_run}.tv
let loop_p = (tv*ti - 1)/(tv + ti + 2)
let gain_p = mag(loop_p)
let phase_p = 180 + cph(loop_p)*180/pi
meas ac crossing_p when gain_p=1 fall=last
meas ac pm_xp_deg find phase_p at=crossing_p

alterparam p_current = 0
alterparam n_voltage = 1
reset
ac dec 40 1k 2g
let tv = -v(bpn)/v(bpn_sense)
set voltage_run = "$curplot"
alterparam n_voltage = 0
alterparam n_current = 1
reset
ac dec 40 1k 2g
let ti = i(vprobe_n)/(1 - i(vprobe_n))
let tv = {$voltage_run}.tv
let loop_n = (tv*ti - 1)/(tv + ti + 2)
let gain_n = mag(loop_n)
let phase_n = 180 + cph(loop_n)*180/pi
meas ac crossing_n when gain_n=1 fall=last
meas ac pm_xn_deg find phase_n at=crossing_n
.endc
.end
