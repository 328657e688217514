* FILTER WITH ITS LOOPS OPEN
* The receiver fixture with its sense inputs free, so that a probe sits between each conveyor output and
* its feedback input with every filter load in place.
.param p_voltage=0 p_current=0 n_voltage=0 n_current=0
xcore vdd 0 vdig vcm iref 0 vcm v3 bp bpn bp_sense bpn_sense rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q held_core

* PROBES
* V(sense) = V(out) + v_inject, and i_inject flows into the sense side.
vprobe_p bp_sense bp dc 0 ac {p_voltage}
iprobe_p 0 bp_sense dc 0 ac {p_current}
vprobe_n bpn_sense bpn dc 0 ac {n_voltage}
iprobe_n 0 bpn_sense dc 0 ac {n_current}

* LOOP GAIN
* Voltage ratio Tv = -V(out)/V(sense); current ratio Ti = i(out side)/i(sense side).
* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2). The margin is read at the last unity crossing and
* wrapped into -180 to 180 degrees, since the unwrapped phase may start a turn away. Each margin is also
* kept in a variable, because the next analysis opens a plot without it.
.control
set num_threads=1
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
let margin_p = 180 + cph(loop_p)*180/pi
let phase_p = margin_p - 360*floor((margin_p + 180)/360)
meas ac crossing_p when gain_p=1 fall=last
meas ac pm_xp_deg find phase_p at=crossing_p
set margin_xp = "$&pm_xp_deg"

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
let margin_n = 180 + cph(loop_n)*180/pi
let phase_n = margin_n - 360*floor((margin_n + 180)/360)
meas ac crossing_n when gain_n=1 fall=last
meas ac pm_xn_deg find phase_n at=crossing_n
set margin_xn = "$&pm_xn_deg"
.endc
