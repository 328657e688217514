.subckt ota vdd vss inp inn out tail

* INPUT PAIR
* Two devices a side so that the layout can place the pair in common centroid.
Xin_p1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/Id near 20 at 5 uA a side
Xin_p2 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_n1 out inn tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_n2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 4 for matching, mirror pole about 30 MHz
Xload_out out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota
