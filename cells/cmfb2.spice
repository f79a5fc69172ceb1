* ==============================================================================
* cmfb2.spice   second-stage common-mode loop, resistive sense
* ==============================================================================

.subckt cmfb2 vdd vss outp outn vcm vbn vbp vc2 preset

* ------------------------------------------------------------------------------
* Sense string with bypass
* ------------------------------------------------------------------------------
XRSP outp sense vss sky130_fd_pr__res_high_po_0p35 l=108 $ 100 kOhm, light load on the output
XRSN outn sense vss sky130_fd_pr__res_high_po_0p35 l=108 $ matched to XRSP
XCBP outp sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF bypass, keeps the sense pole out of the loop
XCBN outn sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
XMT  tail  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10 uA at the bias density
XMS  dsen  sense tail vss sky130_fd_pr__nfet_01v8 w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 5 uA per side
XMR  dref  vcm   tail vss sky130_fd_pr__nfet_01v8 w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ matched to XMS
XMLS dsen  dsen  vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ short enough to leave XMS 0.2 V at ss_cold
XMLR dref  dref  vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ matched to XMLS
XMM  vc2   dsen  vdd  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ x2 of the sense side, 10 uA
XMD  vc2   vc2   vss  vss sky130_fd_pr__nfet_01v8 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 1/25 of each CM pull-down

* ------------------------------------------------------------------------------
* Preset to the replica level
* ------------------------------------------------------------------------------
* The replica matches the diode, so the preset level is the loop's own and the
* loop can still turn the pull-downs below the pull-ups when the outputs start
* at ground.
XMIP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58   ps=2.58
XMIN presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58   ps=1.58
XMRS rsrc  vbp     vdd  vdd sky130_fd_pr__pfet_01v8 w=20   l=2    ad=5.8  as=5.8  pd=40.58  ps=40.58  $ 10 uA, the balanced diode current
XMRG rep   presetb rsrc vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58   ps=8.58   $ replica off outside preset
XMRD rep   rep     vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58   ps=2.58   $ matched to XMD
XMPS vc2   preset  rep  vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ preset switch near 0.8 V

CWSN sense vss 10f

.ends cmfb2
