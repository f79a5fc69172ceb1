* model_step.sp : amplifier closed around the phi2 network, one 0.8 V step
.param fastsel=1 lowsel=0 per=1u
.include reference.spice
.include ../cells/ota.spice

* ------------------------------------------------------------------------------
* Supplies, controls and bias
* ------------------------------------------------------------------------------
VSUP    vdd       0 {vdd}
VBENCH  vbench    0 {vdd}
VEN     bias_en   0 {vdd}
VMODE   mode      0 {fastsel*vdd}
VLOW    mode_low  0 {lowsel*vdd}
VPRESET preset    0 0
XREF    vbench vdd iref bench_reference
XBIAS   vdd 0 iref bias_en mode mode_low vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm bias_ok bias_generator

* ------------------------------------------------------------------------------
* Clock, reset and ready through a source impedance
* ------------------------------------------------------------------------------
* The reset is released at a falling edge, as the sequencer releases it, and
* is low for the first quarter cycle so that its bootstrap capacitors charge.
VCLK    clk_drive 0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VRST    rst_drive 0 pwl(0 0 {0.25*per} 0 {0.25*per+1n} {vdd} {2.5*per} {vdd} {2.5*per+1n} 0)
VRDY    rdy_drive 0 pwl(0 0 {2.5*per} 0 {2.5*per+1n} {vdd})
RCLK    clk_drive clk 200
RRST    rst_drive rst 200
RRDY    rdy_drive ready 200

* ------------------------------------------------------------------------------
* Input: 0.8 V sampled once, in the phi1 that starts at 4 periods
* ------------------------------------------------------------------------------
VIN     in_diff   0 pwl(0 0 {3.75*per} 0 {3.75*per+2n} 0.8 {4.75*per} 0.8 {4.75*per+2n} 0)
EINP    inp_drive vcm in_diff 0  0.5
EINN    inn_drive vcm in_diff 0 -0.5
RINP    inp_drive inp 500
RINN    inn_drive inn 500

* ------------------------------------------------------------------------------
* Amplifier, switch network and loads
* ------------------------------------------------------------------------------
XOTA  vdd 0 sumn sump outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en ota
XSC   vdd 0 clk bias_en rst ready inp inn vcm sump sumn outp outn sc_network
CLP   outp 0 20p
CLN   outn 0 20p
CWVCM vcm     0 80f
CWSP  sump    0 40f
CWSN  sumn    0 40f
CWOK  bias_ok 0 10f

.nodeset v(outp)={0.6*vdd} v(outn)={0.6*vdd}
* The bias_ok detector holds a latch; starting it at its enabled state keeps
* the operating point search out of ngspice's transient fallback.
.nodeset v(xbias.ok)={vdd} v(xbias.okb)=0 v(xbias.okd)={vdd} v(xbias.okdb)=0 v(xbias.delay)={vdd}
.nodeset v(bias_ok)={vdd} v(xbias.boost)=0 v(xbias.charge)=0 v(xbias.chargeb)={vdd}

.option reltol=1e-4
.tran {per/2000} {4.95*per}
.control
set wr_singlescale
set wr_vecnames
run
let out_diff = v(outp)-v(outn)
let clk      = v(clk)
wrdata step.txt out_diff clk
.endc
