* wake_fast.sp : enable to first settled sample, fast mode
.include whole.spice

* Cases: power-up with en high (bootstrap capacitors and outputs start at 0 V),
* en just after a falling edge (worst alignment), en just before one (best),
* and a change of fast from slow. Each event column steps at its case's start;
* a boundary column ends a case without starting one.

* ------------------------------------------------------------------------------
* Supply, clocks of both modes, en, fast and input
* ------------------------------------------------------------------------------
VSUP  vdd        0 pwl(0 0 2u {vdd})
VC1   c1         0 pulse(0 1 0 1n 1n 499n 1u)
VC4   c4         0 pulse(0 1 0 1n 1n 1999n 4u)
* Two released slow cycles precede the change of fast. Measured at tt, they
* gave the same wake cycles as four.
VSEL  csel       0 pwl(0 1 32.25u 1 32.251u 0 44.25u 0 44.251u 1)
BCLK  clk_drive  0 v = v(vdd)*(v(csel) > 0.5 ? v(c1) : v(c4))
VENS  en_state   0 pwl(0 1 11.2u 1 11.202u 0 12.52u 0 12.522u 1 21.2u 1 21.202u 0 22.48u 0 22.482u 1)
BEN   en_drive   0 v = v(vdd)*v(en_state)
VFS   fast_state 0 pwl(0 1 31.2u 1 31.202u 0 44.25u 0 44.251u 1)
BFAST fast_drive 0 v = v(vdd)*v(fast_state)
VLOW  low_drive  0 0
VI1   i1         0 pulse(0.8 -0.8 0.75u 2n 2n 998n 2u)
VI4   i4         0 pulse(0.8 -0.8 3u 2n 2n 3998n 8u)
BIN   in_diff    0 v = v(csel) > 0.5 ? v(i1) : v(i4)

* ------------------------------------------------------------------------------
* Case markers
* ------------------------------------------------------------------------------
VEA   event_a    0 pwl(0 0 2u 0 2.001u 1)
VBA   bound_a    0 pwl(0 0 11.2u 0 11.201u 1)
VEB   event_b    0 pwl(0 0 12.52u 0 12.521u 1)
VBB   bound_b    0 pwl(0 0 21.2u 0 21.201u 1)
VEC   event_c    0 pwl(0 0 22.48u 0 22.481u 1)
VBC   bound_c    0 pwl(0 0 31.2u 0 31.201u 1)
VEE   event_e    0 pwl(0 0 44.25u 0 44.251u 1)

* The figures compare levels to a 0.1 % band (0.4 mV on the 0.4 V step). The default reltol of
* 1e-3 leaves errors of about 0.5 mV from cycle to cycle, so it is set to 1e-4.
.option reltol=1e-4 klu
* A 10 ns step cap gave the same wake cycles as 2 ns, measured at tt.
.tran 10n 53u
.control
set wr_singlescale
set wr_vecnames
* Print 15 digits, because the steps at a breakpoint can be closer than the
* default digits show, and the figures refuse a time that does not rise.
set numdgt=15
run
* the first stage's tail current, to show how far the bias has come at release
let tail     = i(v.xdut.xota.vtail)
let out_diff = v(outp)-v(outn)
let in_diff  = v(in_diff)
let clk      = v(clk)
let ready    = v(ready)
let event_a  = v(event_a)
let event_b  = v(event_b)
let event_c  = v(event_c)
let event_e  = v(event_e)
let bound_a  = v(bound_a)
let bound_b  = v(bound_b)
let bound_c  = v(bound_c)
wrdata wake.txt out_diff in_diff clk ready tail event_a event_b event_c event_e bound_a bound_b bound_c
.endc
