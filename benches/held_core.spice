* FILTER WITH ITS OPERATING POINT HELD
* The loop also balances with y near 0 V and the followers cut off, and ngspice's operating point search
* finds that state from any start tried. For .ac, .noise and the trim search, y and zn1 are therefore
* held at vcm through 1 TH, which is open at every frequency analysed; the 1 kOhm in series shows the hold
* current. hold_ohms = 1e15 opens the hold for a transient, which starts from the reset clamps instead.
.subckt held_core vdd vss vdig vcm iref v1 v2 v3 bp bpn bp_sense bpn_sense rst_n
+ code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q
xloop vdd vss vdig vcm iref v1 v2 v3 bp bpn bp_sense bpn_sense y zn1 rst_n
+ code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q lumquad_loop
rhold_y y hold_y {hold_ohms}
lhold_y hold_y vcm 1T
rhold_zn1 zn1 hold_zn1 {hold_ohms}
lhold_zn1 hold_zn1 vcm 1T
.ends held_core

.param hold_ohms=1k
