* ==============================================================================
* second_stage.spice   class-AB output stage with nonlinear mirror
* ==============================================================================

.subckt second_stage vdd vss o1p o1n outp outn vtri vrz lowb vc2 bias_en

* ------------------------------------------------------------------------------
* Pull-ups
* ------------------------------------------------------------------------------
XMPA outp o1p vdd  vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 300 uA at 2.5 uA/um; o1 near 0.5 V at ss_cold
XMPB outn o1n vdd  vdd sky130_fd_pr__pfet_01v8 w=120 l=0.25 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to XMPA

* ------------------------------------------------------------------------------
* Nonlinear mirror pull-downs, sensed from the opposite o1
* ------------------------------------------------------------------------------
XMSA gatep o1n vdd   vdd sky130_fd_pr__pfet_01v8 w=10  l=0.25 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ 1/12 of the pull-up, 25 uA
XMCA gatep vtri trip vss sky130_fd_pr__nfet_01v8 w=16  l=0.5  ad=4.64 as=4.64 pd=32.58  ps=32.58  $ wide, so the mirror node has low impedance
XMTA trip  gatep vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58   ps=8.58   $ triode mirror device, same beta as XMMA
XMMA outp  gatep vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58   ps=8.58   $ 39 uA quiescent, grows as the square in slew

XMSB gaten o1p vdd   vdd sky130_fd_pr__pfet_01v8 w=10  l=0.25 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ matched to XMSA
XMCB gaten vtri trin vss sky130_fd_pr__nfet_01v8 w=16  l=0.5  ad=4.64 as=4.64 pd=32.58  ps=32.58  $ matched to XMCA
XMTB trin  gaten vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58   ps=8.58   $ matched to XMTA
XMMB outn  gaten vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58   ps=8.58   $ matched to XMMA

* ------------------------------------------------------------------------------
* Common-mode pull-downs from cmfb2
* ------------------------------------------------------------------------------
XMDA outp vc2 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 260 uA, seven eighths of the pull-down
XMDB outn vc2 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ matched to XMDA

* ------------------------------------------------------------------------------
* Miller compensation through triode Rz
* ------------------------------------------------------------------------------
* In low mode o1 sits within 0.65 V of vdd at ff_hot, so vrz at the rail
* leaves XMRA in weak inversion and Rz several times its target. A PMOS
* switched fully on in low mode takes over there, and it is off where o1 is
* low, where XMRA still reaches its target.
XCCA1 outp nullp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ Cc 2 pF as four 0.5 pF units
XCCA2 outp nullp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCA3 outp nullp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCA4 outp nullp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XMRA  nullp vrz o1p vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 2.7 kOhm fast from the vrz replica; wide enough to reach its target at ff_hot in slow mode
XMQA  nullp lowb o1p vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in low mode only, where o1 sits too high for XMRA at ff_hot

XCCB1 outn nulln sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCB2 outn nulln sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCB3 outn nulln sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCB4 outn nulln sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XMRB  nulln vrz o1n vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMRA
XMQB  nulln lowb o1n vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMQA

* ------------------------------------------------------------------------------
* Power-down clamps: with the bias off nothing holds o1, and a low o1 turns on
* the pull-up and, through the opposite sense device, the mirror below it
* ------------------------------------------------------------------------------
XMKA o1p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes o1 to vdd in power-down; 0.35 um for leakage
XMKB o1n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMKA
.ends second_stage
