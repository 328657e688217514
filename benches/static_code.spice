* STATIC CODE
* Each bit is read from the parameter code and driven through 1 kOhm, as from a held register.
vbit0 bit0 0 {vdig*(floor(code/1)-2*floor(code/2))}
vbit1 bit1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vbit2 bit2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vbit3 bit3 0 {vdig*(floor(code/8)-2*floor(code/16))}
vbit4 bit4 0 {vdig*(floor(code/16)-2*floor(code/32))}
vbit5 bit5 0 {vdig*(floor(code/32)-2*floor(code/64))}
vbit6 bit6 0 {vdig*(floor(code/64)-2*floor(code/128))}
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k
rbit4 bit4 code4 1k
rbit5 bit5 code5 1k
rbit6 bit6 code6 1k

* COMPARATOR STOPPED
vstop stop 0 0
rstop stop cmp_clk 1k
