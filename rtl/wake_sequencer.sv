// ==============================================================================
// wake_sequencer.sv   wake-up sequencer for the first integrator
// ==============================================================================

`timescale 1ns / 1ps

// The ports are one vector each way because the Verilator library generator
// reorders scalar ports. The first net of each d_cosim list lands on the MSB.
module wake_sequencer #(
  parameter int HOLD_FAST = 1,
  parameter int HOLD_SLOW = 1,
  parameter int HOLD_LOW  = 1
) (
  input  logic [4:0] inputs,
  output logic [5:0] outputs
);

  localparam int HOLD_TWO   = (HOLD_FAST > HOLD_SLOW) ? HOLD_FAST : HOLD_SLOW;
  localparam int HOLD_MAX   = (HOLD_LOW > HOLD_TWO) ? HOLD_LOW : HOLD_TWO;
  localparam int COUNT_BITS = $clog2(HOLD_MAX + 1);

  // ----------------------------------------------------------------------------
  // Port bits
  // ----------------------------------------------------------------------------

  logic clock, enable, fast, low, bias_ok;
  logic bias_enable, mode, mode_low, reset, preset, ready;

  assign {clock, enable, fast, low, bias_ok} = inputs;
  assign outputs = {bias_enable, mode, mode_low, reset, preset, ready};

  // Bias running and reported good
  logic awake;
  assign awake = enable & bias_ok;

  logic [COUNT_BITS-1:0] count;

  // ----------------------------------------------------------------------------
  // Enable synchroniser
  // ----------------------------------------------------------------------------

  // Taken on the falling edge so that it has half a cycle to resolve before
  // the counter reads it on the rising edge.
  logic enable_sync;
  always_ff @(negedge clock or negedge enable)
    if (!enable) enable_sync <= 1'b0;
    else         enable_sync <= 1'b1;

  // ----------------------------------------------------------------------------
  // Mode synchroniser
  // ----------------------------------------------------------------------------

  // fast and low are each taken by one flop on the rising edge, which leaves
  // half a cycle to resolve before the falling edge that acts on them. Once a
  // rising edge has taken them with the sequencer awake, no other flop reads
  // the pins, so the held mode and the change detector always see a pin edge
  // the same way. A change while clk is high waits for the next rising edge
  // and acts one cycle later.
  logic fast_sync, low_sync;
  always_ff @(posedge clock) begin
    fast_sync <= fast;
    low_sync  <= low;
  end

  // Pin copy valid, from the first rising edge with en and bias_ok high
  logic taken;
  always_ff @(posedge clock or negedge awake)
    if (!awake) taken <= 1'b0;
    else        taken <= 1'b1;

  // Selected mode. low overrides fast, so a toggle of fast in the low mode
  // never reaches the change detector.
  logic pick_fast, pick_low, sync_fast, sync_low;
  assign pick_fast = fast & ~low;
  assign pick_low  = low;
  assign sync_fast = fast_sync & ~low_sync;
  assign sync_low  = low_sync;

  // No reset on the mode, which is clocked whatever en is. Until the copy is
  // valid the held mode loads the pins directly, because after a power-up
  // whose first edge is falling the synchroniser has no value yet. A restart
  // raised before then changes nothing, as the count is still zero.
  logic mode_held, mode_low_held;
  always_ff @(negedge clock) begin
    mode_held     <= taken ? sync_fast : pick_fast;
    mode_low_held <= taken ? sync_low  : pick_low;
  end

  // Held mode valid, from the first falling edge with en and bias_ok high
  logic loaded;
  always_ff @(negedge clock or negedge awake)
    if (!awake) loaded <= 1'b0;
    else        loaded <= 1'b1;

  // The outputs follow the pins until the held mode is valid, so the bias
  // starts in the right mode before the first clock edge. The select is gated
  // by awake, so it never reads a flop that the reset has not reached. When
  // bias_ok rises while clk is low the first counted edge comes earlier, and
  // from that edge on the outputs follow its copy, so the mode cannot move
  // inside the hold. A pin that moves while clk is high just before the
  // hand-over can reach the held mode one cycle late, so the old mode returns
  // for that cycle and the change then restarts the hold.
  logic handed, counting;
  assign handed   = awake & loaded;
  assign counting = awake & (count != '0);
  assign mode     = handed ? mode_held     : (counting ? sync_fast : pick_fast);
  assign mode_low = handed ? mode_low_held : (counting ? sync_low  : pick_low);

  logic change;
  assign change = enable_sync & ((sync_fast ^ mode_held) | (sync_low ^ mode_low_held));

  // ----------------------------------------------------------------------------
  // Hold counter
  // ----------------------------------------------------------------------------

  // A change of mode is seen on a falling edge but restarts a counter that
  // runs on rising edges. The toggle pair carries the restart across, and
  // restart_pending holds preset up until the counter has taken it.
  logic restart_toggle, restart_seen, restart_pending;
  always_ff @(negedge clock or negedge awake)
    if (!awake)      restart_toggle <= 1'b0;
    else if (change) restart_toggle <= ~restart_toggle;

  assign restart_pending = restart_toggle ^ restart_seen;

  logic [COUNT_BITS-1:0] hold;
  // Taken from the held mode, never from the pins
  always_comb
    if (mode_low_held)  hold = COUNT_BITS'(HOLD_LOW);
    else if (mode_held) hold = COUNT_BITS'(HOLD_FAST);
    else                hold = COUNT_BITS'(HOLD_SLOW);

  always_ff @(posedge clock or negedge awake)
    if (!awake) begin
      restart_seen <= 1'b0;
      count        <= '0;
    end else begin
      restart_seen <= restart_toggle;
      if (enable_sync) begin
        if (restart_pending)   count <= COUNT_BITS'(1);
        else if (count < hold) count <= count + 1'b1;
      end
    end

  // ----------------------------------------------------------------------------
  // Release
  // ----------------------------------------------------------------------------

  // Set on the falling edge that starts a phi2, so rst opens and ready rises
  // together at the start of an integration.
  logic ready_held;
  always_ff @(negedge clock or negedge awake)
    if (!awake) ready_held <= 1'b0;
    else        ready_held <= ~change & ~restart_pending & (count >= hold);

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  // rst stays low while the bias is down, so the reset switches are off and
  // their bootstrap capacitors can charge.
  assign bias_enable = enable;
  assign ready       = awake & ready_held;
  assign reset       = awake & ~ready_held;
  assign preset      = ~awake | restart_pending | (count == '0);

endmodule
