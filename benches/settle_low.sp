* settle_low.sp : settling of every 0.4 V step after a wake-up, low-power mode
.param per=16u fastsel=0 lowsel=1 step_cap=20n
.include whole.spice

* The case of settle_fast: en 20 ns after a falling edge from a long
* power-down, and a 0.4 V output step between zero and +-0.4 V in every
* released phase.
VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.5*per+20n} 0 {0.5*per+22n} {vdd})
VIN   in_diff    0 pulse(-0.8 0.8 {0.75*per} 2n 2n {2*per-2n} {4*per})
VEV   event_en   0 pwl(0 0 {0.5*per+20n} 0 {0.5*per+21n} 1)

* The figures compare steps to a 0.1 % band (0.4 mV on 0.4 V), so the default reltol of 1e-3
* leaves step-to-step noise of about 0.5 mV; 1e-4 keeps it well inside the band.
.option reltol=1e-4 klu
* The step cap follows the period, 2 ns of 1 us in fast mode and 20 ns of
* 16 us here; a 5 ns cap moved the figures by less than 0.5 %.
.tran {step_cap} {8.1*per}
.control
set wr_singlescale
set wr_vecnames
run
let out_diff = v(outp)-v(outn)
let in_diff  = v(in_diff)
let clk      = v(clk)
let ready    = v(ready)
let tail     = i(v.xdut.xota.vtail)
let event_en = v(event_en)
let vcm      = v(vcm)
wrdata settle.txt out_diff in_diff clk ready tail event_en vcm
.endc
