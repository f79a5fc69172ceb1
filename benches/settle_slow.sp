* settle_slow.sp : settling of the 0.8 V input step, slow mode
.param per=4u fastsel=0 lowsel=0
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})
VIN   in_diff    0 pwl(0 0 {4.75*per} 0 {4.75*per+2n} 0.8 {5.75*per} 0.8 {5.75*per+2n} -0.8
+                     {6.75*per} -0.8 {6.75*per+2n} 0.8 {7.75*per} 0.8 {7.75*per+2n} 0)

* The figures compare steps to a 0.1 % band (0.2 mV on 0.2 V), so the default reltol of 1e-3
* leaves step-to-step noise of about 0.5 mV; 1e-4 keeps it well inside the band.
.option reltol=1e-4 klu
.tran 2n {8.1*per}
.control
set wr_singlescale
set wr_vecnames
run
let out_diff = v(outp)-v(outn)
let in_diff  = v(in_diff)
let clk      = v(clk)
let ready    = v(ready)
wrdata settle.txt out_diff in_diff clk ready
.endc
