* ==============================================================================
* reference.spice   testbench 10 uA reference from a PMOS leg
* ==============================================================================

* The mirror diode runs from its own bench supply, so only the leg into iref
* is counted in the supply current of the integrator.
.subckt bench_reference vbench vdd iref
IREF  diode 0     10u
XDIO  diode diode vbench vbench sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLEG  iref  diode vdd    vdd    sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bench_reference
