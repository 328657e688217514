* Dual-X second-generation current conveyor (DXCCII) of lumquad.
* V(xp) follows V(y) and V(xn) = 2*V(vcm) - V(y). The current that flows into xp from outside
* flows into zp1 from outside as well (xn to zn1 likewise). xp_sense and xn_sense are the loops'
* feedback inputs; the top level ties them to xp and xn, and the stability bench breaks them there.
* vbp is not used by this block; the port is kept so that every block takes the same bias lines.
*
* Each loop is a two-stage follower: an LVT NMOS pair with an LVT NMOS cascode (gate on vbnc) on
* each drain and a pfet_01v8_lvt mirror load, then a pfet_01v8_lvt common-source output device with
* a pfet_01v8_lvt cascode at vbpc and a cascoded nfet_01v8 sink (vbn, vbnc) of 20 uA. The Z copy is
* the same output device, cascode and sink with its gate on the output device's gate, so copy and
* output see the same VDS. Cc runs from the output to the source of the pair cascode on the output
* side. That node is low-impedance and referred to vss, so the Cc current reaches the first-stage
* output through the cascode while vdd does not couple through Cc into the output.
* Output devices, copies and their cascodes sit at the bias mirror's unit densities (pfet_01v8_lvt
* W=16 L=2 and W=16 L=1 at 5 uA), so vbpc leaves them their VSD,sat plus about 0.1 V. NMOS units
* are nfet_01v8 W=8 L=4 (W/L 2, as the mirror's W=4 L=2 vbn unit) at 5 uA.
* Current: xp pair 15 uA, xn pairs 2 x 10 uA, output stages 2 x 20 uA, copies 2 x 20 uA = 115 uA.

.subckt dxccii vdd vss vcm y xp xn xp_sense xn_sense zp1 zn1 vbn vbnc vbp vbpc

* XP LOOP, FIRST STAGE
XPT0 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail: 3 bias units = 15 uA (xp noise reaches bp unfiltered)
XPT1 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPT2 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1 p_qd xp_sense p_t vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pair, feedback input on the diode side; W=5 L=2: about 3 mV offset sigma with the loads
XP2 p_qg y p_t vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pair, + input (y); its VGS leaves 0.15 V or more on the pair under the cascode
XPC1 p_d vbnc p_qd vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ pair cascode, wide and short: gm well above the pair's, low VGS
XPC2 p_g vbnc p_qg vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ pair cascode on the output side; its source is the Cc node
XPL1 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24.0 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ mirror load at the output device's current density, so p_d and p_g sit alike
XPL2 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24.0 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPCC xp p_qg sky130_fd_pr__cap_mim_m3_1 W=28 L=28  $ Cc about 1.6 pF: PM 60 to 65 deg at the corners and crossings

* XP LOOP, OUTPUT STAGE
XpO0 p_co p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output device: 4 units at the vbp unit density, same as the copy
XpO1 p_co p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpO2 p_co p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpO3 p_co p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpOC0 xp vbpc p_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output cascode at vbpc: 4 units at the vbpc unit density
XpOC1 xp vbpc p_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpOC2 xp vbpc p_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpOC3 xp vbpc p_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpOSC0 xp vbnc pOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sink cascode: 4 bias units at vbnc, 20 uA
XpOSC1 xp vbnc pOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSC2 xp vbnc pOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSC3 xp vbnc pOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink: 8 strings of 2 series bias units at vbn = 20 uA, 512 um2 for about 0.05 uA copy sigma
XpOSN0_0 pOS_m vbn pOS_s0_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN0_1 pOS_s0_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN1_0 pOS_m vbn pOS_s1_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN1_1 pOS_s1_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN2_0 pOS_m vbn pOS_s2_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN2_1 pOS_s2_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN3_0 pOS_m vbn pOS_s3_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN3_1 pOS_s3_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN4_0 pOS_m vbn pOS_s4_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN4_1 pOS_s4_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN5_0 pOS_m vbn pOS_s5_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN5_1 pOS_s5_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN6_0 pOS_m vbn pOS_s6_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN6_1 pOS_s6_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN7_0 pOS_m vbn pOS_s7_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpOSN7_1 pOS_s7_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* XP LOOP, Z COPY (zp1)
XpZ0 p_cz p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy device, gate on the output device's gate
XpZ1 p_cz p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZ2 p_cz p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZ3 p_cz p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZC0 zp1 vbpc p_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy cascode at the same vbpc
XpZC1 zp1 vbpc p_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZC2 zp1 vbpc p_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZC3 zp1 vbpc p_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XpZSC0 zp1 vbnc pZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy sink cascode
XpZSC1 zp1 vbnc pZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSC2 zp1 vbnc pZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSC3 zp1 vbnc pZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN0_0 pZS_m vbn pZS_s0_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy sink
XpZSN0_1 pZS_s0_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN1_0 pZS_m vbn pZS_s1_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN1_1 pZS_s1_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN2_0 pZS_m vbn pZS_s2_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN2_1 pZS_s2_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN3_0 pZS_m vbn pZS_s3_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN3_1 pZS_s3_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN4_0 pZS_m vbn pZS_s4_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN4_1 pZS_s4_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN5_0 pZS_m vbn pZS_s5_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN5_1 pZS_s5_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN6_0 pZS_m vbn pZS_s6_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN6_1 pZS_s6_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN7_0 pZS_m vbn pZS_s7_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XpZSN7_1 pZS_s7_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* XN LOOP, FIRST STAGE: pair A compares xn_sense with vcm, pair B y with vcm, into one load,
* so the loop forces (V(xn) - vcm) + (V(y) - vcm) = 0
XNTA0 n_ta vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair A tail: 2 bias units = 10 uA
XNTA1 n_ta vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNTB0 n_tb vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair B tail: 2 bias units = 10 uA
XNTB1 n_tb vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA1 n_qd xn_sense n_ta vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pair A, feedback input on the diode side
XNA2 n_qg vcm n_ta vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNB1 n_qd y n_tb vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ pair B, y on the diode side (y up pulls xn down)
XNB2 n_qg vcm n_tb vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNC1 n_d vbnc n_qd vss sky130_fd_pr__nfet_01v8_lvt W=54 L=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58  $ pair cascode, 10 uA
XNC2 n_g vbnc n_qg vss sky130_fd_pr__nfet_01v8_lvt W=54 L=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58  $ pair cascode on the output side; its source is the Cc node
XNL1 n_d n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32.0 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ mirror load at the output device's current density
XNL2 n_g n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32.0 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNCC xn n_qg sky130_fd_pr__cap_mim_m3_1 W=20 L=20  $ Cc about 0.8 pF: R1 with 0.5 pF already sets a pole near 25 MHz

* XN LOOP, OUTPUT STAGE
XnO0 n_co n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output device, as in the xp loop
XnO1 n_co n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnO2 n_co n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnO3 n_co n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOC0 xn vbpc n_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ output cascode at vbpc
XnOC1 xn vbpc n_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOC2 xn vbpc n_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOC3 xn vbpc n_co vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOSC0 xn vbnc nOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sink cascode
XnOSC1 xn vbnc nOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSC2 xn vbnc nOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSC3 xn vbnc nOS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN0_0 nOS_m vbn nOS_s0_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sink
XnOSN0_1 nOS_s0_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN1_0 nOS_m vbn nOS_s1_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN1_1 nOS_s1_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN2_0 nOS_m vbn nOS_s2_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN2_1 nOS_s2_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN3_0 nOS_m vbn nOS_s3_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN3_1 nOS_s3_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN4_0 nOS_m vbn nOS_s4_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN4_1 nOS_s4_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN5_0 nOS_m vbn nOS_s5_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN5_1 nOS_s5_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN6_0 nOS_m vbn nOS_s6_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN6_1 nOS_s6_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN7_0 nOS_m vbn nOS_s7_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOSN7_1 nOS_s7_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* XN LOOP, Z COPY (zn1)
XnZ0 n_cz n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy device, gate on the output device's gate
XnZ1 n_cz n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZ2 n_cz n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZ3 n_cz n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZC0 zn1 vbpc n_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy cascode at the same vbpc
XnZC1 zn1 vbpc n_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZC2 zn1 vbpc n_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZC3 zn1 vbpc n_cz vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZSC0 zn1 vbnc nZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy sink cascode
XnZSC1 zn1 vbnc nZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSC2 zn1 vbnc nZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSC3 zn1 vbnc nZS_m vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN0_0 nZS_m vbn nZS_s0_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy sink
XnZSN0_1 nZS_s0_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN1_0 nZS_m vbn nZS_s1_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN1_1 nZS_s1_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN2_0 nZS_m vbn nZS_s2_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN2_1 nZS_s2_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN3_0 nZS_m vbn nZS_s3_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN3_1 nZS_s3_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN4_0 nZS_m vbn nZS_s4_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN4_1 nZS_s4_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN5_0 nZS_m vbn nZS_s5_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN5_1 nZS_s5_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN6_0 nZS_m vbn nZS_s6_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN6_1 nZS_s6_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN7_0 nZS_m vbn nZS_s7_1 vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZSN7_1 nZS_s7_1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dxccii
