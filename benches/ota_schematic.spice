* ==============================================================================
* ota_schematic.spice   ota level on the core's schematic, bench only
* ==============================================================================

.include ../cells/first_stage.spice
.include ../cells/second_stage.spice

* The extraction of ota_core is flat and has no device names, so benches that
* read device currents place the core's two stages from their schematics here.
* Pins and subcircuit name are those of cells/ota.spice.
.subckt ota vdd vss vip vin outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en
X1    vdd vss vip vin o1p o1n vbn vbp vbpc vbnc vc1 tails first_stage
X2    vdd vss o1p o1n outp outn vtri vrz lowb vc2 bias_en second_stage
XCM1  vdd vss o1p o1n vref1 vbp vc1 preset cmfb1
XCM2  vdd vss outp outn vcm vbn vbp vc2 preset cmfb2
VTAIL tails vss 0

* Route loads as in cells/ota.spice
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
