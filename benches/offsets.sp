lumquad BP-XN offset at the trimmed code
.include ../spice/lumquad_core.spice
.include receiver.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.param hold_ohms=1k
.include held_core.spice

* HELD FILTER WITH AN R1 METER
xcore vdd 0 vdig vcm iref 0 v2 v3 bp bpn bp bpn rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q held_core
vmeter_r1 v2 vcm 0
.include static_code.spice
.include trim.spice

* OFFSET AT THE COMPARATOR
* With the loop closed zn1 carries no DC current. The current that the hold takes from zn1 moves onto the
* ports instead and shifts bp - bpn by 2 R1 times that current. R1 is read at 318 kHz at this corner.
* The sum matched the settled bp - bpn of a transient with the hold open within 0.11 mV on four samples
* at tt.
.control
set num_threads=1
alterparam code = $trim
reset
op
let hold_current = (v(xcore.zn1) - v(xcore.hold_zn1)) / 1k
let held = v(bp) - v(bpn)
set hold_current = "$&hold_current"
set held = "$&held"
ac lin 1 318k 318k
let r1 = mag((v(bpn) - v(v2)) / i(vmeter_r1))
let bpxn = ($held + 2 * r1 * $hold_current) * 1e3
let hold_ua = $hold_current * 1e6
echo r1_ohms = $&r1
echo hold_zn1_ua = $&hold_ua
echo bpxn_mv = $&bpxn
.endc
.end
