* ==============================================================================
* open_loop.spice   amplifier with bias, differential loop open
* ==============================================================================

.include reference.spice
.include ../cells/ota.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VSUP    vdd     0 {vdd}
VBENCH  vbench  0 {vdd}
VEN     bias_en 0 {vdd}
VMODE   mode    0 {fastsel*vdd}
VPRESET preset  0 0
XREF    vbench vdd iref bench_reference

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XBIAS vdd 0 iref bias_en mode vbn vbp vbpc vbnc vref1 vtri vrz vcm bias_ok bias_generator
XOTA  vdd 0 vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz vcm preset bias_en ota

* ------------------------------------------------------------------------------
* Loads: 20 pF and the phi2 network, Ci in series with Cs to vcm
* ------------------------------------------------------------------------------
CLP outp 0 20p
CLN outn 0 20p
XCIP outp sump sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCSP sump vcm  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCIN outn sumn sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCSN sumn vcm  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RSP  sump vcm  1g
RSN  sumn vcm  1g

* ------------------------------------------------------------------------------
* Unity feedback for DC only, differential drive for AC
* ------------------------------------------------------------------------------
* 10 MOhm with 1 F puts the loop's break near 16 nHz. With 1 GOhm the operating
* point at ss_hot converged falsely, with the inputs 0.56 V below the outputs.
RFP  outp vin  10meg
RFN  outn vip  10meg
CACP vip  acp  1
CACN vin  acn  1
VACP acp  0    dc 0 ac 0.5
EACN acn  0    acp 0 -1
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd} v(vip)={0.6*vdd} v(vin)={0.6*vdd}

* ------------------------------------------------------------------------------
* Mirror path alone: a second output stage with its outputs held
* ------------------------------------------------------------------------------
XMIR   vdd 0 o1hold o1sense holdp holdn vtri vrz vc2hold bias_en second_stage
EO1H   o1hold  0 vref1 0 1
EO1S   o1sense sen vref1 0 1
VSEN   sen     0 dc 0 ac 1
EHP    holdp   hp  vcm 0 1
EHN    holdn   hn  vcm 0 1
VHP    hp      0 0
VHN    hn      0 0
VC2H   vc2hold 0 0.75
