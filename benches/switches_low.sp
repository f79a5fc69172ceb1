* switches_low.sp : switch on-resistance and bootstrapped gate droop, low-power mode
* As switches.sp, at the low mode's 8 us phases. Each bootstrapped gate is also
* written against its reference terminal, so the droop of the lifted gate over
* a phase, and over the whole reset, can be read.
.param per=16u fastsel=0 lowsel=1 step_cap=20n
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})
VIN   in_diff    0 pulse(0.8 -0.8 {0.75*per} 2n 2n {per-2n} {2*per})

* The step cap follows the period, as in settle_low.
.tran {step_cap} {7*per}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xsc.phi1) v(xdut.xsc.phi1e) v(xdut.xsc.phi2) v(xdut.xsc.phi2e) v(xdut.xsc.reset)
save v(xdut.xsc.s1p_gate) v(xdut.xsc.s1n_gate) v(xdut.xsc.s2_gate) v(xdut.xsc.s3_gate)
save v(xdut.xsc.s4p_gate) v(xdut.xsc.s4n_gate) v(xdut.xsc.rp_gate) v(xdut.xsc.rn_gate)
save v(inp) v(inn) v(vcm) v(xdut.sump) v(xdut.sumn) v(outp) v(outn)
save @m.xdut.xsc.xs1p_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs1p_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs1n_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs1n_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs2p_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs2p_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs2n_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs2n_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs3p_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs3p_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs3n_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs3n_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs4p_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs4p_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xs4n_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xs4n_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xrp_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xrp_p.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xsc.xrn_n.msky130_fd_pr__nfet_01v8[gds]
save @m.xdut.xsc.xrn_p.msky130_fd_pr__pfet_01v8[gds]
run
let phi1  = v(xdut.xsc.phi1)
let phi1e = v(xdut.xsc.phi1e)
let phi2  = v(xdut.xsc.phi2)
let phi2e = v(xdut.xsc.phi2e)
let reset = v(xdut.xsc.reset)
let s1p_gn = @m.xdut.xsc.xs1p_n.msky130_fd_pr__nfet_01v8[gds]
let s1p_gp = @m.xdut.xsc.xs1p_p.msky130_fd_pr__pfet_01v8[gds]
let s1n_gn = @m.xdut.xsc.xs1n_n.msky130_fd_pr__nfet_01v8[gds]
let s1n_gp = @m.xdut.xsc.xs1n_p.msky130_fd_pr__pfet_01v8[gds]
let s2p_gn = @m.xdut.xsc.xs2p_n.msky130_fd_pr__nfet_01v8[gds]
let s2p_gp = @m.xdut.xsc.xs2p_p.msky130_fd_pr__pfet_01v8[gds]
let s2n_gn = @m.xdut.xsc.xs2n_n.msky130_fd_pr__nfet_01v8[gds]
let s2n_gp = @m.xdut.xsc.xs2n_p.msky130_fd_pr__pfet_01v8[gds]
let s3p_gn = @m.xdut.xsc.xs3p_n.msky130_fd_pr__nfet_01v8[gds]
let s3p_gp = @m.xdut.xsc.xs3p_p.msky130_fd_pr__pfet_01v8[gds]
let s3n_gn = @m.xdut.xsc.xs3n_n.msky130_fd_pr__nfet_01v8[gds]
let s3n_gp = @m.xdut.xsc.xs3n_p.msky130_fd_pr__pfet_01v8[gds]
let s4p_gn = @m.xdut.xsc.xs4p_n.msky130_fd_pr__nfet_01v8[gds]
let s4p_gp = @m.xdut.xsc.xs4p_p.msky130_fd_pr__pfet_01v8[gds]
let s4n_gn = @m.xdut.xsc.xs4n_n.msky130_fd_pr__nfet_01v8[gds]
let s4n_gp = @m.xdut.xsc.xs4n_p.msky130_fd_pr__pfet_01v8[gds]
let rp_gn = @m.xdut.xsc.xrp_n.msky130_fd_pr__nfet_01v8[gds]
let rp_gp = @m.xdut.xsc.xrp_p.msky130_fd_pr__pfet_01v8[gds]
let rn_gn = @m.xdut.xsc.xrn_n.msky130_fd_pr__nfet_01v8[gds]
let rn_gp = @m.xdut.xsc.xrn_p.msky130_fd_pr__pfet_01v8[gds]
* each lifted gate against the terminal it is referred to
let s1p_vg = v(xdut.xsc.s1p_gate) - v(inp)
let s1n_vg = v(xdut.xsc.s1n_gate) - v(inn)
let s2_vg  = v(xdut.xsc.s2_gate) - v(vcm)
let s3_vg  = v(xdut.xsc.s3_gate) - v(vcm)
let s4p_vg = v(xdut.xsc.s4p_gate) - v(xdut.sump)
let s4n_vg = v(xdut.xsc.s4n_gate) - v(xdut.sumn)
let rp_vg  = v(xdut.xsc.rp_gate) - v(outp)
let rn_vg  = v(xdut.xsc.rn_gate) - v(outn)
wrdata switches.txt phi1 phi1e phi2 phi2e reset s1p_gn s1p_gp s1n_gn s1n_gp s2p_gn s2p_gp s2n_gn s2n_gp s3p_gn s3p_gp s3n_gn s3n_gp s4p_gn s4p_gp s4n_gn s4n_gp rp_gn rp_gp rn_gn rn_gp s1p_vg s1n_vg s2_vg s3_vg s4p_vg s4n_vg rp_vg rn_vg
.endc
