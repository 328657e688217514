.subckt strongarm vdd vss inp inn clk q

* INPUT PAIR
* 16 um2 each, so the pair's own offset is 4.75 mV um / 4 um = 1.2 mV sigma
xinput_p first_p inp tail vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_n first_n inn tail vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TAIL SWITCH
* short and wide, so the pair's sources reach vss early in the evaluation
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LATCH
* 1.2 um2 each, since their offset reaches the input divided by the pair's gain
xlatch_np out_p out_n first_p vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_nn out_n out_p first_n vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_pp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_pn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
* Small, as they have the whole low phase. The pair's drains are reset as well as the
* outputs, so no charge from the last decision is left for the next one.
xreset_op out_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_on out_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_fp first_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_fn first_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Keep the SR latch off out_p and out_n. Its input capacitance depends on its state and gave
* 1 to 3 mV of hysteresis when it loaded them directly, while these inverters start every
* evaluation from the same state. The weak PMOS sets a low threshold, because the losing
* output dips to about 0.75 V at ss, 1.62 V, -40 C before it recovers.
* PMOS that are off with clk low are 0.35 um long. At 0.15 um they leaked 180 nA at ff,
* 1.98 V, 85 C.
xbuffer_p1 rise_p out_p vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_p2 rise_p out_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_p3 set_b rise_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_p4 set_b rise_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_n1 rise_n out_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuffer_n2 rise_n out_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_n3 clear_b rise_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuffer_n4 clear_b rise_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR LATCH
* set_b falls when inp is above inn and sets q. Both inputs sit high in reset, so q holds.
xset_p q set_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xset_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xset_n q set_b set_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xset_nb set_stack qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclear_p qb clear_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_n qb clear_b clear_stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclear_nb clear_stack q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRE ESTIMATES
cw_tail tail vss 5f
cw_first_p first_p vss 3f
cw_first_n first_n vss 3f
cw_out_p out_p vss 3f
cw_out_n out_n vss 3f
cw_rise_p rise_p vss 1f
cw_rise_n rise_n vss 1f
cw_set_b set_b vss 1f
cw_clear_b clear_b vss 1f
cw_qb qb vss 2f
cw_set set_stack vss 1f
cw_clear clear_stack vss 1f
.ends strongarm
