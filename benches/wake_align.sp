* wake_align.sp : enable to first settled sample, fast mode, en swept over a clock period
* The bias start-up delays the sequencer's release, so the worst alignment of en
* depends on the corner. en rises at eight alignments, 20 ns to 895 ns after a
* falling clock edge in steps of an eighth of the period, each after 1 us of
* power-down. Each event column steps at its case's start; a boundary column
* ends a case without starting one.
.param per=1u
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {vdd}
VLOW  low_drive  0 0
VENS  en_state   0 pwl(0 0
+ 2.520u 0 2.522u 1 10.645u 1 10.647u 0
+ 11.645u 0 11.647u 1 19.770u 1 19.772u 0
+ 20.770u 0 20.772u 1 28.895u 1 28.897u 0
+ 29.895u 0 29.897u 1 38.020u 1 38.022u 0
+ 39.020u 0 39.022u 1 47.145u 1 47.147u 0
+ 48.145u 0 48.147u 1 56.270u 1 56.272u 0
+ 57.270u 0 57.272u 1 65.395u 1 65.397u 0
+ 66.395u 0 66.397u 1)
BEN   en_drive   0 v = v(vdd)*v(en_state)
VIN   in_diff    0 pulse(0.8 -0.8 0.75u 2n 2n {per-2n} {2*per})

* Case markers
VE0   event_0    0 pwl(0 0 2.520u 0 2.521u 1)
VE1   event_1    0 pwl(0 0 11.645u 0 11.646u 1)
VE2   event_2    0 pwl(0 0 20.770u 0 20.771u 1)
VE3   event_3    0 pwl(0 0 29.895u 0 29.896u 1)
VE4   event_4    0 pwl(0 0 39.020u 0 39.021u 1)
VE5   event_5    0 pwl(0 0 48.145u 0 48.146u 1)
VE6   event_6    0 pwl(0 0 57.270u 0 57.271u 1)
VE7   event_7    0 pwl(0 0 66.395u 0 66.396u 1)
VB0   bound_0    0 pwl(0 0 10.645u 0 10.646u 1)
VB1   bound_1    0 pwl(0 0 19.770u 0 19.771u 1)
VB2   bound_2    0 pwl(0 0 28.895u 0 28.896u 1)
VB3   bound_3    0 pwl(0 0 38.020u 0 38.021u 1)
VB4   bound_4    0 pwl(0 0 47.145u 0 47.146u 1)
VB5   bound_5    0 pwl(0 0 56.270u 0 56.271u 1)
VB6   bound_6    0 pwl(0 0 65.395u 0 65.396u 1)

* The figures compare levels to a 0.1 % band (0.4 mV on the 0.4 V step). The default reltol of
* 1e-3 leaves errors of about 0.5 mV from cycle to cycle, so it is set to 1e-4.
* A 10 ns step cap gave the same wake cycles as 2 ns, measured at tt. With KLU
* and a 5 ns cap the run stopped on a time step too small; with KLU and this
* 10 ns cap it ran in 19 % less time with the same wake cycles at tt (design
* notes, 2.19).
.option reltol=1e-4 klu
.tran 10n 74.39u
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
let event_0 = v(event_0)
let event_1 = v(event_1)
let event_2 = v(event_2)
let event_3 = v(event_3)
let event_4 = v(event_4)
let event_5 = v(event_5)
let event_6 = v(event_6)
let event_7 = v(event_7)
let bound_0 = v(bound_0)
let bound_1 = v(bound_1)
let bound_2 = v(bound_2)
let bound_3 = v(bound_3)
let bound_4 = v(bound_4)
let bound_5 = v(bound_5)
let bound_6 = v(bound_6)
wrdata wake.txt out_diff in_diff clk ready tail event_0 event_1 event_2 event_3 event_4 event_5 event_6 event_7 bound_0 bound_1 bound_2 bound_3 bound_4 bound_5 bound_6
.endc
