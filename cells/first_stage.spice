* ==============================================================================
* first_stage.spice   folded-cascode first stage, NMOS input
* ==============================================================================

.subckt first_stage vdd vss vip vin o1p o1n vbn vbp vbpc vbnc vc1 tails

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
XM1A foldp vip  tail vss sky130_fd_pr__nfet_01v8 w=64 l=1.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ gm 0.41 mS at 20 uA, near weak inversion; area for flicker
XM1B foldn vin  tail vss sky130_fd_pr__nfet_01v8 w=64 l=1.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matched to XM1A
XM0  tail  vbn  tails vss sky130_fd_pr__nfet_01v8 w=40 l=2   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 40 uA at 1 uA/um, Vdsat under 0.1 V

* ------------------------------------------------------------------------------
* Folding sources and PMOS cascodes
* ------------------------------------------------------------------------------
XM2A foldp vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=88 l=2   ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 44 uA at 0.5 uA/um, above the tail for slewing; L=2 for flicker
XM2B foldn vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=88 l=2   ad=25.52 as=25.52 pd=176.58 ps=176.58 $ matched to XM2A
XM3A o1p   vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58  ps=96.58  $ 24 uA at 0.5 uA/um, foldp 0.4 V under vdd at tt
XM3B o1n   vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58  ps=96.58  $ matched to XM3A

* ------------------------------------------------------------------------------
* NMOS cascodes and sinks under o1
* ------------------------------------------------------------------------------
XM4A o1p   vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ low-voltage cascode, 24 uA
XM4B o1n   vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ matched to XM4A
XM5A sinkp vc1  vss  vss sky130_fd_pr__nfet_01v8 w=24 l=4   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 24 uA from cmfb1, 3.6 x its diode, up to 72 uA; long, so gm is 0.6 gm1
XM5B sinkn vc1  vss  vss sky130_fd_pr__nfet_01v8 w=24 l=4   ad=6.96  as=6.96  pd=48.58  ps=48.58  $ matched to XM5A

.ends first_stage
