* ==============================================================================
* cisora.spice   first integrator, top level
* ==============================================================================

.subckt cisora vdd vss iref clk en fast inp inn outp outn vcm ready

* ------------------------------------------------------------------------------
* Wake-up sequencer
* ------------------------------------------------------------------------------
XSEQ vdd vss clk en fast bias_ok bias_en mode rst preset ready wake_sequencer

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS vdd vss iref bias_en mode vbn vbp vbpc vbnc vref1 vtri vrz vcm bias_ok bias_generator

* ------------------------------------------------------------------------------
* Amplifier and switched-capacitor network
* ------------------------------------------------------------------------------
XOTA vdd vss sumn sump outp outn vbn vbp vbpc vbnc vref1 vtri vrz vcm preset bias_en ota
XSC  vdd vss clk en rst inp inn vcm sump sumn outp outn sc_network

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWVCM vcm  vss 50f $ vcm runs to the network, cmfb2 and the pin
CWSP  sump vss 20f $ summing nodes between network and amplifier
CWSN  sumn vss 20f

.ends cisora
