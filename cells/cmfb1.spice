* ==============================================================================
* cmfb1.spice   first-stage common-mode loop, DDA sense
* ==============================================================================

.subckt cmfb1 vdd vss o1p o1n vref1 vbp vc1 preset

* ------------------------------------------------------------------------------
* Difference-difference pairs, each in its own n-well
* ------------------------------------------------------------------------------
XMTA taila vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 10 uA tail at the bias density
XM1A sense o1p   taila taila sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ short L, weak inversion: tail keeps 0.2 V at ss_cold
XM2A vc1   vref1 taila taila sky130_fd_pr__pfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half width: a third of the tail at balance, so the sinks reach three times nominal

XMTB tailb vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58 $ matched to XMTA
XM1B sense o1n   tailb tailb sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ matched to XM1A
XM2B vc1   vref1 tailb tailb sky130_fd_pr__pfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XM2A

* ------------------------------------------------------------------------------
* Diode loads
* ------------------------------------------------------------------------------
XMD1 vc1   vc1   vss   vss   sky130_fd_pr__nfet_01v8 w=6.7  l=4    ad=1.94 as=1.94 pd=13.98 ps=13.98 $ sets the sinks at their length; 6.7 uA at balance, 0 to 20 uA range
XMD2 sense sense vss   vss   sky130_fd_pr__nfet_01v8 w=13.3 l=4    ad=3.86 as=3.86 pd=27.18 ps=27.18 $ same density as XMD1, so the pair drains sit alike

* ------------------------------------------------------------------------------
* Preset to the replica level
* ------------------------------------------------------------------------------
* The replica is half the diode, so under preset the loop can still raise the
* sinks past the folding current when the outputs start at ground and the
* input pair is off.
XMIP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMIN presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
XMRS rsrc  vbp     vdd  vdd sky130_fd_pr__pfet_01v8 w=6.7  l=2    ad=1.94 as=1.94 pd=13.98  ps=13.98  $ 3.35 uA, XMD1's density at balance
XMRG rep   presetb rsrc vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ replica off outside preset
XMRD rep   rep     vss  vss sky130_fd_pr__nfet_01v8 w=3.35 l=4    ad=0.97 as=0.97 pd=7.28   ps=7.28   $ half of XMD1; the sinks reach 2.3 times nominal under preset
XMPS vc1   preset  rep  vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ preset switch near 0.7 V

.ends cmfb1
