* ==============================================================================
* ota.spice   amplifier core with both common-mode loops
* ==============================================================================

.subckt ota vdd vss vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en
XCORE vdd vss vip vin outp outn o1p o1n vbn vbp vbpc vbnc vc1 vtri vrz lowb vc2 bias_en tails ota_core
XCM1  vdd vss o1p o1n vref1 vbp vc1 preset cmfb1
XCM2  vdd vss outp outn vcm vbn vbp vc2 preset cmfb2

* The first stage's tail current is read here, outside the drawn core
VTAIL tails vss 0

* ------------------------------------------------------------------------------
* Route loads from the bias generator and the common-mode loops
* ------------------------------------------------------------------------------
CWBN  vbn   vss 30f $ tail and cmfb2
CWBP  vbp   vss 40f $ folding sources and both loops
CWPC  vbpc  vss 15f
CWNC  vbnc  vss 15f
CWR1  vref1 vss 15f
CWTR  vtri  vss 15f
CWRZ  vrz   vss 20f
CWC1  vc1   vss 20f $ cmfb1 to both sinks
CWC2  vc2   vss 20f $ cmfb2 to both pull-downs
.ends ota
