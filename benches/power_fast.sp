* power_fast.sp : supply power over whole cycles, awake, fast mode
.param per=1u fastsel=1 lowsel=0
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})
VIN   in_diff    0 pulse(0.4 -0.4 {4.75*per} 2n 2n {per-2n} {2*per})

.tran 5n {10.1*per}
.control
set wr_singlescale
set wr_vecnames
run
let idd   = -i(vsup)
let vdd   = v(vdd)
let clk   = v(clk)
let ready = v(ready)
wrdata power.txt idd vdd clk ready
.endc
