.subckt bias_mirror vdd vss iref vbn vbnc vbp vbpc vbn_unit

* NMOS REFERENCE
Xref ref_mid iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
Xref_cascode iref vbnc ref_mid vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbnc unit, W/L 4
Xvbn_filter iref vbn vss sky130_fd_pr__res_high_po_0p35 L=20 $ with the gate load, keeps reference noise off vbn

* START-UP
* Every sink is cascoded by vbnc, which is fed from vbp, and the lines can rest with no current at all.
* In that state iref rises and this device lifts vbnc. In operation iref sits about 0.28 V below vbnc and the device is off.
Xstartup iref iref vbnc vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS REFERENCE
Xvbp_sink vbp_sink_mid vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the reference
Xvbp_sink_cascode vbp vbnc vbp_sink_mid vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvbp_diode vbp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vbp unit, W/L 8
Xvbp_cascode vbp vbpc vbp_mid vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vbpc unit, W/L 16

* NMOS CASCODE BIAS
Xvbnc_source vbnc_source_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, half a vbp unit
Xvbnc_source_cascode vbnc vbpc vbnc_source_mid vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvbnc_diode vbnc vbnc vbnc_low vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode density at half current
Xvbnc_triode vbnc_low vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drop sets VDS,sat + 0.1 V under the cascodes

* PMOS CASCODE BIAS
Xvbpc_sink vbpc_sink_mid vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
Xvbpc_sink_cascode vbpc vbnc vbpc_sink_mid vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvbpc_diode vbpc vbpc vbpc_high vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode density at half current
Xvbpc_triode vbpc_high vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop sets VSD,sat + 0.1 V over the cascodes

* DAC UNIT LINE
* Keep this source at W >= 7 um. Narrower pfet_01v8_lvt falls in other model bins and stops scaling with W (+20 % at W = 6 um, ss, -40 C).
Xunit_source unit_source_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.6 L=2 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 3.6 uA for 16 units of 0.227 uA
Xunit_source_cascode vbn_unit vbpc unit_source_mid vdd sky130_fd_pr__pfet_01v8_lvt W=11.6 L=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78

* Written by spice/tail_dac.py down to the end marker; edit the script, not these lines.
* Each replica is a DAC unit cell with its switch held on.
Xunit1 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch1 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch2 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch3 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch4 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch5 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch6 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit7 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch7 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit8 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch8 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit9 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch9 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit10 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch10 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit11 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch11 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit12 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch12 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit13 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch13 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit14 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch14 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit15 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch15 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit16 unit_drain vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xunit_switch16 vbn_unit vdd unit_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* End of the lines written by spice/tail_dac.py.

* WIRE ESTIMATES
Cw_ref_mid ref_mid vss 2f
Cw_vbp_sink_mid vbp_sink_mid vss 2f
Cw_vbp_mid vbp_mid vss 2f
Cw_vbnc_source_mid vbnc_source_mid vss 2f
Cw_vbnc_low vbnc_low vss 2f
Cw_vbpc_sink_mid vbpc_sink_mid vss 2f
Cw_vbpc_high vbpc_high vss 2f
Cw_unit_source_mid unit_source_mid vss 2f
Cw_unit_drain unit_drain vss 2f
.ends bias_mirror
