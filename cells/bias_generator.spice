* ==============================================================================
* bias_generator.spice   three-mode bias, replicas, vcm and bias_ok
* ==============================================================================

.subckt bias_generator vdd vss iref bias_en mode mode_low vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm bias_ok

* ------------------------------------------------------------------------------
* Reference diode and mode units
* ------------------------------------------------------------------------------
* vbn is the reference diode itself. Slow mode adds three matched units, so
* each carries 2.5 uA, and low mode adds three more of four units each, so
* the 10 uA is shared by sixteen units. Every leg below follows the mode with
* no switch of its own.
XMSW  vbn         bias_en  iref        vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 40 mV drop at ss_cold; long L for leakage
XMSP  iref        enb      vbn         vdd  sky130_fd_pr__pfet_01v8 w=16  l=0.35 ad=4.64  as=4.64  pd=32.58  ps=32.58  $ carries iref while a low supply starves XMSW
XMR0  vbn         vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ tail density, 1 uA/um fast
XMR1  unit1       vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ matched to XMR0
XMR2  unit2       vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ matched to XMR0
XMR3  unit3       vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ matched to XMR0
XMU1  vbn         slow     unit1       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 2 mV drop at 2.5 uA
XMU2  vbn         slow     unit2       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMU3  vbn         slow     unit3       vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58

* The low-mode units are switched at their gates, which are grounded outside
* low mode. Their 240 um2 of gate on vbn would otherwise slow every start-up.
XMR4  vbn         low_gate vss         vss  sky130_fd_pr__nfet_01v8 w=40  l=2    ad=11.6  as=11.6  pd=80.58  ps=80.58  $ four units of XMR0
XMR5  vbn         low_gate vss         vss  sky130_fd_pr__nfet_01v8 w=40  l=2    ad=11.6  as=11.6  pd=80.58  ps=80.58  $ four units of XMR0
XMR6  vbn         low_gate vss         vss  sky130_fd_pr__nfet_01v8 w=40  l=2    ad=11.6  as=11.6  pd=80.58  ps=80.58  $ four units of XMR0
XMU4  vbn         low      low_gate    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ carries no DC current
XMU5  low_gate    low_off  vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ grounds the unit gates outside low mode

* ------------------------------------------------------------------------------
* Mirror legs
* ------------------------------------------------------------------------------
* Legs narrower than 4 um are sized from simulation at tt. The kit's narrow
* devices lose about 20 % (NMOS) or gain about 15 % (PMOS) against W/L.
XNBP  vbp         vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 10 uA into the vbp diode
XNPC  vbpc        vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=2.4 l=2    ad=0.7   as=0.7   pd=5.38   ps=5.38   $ 2 uA
XNR1  vref1       vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 10 uA
XNRC  vref1_copy  vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=12  l=2    ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 10 uA plus the 2 uA of the rz replica
XNTR  vtri        vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=4.2 l=2    ad=1.22  as=1.22  pd=8.98   ps=8.98   $ 3.9 uA, the target for half of the mirror copy: 13 % share at tt
XNDT  detect      vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=2.2 l=2    ad=0.64  as=0.64  pd=4.98   ps=4.98   $ 1.8 uA, 90 % of XPDT

XPBP  vbp         vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=20  l=2    ad=5.8   as=5.8   pd=40.58  ps=40.58  $ folding-source density, 0.5 uA/um
XPNC  vbnc        vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=3.1 l=2    ad=0.9   as=0.9   pd=6.78   ps=6.78   $ 2 uA
XPMS  mirror_gate vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 5 uA into the mirror replica
XPDT  detect      vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=3.1 l=2    ad=0.9   as=0.9   pd=6.78   ps=6.78   $ 2 uA detector source

* ------------------------------------------------------------------------------
* Cascode and pull-up replicas
* ------------------------------------------------------------------------------
XDPC  vbpc        vbpc     vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.7 l=4    ad=0.2   as=0.2   pd=1.98   ps=1.98   $ PMOS cascode replica
XDNC  vbnc        vbnc     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=6    ad=0.15  as=0.15  pd=1.58   ps=1.58   $ NMOS cascode replica; long, lifts the 4 um sinks' drains
XDR1  vref1       vref1    vdd         vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.25 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1/30 of the pull-up

