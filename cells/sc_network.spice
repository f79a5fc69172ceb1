* ==============================================================================
* sc_network.spice   switches, capacitors and phase generator
* ==============================================================================

.subckt sc_network vdd vss clk en rst ready inp inn vcm sump sumn outp outn

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------

* clock gating
* clk reaches one gate only, and side 2 is derived from its output, so a
* running clk moves no internal net while en is low. Side 2 also waits for
* ready, so Cs never carries charge between vcm and summing nodes that the
* bias start and the hold leave far from vcm.
Xgate1       clk          en           vss vss vdd vdd side1_b        sky130_fd_sc_hd__nand2_1
Xgate2       side1_b      ready        vss vss vdd vdd side2_b        sky130_fd_sc_hd__nand2_1
Xgate1_inv   side1_b      vss vss vdd vdd side1                       sky130_fd_sc_hd__inv_1
Xgate2_inv   side2_b      vss vss vdd vdd side2                       sky130_fd_sc_hd__inv_1

* non-overlap latch
Xlatch1      side1        done2        vss vss vdd vdd start1_b       sky130_fd_sc_hd__nand2_1
Xlatch2      side2        done1        vss vss vdd vdd start2_b       sky130_fd_sc_hd__nand2_1

* phi1e and phi1e_b
Xdrive1e     start1_b     vss vss vdd vdd phi1e                       sky130_fd_sc_hd__inv_2
Xdrive1e_b   phi1e        vss vss vdd vdd phi1e_b                     sky130_fd_sc_hd__inv_2

* phi2e and phi2e_b
Xdrive2e     start2_b     vss vss vdd vdd phi2e                       sky130_fd_sc_hd__inv_2
Xdrive2e_b   phi2e        vss vss vdd vdd phi2e_b                     sky130_fd_sc_hd__inv_2

* early to late delay, side 1
* Each delay stage is a kit inverter loading a MIM unit, so the delay comes
* from one slow ramp rather than a chain of kit delay cells.
Xlate1_1     start1_b     vss vss vdd vdd late1_1                     sky130_fd_sc_hd__inv_1
XClate1_1    late1_1      vss  sky130_fd_pr__cap_mim_m3_1 w=8  l=8    $ about 1 ns a stage at tt
Xlate1_2     late1_1      vss vss vdd vdd late1_2                     sky130_fd_sc_hd__inv_1
XClate1_2    late1_2      vss  sky130_fd_pr__cap_mim_m3_1 w=8  l=8    $ about 1 ns a stage at tt
Xdrive1      late1_2      vss vss vdd vdd phi1                        sky130_fd_sc_hd__inv_2
Xdrive1_b    phi1         vss vss vdd vdd phi1_b                      sky130_fd_sc_hd__inv_2

* early to late delay, side 2
Xlate2_1     start2_b     vss vss vdd vdd late2_1                     sky130_fd_sc_hd__inv_1
XClate2_1    late2_1      vss  sky130_fd_pr__cap_mim_m3_1 w=8  l=8    $ as side 1
Xlate2_2     late2_1      vss vss vdd vdd late2_2                     sky130_fd_sc_hd__inv_1
XClate2_2    late2_2      vss  sky130_fd_pr__cap_mim_m3_1 w=8  l=8    $ as side 1
Xdrive2      late2_2      vss vss vdd vdd phi2                        sky130_fd_sc_hd__inv_2
Xdrive2_b    phi2         vss vss vdd vdd phi2_b                      sky130_fd_sc_hd__inv_2

* non-overlap delay after phi1 falls
* The delay starts from the late phase driver, so the gap is counted from the
* last switch of side 1 opening. The buffer restores a sharp edge for the latch.
Xgap1_1      phi1_b       vss vss vdd vdd gap1_1                      sky130_fd_sc_hd__inv_1
XCgap1_1     gap1_1       vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ about 2.5 ns a stage at tt
Xgap1_2      gap1_1       vss vss vdd vdd gap1_2                      sky130_fd_sc_hd__inv_1
XCgap1_2     gap1_2       vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ about 2.5 ns a stage at tt
Xgap1_3      gap1_2       vss vss vdd vdd done1                       sky130_fd_sc_hd__buf_1

