* ==============================================================================
* cisora.spice   first integrator, top level
* ==============================================================================

.subckt cisora vdd vss iref clk en fast low inp inn outp outn vcm ready

* ------------------------------------------------------------------------------
* Wake-up sequencer
* ------------------------------------------------------------------------------
XSEQ vdd vss clk en fast low bias_ok bias_en mode mode_low rst preset ready wake_sequencer

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS vdd vss iref bias_en mode mode_low vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm bias_ok bias_generator

* ------------------------------------------------------------------------------
* Amplifier and switched-capacitor network
* ------------------------------------------------------------------------------
XOTA vdd vss sumn sump outp outn vbn vbp vbpc vbnc vref1 vtri vrz lowb vcm preset bias_en ota
XSC  vdd vss clk en rst ready inp inn vcm sump sumn outp outn sc_network

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWVCM vcm     vss 80f $ bias generator to the network, cmfb2 and the pin
CWSP  sump    vss 40f $ summing nodes, network to amplifier input
CWSN  sumn    vss 40f
CWOK  bias_ok vss 10f

.ends cisora
