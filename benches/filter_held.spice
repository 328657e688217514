.include held_core.spice
xcore vdd 0 vdig vcm iref 0 vcm v3 bp bpn bp bpn rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q held_core
