* ==============================================================================
* wake_sequencer.spice   wake-up sequencer logic run through d_cosim
* ==============================================================================

* The deck must include the sky130_fd_sc_hd library and build the Verilator
* library first (rtl/build.mk, target sequencer).

.subckt wake_sequencer vdd vss clk en fast low bias_ok bias_en mode mode_low rst preset ready

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

* Thresholds are fixed numbers around 0.9 V, not tied to vdd. They stay within
* 0.1 V of vdd/2 over the whole 1.62 to 1.98 V supply range.
ain     [%vd(clk vss) %vd(en vss) %vd(fast vss) %vd(low vss) %vd(bias_ok vss)]
+       [clk_d en_d fast_d low_d bias_ok_d]           sequencer_in
.model  sequencer_in   adc_bridge  in_low=0.85  in_high=0.95  rise_delay=100p  fall_delay=100p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* The first node of each list is the MSB of the vector port. The bridge and
* logic delays add up to about 1 ns from a clock edge to the buffer outputs,
* close to a kit flop and buffer. The XSPICE defaults of 1 ns each would put rst
* release 3 to 4 ns after the falling edge, into the phase non-overlap.
alogic  [clk_d en_d fast_d low_d bias_ok_d]
+       [bias_en_d mode_d mode_low_d rst_d preset_d ready_d]  sequencer_model
.model  sequencer_model d_cosim simulation="$ROOT/build/sequencer/wake_sequencer.so"  delay=500p

* ------------------------------------------------------------------------------
* Output bridges and buffers
* ------------------------------------------------------------------------------

* out_high is a fixed 1.8 V. The bridges are ideal, so every output is rebuilt
* by a kit buffer on the real supply.
aout    [bias_en_d mode_d mode_low_d rst_d preset_d ready_d]
+       [%vd(bias_en_i vss) %vd(mode_i vss) %vd(mode_low_i vss) %vd(rst_i vss) %vd(preset_i vss)
+        %vd(ready_i vss)]
+       sequencer_out
.model  sequencer_out  dac_bridge  out_low=0  out_high=1.8  out_undef=0.9  t_rise=200p  t_fall=200p

xbias_en  bias_en_i  vss vss vdd vdd  bias_en  sky130_fd_sc_hd__buf_2  $ drive 2: bias switches and wire, edges under 1 ns
xmode     mode_i     vss vss vdd vdd  mode     sky130_fd_sc_hd__buf_2  $ drive 2: x4 leg switches and wire
xmode_low mode_low_i vss vss vdd vdd  mode_low sky130_fd_sc_hd__buf_2  $ drive 2: low-mode leg switches and wire
xrst      rst_i      vss vss vdd vdd  rst      sky130_fd_sc_hd__buf_2  $ drive 2: reset switch drivers and wire
xpreset   preset_i   vss vss vdd vdd  preset   sky130_fd_sc_hd__buf_2  $ drive 2: preset switches in both CM loops
xready    ready_i    vss vss vdd vdd  ready    sky130_fd_sc_hd__buf_2  $ drive 2: one output pin

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Outputs run to the bias generator, the switch array and the pin
cw_bias_en  bias_en  vss  30f
cw_mode     mode     vss  30f
cw_mode_low mode_low vss  30f
cw_rst      rst      vss  30f
cw_preset   preset   vss  30f
cw_ready    ready    vss  20f

* Inputs from the pins to the logic
cw_clk      clk      vss  10f
cw_en       en       vss  10f
cw_fast     fast     vss  10f
cw_low      low      vss  10f
cw_bias_ok  bias_ok  vss  10f

.ends wake_sequencer
