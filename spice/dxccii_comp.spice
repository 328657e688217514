.subckt dxccii_comp vss vbnc vbnc_p vbnc_n xp xn cc_p cc_n
* The conveyor's passives, kept as schematic parts beside the drawn MOS cell dxccii.

* COMPENSATION
* Each follower's Cc goes from its output to the source of its pair cascode (the grounded-cascode node),
* which keeps the right-half-plane zero of a plain Miller capacitor out of the loop.
XPCC xp cc_p sky130_fd_pr__cap_mim_m3_1 W=37 L=37 $ about 2.8 pF: 2.5 pF left 43.7 deg at the cold crossing (ff, 1.62 V, -40 C)
XNCC xn cc_n sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ about 4.0 pF: with the xn loads cascoded, 3.5 pF left 45.3 deg at the cold crossing and 3.9 pF 45.8 deg

* CASCODE BIAS FILTERS
* vbnc carries about 150 nV/rtHz from the bias chain, and the Cc nodes pass it on to bp. Each loop takes
* it through its own 180 kOhm. The cascode gates draw no current, so their bias does not move.
* The xp side's capacitor holds its cascode gates at high frequency for gain margin.
* The xn side's holds vbnc_n against the supply: the drains of the xn pair cascodes ride on vdd, and their
* gate-drain capacitance put about 50 mV/V on a bare vbnc_n at 318 kHz, which cc_n passed through Cc into
* xn and ZN1 copied into zn1 (sweeps/psrr_paths.md). 5 pF leaves the xn margin where it was.
XRFP vbnc vbnc_p vss sky130_fd_pr__res_high_po_0p35 L=180 $ 180 kOhm
XCFP vss vbnc_p vss vss sky130_fd_pr__nfet_01v8 W=10 L=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, about 1 pF
XRFN vbnc vbnc_n vss sky130_fd_pr__res_high_po_0p35 L=180 $ 180 kOhm
XCFN vss vbnc_n vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ MOS capacitor, about 5 pF

* WIRE ESTIMATES
Cw_vbnc_p vbnc_p vss 5f
Cw_vbnc_n vbnc_n vss 5f
.ends dxccii_comp
