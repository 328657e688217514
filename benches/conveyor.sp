lumquad conveyor offsets and Z copy gains
.include ../spice/dxccii.spice
.include ../spice/dxccii_comp.spice
.include ../spice/bias_mirror.spice
.include ../spice/filter_passives.spice
.param vdig=1.8

* BIAS AND SUPPLIES
vsupply vdd 0 {vdd}
ireference vdd iref 5u
rreference vdd iref 10meg
vcommon vcm_source 0 0.9
rcommon vcm_source vcm 100
xbias vdd 0 iref vbn vbnc vbp vbpc vbn_unit bias_mirror

* CONVEYOR
* y is driven from 100 Ohm; the Z outputs sink into meters at vcm, xp into 10 kOhm and xn into the
* kit's R1, each with the 0.5 pF of the next stage.
vinput input 0 dc 0.9 ac 1
rinput input y 100
xconveyor vdd 0 vcm y xp xn xp xn zp1 zn1 vbn vbnc vbp vbpc vbnc_p vbnc_n cc_p cc_n dxccii
xconveyor_comp 0 vbnc vbnc_p vbnc_n xp xn cc_p cc_n dxccii_comp
rload_p xp xp_meter 10k
vmeter_xp xp_meter vcm 0
xr1 vcm vcm vcm vcm xn xn_meter 0 filter_passives $ R1 alone, capacitors shorted
vmeter_xn xn_meter vcm 0
vmeter_zp1 zp1 vcm 0
vmeter_zn1 zn1 vcm 0
cnext_p xp 0 0.5p
cnext_n xn 0 0.5p

* Port currents count out of each port, so the copies read +1.
.control
set num_threads=1
op
let vos_p = (v(xp) - v(y)) * 1e3
let vos_n = (v(xn) + v(y) - 2 * v(vcm)) * 1e3
let copy_error_zp1 = (i(vmeter_zp1) - i(vmeter_xp)) * 1e6
let copy_error_zn1 = (i(vmeter_zn1) - i(vmeter_xn)) * 1e6
echo vos_p_mv = $&vos_p
echo vos_n_mv = $&vos_n
echo copy_error_zp1_ua = $&copy_error_zp1
echo copy_error_zn1_ua = $&copy_error_zn1
ac lin 1 318k 318k
let gain_p = i(vmeter_zp1) / i(vmeter_xp)
let gain_n = i(vmeter_zn1) / i(vmeter_xn)
let magnitude_p = mag(gain_p)
let magnitude_n = mag(gain_n)
let phase_p = ph(gain_p) * 1e3
let phase_n = ph(gain_n) * 1e3
echo gain_zp1 = $&magnitude_p
echo gain_zn1 = $&magnitude_n
echo phase_zp1_mrad = $&phase_p
echo phase_zn1_mrad = $&phase_n
.endc
.end