* non-overlap delay after phi2 falls
Xgap2_1      phi2_b       vss vss vdd vdd gap2_1                      sky130_fd_sc_hd__inv_1
XCgap2_1     gap2_1       vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ as side 1
Xgap2_2      gap2_1       vss vss vdd vdd gap2_2                      sky130_fd_sc_hd__inv_1
XCgap2_2     gap2_2       vss  sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ as side 1
Xgap2_3      gap2_2       vss vss vdd vdd done2                       sky130_fd_sc_hd__buf_1

* reset drive, gated by en
Xreset_gate  rst          en           vss vss vdd vdd reset_in_b     sky130_fd_sc_hd__nand2_1
Xreset_drv   reset_in_b   vss vss vdd vdd reset                       sky130_fd_sc_hd__inv_2
Xreset_drv_b reset        vss vss vdd vdd reset_b                     sky130_fd_sc_hd__inv_2

* phase wire loads
Cw_phi1      phi1         vss  15f   $ estimate, runs to both S1 cells
Cw_phi1_b    phi1_b       vss  15f   $ estimate
Cw_phi1e     phi1e        vss  15f   $ estimate
Cw_phi1e_b   phi1e_b      vss  15f   $ estimate
Cw_phi2      phi2         vss  15f   $ estimate
Cw_phi2_b    phi2_b       vss  15f   $ estimate
Cw_phi2e     phi2e        vss  15f   $ estimate
Cw_phi2e_b   phi2e_b      vss  15f   $ estimate
Cw_reset     reset        vss  15f   $ estimate
Cw_reset_b   reset_b      vss  15f   $ estimate

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* Cs, 8 x 250 fF per side
* c0 is the capm top plate, c1 the met3 bottom plate. The bottom plate faces
* the input side, which is always driven.
XCs_p1  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p2  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p3  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p4  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p5  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p6  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p7  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_p8  sample_p   input_p  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit

XCs_n1  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n2  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n3  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n4  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n5  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n6  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n7  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCs_n8  sample_n   input_n  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit

* Ci, 16 x 250 fF per side, bottom plate on the amplifier output
XCi_p1  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p2  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p3  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p4  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p5  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p6  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p7  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p8  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p9  sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p10 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p11 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p12 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p13 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p14 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p15 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_p16 sump       outp     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit

XCi_n1  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n2  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n3  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n4  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n5  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n6  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n7  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n8  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n9  sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n10 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n11 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n12 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n13 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n14 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n15 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit
XCi_n16 sumn       outn     sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03   $ 250 fF unit

* bottom plates and wires
Cb_cs_p      input_p      vss  30f   $ met3 plate to substrate, 3.7 fF per unit
Cb_cs_n      input_n      vss  30f   $ met3 plate to substrate, 3.7 fF per unit
Cb_ci_p      outp         vss  60f   $ met3 plate to substrate, 3.7 fF per unit
Cb_ci_n      outn         vss  60f   $ met3 plate to substrate, 3.7 fF per unit
Cw_sample_p  sample_p     vss   5f   $ estimate
Cw_sample_n  sample_n     vss   5f   $ estimate

* ------------------------------------------------------------------------------
* Bootstrapped switches
* ------------------------------------------------------------------------------

* Each NMOS gate is lifted to its reference terminal plus vdd by a 250 fF MIM
* unit that is charged to vdd while the switch is off. The two PMOS on the top
* plate (_chg, _up) share an n-well tied to that plate, because the plate rises
* above vdd. The pull-down cascode (_cas) has its source held at vdd while the
* switch is on, so no device holds more than vdd in steady state.
* Every PMOS that sees vdd across it in power-down is 0.35 um long, because a
* 0.15 um PMOS leaks about 50 nA per um at ff_hot.

