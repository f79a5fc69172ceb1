* switches.sp : on-resistance of each switch times its capacitor, whole circuit
* Each transmission gate's conductance is the sum of its two devices' gds,
* read in the middle of each interval in which its phase is high. Inputs
* alternate at full scale from before en, so the hold, both phases and both
* signs are covered.
.param per=1u fastsel=1 lowsel=0
.include whole.spice

VSUP  vdd        0 {vdd}
VCLK  clk_drive  0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
VFAST fast_drive 0 {fastsel*vdd}
VLOW  low_drive  0 {lowsel*vdd}
VEN   en_drive   0 pwl(0 0 {0.2*per} 0 {0.2*per+2n} {vdd})
VIN   in_diff    0 pulse(0.8 -0.8 {0.75*per} 2n 2n {per-2n} {2*per})

.tran 2n {7*per}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xsc.phi1) v(xdut.xsc.phi1e) v(xdut.xsc.phi2) v(xdut.xsc.phi2e) v(xdut.xsc.reset)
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
wrdata switches.txt phi1 phi1e phi2 phi2e reset s1p_gn s1p_gp s1n_gn s1n_gp s2p_gn s2p_gp s2n_gn s2n_gp s3p_gn s3p_gp s3n_gn s3n_gp s4p_gn s4p_gp s4n_gn s4n_gp rp_gn rp_gp rn_gn rn_gp
.endc
