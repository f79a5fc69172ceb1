* power_low.sp : supply power over whole cycles, awake, low-power mode
.param per=16u fastsel=0 lowsel=1 step_cap=20n
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})
VIN   in_diff    0 pulse(0.4 -0.4 {4.75*per} 2n 2n {per-2n} {2*per})

* The step cap follows the period, as in settle_low.
.tran {step_cap} {10.1*per}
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
