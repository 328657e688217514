* FILTER
* Band-pass excitation: v1 at ground, v2 at vcm, the tone into v3.
xcore vdd 0 vdig vcm iref 0 vcm v3 bp bpn rst_n code0 code1 code2 code3 code4 code5 code6 cmp_clk cmp_q lumquad_core
