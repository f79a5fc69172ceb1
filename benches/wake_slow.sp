* wake_slow.sp : enable to first settled sample, slow mode
.include whole.spice

* Cases: power-up with en high (bootstrap capacitors and outputs start at 0 V),
* en just after a falling edge (worst alignment), en just before one (best),
* and a change of fast from fast. Each event column steps at its case's start;
* a boundary column ends a case without starting one.

* ------------------------------------------------------------------------------
* Supply, clocks of both modes, en, fast and input
* ------------------------------------------------------------------------------
VSUP  vdd        0 pwl(0 0 2u {vdd})
* Every edge of a source is a breakpoint of the transient, so the fast-mode
* clock and input pulse only around the fast-mode stretch.
VC1   c1         0 pulse(0 1 116u 1n 1n 499n 1u 13)
VC4   c4         0 pulse(0 1 0 1n 1n 1999n 4u)
VSEL  csel       0 pwl(0 0 116.25u 0 116.251u 1 128.25u 1 128.251u 0)
BCLK  clk_drive  0 v = v(vdd)*(v(csel) > 0.5 ? v(c1) : v(c4))
VENS  en_state   0 pwl(0 1 38.2u 1 38.202u 0 42.05u 0 42.052u 1 74.2u 1 74.202u 0 81.95u 0 81.952u 1)
BEN   en_drive   0 v = v(vdd)*v(en_state)
VFS   fast_state 0 pwl(0 0 116.25u 0 116.251u 1 128.25u 1 128.251u 0)
BFAST fast_drive 0 v = v(vdd)*v(fast_state)
VLOW  low_drive  0 0
VI1   i1         0 pulse(0.8 -0.8 114.75u 2n 2n 998n 2u 7)
VI4   i4         0 pulse(0.8 -0.8 3u 2n 2n 3998n 8u)
BIN   in_diff    0 v = v(csel) > 0.5 ? v(i1) : v(i4)

* ------------------------------------------------------------------------------
* Case markers
* ------------------------------------------------------------------------------
VEA   event_a    0 pwl(0 0 2u 0 2.001u 1)
VBA   bound_a    0 pwl(0 0 38.2u 0 38.201u 1)
VEB   event_b    0 pwl(0 0 42.05u 0 42.051u 1)
VBB   bound_b    0 pwl(0 0 74.2u 0 74.201u 1)
VEC   event_c    0 pwl(0 0 81.95u 0 81.951u 1)
VBC   bound_c    0 pwl(0 0 114.2u 0 114.201u 1)
VED   event_d    0 pwl(0 0 128.25u 0 128.251u 1)

* The figures compare levels to a 0.1 % band (0.4 mV on the 0.4 V step). The default reltol of
* 1e-3 leaves errors of about 0.5 mV from cycle to cycle, so it is set to 1e-4.
.option reltol=1e-4 klu
* The step cap follows the period at 10 ns per microsecond, as in wake_fast. Measured
* at tt, 40 ns gave the same wake cycles as 5 ns.
.tran 40n 162.5u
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
let event_d  = v(event_d)
let bound_a  = v(bound_a)
let bound_b  = v(bound_b)
let bound_c  = v(bound_c)
wrdata wake.txt out_diff in_diff clk ready tail event_a event_b event_c event_d bound_a bound_b bound_c
.endc
