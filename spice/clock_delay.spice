.subckt clock_delay vdd vss vdig clk clk_delayed vbn

* RAMP CURRENT
* The sink runs all the time and is steered into vdd while clk is low, so no current crosses the reset
* switch and the ramp rests exactly at the start level.
xclock_inv clk vss vss vdig vdig clk_b sky130_fd_sc_hd__inv_1
xsink sink vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA
xsteer_ramp ramp clk sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_dump vdd clk_b sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xreset start clk ramp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current

* START LEVEL
* Sixteen xn load units share 2.5 uA, so the ramp starts one load gate voltage at 0.16 uA below vdd.
xstart_bias_top start_bias_mid vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two vbn units in series
xstart_bias_bottom start vbn start_bias_mid vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart0 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart1 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart2 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart3 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart4 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart5 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart6 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart7 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart8 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart9 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart10 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart11 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart12 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart13 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart14 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xstart15 start start vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RAMP AND THRESHOLD
* Four load units trip together at the vbn unit's 5 uA. The step from the start level is an integral of
* the load device's 1/gm, and load gates make up most of the ramp capacitance, as they set the xn loop's
* second pole. The MIM carries the part of the firing delay that follows Cc, so the cell sees the MIM
* corner. From ss to ff the followers still slow by about 9 % more than the cell (the xn follower's pair,
* loads and output device each lose about 8 % of gm at their current there, from an operating point at the
* four crossings, and the lag grows faster than 1/gm), so the MIM is sized to split that error between the
* hot corners at ss and ff, where one code is worth only 3 to 4 ns.
xsense0 sense ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsense1 sense ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsense2 sense ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsense3 sense ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xramp_cap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate only
xramp_mim ramp vdd sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ about 0.40 pF
xsense_load sense vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn unit, 5 uA

* OUTPUT
xoutput sense vss vss vdig vdig clk_delayed sky130_fd_sc_hd__clkbuf_1

* WIRE ESTIMATES
cw_ramp ramp vss 5f
cw_start start vss 5f
cw_sense sense vss 3f
cw_sink sink vss 2f
.ends clock_delay
