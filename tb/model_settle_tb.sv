// ==============================================================================
// model_settle_tb.sv   settling of the 0.8 V step on the model
// ==============================================================================

`timescale 1ns / 1ps

// Input steps of +0.8, -0.8 and +0.8 V from a settled level, from 4.75 cycles
// with en at 0.2 cycles, so each output step is 0.4 V between zero and +0.4 V
// as in the settle decks; unlike those decks, this run does not start from a
// long power-down. settle.txt has the first columns of their wrdata file, so
// the settling figure reads either.
module model_settle_tb #(
  parameter int  FAST               = 1,
  parameter int  LOW                = 0,       // 1 selects the low mode whatever FAST is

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
  parameter real STEP_NS            = 0.1
);

  localparam real PERIOD_NS = LOW ? 16000.0 : (FAST ? 1000.0 : 4000.0);
  localparam real EDGE_NS   = 1.0;
  localparam real INPUT_NS  = 2.0;
  localparam real STOP      = 8.1;     // periods
  localparam real SUPPLY    = 1.8;

  // ----------------------------------------------------------------------------
  // Model
  // ----------------------------------------------------------------------------

  logic clk   = 1'b0;
  logic en    = 1'b0;
  logic fast  = FAST != 0;
  logic low   = LOW != 0;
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
  // Waveform file
  // ----------------------------------------------------------------------------

  int  file;
  int  rows      = 0;
  real last_row  = -1.0;
  real row_time  = 0.0;
  bit  clk_ramp  = 1'b0;
  real clk_volts, ready_volts;

  assign clk_volts   = clk   ? SUPPLY : 0.0;
  assign ready_volts = ready ? SUPPLY : 0.0;

  // One row per time step, written with the values at its end
  task automatic write_row();
    if ($realtime > last_row) begin
      last_row = $realtime;
      row_time = 1e-9 * $realtime;
      rows++;
      $fstrobe(file, "%.12e %.12e %.12e %.1f %.1f", row_time, out_diff, in_diff, clk_volts, ready_volts);
    end
  endtask

  // Logic edges switch in the middle of each 1 ns ramp, and the file holds a
  // row at each end of the ramp, so a reader finds the crossing at the switch.
  // An output row inside the ramp would bend it and is left out.
  always @(out_diff)
    if (!clk_ramp) write_row();

  task automatic clock_edge();
    clk_ramp = 1'b1;
    write_row();
    #(EDGE_NS / 2);
    clk = ~clk;
    #(EDGE_NS / 2);
    write_row();
    clk_ramp = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  initial begin
    file = $fopen("settle.txt", "w");
    if (file == 0) $fatal(1, "model_settle_tb: cannot open settle.txt");
    $fdisplay(file, "time out_diff in_diff clk ready");

    // Clock, high from the first ramp
    repeat ($rtoi(2.0 * STOP) + 1) begin
      clock_edge();
      #(PERIOD_NS / 2 - EDGE_NS);
    end
  end

  initial begin
    #(0.2 * PERIOD_NS + INPUT_NS / 2);
    en = 1'b1;
  end

  // Input steps, each a 2 ns ramp
  task automatic input_step(input real at_period, input real value);
    #(at_period * PERIOD_NS - $realtime);
    write_row();
    #(INPUT_NS);
    in_diff = value;
    write_row();
  endtask

  initial begin
    input_step(4.75,  0.8);
    input_step(5.75, -0.8);
    input_step(6.75,  0.8);
    input_step(7.75,  0.0);
  end

  // ----------------------------------------------------------------------------
  // End of run
  // ----------------------------------------------------------------------------

  initial begin
    #(STOP * PERIOD_NS);
    write_row();
    #(EDGE_NS);
    $fclose(file);
    $display("model_settle_tb: %0s mode, %0d rows in settle.txt",
             LOW ? "low" : (FAST ? "fast" : "slow"), rows);
    $finish;
  end

endmodule