* ------------------------------------------------------------------------------
* Nulling-resistor gate
* ------------------------------------------------------------------------------
* vrz is servoed rather than fed from a current source. At ff_hot the replica
* asks for vrz at or above vdd, and a plain 2 uA source stops 30 to 60 mV short
* of it, which costs 30 degrees of margin in slow mode. Here the follower turns
* off instead and its pull-up takes vrz to the rail.
XDR2  vref1_copy  vref1_copy vdd       vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.25 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ matched to XDR1
XDRZ  rz_sense    vrz      vref1_copy  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=1    ad=0.44  as=0.44  pd=3.58   ps=3.58   $ nulling-resistor replica, scaled with XMRA so that vrz needs less overdrive
XPRZ  rz_sense    vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=4   l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2.4 uA, so 1.7 uA in XDRZ matches a 2 uA diode
XPLS  rz_follow   rz_follow rz_sense   rz_sense sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own n-well; low VSG keeps XDRZ saturated
XNLS  rz_follow   vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=2   l=6    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 0.7 uA shifter current
XPFO  vss         rz_follow vrz        vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ longer L than XPLS, off at the rail
XPFI  vrz         vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 1.5 uA follower bias
XCRZ  rz_sense    vss      sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF dominant pole

* ------------------------------------------------------------------------------
* Triode bias loop
* ------------------------------------------------------------------------------
* The loop compares the mirror copy with its target as currents on vtri, so
* the 2 pF there is the only slow pole and no Miller capacitor is needed.
XRC   mirror_gate vtri     mirror_trip vss  sky130_fd_pr__nfet_01v8 w=3.2 l=0.5  ad=0.93  as=0.93  pd=6.98   ps=6.98   $ 1/5 of the common-gate device
XRT   mirror_trip mirror_gate vss      vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.5  ad=0.23  as=0.23  pd=2.18   ps=2.18   $ 1/5 of the triode device
XRM   mirror_out  mirror_gate vss      vss  sky130_fd_pr__nfet_01v8 w=0.8 l=0.5  ad=0.23  as=0.23  pd=2.18   ps=2.18   $ 1/5 of the mirror device, held at 7.8 uA
XPM1  mirror_out  mirror_out vdd       vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ four units hold mirror_out near 0.7 V
XPM2  mirror_out  mirror_out vdd       vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPM3  mirror_out  mirror_out vdd       vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPM4  mirror_out  mirror_out vdd       vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XPM5  vtri        mirror_out vdd       vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ two units, half of the mirror current
XPM6  vtri        mirror_out vdd       vdd  sky130_fd_pr__pfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XCTR  vtri        vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

* ------------------------------------------------------------------------------
* Start-up boost
* ------------------------------------------------------------------------------
* Until the detector trips the generator runs at fast currents and vbp gets
* 20 uA more, so slow mode starts as quickly as fast mode and then steps down.
XNB1  boost_src   vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 10 uA
XNB2  boost_src   vbn      vss         vss  sky130_fd_pr__nfet_01v8 w=10  l=2    ad=2.9   as=2.9   pd=20.58  ps=20.58  $ 10 uA
XSB1  vbp         boost    boost_src   vss  sky130_fd_pr__nfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ long L, leaks nothing onto vbp once off

* ------------------------------------------------------------------------------
* bias_ok detector
* ------------------------------------------------------------------------------
* detect rises once the vbp copy beats 90 % of the vbn copy. Logic gates use
* L = 0.35 um, which keeps the power-down leakage at ff_hot near 1 nA.
XPDH  hyst        vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2    ad=0.15  as=0.15  pd=1.58   ps=1.58   $ 0.5 uA hysteresis once asserted
XSDH  detect      okb      hyst        vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58

XIDP  okb         detect   vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIDN  okb         detect   vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XIKP  ok          okb      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIKN  ok          okb      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* bias_ok waits a further 0.3 us fast (about 0.6 us slow) so that the cascode,
* vrz and vcm nodes have settled when the sequencer starts its hold.
XPDL  delay_src   vbp      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 1 uA fast into XCDL
XSDL  delay       okb      delay_src   vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XNDL  delay       okb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ clears at once when ok drops
XCDL  delay       vss      sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
XILP  okdb        delay    vdd         vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=1    ad=0.15  as=0.15  pd=1.58   ps=1.58   $ long, limits crowbar current on the slow ramp
XILN  okdb        delay    vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=1    ad=0.15  as=0.15  pd=1.58   ps=1.58
XIMP  okd         okdb     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIMN  okd         okdb     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XIOP  bias_ok     okdb     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ drives the bridge route
XION  bias_ok     okdb     vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
* enb = not bias_en
XIEP  enb         bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XIEN  enb         bias_en  vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* slow = not mode and ok
XSLP1 slow_mid    mode     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XSLP2 slow        okb      slow_mid    vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XSLN1 slow        mode     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XSLN2 slow        okb      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* lowb = not mode_low, also the gate of the core's low-mode nulling devices
XLIP  lowb        mode_low vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLIN  lowb        mode_low vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* low = mode_low and ok, low_off = not low
XLWP1 low_mid     lowb     vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLWP2 low         okb      low_mid     vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLWN1 low         lowb     vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XLWN2 low         okb      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XLFP  low_off     low      vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLFN  low_off     low      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* boost = bias_en and not ok
XBOP1 boost_mid   enb      vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XBOP2 boost       ok       boost_mid   vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XBON1 boost       enb      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XBON2 boost       ok       vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* charge = bias_en and not okd
XCHP1 charge_mid  enb      vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XCHP2 charge      okd      charge_mid  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XCHN1 charge      enb      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XCHN2 charge      okd      vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XCIP  chargeb     charge   vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XCIN  chargeb     charge   vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
* The string draws a fixed current, so low mode has a string of its own at a
* quarter of it. Only one string is switched in at a time.
XSCT  string_top  main_onb vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 3.6 kOhm, shifts vcm by 0.1 %
XRC1  string_top  tap80    vss sky130_fd_pr__res_high_po_0p35 l=250 $ five 250 kOhm units, 1.4 uA at 1.8 V
XRC2  tap80       vcm      vss sky130_fd_pr__res_high_po_0p35 l=250
XRC3  vcm         tap40    vss sky130_fd_pr__res_high_po_0p35 l=250
XRC4  tap40       tap20    vss sky130_fd_pr__res_high_po_0p35 l=250
XRC5  tap20       string_bot vss sky130_fd_pr__res_high_po_0p35 l=250
XSCB  string_bot  main_on  vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58

