* swing_low.sp : integration steps out to 1.2 V differential, low-power mode
.param per=16u fastsel=0 lowsel=1 tstep=80n lead=8
* lead: idle cycles before the walk. vcm creeps for tens of microseconds after
* the wake-up, and after 8 cycles it moves by less than 0.1 mV through the walk
* (0.03 mV at tt).
.include whole.spice

* Steps of 0.405 V, so three of them pass the 1.2 V that the output must reach
* each way. Four steps about zero come first, as the small-signal reference.
.param step_in=0.81

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})

* Output levels 0, 1, 0, 1, 0, then 1, 2, 3, down to -3 and back to 0 steps
VIN   in_diff    0 pwl(0 0 {(4.75+lead)*per} 0 {(4.75+lead)*per+2n} {step_in}
+                     {(5.75+lead)*per} {step_in} {(5.75+lead)*per+2n} {-step_in}
+                     {(6.75+lead)*per} {-step_in} {(6.75+lead)*per+2n} {step_in}
+                     {(7.75+lead)*per} {step_in} {(7.75+lead)*per+2n} {-step_in}
+                     {(8.75+lead)*per} {-step_in} {(8.75+lead)*per+2n} {step_in}
+                     {(11.75+lead)*per} {step_in} {(11.75+lead)*per+2n} {-step_in}
+                     {(17.75+lead)*per} {-step_in} {(17.75+lead)*per+2n} {step_in}
+                     {(20.75+lead)*per} {step_in} {(20.75+lead)*per+2n} 0)

* The figure compares steps to 0.1 % of the step (0.4 mV), so reltol is 1e-4
* as in the settling decks, which keeps step-to-step noise well inside it.
.option reltol=1e-4 klu
* The step cap follows the period at 5 ns per microsecond, as in swing_fast. Measured
* at tt, 80 ns kept the swing error under 0.004 %, as 20 ns did.
.tran {tstep} {(21.1+lead)*per}
.control
set wr_singlescale
set wr_vecnames
run
let out_diff = v(outp)-v(outn)
let out_cm   = (v(outp)+v(outn))/2
let in_diff  = v(in_diff)
let clk      = v(clk)
let ready    = v(ready)
let vcm      = v(vcm)
let vdd      = v(vdd)
wrdata swing.txt out_diff out_cm in_diff clk ready vcm vdd
.endc
