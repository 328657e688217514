.subckt ota vdd vss inp inn out tail

* INPUT PAIR
* Two devices a side so that the layout can place the pair in common centroid.
* The mirror node rides on vdd, so the mirror-side drain conductance of the pair, plus that of the output
* device, turns supply into output current, which ZP1 copies into y: at L=2 the pair gave 0.85 uS of the 1.1 uS
* of OTA output error, 11.4 mV/V at bp, the largest supply path (sweeps/psrr_paths.md). L=4 takes the pair to the
* LVT floor of its gds, about gm/200; longer L gains nothing more.
Xin_p1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/Id near 20 at 5 uA a side
Xin_p2 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_n1 out inn tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_n2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR LOAD
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=3 keeps the output gds low; W=16 L=4 lagged 4 times more at low codes and raised Q there
Xload_out out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota
