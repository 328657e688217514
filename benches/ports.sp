lumquad conveyor port gains, lags and impedances, and the filter's passives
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

* Loads, meters and bias paths return to an AC ground at vcm of their own, so that the port currents do
* not move the conveyor's vcm through its 100 Ohm.
vreturn return 0 0.9

* VOLTAGE GAINS AND X PORTS
* y from 100 Ohm, xp open as under the OTA's output, xn into R1, Z outputs into meters. gain_n is read
* across R1, so it still carries rx_n. The X ports' test currents are switched on by alter once the input
* is off.
vinput input 0 dc 0.9 ac 1
rinput input y 100
xgain vdd 0 vcm y xp xn xp xn zp1 zn1 vbn vbnc vbp vbpc vbnc_p vbnc_n cc_p cc_n dxccii
xgain_comp 0 vbnc vbnc_p vbnc_n xp xn cc_p cc_n dxccii_comp
xload_n return return return return xn load_n 0 filter_passives $ R1 alone, capacitors shorted
vmeter_load_n load_n return 0
vmeter_zp1 zp1 return 0
vmeter_zn1 zn1 return 0
cnext_p xp 0 0.5p
cnext_n xn 0 0.5p
itest_xp 0 xp dc 0 ac 0
itest_xn 0 xn dc 0 ac 0

* Z PORTS
* A second conveyor with y held at vcm and the X ports loaded as above. Its Z ports are biased through
* 1 TH and read with test currents alongside the X ports of the first. The Z outputs of the first stay
* held, because an open Z output swings far enough to pull the output stage's gate through the copy device.
vhold hold_source 0 0.9
rhold hold_source y_hold 100
xport_z vdd 0 vcm y_hold xp_z xn_z xp_z xn_z zp1_test zn1_test vbn vbnc vbp vbpc
+ vbnc_p_z vbnc_n_z cc_p_z cc_n_z dxccii
xport_z_comp 0 vbnc vbnc_p_z vbnc_n_z xp_z xn_z cc_p_z cc_n_z dxccii_comp
rload_p_z xp_z return 10k
xload_n_z return return return return xn_z return 0 filter_passives
cnext_p_z xp_z 0 0.5p
cnext_n_z xn_z 0 0.5p
lbias_zp1 zp1_test return 1T
lbias_zn1 zn1_test return 1T
itest_zp1 0 zp1_test dc 0 ac 0
itest_zn1 0 zn1_test dc 0 ac 0

* PASSIVES
* The core's own cell, with R1's body on vss, read at vcm.
vcapacitor capacitor_top 0 dc 0.9 ac 1
vresistor resistor_top 0 dc 0.9 ac 1
xpassives capacitor_top c2_meter capacitor_top c1_meter resistor_top r1_meter 0 filter_passives
vmeter_c1 c1_meter 0 0
vmeter_c2 c2_meter 0 0
vmeter_r1 r1_meter 0 0.9

* Lags are first-order time constants, tan(lag)/w. Impedances are read as a conductance and a capacitance
* to vcm, and the X ports as a series resistance. zp1_pf and zn1_pf are the capacitance whose current the Z
* outputs carry for each X port's voltage: the port's load and its Cc, whose current the output stage
* also supplies.
.control
set num_threads=1

ac lin 1 318k 318k
let follower_p = v(xp) / v(y)
let follower_n = -v(xn) / v(y)
let gain_p = mag(follower_p)
let gain_n = mag(follower_n)
let delay_p_ns = tan(-ph(follower_p)) / (2 * pi * 318k) * 1e9
let delay_n_ns = tan(-ph(follower_n)) / (2 * pi * 318k) * 1e9
let input_y = (v(input) - v(y)) / 100 / v(y)
let cy_pf = imag(input_y) / (2 * pi * 318k) * 1e12
let c1_pf = mag(i(vmeter_c1)) / (2 * pi * 318k) * 1e12
let c2_pf = mag(i(vmeter_c2)) / (2 * pi * 318k) * 1e12
let r1_ohms = mag(1 / i(vmeter_r1))
let zp1_pf = imag(i(vmeter_zp1) / v(xp)) / (2 * pi * 318k) * 1e12
let zn1_pf = imag(i(vmeter_zn1) / v(xn)) / (2 * pi * 318k) * 1e12
echo gain_p = $&gain_p
echo gain_n = $&gain_n
echo delay_p_ns = $&delay_p_ns
echo delay_n_ns = $&delay_n_ns
echo cy_pf = $&cy_pf
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo r1_ohms = $&r1_ohms
echo zp1_pf = $&zp1_pf
echo zn1_pf = $&zn1_pf

alter @vinput[acmag] = 0
alter @itest_xp[acmag] = 1
alter @itest_zp1[acmag] = 1
ac lin 1 318k 318k
let rx_p = real(v(xp))
let admittance = 1 / v(zp1_test)
let gz_p_us = real(admittance) * 1e6
let cz_p_pf = imag(admittance) / (2 * pi * 318k) * 1e12
echo rx_p_ohms = $&rx_p
echo gz_p_us = $&gz_p_us
echo cz_p_pf = $&cz_p_pf

alter @itest_xp[acmag] = 0
alter @itest_zp1[acmag] = 0
alter @itest_xn[acmag] = 1
alter @itest_zn1[acmag] = 1
ac lin 1 318k 318k
let rx_n = real(v(xn) / (1 - i(vmeter_load_n)))
let admittance = 1 / v(zn1_test)
let gz_n_us = real(admittance) * 1e6
let cz_n_pf = imag(admittance) / (2 * pi * 318k) * 1e12
echo rx_n_ohms = $&rx_n
echo gz_n_us = $&gz_n_us
echo cz_n_pf = $&cz_n_pf
.endc
.end