XSLT  low_top     low_onb  vdd         vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
XRL1  low_top     low80    vss sky130_fd_pr__res_high_po_0p35 l=1000 $ five 1 MOhm units, 0.36 uA at 1.8 V
XRL2  low80       vcm      vss sky130_fd_pr__res_high_po_0p35 l=1000
XRL3  vcm         low40    vss sky130_fd_pr__res_high_po_0p35 l=1000
XRL4  low40       low20    vss sky130_fd_pr__res_high_po_0p35 l=1000
XRL5  low20       low_bot  vss sky130_fd_pr__res_high_po_0p35 l=1000
XSLB  low_bot     low_on   vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58

* main_on = bias_en and not mode_low, low_on = bias_en and mode_low
XMNP1 main_onb    bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMNP2 main_onb    lowb     vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMNN1 main_onb    bias_en  main_on_mid vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMNN2 main_on_mid lowb     vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMOP  main_on     main_onb vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMON  main_on     main_onb vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58
XLNP1 low_onb     bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLNP2 low_onb     mode_low vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLNN1 low_onb     bias_en  low_on_mid  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLNN2 low_on_mid  mode_low vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLOP  low_on      low_onb  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XLON  low_on      low_onb  vss         vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.15  as=0.15  pd=1.58   ps=1.58

* The fast string runs only until bias_ok rises. The main string alone would
* need about 20 us to charge the decoupling capacitors from ground.
XSFT  fast_top    chargeb  vdd         vdd  sky130_fd_pr__pfet_01v8 w=32  l=0.35 ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 0.22 kOhm, vcm within 0.3 % while charging
XRF1  fast_top    fast80   vss sky130_fd_pr__res_high_po_0p35 l=2 $ 2.5 kOhm units, 150 uA while charging
XRF2  fast80      vcm      vss sky130_fd_pr__res_high_po_0p35 l=2
XRF3  vcm         fast40   vss sky130_fd_pr__res_high_po_0p35 l=2
XRF4  fast40      fast20   vss sky130_fd_pr__res_high_po_0p35 l=2
XRF5  fast20      fast_bot vss sky130_fd_pr__res_high_po_0p35 l=2
XSFB  fast_bot    charge   vss         vss  sky130_fd_pr__nfet_01v8 w=6   l=0.35 ad=1.74  as=1.74  pd=12.58  ps=12.58

* The output common mode reaches vcm through Ci and Cs in series, and cmfb2
* compares the output with vcm. The decoupling keeps that path to about 10 %
* of an output step, and is split 3 : 2 so vcm follows the strings' tap at
* 0.6 vdd through supply steps.
XCCT1 vdd         vcm      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 12 pF as six 2 pF units, XCTR's unit
XCCT2 vdd         vcm      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCT3 vdd         vcm      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCT4 vdd         vcm      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCT5 vdd         vcm      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCT6 vdd         vcm      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCB1 vcm         vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 8 pF as four units
XCCB2 vcm         vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCB3 vcm         vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCCB4 vcm         vss      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
XKBN  vbn         enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ long L, little leakage while enabled
XKNC  vbnc        enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKTR  vtri        enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKMG  mirror_gate enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ else XRM and XKMO short vdd after a disable
XKRZ  vrz         enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKDT  detect      enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKCM  vcm         enb      vss         vss  sky130_fd_pr__nfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKBP  vbp         bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKPC  vbpc        bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKR1  vref1       bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKRC  vref1_copy  bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKMO  mirror_out  bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58
XKRS  rz_sense    bias_en  vdd         vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends bias_generator
