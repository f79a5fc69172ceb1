* ==============================================================================
* ota_core.spice   two-stage class-AB amplifier core
* ==============================================================================

.subckt ota_core vdd vss vip vin outp outn o1p o1n vbn vbp vbpc vbnc vc1 vtri vrz vc2 bias_en
X1 vdd vss vip vin o1p o1n vbn vbp vbpc vbnc vc1 first_stage
X2 vdd vss o1p o1n outp outn vtri vrz vc2 bias_en second_stage
CWO1P o1p vss 15f $ o1 route to the pull-up gate
CWO1N o1n vss 15f
.ends ota_core