* S1p, inp to input_p on phi1, referenced to inp
XS1p_n    input_p   s1p_gate  inp       vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ 0.5 kOhm at ss_cold, sampling tau near 3.5 ns
XS1p_p    input_p   phi1_b    inp       vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same width, takes over at the top of the input range
XS1p_cb   s1p_top   s1p_bot   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XS1p_chg  s1p_top   s1p_gate  vdd       s1p_top   sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ refreshes Cb in a few ns, long for leakage
XS1p_dis  s1p_bot   phi1_b    vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ bottom plate to ground during refresh
XS1p_in   s1p_bot   s1p_gate  inp       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ bottom plate follows the reference in under 1 ns
XS1p_up   s1p_gate  s1p_ctl   s1p_top   s1p_top   sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ lifts the gate in about 1 ns, long for leakage
XS1p_off  s1p_ctl   phi1      vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width, long for leakage
XS1p_kick s1p_ctl   phi1      s1p_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width, starts the lift
XS1p_trk  s1p_ctl   s1p_gate  s1p_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width, control follows the bottom plate
XS1p_cas  s1p_gate  vdd       s1p_mid   vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ takes the lifted gate off the pull-down
XS1p_pd   s1p_mid   phi1_b    vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ gate to ground in under 1 ns
XS1p_hold s1p_mid   phi1_b    vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the cascode source at vdd while on, long for leakage
Cp_s1p_b  s1p_bot   vss  4f   $ met3 plate to substrate
Cp_s1p_w  s1p_top   vss  3f   $ n-well to substrate

* S1n, inn to input_n on phi1, referenced to inn
XS1n_n    input_n   s1n_gate  inn       vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS1n_p    input_n   phi1_b    inn       vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS1n_cb   s1n_top   s1n_bot   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XS1n_chg  s1n_top   s1n_gate  vdd       s1n_top   sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS1n_dis  s1n_bot   phi1_b    vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS1n_in   s1n_bot   s1n_gate  inn       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS1n_up   s1n_gate  s1n_ctl   s1n_top   s1n_top   sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS1n_off  s1n_ctl   phi1      vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS1n_kick s1n_ctl   phi1      s1n_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS1n_trk  s1n_ctl   s1n_gate  s1n_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS1n_cas  s1n_gate  vdd       s1n_mid   vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS1n_pd   s1n_mid   phi1_b    vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS1n_hold s1n_mid   phi1_b    vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_s1n_b  s1n_bot   vss  4f   $ met3 plate to substrate
Cp_s1n_w  s1n_top   vss  3f   $ n-well to substrate

* S2p and S2n, sample plates to vcm on phi1e, one gate drive referenced to vcm
XS2p_n    sample_p  s2_gate   vcm       vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1, second half of the sampling loop
XS2p_p    sample_p  phi1e_b   vcm       vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS2n_n    sample_n  s2_gate   vcm       vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S2p
XS2n_p    sample_n  phi1e_b   vcm       vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S2p
XS2_cb    s2_top    s2_bot    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XS2_chg   s2_top    s2_gate   vdd       s2_top    sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS2_dis   s2_bot    phi1e_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS2_in    s2_bot    s2_gate   vcm       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS2_up    s2_gate   s2_ctl    s2_top    s2_top    sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS2_off   s2_ctl    phi1e     vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS2_kick  s2_ctl    phi1e     s2_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS2_trk   s2_ctl    s2_gate   s2_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS2_cas   s2_gate   vdd       s2_mid    vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS2_pd    s2_mid    phi1e_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS2_hold  s2_mid    phi1e_b   vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_s2_b   s2_bot    vss  4f   $ met3 plate to substrate
Cp_s2_w   s2_top    vss  3f   $ n-well to substrate

* S3p and S3n, input plates to vcm on phi2, one gate drive referenced to vcm
XS3p_n    input_p   s3_gate   vcm       vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matched to S4, in series with it in phi2
XS3p_p    input_p   phi2_b    vcm       vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS3n_n    input_n   s3_gate   vcm       vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S3p
XS3n_p    input_n   phi2_b    vcm       vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S3p
XS3_cb    s3_top    s3_bot    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XS3_chg   s3_top    s3_gate   vdd       s3_top    sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS3_dis   s3_bot    phi2_b    vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS3_in    s3_bot    s3_gate   vcm       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS3_up    s3_gate   s3_ctl    s3_top    s3_top    sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS3_off   s3_ctl    phi2      vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS3_kick  s3_ctl    phi2      s3_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS3_trk   s3_ctl    s3_gate   s3_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS3_cas   s3_gate   vdd       s3_mid    vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS3_pd    s3_mid    phi2_b    vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS3_hold  s3_mid    phi2_b    vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_s3_b   s3_bot    vss  4f   $ met3 plate to substrate
Cp_s3_w   s3_top    vss  3f   $ n-well to substrate

