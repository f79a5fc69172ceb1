* ==============================================================================
* ota.spice   amplifier core with both common-mode loops
* ==============================================================================

.subckt ota vdd vss vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en
XCORE vdd vss vip vin outp outn o1p o1n vbn vbp vbpc vbnc vc1 vtri vrz lowb vc2 bias_en tails ota_core
XCM1  vdd vss o1p o1n vref1 vbp vc1 preset cmfb1
XCM2  vdd vss outp outn vcm vbn vbp vc2 preset cmfb2

* The first stage's tail current is read here, outside the drawn core
VTAIL tails vss 0
.ends ota
