* ==============================================================================
* open_loop.spice   amplifier bench with bias, differential loop open
* ==============================================================================

.include reference.spice
.include ../cells/second_stage.spice

* The including deck places the amplifier between vip, vin, outp and outn,
* with bias and loops on the nets named here. The drawn core is flat once
* extracted, so the mirror path below takes second_stage from its schematic.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
VSUP    vdd     0 {vdd}
VBENCH  vbench  0 {vdd}
VEN     bias_en 0 {vdd}
VMODE   mode    0 {fastsel*vdd}
VLOW    mode_low 0 {lowsel*vdd}
VPRESET preset  0 0
XREF    vbench vdd iref bench_reference

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS vdd 0 iref bias_en mode mode_low vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm bias_ok bias_generator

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
* The inputs sit at vcm, as the summing nodes do in the integrator, and carry
* only the differential part of the feedback and of the drive. 10 MOhm with 1 F
* puts the differential loop's break near 16 nHz. When the inputs followed the
* outputs through these resistors the operating point converged falsely at
* ss_hot (1 GOhm), and at ff_hot in slow mode ngspice's transient search left
* the 1 F coupled inputs where they started.
RFP  outp fbn  10meg
RFN  outn fbp  10meg
CACP fbp  acp  1
CACN fbn  acn  1
VACP acp  0    dc 0 ac 0.5
EACN acn  0    acp 0 -1
BVIP vip  0    v = v(vcm) + 0.5*(v(fbp) - v(fbn))
BVIN vin  0    v = v(vcm) - 0.5*(v(fbp) - v(fbn))
.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd}
* The bias_ok detector holds a latch; starting it at its enabled state keeps
* the operating point search out of ngspice's transient fallback.
.nodeset v(xbias.ok)={vdd} v(xbias.okb)=0 v(xbias.okd)={vdd} v(xbias.okdb)=0 v(xbias.delay)={vdd}
.nodeset v(bias_ok)={vdd} v(xbias.boost)=0 v(xbias.charge)=0 v(xbias.chargeb)={vdd}

* ------------------------------------------------------------------------------
* Mirror path alone: a second output stage with its outputs held
* ------------------------------------------------------------------------------
XMIR   vdd 0 o1hold o1sense holdp holdn vtri vrz lowb vc2hold bias_en second_stage
EO1H   o1hold  0 vref1 0 1
EO1S   o1sense sen vref1 0 1
VSEN   sen     0 dc 0 ac 1
EHP    holdp   hp  vcm 0 1
EHN    holdn   hn  vcm 0 1
VHP    hp      0 0
VHN    hn      0 0
VC2H   vc2hold 0 0.75