* S4p, sample_p to sump on phi2e, referenced to sump
* The reference is the summing node rather than the floating sample plate, so
* the charge that lifts the bottom plate comes through Ci and not from a node
* that is briefly isolated.
XS4p_n    sample_p  s4p_gate  sump      vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ Ron x Cs about 1.1 ns at ss_cold
XS4p_p    sample_p  phi2e_b   sump      vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ same width, opposite injection
XS4p_cb   s4p_top   s4p_bot   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XS4p_chg  s4p_top   s4p_gate  vdd       s4p_top   sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4p_dis  s4p_bot   phi2e_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4p_in   s4p_bot   s4p_gate  sump      vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4p_up   s4p_gate  s4p_ctl   s4p_top   s4p_top   sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS4p_off  s4p_ctl   phi2e     vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS4p_kick s4p_ctl   phi2e     s4p_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS4p_trk  s4p_ctl   s4p_gate  s4p_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS4p_cas  s4p_gate  vdd       s4p_mid   vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4p_pd   s4p_mid   phi2e_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4p_hold s4p_mid   phi2e_b   vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_s4p_b  s4p_bot   vss  4f   $ met3 plate to substrate
Cp_s4p_w  s4p_top   vss  3f   $ n-well to substrate

* S4n, sample_n to sumn on phi2e, referenced to sumn
XS4n_n    sample_n  s4n_gate  sumn      vss       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S4p
XS4n_p    sample_n  phi2e_b   sumn      vdd       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S4p
XS4n_cb   s4n_top   s4n_bot   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XS4n_chg  s4n_top   s4n_gate  vdd       s4n_top   sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4n_dis  s4n_bot   phi2e_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4n_in   s4n_bot   s4n_gate  sumn      vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4n_up   s4n_gate  s4n_ctl   s4n_top   s4n_top   sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XS4n_off  s4n_ctl   phi2e     vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS4n_kick s4n_ctl   phi2e     s4n_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS4n_trk  s4n_ctl   s4n_gate  s4n_bot   vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XS4n_cas  s4n_gate  vdd       s4n_mid   vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4n_pd   s4n_mid   phi2e_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XS4n_hold s4n_mid   phi2e_b   vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_s4n_b  s4n_bot   vss  4f   $ met3 plate to substrate
Cp_s4n_w  s4n_top   vss  3f   $ n-well to substrate

* reset p, across Ci from sump to outp, referenced to outp
* The capacitor is refreshed only while rst is low, and it must hold the gate
* for the whole reset of a few us.
XRp_n     sump      rp_gate   outp      vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ Ron x Ci about 5 ns, light load on sump
XRp_p     sump      reset_b   outp      vdd       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same width, opposite injection
XRp_cb    rp_top    rp_bot    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XRp_chg   rp_top    rp_gate   vdd       rp_top    sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRp_dis   rp_bot    reset_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRp_in    rp_bot    rp_gate   outp      vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRp_up    rp_gate   rp_ctl    rp_top    rp_top    sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XRp_off   rp_ctl    reset     vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XRp_kick  rp_ctl    reset     rp_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XRp_trk   rp_ctl    rp_gate   rp_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XRp_cas   rp_gate   vdd       rp_mid    vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRp_pd    rp_mid    reset_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRp_hold  rp_mid    reset_b   vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_rp_b   rp_bot    vss  4f   $ met3 plate to substrate
Cp_rp_w   rp_top    vss  3f   $ n-well to substrate

* reset n, across Ci from sumn to outn, referenced to outn
XRn_n     sumn      rn_gate   outn      vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as Rp
XRn_p     sumn      reset_b   outn      vdd       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as Rp
XRn_cb    rn_top    rn_bot    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF unit, gate lift about 0.94 vdd
XRn_chg   rn_top    rn_gate   vdd       rn_top    sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRn_dis   rn_bot    reset_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRn_in    rn_bot    rn_gate   outn      vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRn_up    rn_gate   rn_ctl    rn_top    rn_top    sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ as S1p
XRn_off   rn_ctl    reset     vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XRn_kick  rn_ctl    reset     rn_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XRn_trk   rn_ctl    rn_gate   rn_bot    vss       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
XRn_cas   rn_gate   vdd       rn_mid    vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRn_pd    rn_mid    reset_b   vss       vss       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ as S1p
XRn_hold  rn_mid    reset_b   vdd       vdd       sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as S1p
Cp_rn_b   rn_bot    vss  4f   $ met3 plate to substrate
Cp_rn_w   rn_top    vss  3f   $ n-well to substrate

.ends sc_network
