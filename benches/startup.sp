* startup.sp : bias start-up from en and from supply ramps, both modes
.include reference.spice
.include ../cells/wake_sequencer.spice

* ------------------------------------------------------------------------------
* One case: bias generator on its own supply, with a probe on vbn and vbp
* ------------------------------------------------------------------------------
.subckt startup_case supply enable modesel lowsel vbench probe_n probe_p ok
XREF  vbench supply iref bench_reference
XBIAS supply 0 iref enable modesel lowsel vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm ok bias_generator
XPN   probe_n vbn 0      0      sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPP   probe_p vbp supply supply sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
COK   ok      0   20f $ bench input and the route to the sequencer
CWBN  vbn     0   30f
CWBP  vbp     0   40f
CWPC  vbpc    0   15f
CWNC  vbnc    0   15f
CWR1  vref1   0   15f
CWTR  vtri    0   15f
CWRZ  vrz     0   20f
CWCM  vcm     0   80f
.ends startup_case

VBENCH vbench 0 {vdd}
VHALF  half   0 0.9

* ------------------------------------------------------------------------------
* Cases 1 to 4 fast, 5 to 8 slow, 9 to 12 low: en step, then ramps of 100 ns,
* 10 us and 100 us
* ------------------------------------------------------------------------------
VS1 s1 0 {vdd}
VS2 s2 0 pwl(0 0 1u 0 1.1u   {vdd})
VS3 s3 0 pwl(0 0 1u 0 11u    {vdd})
VS4 s4 0 pwl(0 0 1u 0 101u   {vdd})
VE1 e1 0 pwl(0 0 1u 0 1.002u {vdd})
VF  f  0 {vdd}
VSL sl 0 0

X1  s1 e1 f  sl vbench n1  p1  ok1  startup_case
X2  s2 s2 f  sl vbench n2  p2  ok2  startup_case
X3  s3 s3 f  sl vbench n3  p3  ok3  startup_case
X4  s4 s4 f  sl vbench n4  p4  ok4  startup_case
X5  s1 e1 sl sl vbench n5  p5  ok5  startup_case
X6  s2 s2 sl sl vbench n6  p6  ok6  startup_case
X7  s3 s3 sl sl vbench n7  p7  ok7  startup_case
X8  s4 s4 sl sl vbench n8  p8  ok8  startup_case
X9  s1 e1 sl f  vbench n9  p9  ok9  startup_case
X10 s2 s2 sl f  vbench n10 p10 ok10 startup_case
X11 s3 s3 sl f  vbench n11 p11 ok11 startup_case
X12 s4 s4 sl f  vbench n12 p12 ok12 startup_case

* Probe currents into fixed drain voltages
VN1 n1 half 0
VN2 n2 half 0
VN3 n3 half 0
VN4 n4 half 0
VN5 n5 half 0
VN6 n6 half 0
VN7 n7 half 0
VN8 n8 half 0
VN9 n9 half 0
VN10 n10 half 0
VN11 n11 half 0
VN12 n12 half 0
VP1 p1 half 0
VP2 p2 half 0
VP3 p3 half 0
VP4 p4 half 0
VP5 p5 half 0
VP6 p6 half 0
VP7 p7 half 0
VP8 p8 half 0
VP9 p9 half 0
VP10 p10 half 0
VP11 p11 half 0
VP12 p12 half 0

* Event of each case: the en step or the ramp's end
VT1 t1 0 pwl(0 0 1.002u 0 1.003u 1)
VT2 t2 0 pwl(0 0 1.1u   0 1.101u 1)
VT3 t3 0 pwl(0 0 11u    0 11.001u 1)
VT4 t4 0 pwl(0 0 101u   0 101.001u 1)

* ------------------------------------------------------------------------------
* Sequencer on the 10 us ramp, to show whether ready rises before the bias
* ------------------------------------------------------------------------------
VCK  ck 0 pulse(0 1 0 1n 1n 499n 1u)
* The clock stops once the 10 us ramp's case is over, because its edges are
* breakpoints of the whole run.
VCW  clock_window 0 pwl(0 1 30u 1 30.001u 0)
BCK  clk_seq 0 v = v(ck)*v(s3)*v(clock_window)
XSEQ s3 0 clk_seq s3 f sl ok3 seq_bias_en seq_mode seq_mode_low seq_rst seq_preset seq_ready wake_sequencer
CSEQ seq_ready 0 10f

* Gear integration with a truncation tolerance (trtol) of 1, which ngspice takes
* by itself for a deck with a code model, in place of the configuration's 7
* (design notes, 2.3), and a 100 ns step cap. The trapezoidal rule rang from step
* to step on the probe currents after each fast edge, with 1 ns steps as with
* 10 ns, and the ringing set the start times. With Gear and this tolerance the
* start times at caps of 10 ns to 100 ns lie within 2.7 % of those at 1 ns
* (design notes, 2.20).
.option method=gear trtol=1
.tran 10n 106u 0 100n
.control
set wr_singlescale
set wr_vecnames
run
let case1_event = v(t1)
let case2_event = v(t2)
let case3_event = v(t3)
let case4_event = v(t4)
let case5_event = v(t1)
let case6_event = v(t2)
let case7_event = v(t3)
let case8_event = v(t4)
let case9_event = v(t1)
let case10_event = v(t2)
let case11_event = v(t3)
let case12_event = v(t4)
let case1_probe_n = -i(vn1)
let case2_probe_n = -i(vn2)
let case3_probe_n = -i(vn3)
let case4_probe_n = -i(vn4)
let case5_probe_n = -i(vn5)
let case6_probe_n = -i(vn6)
let case7_probe_n = -i(vn7)
let case8_probe_n = -i(vn8)
let case9_probe_n = -i(vn9)
let case10_probe_n = -i(vn10)
let case11_probe_n = -i(vn11)
let case12_probe_n = -i(vn12)
let case1_probe_p = i(vp1)
let case2_probe_p = i(vp2)
let case3_probe_p = i(vp3)
let case4_probe_p = i(vp4)
let case5_probe_p = i(vp5)
let case6_probe_p = i(vp6)
let case7_probe_p = i(vp7)
let case8_probe_p = i(vp8)
let case9_probe_p = i(vp9)
let case10_probe_p = i(vp10)
let case11_probe_p = i(vp11)
let case12_probe_p = i(vp12)
let ready = v(seq_ready)
let ready_supply = v(s3)
wrdata startup.txt case1_event case2_event case3_event case4_event case5_event case6_event case7_event case8_event case9_event case10_event case11_event case12_event case1_probe_n case2_probe_n case3_probe_n case4_probe_n case5_probe_n case6_probe_n case7_probe_n case8_probe_n case9_probe_n case10_probe_n case11_probe_n case12_probe_n case1_probe_p case2_probe_p case3_probe_p case4_probe_p case5_probe_p case6_probe_p case7_probe_p case8_probe_p case9_probe_p case10_probe_p case11_probe_p case12_probe_p ready ready_supply
.endc
