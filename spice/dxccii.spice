.subckt dxccii vdd vss vcm y xp xn xp_sense xn_sense zp1 zn1 vbn vbnc vbp vbpc

* CASCODE BIAS FILTER
* The pair cascodes take vbnc through an RC low-pass, so the bias chain's noise stays off the pair drains.
XRF vbnc vbnc_f vss sky130_fd_pr__res_high_po_0p35 L=180 $ 180 kOhm
XCF vss vbnc_f vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ MOS capacitor, about 5 pF: corner near 180 kHz

* XP FOLLOWER
* Its noise reaches bp unfiltered over the whole band, so the pair runs at 40 uA (8 reference units).
XPT0 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference size, so each unit carries the line's 5 uA
XPT1 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT2 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT3 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT4 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT5 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT6 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT7 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 p_qd xp_sense p_t vss sky130_fd_pr__nfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ W/L 7 at 20 uA a side: gm 0.24 mS
XP2 p_qg y p_t vss sky130_fd_pr__nfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XPC1 p_d vbnc_f p_qd vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ wide and short: low VGS keeps the pair in saturation at ss cold
XPC2 p_g vbnc_f p_qg vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ its source is the Cc node
XPL1_0 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four W=8 L=2 units a side: gm well below the pair's
XPL1_1 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL1_2 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL1_3 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL2_0 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL2_1 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL2_2 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL2_3 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCC xp p_qg sky130_fd_pr__cap_mim_m3_1 W=34 L=34 $ Cc about 2.3 pF to the grounded cascode node

* XN FOLLOWER
* Two pairs sum into one load and force (xn - vcm) + (y - vcm) = 0; each tail is 4 reference units.
XNTA0 n_ta vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA a pair
XNTA1 n_ta vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTA2 n_ta vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTA3 n_ta vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTB0 n_tb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTB1 n_tb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTB2 n_tb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTB3 n_tb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA1 n_qd xn_sense n_ta vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short: gm for the xn loop gain
XNA2 n_qg vcm n_ta vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB1 n_qd y n_tb vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB2 n_qg vcm n_tb vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC1 n_d vbnc_f n_qd vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ pair cascode
XNC2 n_g vbnc_f n_qg vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XNL1_0 n_d n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units a side
XNL1_1 n_d n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL1_2 n_d n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL1_3 n_d n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL2_0 n_g n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL2_1 n_g n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL2_2 n_g n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL2_3 n_g n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNCC xn n_qg sky130_fd_pr__cap_mim_m3_1 W=28 L=28 $ Cc about 1.6 pF: R1 and 0.5 pF already add a pole near 25 MHz

* XP OUTPUT STAGE AND ZP1 COPY
* Copy and output are the same devices on the same gate, cascoded from the same vbpc, so both see one VDS.
* Each sink is six strings of three reference units in series, 1.5 uA a string.
XpO0 p_oc p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two W=8 L=1 units at 9 uA: short L for speed
XpO1 p_oc p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOC0 xp vbpc p_oc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output cascode at vbpc
XpOC1 xp vbpc p_oc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpOSC0 xp vbnc p_om vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink cascode at vbnc
XpOSC1 xp vbnc p_om vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN0_0 p_om vbn p_os0_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN0_1 p_os0_1 vbn p_os0_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN0_2 p_os0_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN1_0 p_om vbn p_os1_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN1_1 p_os1_1 vbn p_os1_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN1_2 p_os1_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN2_0 p_om vbn p_os2_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN2_1 p_os2_1 vbn p_os2_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN2_2 p_os2_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN3_0 p_om vbn p_os3_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN3_1 p_os3_1 vbn p_os3_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN3_2 p_os3_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN4_0 p_om vbn p_os4_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN4_1 p_os4_1 vbn p_os4_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN4_2 p_os4_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN5_0 p_om vbn p_os5_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN5_1 p_os5_1 vbn p_os5_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpOSN5_2 p_os5_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZ0 p_zc p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy device, gate on the output device's gate
XpZ1 p_zc p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZC0 zp1 vbpc p_zc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy cascode at the same vbpc
XpZC1 zp1 vbpc p_zc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZSC0 zp1 vbnc p_zm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSC1 zp1 vbnc p_zm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN0_0 p_zm vbn p_zs0_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN0_1 p_zs0_1 vbn p_zs0_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN0_2 p_zs0_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN1_0 p_zm vbn p_zs1_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN1_1 p_zs1_1 vbn p_zs1_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN1_2 p_zs1_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN2_0 p_zm vbn p_zs2_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN2_1 p_zs2_1 vbn p_zs2_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN2_2 p_zs2_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN3_0 p_zm vbn p_zs3_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN3_1 p_zs3_1 vbn p_zs3_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN3_2 p_zs3_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN4_0 p_zm vbn p_zs4_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN4_1 p_zs4_1 vbn p_zs4_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN4_2 p_zs4_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN5_0 p_zm vbn p_zs5_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN5_1 p_zs5_1 vbn p_zs5_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XpZSN5_2 p_zs5_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* XN OUTPUT STAGE AND ZN1 COPY
XnO0 n_oc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the xp stage
XnO1 n_oc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOC0 xn vbpc n_oc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOC1 xn vbpc n_oc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOSC0 xn vbnc n_om vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSC1 xn vbnc n_om vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN0_0 n_om vbn n_os0_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN0_1 n_os0_1 vbn n_os0_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN0_2 n_os0_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN1_0 n_om vbn n_os1_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN1_1 n_os1_1 vbn n_os1_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN1_2 n_os1_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN2_0 n_om vbn n_os2_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN2_1 n_os2_1 vbn n_os2_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN2_2 n_os2_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN3_0 n_om vbn n_os3_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN3_1 n_os3_1 vbn n_os3_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN3_2 n_os3_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN4_0 n_om vbn n_os4_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN4_1 n_os4_1 vbn n_os4_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN4_2 n_os4_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN5_0 n_om vbn n_os5_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN5_1 n_os5_1 vbn n_os5_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnOSN5_2 n_os5_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZ0 n_zc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZ1 n_zc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZC0 zn1 vbpc n_zc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZC1 zn1 vbpc n_zc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZSC0 zn1 vbnc n_zm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSC1 zn1 vbnc n_zm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN0_0 n_zm vbn n_zs0_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN0_1 n_zs0_1 vbn n_zs0_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN0_2 n_zs0_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN1_0 n_zm vbn n_zs1_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN1_1 n_zs1_1 vbn n_zs1_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN1_2 n_zs1_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN2_0 n_zm vbn n_zs2_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN2_1 n_zs2_1 vbn n_zs2_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN2_2 n_zs2_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN3_0 n_zm vbn n_zs3_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN3_1 n_zs3_1 vbn n_zs3_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN3_2 n_zs3_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN4_0 n_zm vbn n_zs4_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN4_1 n_zs4_1 vbn n_zs4_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN4_2 n_zs4_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN5_0 n_zm vbn n_zs5_1 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN5_1 n_zs5_1 vbn n_zs5_2 vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnZSN5_2 n_zs5_2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dxccii
