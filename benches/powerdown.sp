* powerdown.sp : supply current with en low and the clock running
.param per=1u fastsel=1 lowsel=0
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd} {5*per} {vdd} {5*per+2n} 0)
VIN   in_diff    0 pulse(0.4 -0.4 {0.75*per} 2n 2n {per-2n} {2*per})

.tran 5n {17*per}
.control
set wr_singlescale
set wr_vecnames
run
let idd  = -i(vsup)
let en   = v(en)
let iref = v(iref)
wrdata powerdown.txt idd en iref
.endc
