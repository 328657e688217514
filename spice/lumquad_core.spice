.subckt lumquad_loop vdd vss vdig vcm iref v1 v2 v3 bp bpn bp_sense bpn_sense y zn1 rst_n
+ code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q

* BIAS
xbias vdd vss iref vbn vbnc vbp vbpc vbn_unit bias_mirror

* CONVEYOR AND OTA
* y is both the conveyor's Y input and its ZP1 output; xp is bp, xn is bpn.
xconveyor vdd vss vcm y bp bpn bp_sense bpn_sense y zn1 vbn vbnc vbp vbpc vbnc_p vbnc_n cc_p cc_n dxccii
xconveyor_comp vss vbnc vbnc_p vbnc_n bp bpn cc_p cc_n dxccii_comp
xota vdd vss y zn1 bp tail ota
xdac vss tail vbn vbn_unit dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 tail_dac

* PASSIVES
xpassives y v1 zn1 v3 bpn v2 vss filter_passives

* COMPARATOR
xcomparator vdd vss bp bpn cmp_clk_buffered cmp_q_raw strongarm
xdecision_buffer cmp_q_raw vss vss vdig vdig cmp_q sky130_fd_sc_hd__buf_1

* COMPARATOR CLOCK DELAY
* bp and bpn lag y by one follower delay, so the comparator fires a little more than that after the tone's
* crossing and the search lands on bp's peak. The cell is made of xn load devices and a small MIM so that
* its delay follows the followers over the corners.
xclock_delay vdd vss vdig cmp_clk cmp_clk_buffered vbn clock_delay

* CODE BUFFERS
xcode_buf0 code0 vss vss vdig vdig dac_code0 sky130_fd_sc_hd__buf_1
xcode_buf1 code1 vss vss vdig vdig dac_code1 sky130_fd_sc_hd__buf_1
xcode_buf2 code2 vss vss vdig vdig dac_code2 sky130_fd_sc_hd__buf_1
xcode_buf3 code3 vss vss vdig vdig dac_code3 sky130_fd_sc_hd__buf_1
xcode_buf4 code4 vss vss vdig vdig dac_code4 sky130_fd_sc_hd__buf_1
xcode_buf5 code5 vss vss vdig vdig dac_code5 sky130_fd_sc_hd__buf_1
xcode_buf6 code6 vss vss vdig vdig dac_code6 sky130_fd_sc_hd__buf_1

* RESET CLAMPS
* The loop has a second DC state with y near 0 V and the followers off, so y and zn1 are held at vcm
* until reset is released. Small switches keep charge injection well below 1 mV on 50 pF.
xreset_inv rst_n vss vss vdig vdig rst sky130_fd_sc_hd__inv_1
xreset_buf rst vss vss vdig vdig rst_nb sky130_fd_sc_hd__inv_1
xclamp_yn y rst vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_yp y rst_nb vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_zn zn1 rst vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_zp zn1 rst_nb vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH RELEASE
* With y near 0 V the followers cut off and the ZP1 sink holds y down, a second DC state. When bp sits
* below the sense threshold, the weak pull-up wins, release_gate rises and the follower device lifts y.
* In normal operation release_gate sits near 0 V, so the lift device is off by about 0.9 V of VGS.
xrelease_pullup release_gate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.15 uA
xrelease_sense release_gate bp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA at bp = vcm
xrelease_lift vdd release_gate y vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the 20 uA sink

* WIRE ESTIMATES
cw_y y vss 20f
cw_zn1 zn1 vss 20f
cw_bp bp vss 30f
cw_bpn bpn vss 30f
cw_tail tail vss 10f
cw_v3 v3 vss 20f
cw_vcm vcm vss 30f
cw_clk cmp_clk_buffered vss 5f
.ends lumquad_loop

* The IP. lumquad_loop leaves the feedback inputs, y and zn1 free so that benches can open a loop or
* hold the operating point; here they are closed as in silicon.
.subckt lumquad_core vdd vss vdig vcm iref v1 v2 v3 bp bpn rst_n
+ code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q
xloop vdd vss vdig vcm iref v1 v2 v3 bp bpn bp bpn y zn1 rst_n
+ code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q lumquad_loop
.ends lumquad_core
