* ==============================================================================
* common_mode.spice   amplifier copies for the common-mode loop tests
* ==============================================================================

.include reference.spice


* ------------------------------------------------------------------------------
* Supplies, controls and bias
* ------------------------------------------------------------------------------
VSUP    vdd     0 {vdd}
VBENCH  vbench  0 {vdd}
VEN     bias_en 0 {vdd}
VMODE   mode    0 {fastsel*vdd}
VLOW    mode_low 0 {lowsel*vdd}
VPRESET preset  0 0
XREF    vbench vdd iref bench_reference
XBIAS   vdd 0 iref bias_en mode mode_low vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm bias_ok bias_generator

* ------------------------------------------------------------------------------
* Core, both loops, 20 pF and the phi2 network, DC unity feedback
* ------------------------------------------------------------------------------
XCORE vdd 0 vip vin outp outn o1p o1n vbn vbp vbpc vbnc g1 vtri vrz lowb g2 bias_en 0 ota_core
XCM1  vdd 0 o1p o1n vref1 vbp c1 preset cmfb1
XCM2  vdd 0 outp outn cmref vbn vbp c2 preset cmfb2
CWBN  vbn   0 30f
CWBP  vbp   0 40f
CWPC  vbpc  0 15f
CWNC  vbnc  0 15f
CWR1  vref1 0 15f
CWTR  vtri  0 15f
CWRZ  vrz   0 20f
CWC1  c1    0 20f
CWC2  c2    0 20f
CLP   outp 0 20p
CLN   outn 0 20p
XCIP  outp sump sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCSP  sump vcm  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCIN  outn sumn sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCSN  sumn vcm  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RSP   sump vcm  1g
RSN   sumn vcm  1g
* Inputs at vcm with the differential part of the DC feedback only, as in
* the open-loop benches
RFP   outp fbn  10meg
RFN   outn fbp  10meg
CFP   fbn  0    1
CFN   fbp  0    1
BVIP  vip  0    v = v(vcm) + 0.5*(v(fbp) - v(fbn))
BVIN  vin  0    v = v(vcm) - 0.5*(v(fbp) - v(fbn))
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd}
* The bias_ok detector holds a latch; starting it at its enabled state keeps
* the operating point search out of ngspice's transient fallback.
.nodeset v(xbias.ok)={vdd} v(xbias.okb)=0 v(xbias.okd)={vdd} v(xbias.okdb)=0 v(xbias.delay)={vdd}
.nodeset v(bias_ok)={vdd} v(xbias.boost)=0 v(xbias.charge)=0 v(xbias.chargeb)={vdd}

* ------------------------------------------------------------------------------
* Loop injection at the two control nodes (Middlebrook's method)
* ------------------------------------------------------------------------------
* Each loop stays closed at DC. A series source between the control node and the
* gates it drives and a current source into the gates give the loop gain from a
* voltage and a current injection, with every load in place. A DC break of the
* loop let the operating point latch: with the control node held, the input
* common mode follows the outputs through the DC feedback and the tail's output
* resistance closes a positive loop through o1.
.param inj1v = 0 inj1i = 0 inj2v = 0 inj2i = 0
VI1 g1 c1 dc 0 ac {inj1v}
II1 0  g1 dc 0 ac {inj1i}
VI2 g2 c2 dc 0 ac {inj2v}
II2 0  g2 dc 0 ac {inj2i}

* ------------------------------------------------------------------------------
* Output reference of cmfb2, stepped by 20 mV
* ------------------------------------------------------------------------------
VST cm_step 0 pwl(0 0 {step_at} 0 {step_at+2n} 1)
ER3 cmref vcm cm_step 0 0.02
