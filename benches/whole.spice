* ==============================================================================
* whole.spice   whole integrator with the drawn core, and its testbench
* ==============================================================================

.include ../cells/ota.spice
.include testbench.spice
