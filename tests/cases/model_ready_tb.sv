// ==============================================================================
// model_ready_tb.sv   model's ready against the RTL sequencer
// ==============================================================================

`timescale 1ns / 1ps

// The clock runs for two cycles with en low before anything wakes, so every
// flop of the RTL has seen its reset and none stays unknown.
module model_ready_tb #(
  parameter int HOLD_FAST = 1,
  parameter int HOLD_SLOW = 1,
  parameter int HOLD_LOW  = 1
);

  localparam real PERIOD_NS = 1000.0;
  localparam real START_US  = 0.4;

  logic clk  = 1'b1;
  logic en   = 1'b0;
  logic fast = 1'b1;
  logic low  = 1'b0;
  real  in_diff = 0.0;
  real  out_diff;
  logic model_ready;

  cisora_model #(
    .START_FAST_US (START_US),
    .START_SLOW_US (START_US),
    .START_LOW_US  (START_US),
    .HOLD_FAST     (HOLD_FAST),
    .HOLD_SLOW     (HOLD_SLOW),
    .HOLD_LOW      (HOLD_LOW)
  ) model (
    .clk      (clk),
    .en       (en),
    .fast     (fast),
    .low      (low),
    .in_diff  (in_diff),
    .out_diff (out_diff),
    .ready    (model_ready)
  );

  logic       bias_ok;
  logic [5:0] outputs;

  assign #(1000.0 * START_US, 0) bias_ok = en;

  wake_sequencer #(.HOLD_FAST(HOLD_FAST), .HOLD_SLOW(HOLD_SLOW), .HOLD_LOW(HOLD_LOW)) sequencer (
    .inputs  ({clk, en, fast, low, bias_ok}),
    .outputs (outputs)
  );

  // ----------------------------------------------------------------------------
  // Comparison
  // ----------------------------------------------------------------------------

  int mismatches = 0;
  int rises      = 0;

  always @(model_ready or outputs[0])
    #0.001 if (model_ready !== outputs[0]) begin
      mismatches++;
      $display("mismatch at %0.3f ns: model ready %b, RTL %b", $realtime, model_ready, outputs[0]);
    end

  // The model's mode bits against the RTL's mode and mode_low
  always @(model.mode or model.mode_low or outputs[4] or outputs[3])
    #0.001 if ({model.mode, model.mode_low} !== outputs[4:3]) begin
      mismatches++;
      $display("mismatch at %0.3f ns: model mode bits %b%b, RTL %b",
               $realtime, model.mode, model.mode_low, outputs[4:3]);
    end

  always @(posedge model_ready) rises++;

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  initial repeat (240) #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    #(2.2 * PERIOD_NS) en = 1'b1;                 // wake in fast mode
    #(6.0 * PERIOD_NS) fast = 1'b0;               // change to slow while ready
    #(6.2 * PERIOD_NS) fast = 1'b1;               // and back, in phi1
    #(0.2 * PERIOD_NS) fast = 1'b0;               // a change shorter than a cycle
    #(0.1 * PERIOD_NS) fast = 1'b1;
    #(6.0 * PERIOD_NS) low = 1'b1;                // fast to low
    #(6.0 * PERIOD_NS) fast = 1'b0;               // fast toggling in the low mode
    #(1.7 * PERIOD_NS) fast = 1'b1;
    #(0.4 * PERIOD_NS) fast = 1'b0;
    #(0.9 * PERIOD_NS) fast = 1'b1;
    #(4.0 * PERIOD_NS) low = 1'b0;                // low to fast
    #(6.0 * PERIOD_NS) {fast, low} = 2'b01;       // fast to low, both pins
    #(6.0 * PERIOD_NS) low = 1'b0;                // low to slow
    #(6.0 * PERIOD_NS) low = 1'b1;                // slow to low
    #(6.0 * PERIOD_NS) {fast, low} = 2'b10;       // low to fast, both pins
    #(6.0 * PERIOD_NS) {fast, low} = 2'b01;       // fast to low again
    #(6.0 * PERIOD_NS) fast = 1'b1;               // fast rising in the low mode
    #(3.0 * PERIOD_NS) {fast, low} = 2'b00;       // low to slow, both pins
    #(6.0 * PERIOD_NS) {fast, low} = 2'b11;       // slow to low, both pins
    #(6.0 * PERIOD_NS) en = 1'b0;                 // power down in phi2
    #(3.1 * PERIOD_NS) en = 1'b1;                 // and wake in the low mode again
    #(0.1 * PERIOD_NS) en = 1'b0;                 // an en pulse shorter than the start-up
    #(2.0 * PERIOD_NS) en = 1'b1;
    #(1.3 * PERIOD_NS) fast = 1'b0;               // fast falling in the low mode's hold
    #(6.7 * PERIOD_NS) en = 1'b0;                 // power down, then wake in fast mode
    {fast, low} = 2'b10;
    #(3.0 * PERIOD_NS) en = 1'b1;
    #(8.0 * PERIOD_NS) en = 1'b0;                 // power down in phi2
    #(2.75 * PERIOD_NS) en = 1'b1;                // wake in phi2, then fast falls in
    #(0.55 * PERIOD_NS) fast = 1'b0;              // phi1 before en is synchronised
    #(7.7 * PERIOD_NS);
    $display("mismatches = %0d", mismatches);
    $display("ready_rises = %0d", rises);
    $finish;
  end

endmodule
