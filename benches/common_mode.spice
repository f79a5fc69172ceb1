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
VPRESET preset  0 0
XREF    vbench vdd iref bench_reference
XBIAS   vdd 0 iref bias_en mode vbn vbp vbpc vbnc vref1 vtri vrz vcm bias_ok bias_generator

* ------------------------------------------------------------------------------
* Core, both loops, 20 pF and the phi2 network, DC unity feedback
* ------------------------------------------------------------------------------
XCORE vdd 0 vip vin outp outn o1p o1n vbn vbp vbpc vbnc g1 vtri vrz g2 ota_core
XCM1  vdd 0 o1p o1n vref1 vbp c1 preset cmfb1
XCM2  vdd 0 outp outn cmref vbn vbp c2 preset cmfb2
CLP   outp 0 20p
CLN   outn 0 20p
XCIP  outp sump sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCSP  sump vcm  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCIN  outn sumn sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCSN  sumn vcm  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RSP   sump vcm  1g
RSN   sumn vcm  1g
RFP   outp vin  1g
RFN   outn vip  1g
CFP   vin  0    1
CFN   vip  0    1
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(vip)={0.6*vdd} v(vin)={0.6*vdd}

* ------------------------------------------------------------------------------
* Loop breaks at the two control nodes, opened by break1 and break2
* ------------------------------------------------------------------------------
.param break1 = 0 break2 = 0
RB1 c1 g1 {break1 ? 1g : 1m}
CB1 g1 inj1 {break1 ? 1 : 1f}
VI1 inj1 0 dc 0 ac 1
CD1 c1 0 {break1 ? 100f : 1f}
RB2 c2 g2 {break2 ? 1g : 1m}
CB2 g2 inj2 {break2 ? 1 : 1f}
VI2 inj2 0 dc 0 ac 1
CD2 c2 0 {break2 ? 150f : 1f}

* ------------------------------------------------------------------------------
* Output reference of cmfb2, stepped by 20 mV
* ------------------------------------------------------------------------------
VST cm_step 0 pwl(0 0 {step_at} 0 {step_at+2n} 1)
ER3 cmref vcm cm_step 0 0.02
