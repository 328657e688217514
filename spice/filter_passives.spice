.subckt filter_passives y v1 zn1 v3 xn v2 vss

* C2 AND C1
* Four MIM units of 12.5 pF each; top plates on the high-impedance nodes y and zn1.
xc2a y v1 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc2b y v1 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc2c y v1 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc2d y v1 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc1a zn1 v3 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc1b zn1 v3 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc1c zn1 v3 sky130_fd_pr__cap_mim_m3_1 W=79 L=79
xc1d zn1 v3 sky130_fd_pr__cap_mim_m3_1 W=79 L=79

* R1
* 10.3 kOhm at typical (0.96 kOhm of heads plus 0.995 kOhm/um of 0.35 um body), 3 % above 10 kOhm. After
* the search Q follows R1 C1, and the OTA and conveyor raise it at the low-R low-C end more than at the
* high end, so this length centres the locked Q between the crossings at those ends. The benches that need
* R1 alone take this cell, so its length is written only here.
xr1 xn v2 vss sky130_fd_pr__res_high_po_0p35 L=9.35
.ends filter_passives
