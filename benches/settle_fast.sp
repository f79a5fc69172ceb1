* settle_fast.sp : settling of every 0.4 V step after a wake-up, fast mode
.param per=1u fastsel=1 lowsel=0 lead=0
* lead: extra cycles, for charge that builds up over cycles
.include whole.spice

* The operating point is a long power-down, with the outputs and vcm at
* ground. en rises 20 ns after a falling edge, and the input changes in every
* clk-low phase, so the samples run +0.8, -0.8, -0.8 and +0.8 V and every
* released phase is a 0.4 V step between zero and +-0.4 V. The same run gives
* the wake figures of this case.
VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.5*per+20n} 0 {0.5*per+22n} {vdd})
VIN   in_diff    0 pulse(-0.8 0.8 {0.75*per} 2n 2n {2*per-2n} {4*per})
VEV   event_en   0 pwl(0 0 {0.5*per+20n} 0 {0.5*per+21n} 1)

* The figures compare steps to a 0.1 % band (0.4 mV on 0.4 V), so the default reltol of 1e-3
* leaves step-to-step noise of about 0.5 mV; 1e-4 keeps it well inside the band.
.option reltol=1e-4
.tran 2n {(8.1+lead)*per}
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
