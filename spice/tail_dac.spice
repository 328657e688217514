* Written by spice/tail_dac.py; edit the script, not this file.
.subckt tail_dac vss tail vbn vbn_unit code0 code1 code2 code3 code4 code5 code6

* BASE
Xbase tail vbn vss vss sky130_fd_pr__nfet_01v8 W=2.92 L=3 nf=1 ad=0.8468 as=0.8468 pd=6.42 ps=6.42 $ 2.7 uA, 12 units

* UNIT CELLS
* Each cell is a W=0.84 L=8 sink on vbn_unit (0.227 uA, about 0.14 V of VDS,sat) under a W=0.42 L=0.5 switch.
* At W=0.42 L=4 the midscale step (64 units against 63) spread from -1.24 to +1.69 LSB over 30 samples at
* tt, so the DAC was not monotonic on three of them. Four times the area halves the spread.
* The switch is longer than minimum to keep its leakage off the tail at ff, 85 C.

* bit 0
Xswitch0_0 tail code0 bit0_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit0_0 bit0_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1
Xswitch1_0 tail code1 bit1_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit1_0 bit1_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch1_1 tail code1 bit1_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit1_1 bit1_1 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
Xswitch2_0 tail code2 bit2_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_0 bit2_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch2_1 tail code2 bit2_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_1 bit2_1 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch2_2 tail code2 bit2_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_2 bit2_2 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch2_3 tail code2 bit2_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_3 bit2_3 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3
Xswitch3_0 tail code3 bit3_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_0 bit3_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_1 tail code3 bit3_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_1 bit3_1 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_2 tail code3 bit3_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_2 bit3_2 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_3 tail code3 bit3_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_3 bit3_3 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_4 tail code3 bit3_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_4 bit3_4 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_5 tail code3 bit3_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_5 bit3_5 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_6 tail code3 bit3_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_6 bit3_6 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch3_7 tail code3 bit3_7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_7 bit3_7 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 4
Xswitch4_0 tail code4 bit4_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_0 bit4_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_1 tail code4 bit4_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_1 bit4_1 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_2 tail code4 bit4_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_2 bit4_2 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_3 tail code4 bit4_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_3 bit4_3 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_4 tail code4 bit4_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_4 bit4_4 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_5 tail code4 bit4_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_5 bit4_5 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_6 tail code4 bit4_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_6 bit4_6 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_7 tail code4 bit4_7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_7 bit4_7 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_8 tail code4 bit4_8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_8 bit4_8 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_9 tail code4 bit4_9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_9 bit4_9 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_10 tail code4 bit4_10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_10 bit4_10 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_11 tail code4 bit4_11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_11 bit4_11 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_12 tail code4 bit4_12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_12 bit4_12 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_13 tail code4 bit4_13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_13 bit4_13 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_14 tail code4 bit4_14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_14 bit4_14 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch4_15 tail code4 bit4_15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_15 bit4_15 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 5
Xswitch5_0 tail code5 bit5_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_0 bit5_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_1 tail code5 bit5_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_1 bit5_1 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_2 tail code5 bit5_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_2 bit5_2 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_3 tail code5 bit5_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_3 bit5_3 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_4 tail code5 bit5_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_4 bit5_4 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_5 tail code5 bit5_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_5 bit5_5 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_6 tail code5 bit5_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_6 bit5_6 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_7 tail code5 bit5_7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_7 bit5_7 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_8 tail code5 bit5_8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_8 bit5_8 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_9 tail code5 bit5_9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_9 bit5_9 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_10 tail code5 bit5_10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_10 bit5_10 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_11 tail code5 bit5_11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_11 bit5_11 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_12 tail code5 bit5_12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_12 bit5_12 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_13 tail code5 bit5_13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_13 bit5_13 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_14 tail code5 bit5_14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_14 bit5_14 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_15 tail code5 bit5_15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_15 bit5_15 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_16 tail code5 bit5_16 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_16 bit5_16 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_17 tail code5 bit5_17 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_17 bit5_17 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_18 tail code5 bit5_18 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_18 bit5_18 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_19 tail code5 bit5_19 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_19 bit5_19 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_20 tail code5 bit5_20 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_20 bit5_20 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_21 tail code5 bit5_21 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_21 bit5_21 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_22 tail code5 bit5_22 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_22 bit5_22 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_23 tail code5 bit5_23 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_23 bit5_23 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_24 tail code5 bit5_24 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_24 bit5_24 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_25 tail code5 bit5_25 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_25 bit5_25 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_26 tail code5 bit5_26 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_26 bit5_26 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_27 tail code5 bit5_27 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_27 bit5_27 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_28 tail code5 bit5_28 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_28 bit5_28 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_29 tail code5 bit5_29 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_29 bit5_29 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_30 tail code5 bit5_30 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_30 bit5_30 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch5_31 tail code5 bit5_31 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_31 bit5_31 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 6
Xswitch6_0 tail code6 bit6_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_0 bit6_0 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_1 tail code6 bit6_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_1 bit6_1 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_2 tail code6 bit6_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_2 bit6_2 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_3 tail code6 bit6_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_3 bit6_3 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_4 tail code6 bit6_4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_4 bit6_4 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_5 tail code6 bit6_5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_5 bit6_5 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_6 tail code6 bit6_6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_6 bit6_6 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_7 tail code6 bit6_7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_7 bit6_7 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_8 tail code6 bit6_8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_8 bit6_8 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_9 tail code6 bit6_9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_9 bit6_9 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_10 tail code6 bit6_10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_10 bit6_10 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_11 tail code6 bit6_11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_11 bit6_11 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_12 tail code6 bit6_12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_12 bit6_12 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_13 tail code6 bit6_13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_13 bit6_13 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_14 tail code6 bit6_14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_14 bit6_14 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_15 tail code6 bit6_15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_15 bit6_15 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_16 tail code6 bit6_16 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_16 bit6_16 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_17 tail code6 bit6_17 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_17 bit6_17 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_18 tail code6 bit6_18 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_18 bit6_18 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_19 tail code6 bit6_19 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_19 bit6_19 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_20 tail code6 bit6_20 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_20 bit6_20 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_21 tail code6 bit6_21 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_21 bit6_21 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_22 tail code6 bit6_22 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_22 bit6_22 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_23 tail code6 bit6_23 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_23 bit6_23 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_24 tail code6 bit6_24 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_24 bit6_24 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_25 tail code6 bit6_25 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_25 bit6_25 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_26 tail code6 bit6_26 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_26 bit6_26 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_27 tail code6 bit6_27 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_27 bit6_27 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_28 tail code6 bit6_28 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_28 bit6_28 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_29 tail code6 bit6_29 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_29 bit6_29 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_30 tail code6 bit6_30 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_30 bit6_30 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_31 tail code6 bit6_31 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_31 bit6_31 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_32 tail code6 bit6_32 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_32 bit6_32 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_33 tail code6 bit6_33 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_33 bit6_33 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_34 tail code6 bit6_34 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_34 bit6_34 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_35 tail code6 bit6_35 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_35 bit6_35 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_36 tail code6 bit6_36 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_36 bit6_36 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_37 tail code6 bit6_37 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_37 bit6_37 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_38 tail code6 bit6_38 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_38 bit6_38 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_39 tail code6 bit6_39 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_39 bit6_39 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_40 tail code6 bit6_40 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_40 bit6_40 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_41 tail code6 bit6_41 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_41 bit6_41 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_42 tail code6 bit6_42 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_42 bit6_42 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_43 tail code6 bit6_43 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_43 bit6_43 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_44 tail code6 bit6_44 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_44 bit6_44 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_45 tail code6 bit6_45 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_45 bit6_45 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_46 tail code6 bit6_46 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_46 bit6_46 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_47 tail code6 bit6_47 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_47 bit6_47 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_48 tail code6 bit6_48 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_48 bit6_48 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_49 tail code6 bit6_49 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_49 bit6_49 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_50 tail code6 bit6_50 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_50 bit6_50 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_51 tail code6 bit6_51 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_51 bit6_51 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_52 tail code6 bit6_52 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_52 bit6_52 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_53 tail code6 bit6_53 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_53 bit6_53 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_54 tail code6 bit6_54 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_54 bit6_54 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_55 tail code6 bit6_55 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_55 bit6_55 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_56 tail code6 bit6_56 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_56 bit6_56 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_57 tail code6 bit6_57 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_57 bit6_57 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_58 tail code6 bit6_58 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_58 bit6_58 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_59 tail code6 bit6_59 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_59 bit6_59 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_60 tail code6 bit6_60 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_60 bit6_60 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_61 tail code6 bit6_61 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_61 bit6_61 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_62 tail code6 bit6_62 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_62 bit6_62 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xswitch6_63 tail code6 bit6_63 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit6_63 bit6_63 vbn_unit vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE ESTIMATES
Cw_bit0_0 bit0_0 vss 2f
Cw_bit1_0 bit1_0 vss 2f
Cw_bit1_1 bit1_1 vss 2f
Cw_bit2_0 bit2_0 vss 2f
Cw_bit2_1 bit2_1 vss 2f
Cw_bit2_2 bit2_2 vss 2f
Cw_bit2_3 bit2_3 vss 2f
Cw_bit3_0 bit3_0 vss 2f
Cw_bit3_1 bit3_1 vss 2f
Cw_bit3_2 bit3_2 vss 2f
Cw_bit3_3 bit3_3 vss 2f
Cw_bit3_4 bit3_4 vss 2f
Cw_bit3_5 bit3_5 vss 2f
Cw_bit3_6 bit3_6 vss 2f
Cw_bit3_7 bit3_7 vss 2f
Cw_bit4_0 bit4_0 vss 2f
Cw_bit4_1 bit4_1 vss 2f
Cw_bit4_2 bit4_2 vss 2f
Cw_bit4_3 bit4_3 vss 2f
Cw_bit4_4 bit4_4 vss 2f
Cw_bit4_5 bit4_5 vss 2f
Cw_bit4_6 bit4_6 vss 2f
Cw_bit4_7 bit4_7 vss 2f
Cw_bit4_8 bit4_8 vss 2f
Cw_bit4_9 bit4_9 vss 2f
Cw_bit4_10 bit4_10 vss 2f
Cw_bit4_11 bit4_11 vss 2f
Cw_bit4_12 bit4_12 vss 2f
Cw_bit4_13 bit4_13 vss 2f
Cw_bit4_14 bit4_14 vss 2f
Cw_bit4_15 bit4_15 vss 2f
Cw_bit5_0 bit5_0 vss 2f
Cw_bit5_1 bit5_1 vss 2f
Cw_bit5_2 bit5_2 vss 2f
Cw_bit5_3 bit5_3 vss 2f
Cw_bit5_4 bit5_4 vss 2f
Cw_bit5_5 bit5_5 vss 2f
Cw_bit5_6 bit5_6 vss 2f
Cw_bit5_7 bit5_7 vss 2f
Cw_bit5_8 bit5_8 vss 2f
Cw_bit5_9 bit5_9 vss 2f
Cw_bit5_10 bit5_10 vss 2f
Cw_bit5_11 bit5_11 vss 2f
Cw_bit5_12 bit5_12 vss 2f
Cw_bit5_13 bit5_13 vss 2f
Cw_bit5_14 bit5_14 vss 2f
Cw_bit5_15 bit5_15 vss 2f
Cw_bit5_16 bit5_16 vss 2f
Cw_bit5_17 bit5_17 vss 2f
Cw_bit5_18 bit5_18 vss 2f
Cw_bit5_19 bit5_19 vss 2f
Cw_bit5_20 bit5_20 vss 2f
Cw_bit5_21 bit5_21 vss 2f
Cw_bit5_22 bit5_22 vss 2f
Cw_bit5_23 bit5_23 vss 2f
Cw_bit5_24 bit5_24 vss 2f
Cw_bit5_25 bit5_25 vss 2f
Cw_bit5_26 bit5_26 vss 2f
Cw_bit5_27 bit5_27 vss 2f
Cw_bit5_28 bit5_28 vss 2f
Cw_bit5_29 bit5_29 vss 2f
Cw_bit5_30 bit5_30 vss 2f
Cw_bit5_31 bit5_31 vss 2f
Cw_bit6_0 bit6_0 vss 2f
Cw_bit6_1 bit6_1 vss 2f
Cw_bit6_2 bit6_2 vss 2f
Cw_bit6_3 bit6_3 vss 2f
Cw_bit6_4 bit6_4 vss 2f
Cw_bit6_5 bit6_5 vss 2f
Cw_bit6_6 bit6_6 vss 2f
Cw_bit6_7 bit6_7 vss 2f
Cw_bit6_8 bit6_8 vss 2f
Cw_bit6_9 bit6_9 vss 2f
Cw_bit6_10 bit6_10 vss 2f
Cw_bit6_11 bit6_11 vss 2f
Cw_bit6_12 bit6_12 vss 2f
Cw_bit6_13 bit6_13 vss 2f
Cw_bit6_14 bit6_14 vss 2f
Cw_bit6_15 bit6_15 vss 2f
Cw_bit6_16 bit6_16 vss 2f
Cw_bit6_17 bit6_17 vss 2f
Cw_bit6_18 bit6_18 vss 2f
Cw_bit6_19 bit6_19 vss 2f
Cw_bit6_20 bit6_20 vss 2f
Cw_bit6_21 bit6_21 vss 2f
Cw_bit6_22 bit6_22 vss 2f
Cw_bit6_23 bit6_23 vss 2f
Cw_bit6_24 bit6_24 vss 2f
Cw_bit6_25 bit6_25 vss 2f
Cw_bit6_26 bit6_26 vss 2f
Cw_bit6_27 bit6_27 vss 2f
Cw_bit6_28 bit6_28 vss 2f
Cw_bit6_29 bit6_29 vss 2f
Cw_bit6_30 bit6_30 vss 2f
Cw_bit6_31 bit6_31 vss 2f
Cw_bit6_32 bit6_32 vss 2f
Cw_bit6_33 bit6_33 vss 2f
Cw_bit6_34 bit6_34 vss 2f
Cw_bit6_35 bit6_35 vss 2f
Cw_bit6_36 bit6_36 vss 2f
Cw_bit6_37 bit6_37 vss 2f
Cw_bit6_38 bit6_38 vss 2f
Cw_bit6_39 bit6_39 vss 2f
Cw_bit6_40 bit6_40 vss 2f
Cw_bit6_41 bit6_41 vss 2f
Cw_bit6_42 bit6_42 vss 2f
Cw_bit6_43 bit6_43 vss 2f
Cw_bit6_44 bit6_44 vss 2f
Cw_bit6_45 bit6_45 vss 2f
Cw_bit6_46 bit6_46 vss 2f
Cw_bit6_47 bit6_47 vss 2f
Cw_bit6_48 bit6_48 vss 2f
Cw_bit6_49 bit6_49 vss 2f
Cw_bit6_50 bit6_50 vss 2f
Cw_bit6_51 bit6_51 vss 2f
Cw_bit6_52 bit6_52 vss 2f
Cw_bit6_53 bit6_53 vss 2f
Cw_bit6_54 bit6_54 vss 2f
Cw_bit6_55 bit6_55 vss 2f
Cw_bit6_56 bit6_56 vss 2f
Cw_bit6_57 bit6_57 vss 2f
Cw_bit6_58 bit6_58 vss 2f
Cw_bit6_59 bit6_59 vss 2f
Cw_bit6_60 bit6_60 vss 2f
Cw_bit6_61 bit6_61 vss 2f
Cw_bit6_62 bit6_62 vss 2f
Cw_bit6_63 bit6_63 vss 2f
.ends tail_dac
