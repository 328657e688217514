.subckt dxccii vdd vss vcm y xp xn xp_sense xn_sense zp1 zn1 vbn vbnc vbp vbpc vbnc_p vbnc_n cc_p cc_n
* vbp is not used here; the port keeps the bias lines alike across blocks.
* MOS devices only. The two compensation capacitors and the cascode bias filters are in dxccii_comp:
* cc_p and cc_n are the grounded-cascode nodes that take Cc, vbnc_p and vbnc_n the filtered cascode gates.

* XP FOLLOWER
* Above gm_c/Cc the loop gain levels out at the pair gm over the cascode gm, so the pair stays below
* gm/Id 10 and takes its gm from current.
XPT0 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten reference units, 51 uA
XPT1 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT2 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT3 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT4 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT5 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT6 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT7 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT8 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPT9 p_t vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 p_qd xp_sense p_t vss sky130_fd_pr__nfet_01v8_lvt W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 25 uA a side, gm about 0.24 mS; 96 um2 for about 0.55 mV of offset sigma each
XP2 cc_p y p_t vss sky130_fd_pr__nfet_01v8_lvt W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPC1 p_d vbnc_p p_qd vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ near weak inversion, 2.5 times the pair gm; L=1 for a lower VGS than L=0.5
XPC2 p_g vbnc_p cc_p vss sky130_fd_pr__nfet_01v8_lvt W=150 L=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ its source is the Cc node
XPL1_0 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ five units a side, VSG within 20 mV of the W=8 L=1 output devices
XPL1_1 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL1_2 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL1_3 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL1_4 p_d p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL2_0 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL2_1 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL2_2 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL2_3 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPL2_4 p_g p_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
XNA1 n_qd xn_sense n_ta vss sky130_fd_pr__nfet_01v8_lvt W=32 L=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 uA a side; 192 um2 a device, drawn as two W=16 halves with a mismatch each
XNA2 cc_n vcm n_ta vss sky130_fd_pr__nfet_01v8_lvt W=32 L=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB1 n_qd y n_tb vss sky130_fd_pr__nfet_01v8_lvt W=32 L=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB2 cc_n vcm n_tb vss sky130_fd_pr__nfet_01v8_lvt W=32 L=6 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNC1 n_d vbnc_n n_qd vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ pair cascode
XNC2 n_g vbnc_n cc_n vss sky130_fd_pr__nfet_01v8_lvt W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XNL1_0 n_ds n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four units a side; W/L of 3 keeps the loads' gm, and their share of the offset, low
XNL1_1 n_ds n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNL1_2 n_ds n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNL1_3 n_ds n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNL2_0 n_gs n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNL2_1 n_gs n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNL2_2 n_gs n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNL2_3 n_gs n_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The load cascodes raise the xn loop's DC gain. Without them the loads' output resistance held it near 70,
* and with the output stage's gain of about 0.4 into R1 the xn port showed 100 to 450 Ohm, which took up to
* 3 % off the current copied into zn1 at ff, 85 C and lowered Q there.
XNLC1_0 n_d vbpc n_ds vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a load unit; wide, so the loads keep 35 mV of VSD over saturation at ff, 1.62 V, 85 C
XNLC1_1 n_d vbpc n_ds vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNLC1_2 n_d vbpc n_ds vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNLC1_3 n_d vbpc n_ds vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNLC2_0 n_g vbpc n_gs vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNLC2_1 n_g vbpc n_gs vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNLC2_2 n_g vbpc n_gs vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNLC2_3 n_g vbpc n_gs vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* XP OUTPUT STAGE AND ZP1 COPY
* Copy and output are the same devices on the same gate, cascoded from the same vbpc, so both see one VDS.
* Each sink is six strings of three reference units in series, 1.5 uA a string.
XpO0 p_oc p_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output device: two units at 9 uA, short L keeps p_g light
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
XpZSC0 zp1 vbnc p_zm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink cascode at vbnc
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
* The zn1 copy error enters the BP-XN offset as 2 R1 dI. Three strings give a standing current of 4.5 uA,
* half the xp stage's, and the long output and copy devices keep dI near 0.09 uA sigma at ss_cold.
* L=6 took the xn margin under 45 degrees at ss_cold.
XnO0 n_oc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output device: three units at 4.5 uA
XnO1 n_oc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnO2 n_oc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnOC0 xn vbpc n_oc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output cascode at vbpc
XnOC1 xn vbpc n_oc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnOSC0 xn vbnc n_om vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink cascode at vbnc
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
XnZ0 n_zc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy device, gate on the output device's gate
XnZ1 n_zc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZ2 n_zc n_g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XnZC0 zn1 vbpc n_zc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy cascode at the same vbpc
XnZC1 zn1 vbpc n_zc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XnZSC0 zn1 vbnc n_zm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink cascode at vbnc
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
.ends dxccii
