* SUPPLIES
vsupply vdd 0 dc {vdd} ac {supply_ac} pwl(0 {vdd*supply_start} {t_ramp} {vdd})
vlogic vdig 0 dc {vdig} pwl(0 {vdig*supply_start} {t_ramp} {vdig})

* COMMON MODE AND REFERENCE
vcommon vcm_source 0 dc 0.9 pwl(0 {0.9*supply_start} {t_ramp} 0.9)
rcommon vcm_source vcm 100
ireference vdd iref 5u
rreference vdd iref 10meg

* TONE
vtone tone 0 dc 0.9 ac {tone_ac} sin(0.9 {tone_amplitude} {f_tone})
rtone tone v3 100

* RESET
* Released at DC, so that .ac and .noise see the working filter; a transient starts in reset.
* A transient's operating point takes the pulse's value at time zero, not the DC value. release_at_start = 1
* releases reset from time zero as well.
vreset reset_source 0 dc {vdig} pulse({vdig*release_at_start} {vdig} {t_reset} 1n 1n 1 2)
rreset reset_source reset_in 50
xreset_buffer reset_in 0 0 vdig vdig rst_n sky130_fd_sc_hd__buf_1

* NEXT STAGE
cnext_bp bp 0 0.5p
cnext_bpn bpn 0 0.5p
cnext_q cmp_q 0 5f

.param supply_start=1 t_ramp=1n release_at_start=0
