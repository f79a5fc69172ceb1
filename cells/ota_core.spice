* ==============================================================================
* ota_core.spice   two-stage class-AB amplifier core
* ==============================================================================

.subckt ota_core vdd vss vip vin outp outn o1p o1n vbn vbp vbpc vbnc vc1 vtri vrz lowb vc2 bias_en tails
X1 vdd vss vip vin o1p o1n vbn vbp vbpc vbnc vc1 tails first_stage
X2 vdd vss o1p o1n outp outn vtri vrz lowb vc2 bias_en second_stage
.ends ota_core
