* ==============================================================================
* first_stage.spice   folded-cascode first stage, NMOS input
* ==============================================================================

.subckt first_stage vdd vss vip vin o1p o1n vbn vbp vbpc vbnc vc1 tails

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XM1A foldp vip  tail vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ gm 0.23 mS at 14 uA; long for flicker
XM1B foldn vin  tail vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ matched to XM1A
XM0  tail  vbn  tails vss sky130_fd_pr__nfet_01v8 w=28 l=2   ad=8.12  as=8.12  pd=56.58  ps=56.58  $ 28 uA at 1 uA/um, Vdsat under 0.1 V

* ------------------------------------------------------------------------------
* Folding sources and PMOS cascodes
* ------------------------------------------------------------------------------
XM2A foldp vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=64 l=2   ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 uA at 0.5 uA/um; L=2 for flicker
XM2B foldn vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=64 l=2   ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matched to XM2A
XM3A o1p   vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58  ps=72.58  $ 18 uA, keeps foldp 0.25 V under vdd
XM3B o1n   vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58  ps=72.58  $ matched to XM3A

* ------------------------------------------------------------------------------
* NMOS cascodes and sinks under o1
* ------------------------------------------------------------------------------
XM4A o1p   vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22  as=5.22  pd=36.58  ps=36.58  $ low-voltage cascode, 18 uA
XM4B o1n   vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22  as=5.22  pd=36.58  ps=36.58  $ matched to XM4A
XM5A sinkp vc1  vss  vss sky130_fd_pr__nfet_01v8 w=18 l=2   ad=5.22  as=5.22  pd=36.58  ps=36.58  $ 18 uA from cmfb1, 2.7 x its diode; up to 54 uA
XM5B sinkn vc1  vss  vss sky130_fd_pr__nfet_01v8 w=18 l=2   ad=5.22  as=5.22  pd=36.58  ps=36.58  $ matched to XM5A

.ends first_stage
