// ==============================================================================
// model_loop_tb.sv   one-bit second-order loop around the model
// ==============================================================================

`timescale 1ns / 1ps

// Two delaying integrators with coefficients 0.5 and 0.5, a comparator and a
// one-bit DAC. The model is the first integrator and the second is ideal.
module model_loop_tb #(
  parameter real A0_FAST            = 2.6e5,
  parameter real A0_SLOW            = 2.6e5,
  parameter real A0_LOW             = 2.6e5,
  parameter real TAU_FAST_NS        = 12.0,
  parameter real TAU_SLOW_NS        = 40.0,
  parameter real TAU_LOW_NS         = 160.0,
  parameter real SLEW_FAST_V_PER_US = 15.0,
  parameter real SLEW_SLOW_V_PER_US = 4.0,
  parameter real SLEW_LOW_V_PER_US  = 1.0,
  parameter real T0_FAST_NS         = 5.0,
  parameter real T0_SLOW_NS         = 5.0,
  parameter real T0_LOW_NS          = 5.0,
  parameter real START_FAST_US      = 0.4,
  parameter real START_SLOW_US      = 0.4,
  parameter real START_LOW_US       = 0.4,
  parameter int  HOLD_FAST          = 1,
  parameter int  HOLD_SLOW          = 1,
  parameter int  HOLD_LOW           = 1,
  parameter real BETA               = 0.62,
  parameter real STEP_NS            = 1000.0,

  parameter int  SAMPLES            = 65536,
  parameter int  TONE_BIN           = 83,
  parameter real AMPLITUDE          = 0.4,      // V differential
  parameter real FULL_SCALE         = 0.8       // V differential, the DAC level
);

  localparam real PERIOD_NS = 1000.0;
  localparam real PI        = 3.14159265358979323846;
  localparam int  WAKE_MAX  = 100;              // cycles

  // ----------------------------------------------------------------------------
  // First integrator
  // ----------------------------------------------------------------------------

  logic clk  = 1'b1;
  logic en   = 1'b0;
  logic fast = 1'b1;
  logic low  = 1'b0;
  real  in_diff = 0.0;
  real  out_diff;
  logic ready;

  cisora_model #(
    .A0_FAST            (A0_FAST),
    .A0_SLOW            (A0_SLOW),
    .A0_LOW             (A0_LOW),
    .TAU_FAST_NS        (TAU_FAST_NS),
    .TAU_SLOW_NS        (TAU_SLOW_NS),
    .TAU_LOW_NS         (TAU_LOW_NS),
    .SLEW_FAST_V_PER_US (SLEW_FAST_V_PER_US),
    .SLEW_SLOW_V_PER_US (SLEW_SLOW_V_PER_US),
    .SLEW_LOW_V_PER_US  (SLEW_LOW_V_PER_US),
    .T0_FAST_NS         (T0_FAST_NS),
    .T0_SLOW_NS         (T0_SLOW_NS),
    .T0_LOW_NS          (T0_LOW_NS),
    .START_FAST_US      (START_FAST_US),
    .START_SLOW_US      (START_SLOW_US),
    .START_LOW_US       (START_LOW_US),
    .HOLD_FAST          (HOLD_FAST),
    .HOLD_SLOW          (HOLD_SLOW),
    .HOLD_LOW           (HOLD_LOW),
    .BETA               (BETA),
    .STEP_NS            (STEP_NS)
  ) model (
    .clk      (clk),
    .en       (en),
    .fast     (fast),
    .low      (low),
    .in_diff  (in_diff),
    .out_diff (out_diff),
    .ready    (ready)
  );

  // ----------------------------------------------------------------------------
  // Clock and enable
  // ----------------------------------------------------------------------------

  initial
    repeat (2 * (SAMPLES + WAKE_MAX)) #(PERIOD_NS / 2) clk = ~clk;

  initial #(0.2 * PERIOD_NS) en = 1'b1;

  // ----------------------------------------------------------------------------
  // Loop
  // ----------------------------------------------------------------------------

  // The comparator decides on the second integrator at the rising edge, and
  // the DAC level is on the input while the model samples. Both integrators
  // are read on the falling edge, where the model's output holds.
  int  file, decision;
  real y1, y2, dac, y1_peak, y2_peak;

  initial begin
    file = $fopen("decisions.txt", "w");
    if (file == 0) $fatal(1, "model_loop_tb: cannot open decisions.txt");

    fork
      @(posedge ready);
      #(WAKE_MAX * PERIOD_NS) $fatal(1, "model_loop_tb: ready did not rise");
    join_any
    disable fork;

    y1      = 0.0;
    y2      = 0.0;
    y1_peak = 0.0;
    y2_peak = 0.0;

    for (int n = 0; n < SAMPLES; n++) begin
      @(posedge clk);
      decision = (y2 >= 0.0) ? 1 : -1;
      dac      = decision * FULL_SCALE;
      in_diff  = AMPLITUDE * $sin(2.0 * PI * TONE_BIN * n / SAMPLES) - dac;
      $fdisplay(file, "%s", (decision > 0) ? "+1" : "-1");

      @(negedge clk);
      y1 = out_diff;
      y2 = y2 + 0.5 * (y1 - dac);
      y1_peak = (y1 > y1_peak) ? y1 : ((-y1 > y1_peak) ? -y1 : y1_peak);
      y2_peak = (y2 > y2_peak) ? y2 : ((-y2 > y2_peak) ? -y2 : y2_peak);
    end

    $fclose(file);
    $display("model_loop_tb: %0d decisions in decisions.txt", SAMPLES);
    $display("y1_peak_v = %.6f", y1_peak);
    $display("y2_peak_v = %.6f", y2_peak);
    $finish;
  end

endmodule
