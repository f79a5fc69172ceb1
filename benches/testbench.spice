* ==============================================================================
* testbench.spice   testbench drivers and loads around the whole integrator
* ==============================================================================

* The including deck includes an ota level, holds the supply VSUP and drives
* the nodes clk_drive, en_drive, fast_drive, low_drive and in_diff (the
* differential input, in volts).

.include reference.spice
.include ../cells/cisora.spice
.include ../cells/wake_sequencer.spice

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
VBENCH  vbench 0 {vdd}
XREF    vbench vdd iref bench_reference

* ------------------------------------------------------------------------------
* Clock, enable and modes through a source impedance
* ------------------------------------------------------------------------------
RCLK    clk_drive  clk  200
REN     en_drive   en   200
RFAST   fast_drive fast 200
RLOW    low_drive  low  200

* ------------------------------------------------------------------------------
* Input driver around vcm plus vicm, 500 Ohm a side
* ------------------------------------------------------------------------------
.param  vicm = 0
* The driver follows a copy of vcm, so its current returns to ground and not
* through the vcm pin, as from a front end that draws nothing from vcm.
EICM    vcm_copy   0 vcm 0 1
VICM    icm        vcm_copy {vicm}
EINP    inp_drive  icm in_diff 0  0.5
EINN    inn_drive  icm in_diff 0 -0.5
RINP    inp_drive  inp 500
RINN    inn_drive  inn 500

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
XDUT    vdd 0 iref clk en fast low inp inn outp outn vcm ready cisora
CLP     outp  0 20p
CLN     outn  0 20p
CRDY    ready 0 20f
