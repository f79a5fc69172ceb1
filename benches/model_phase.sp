* model_phase.sp : phase generator delay from clk falling to phi2e
.param per=1u

* ------------------------------------------------------------------------------
* Supplies, clock and controls
* ------------------------------------------------------------------------------
VSUP  vdd       0 {vdd}
VCLK  clk_drive 0 pulse(0 {vdd} 0 1n 1n {per/2-1n} {per})
RCLK  clk_drive clk 200
VEN   en        0 {vdd}
VRST  rst       0 0
VRDY  ready     0 {vdd}

* ------------------------------------------------------------------------------
* Switch network with its analog nodes held where the amplifier keeps them
* ------------------------------------------------------------------------------
VCM   vcm  0    {0.6*vdd}
RINP  vcm  inp  500
RINN  vcm  inn  500
VSP   sump vcm  0
VSN   sumn vcm  0
VOP   outp vcm  0
VON   outn vcm  0
XSC   vdd 0 clk en rst ready inp inn vcm sump sumn outp outn sc_network

.tran 0.05n {3.2*per}
.control
set wr_singlescale
set wr_vecnames
run
let clk   = v(clk)
let phi2e = v(xsc.phi2e)
wrdata phase.txt clk phi2e
.endc
