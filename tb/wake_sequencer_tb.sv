// ==============================================================================
// wake_sequencer_tb.sv   self-checking testbench for the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Monitor
// ------------------------------------------------------------------------------

// Watches one sequencer instance. Rules that hold at every instant are checked
// here on every event, and the bench checks the timing of each case.
module sequencer_monitor (
  input logic [3:0] inputs,
  input logic [4:0] outputs,
  input logic       armed
);

  localparam real SETTLE = 0.01;
  localparam real MATCH  = 0.002;

  logic clk, en, fast, bias_ok;
  logic bias_en, mode, rst, preset, ready;

  assign {clk, en, fast, bias_ok}           = inputs;
  assign {bias_en, mode, rst, preset, ready} = outputs;

  int  failures = 0;
  int  unknowns = 0;

  // Edge times and a simple model of the enable synchroniser
  real  last_rise    = -1.0;
  real  last_fall    = -1.0;
  logic synchronised = 1'b0;
  logic fast_at_fall = 1'b0;

  always @(posedge clk) last_rise = $realtime;

  always @(negedge clk) begin
    last_fall    = $realtime;
    fast_at_fall = fast;
    if (en === 1'b1) synchronised = 1'b1;
  end

  always @(negedge en) synchronised = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL %m at %0.3f ns: %s", $realtime, what);
  endtask

  function automatic bit at_edge(input real when, input real edge_time);
    return (when - edge_time < MATCH) && (edge_time - when < MATCH);
  endfunction

  // Static rules
  task automatic check();
    int missing;
    missing = 0;
    for (int i = 0; i < 5; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) missing++;
    if (missing > 0) begin
      unknowns += missing;
      if (unknowns <= 20)
        $display("UNKNOWN %m at %0.3f ns: outputs = %b", $realtime, outputs);
      return;
    end

    if (bias_en !== en)
      fail("bias_en does not follow en");

    if (en !== 1'b1 || bias_ok !== 1'b1) begin
      if (rst !== 1'b0 || preset !== 1'b1 || ready !== 1'b0)
        fail($sformatf("held state wrong with en=%b bias_ok=%b: rst=%b preset=%b ready=%b",
                       en, bias_ok, rst, preset, ready));
    end else if (rst === ready) begin
      fail("rst and ready not complementary while awake");
    end

    if (!synchronised && mode !== fast)
      fail("mode does not follow fast before synchronisation");
    if (synchronised && mode !== fast_at_fall)
      fail("mode differs from fast at the last falling edge");
  endtask

  always @(inputs or outputs or armed) begin
    #(SETTLE);
    if (armed) check();
  end

  // Output events
  real preset_fall_at, preset_rise_at, ready_rise_at, ready_fall_at;
  real rst_rise_at, rst_fall_at, mode_change_at;
  int  preset_falls, preset_rises, ready_rises, ready_falls;
  int  rst_rises, rst_falls, mode_changes;

  task automatic clear_counts();
    preset_falls = 0;
    preset_rises = 0;
    ready_rises  = 0;
    ready_falls  = 0;
    rst_rises    = 0;
    rst_falls    = 0;
    mode_changes = 0;
  endtask

  initial clear_counts();

  always @(negedge preset) if (armed) begin
    preset_fall_at = $realtime;
    preset_falls++;
    if (!at_edge($realtime, last_rise)) fail("preset fell away from a rising edge");
  end

  always @(posedge preset) if (armed) begin
    preset_rise_at = $realtime;
    preset_rises++;
    #(SETTLE);
    if (en === 1'b1 && bias_ok === 1'b1 && !at_edge(preset_rise_at, last_fall))
      fail("preset rose while awake away from a falling edge");
  end

  always @(posedge ready) if (armed) begin
    ready_rise_at = $realtime;
    ready_rises++;
    if (!at_edge($realtime, last_fall)) fail("ready rose away from a falling edge");
  end

  always @(negedge ready) if (armed) begin
    ready_fall_at = $realtime;
    ready_falls++;
    #(SETTLE);
    if (en === 1'b1 && bias_ok === 1'b1 && !at_edge(ready_fall_at, last_fall))
      fail("ready fell while awake away from a falling edge");
  end

  always @(posedge rst) if (armed) begin
    rst_rise_at = $realtime;
    rst_rises++;
  end

  always @(negedge rst) if (armed) begin
    rst_fall_at = $realtime;
    rst_falls++;
    #(SETTLE);
    if (en === 1'b1 && bias_ok === 1'b1 && !at_edge(rst_fall_at, last_fall))
      fail("rst fell while awake away from a falling edge");
  end

  // A mode change must leave ready low, and once synchronised it may only
  // happen on a falling edge.
  always @(mode) if (armed) begin
    mode_change_at = $realtime;
    mode_changes++;
    #(SETTLE);
    if (ready !== 1'b0)
      fail("mode changed while ready high");
    if (synchronised && !at_edge(mode_change_at, last_fall))
      fail("mode changed away from a falling edge");
  end

  // Case checks called by the bench
  task automatic expect_event(input string name, input real at, input int count,
                              input real want_at, input int want_count);
    if (count !== want_count)
      fail($sformatf("%s seen %0d times, expected %0d", name, count, want_count));
    else if (want_count > 0 && !at_edge(at, want_at))
      fail($sformatf("%s at %0.3f ns, expected %0.3f ns", name, at, want_at));
  endtask

  task automatic expect_no_event(input string name, input int count);
    if (count != 0)
      fail($sformatf("%s seen %0d times, expected none", name, count));
  endtask

endmodule

// ------------------------------------------------------------------------------
// Bench
// ------------------------------------------------------------------------------

module wake_sequencer_tb;

  parameter int HOLD_FAST = 1;
  parameter int HOLD_SLOW = 1;

  localparam real PERIOD_FAST = 1000.0;
  localparam real PERIOD_SLOW = 4000.0;
  localparam real OFF_EDGE    = 0.37;   // ns

  // Stimulus is placed OFF_EDGE away from the clock edges so that no input
  // changes in the same time step as an edge.

  // Bias delays after en. A negative entry has bias_ok high before en rises.
  localparam int  BIAS_CASES = 6;
  real bias_delays [BIAS_CASES] = '{-1.0, 100.0, 700.0, 1500.0, 2000.0, 2500.0};
  real worst_cycles [2][BIAS_CASES];

  // Clock
  real  period = PERIOD_FAST;
  logic clk    = 1'b0;

  initial forever #(period / 2.0) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Instances
  // ----------------------------------------------------------------------------

  // Main instance, powered up with en low
  logic       en = 1'b0, fast = 1'b1, bias_ok = 1'b0;
  logic       main_armed = 1'b0;
  wire  [3:0] main_inputs = {clk, en, fast, bias_ok};
  wire  [4:0] main_outputs;

  wake_sequencer dut (.inputs(main_inputs), .outputs(main_outputs));
  sequencer_monitor main (.inputs(main_inputs), .outputs(main_outputs), .armed(main_armed));

  // Powered up with en high and bias_ok low
  logic       cold_fast = 1'b1, cold_bias_ok = 1'b0, cold_armed = 1'b0;
  wire  [3:0] cold_inputs = {clk, 1'b1, cold_fast, cold_bias_ok};
  wire  [4:0] cold_outputs;

  wake_sequencer cold_dut (.inputs(cold_inputs), .outputs(cold_outputs));
  sequencer_monitor cold (.inputs(cold_inputs), .outputs(cold_outputs), .armed(cold_armed));

  // Powered up with en and bias_ok both high, reset later by bias_ok
  logic       late_bias_ok = 1'b1, late_armed = 1'b0;
  wire  [3:0] late_inputs = {clk, 1'b1, 1'b0, late_bias_ok};
  wire  [4:0] late_outputs;

  wake_sequencer late_dut (.inputs(late_inputs), .outputs(late_outputs));
  sequencer_monitor late (.inputs(late_inputs), .outputs(late_outputs), .armed(late_armed));

  // Powered up with en low
  logic       off_en = 1'b0, off_bias_ok = 1'b0;
  wire  [3:0] off_inputs = {clk, off_en, 1'b0, off_bias_ok};
  wire  [4:0] off_outputs;

  wake_sequencer off_dut (.inputs(off_inputs), .outputs(off_outputs));
  sequencer_monitor off (.inputs(off_inputs), .outputs(off_outputs), .armed(1'b1));

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  function automatic int hold_of(input logic fast_mode);
    return fast_mode ? HOLD_FAST : HOLD_SLOW;
  endfunction

  // First rising edge after a time, from a falling-edge reference
  function automatic real next_rise(input real after, input real fall_ref, input real p);
    return fall_ref + p / 2.0 + $ceil((after - fall_ref - p / 2.0) / p) * p;
  endfunction

  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  task automatic power_down(input logic fast_mode);
    en      = 1'b0;
    bias_ok = 1'b0;
    fast    = fast_mode;
    period  = fast_mode ? PERIOD_FAST : PERIOD_SLOW;
    repeat (3) @(negedge clk);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // en rises at offset after a falling edge and bias_ok at bias_delay after
  // en. Leaves the instance ready.
  task automatic wake_case(input logic fast_mode, input real offset,
                           input real bias_delay, input int slot);
    real p, t_fall, t_en, t_bias, t_start, t_preset, t_ready, cycles;

    power_down(fast_mode);
    p = period;
    if (bias_delay < 0.0) begin
      #(p / 4.0);
      bias_ok = 1'b1;
      @(negedge clk);
    end
    t_fall = $realtime;

    #(offset);
    main.clear_counts();
    en   = 1'b1;
    t_en = $realtime;
    if (bias_delay >= 0.0) bias_ok <= #(bias_delay) 1'b1;

    t_bias   = (bias_delay < 0.0) ? t_en : t_en + bias_delay;
    t_start  = (t_bias > t_fall + p) ? t_bias : t_fall + p;
    t_preset = next_rise(t_start, t_fall, p);
    t_ready  = t_preset + (hold_of(fast_mode) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("rst rise",    main.rst_rise_at,    main.rst_rises,    t_bias,   1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_preset, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready,  1);
    main.expect_event("rst fall",    main.rst_fall_at,    main.rst_falls,    t_ready,  1);
    main.expect_no_event("mode change", main.mode_changes);
    if (main.mode !== fast_mode) main.fail("mode lost during wake-up");

    // First sample is read at the rising edge that ends the first phi2
    cycles = (t_ready + p / 2.0 - t_en) / p;
    if (slot >= 0 && cycles > worst_cycles[fast_mode][slot])
      worst_cycles[fast_mode][slot] = cycles;
  endtask

  // bias_ok drops for a while once ready, after an offset from a falling edge
  task automatic bias_drop_case(input logic fast_mode, input real offset, input real width);
    real p, t_fall, t_drop, t_back, t_preset, t_ready;

    wake_case(fast_mode, 0.3 * (fast_mode ? PERIOD_FAST : PERIOD_SLOW) + OFF_EDGE, 500.0, -1);
    p = period;
    @(negedge clk);
    t_fall = $realtime;
    #(offset);
    main.clear_counts();
    bias_ok = 1'b0;
    t_drop  = $realtime;
    #(width);
    bias_ok = 1'b1;
    t_back  = $realtime;

    t_preset = next_rise(t_back, t_fall, p);
    t_ready  = t_preset + (hold_of(fast_mode) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_drop,   1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_drop,   1);
    main.expect_event("rst rise",    main.rst_rise_at,    main.rst_rises,    t_back,   1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_preset, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready,  1);
    main.expect_event("rst fall",    main.rst_fall_at,    main.rst_falls,    t_ready,  1);
    main.expect_no_event("mode change", main.mode_changes);
  endtask

  // bias_ok drops during the hold, between drop_at and back_at after the
  // falling edge that precedes en
  task automatic bias_hold_case(input logic fast_mode, input real drop_at, input real back_at);
    real p, t_fall, t_sync, t_start, t_preset, t_ready;

    power_down(fast_mode);
    p = period;
    t_fall = $realtime;
    #(0.2 * p + OFF_EDGE);
    main.clear_counts();
    en = 1'b1;
    #(0.1 * p);
    bias_ok = 1'b1;
    wait_until(t_fall + drop_at);
    bias_ok = 1'b0;
    wait_until(t_fall + back_at);
    bias_ok = 1'b1;

    t_sync   = t_fall + p;
    t_start  = ($realtime > t_sync) ? $realtime : t_sync;
    t_preset = next_rise(t_start, t_fall, p);
    t_ready  = t_preset + (hold_of(fast_mode) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("ready rise", main.ready_rise_at, main.ready_rises, t_ready, 1);
    main.expect_no_event("ready fall", main.ready_falls);
    if (main.preset_fall_at - t_preset > 0.002 || t_preset - main.preset_fall_at > 0.002)
      main.fail($sformatf("last preset fall at %0.3f ns, expected %0.3f ns",
                          main.preset_fall_at, t_preset));
  endtask

  // fast changes once ready, offset after a falling edge
  task automatic change_case(input logic from_mode, input real offset);
    real p, t_fall, t_edge, t_ready;

    wake_case(from_mode, 0.6 * (from_mode ? PERIOD_FAST : PERIOD_SLOW) + OFF_EDGE, 300.0, -1);
    p = period;
    @(negedge clk);
    t_fall = $realtime;
    #(offset);
    main.clear_counts();
    fast = ~from_mode;

    t_edge  = t_fall + p;
    t_ready = t_edge + p / 2.0 + (hold_of(~from_mode) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_edge,  1);
    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_edge,  1);
    main.expect_event("rst rise",    main.rst_rise_at,    main.rst_rises,    t_edge,  1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_edge,  1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_edge + p / 2.0, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
    main.expect_event("rst fall",    main.rst_fall_at,    main.rst_falls,    t_ready, 1);
    if (main.mode !== ~from_mode) main.fail("mode did not take the new fast");
  endtask

  // fast changes during the hold, at_time after the falling edge before en
  task automatic change_in_hold_case(input logic from_mode, input real at_time);
    real p, t_fall, t_edge, t_ready;
    bit  released;

    power_down(from_mode);
    p = period;
    t_fall = $realtime;
    #(0.2 * p + OFF_EDGE);
    en = 1'b1;
    #(0.1 * p);
    bias_ok = 1'b1;
    wait_until(t_fall + at_time);
    fast = ~from_mode;

    // Counts start just before the edge that sees the change
    t_edge  = t_fall + p * $ceil(at_time / p);
    t_ready = t_edge + p / 2.0 + (hold_of(~from_mode) - 1) * p + p / 2.0;
    wait_until(t_edge - 1.0);
    released = (main.preset === 1'b0);
    main.clear_counts();
    wait_until(t_ready + p / 4.0);

    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_edge,  1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_edge,  released ? 1 : 0);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_edge + p / 2.0, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
    main.expect_no_event("ready fall", main.ready_falls);
  endtask

  // fast pulses between two falling edges once ready and must be ignored
  task automatic fast_glitch_case(input logic fast_mode);
    real p;

    wake_case(fast_mode, 0.45 * (fast_mode ? PERIOD_FAST : PERIOD_SLOW) + OFF_EDGE, 200.0, -1);
    p = period;
    @(negedge clk);
    #(0.2 * p + OFF_EDGE);
    main.clear_counts();
    fast = ~fast_mode;
    #(0.6 * p);
    fast = fast_mode;
    repeat (3) @(negedge clk);
    #(p / 4.0);

    main.expect_no_event("mode change", main.mode_changes);
    main.expect_no_event("ready fall",  main.ready_falls);
    main.expect_no_event("preset rise", main.preset_rises);
  endtask

  // fast changes after en but before the synchroniser takes it
  task automatic change_before_sync_case(input logic from_mode);
    real p, t_fall, t_change, t_ready;

    power_down(from_mode);
    p = period;
    t_fall = $realtime;
    #(0.1 * p + OFF_EDGE);
    main.clear_counts();
    en = 1'b1;
    bias_ok <= #(50.0) 1'b1;
    #(0.3 * p);
    fast     = ~from_mode;
    t_change = $realtime;

    t_ready = t_fall + 1.5 * p + (hold_of(~from_mode) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_change, 1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_fall + 1.5 * p, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
  endtask

  // en falls once ready, then fast moves while powered down
  task automatic en_drop_case(input logic fast_mode);
    real p, t_off, t_change;

    wake_case(fast_mode, 0.8 * (fast_mode ? PERIOD_FAST : PERIOD_SLOW) + OFF_EDGE, 900.0, -1);
    p = period;
    @(negedge clk);
    #(0.3 * p + OFF_EDGE);
    main.clear_counts();
    en    = 1'b0;
    t_off = $realtime;
    #(0.2 * p);
    fast     = ~fast_mode;
    t_change = $realtime;
    repeat (4) @(negedge clk);
    #(p / 4.0);

    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_off,    1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_off,    1);
    main.expect_no_event("rst rise", main.rst_rises);
    if (main.bias_en !== 1'b0 || main.rst !== 1'b0) main.fail("not powered down after en fell");
    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_change, 1);
  endtask

  // en pulses high between a rising and the next falling edge, bias_ok low
  task automatic en_pulse_case(input logic fast_mode);
    real p;

    power_down(fast_mode);
    p = period;
    #(0.1 * p + OFF_EDGE);
    main.clear_counts();
    en = 1'b1;
    #(0.3 * p);
    en = 1'b0;
    repeat (3) @(negedge clk);
    #(p / 4.0);

    main.expect_no_event("rst rise",    main.rst_rises);
    main.expect_no_event("preset fall", main.preset_falls);
    main.expect_no_event("ready rise",  main.ready_rises);
  endtask

  // ----------------------------------------------------------------------------
  // Power-up instances
  // ----------------------------------------------------------------------------

  // Sequences on the fast clock during the first 20 us
  initial begin
    real t_bias;

    // en high at power-up, reset by bias_ok low and one falling edge
    @(negedge clk);
    #(0.001);
    cold_armed = 1'b1;
    cold.check();
    #(2300.0 + OFF_EDGE);
    cold.clear_counts();
    cold_bias_ok = 1'b1;
    t_bias = $realtime;
    wait_until(next_rise(t_bias, 1000.0, PERIOD_FAST) + (HOLD_FAST - 1) * PERIOD_FAST
               + PERIOD_FAST * 0.75);
    cold.expect_event("preset fall", cold.preset_fall_at, cold.preset_falls,
                      next_rise(t_bias, 1000.0, PERIOD_FAST), 1);
    cold.expect_event("ready rise", cold.ready_rise_at, cold.ready_rises,
                      next_rise(t_bias, 1000.0, PERIOD_FAST) + (HOLD_FAST - 1) * PERIOD_FAST
                      + PERIOD_FAST / 2.0, 1);

    // en and bias_ok high at power-up, then bias_ok low for one falling edge
    wait_until(7200.0 + OFF_EDGE);
    late_bias_ok = 1'b0;
    @(negedge clk);
    #(0.001);
    late_armed = 1'b1;
    late.check();
    #(300.0);
    late.clear_counts();
    late_bias_ok = 1'b1;
    t_bias = $realtime;
    wait_until(next_rise(t_bias, 1000.0, PERIOD_FAST) + (HOLD_SLOW - 1) * PERIOD_FAST
               + PERIOD_FAST * 0.75);
    late.expect_event("ready rise", late.ready_rise_at, late.ready_rises,
                      next_rise(t_bias, 1000.0, PERIOD_FAST) + (HOLD_SLOW - 1) * PERIOD_FAST
                      + PERIOD_FAST / 2.0, 1);

    // en low at power-up, then a plain wake-up
    wait_until(12200.0 + OFF_EDGE);
    off_en = 1'b1;
    #(600.0);
    off_bias_ok = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Main sequence
  // ----------------------------------------------------------------------------

  initial begin
    int seed;

    // The instances run with their own defaults, which must be the counts
    // that this bench expects.
    if (dut.HOLD_FAST != HOLD_FAST || dut.HOLD_SLOW != HOLD_SLOW)
      main.fail($sformatf("hold counts %0d/%0d, expected %0d/%0d",
                          dut.HOLD_FAST, dut.HOLD_SLOW, HOLD_FAST, HOLD_SLOW));

    seed = 20240611;
    for (int m = 0; m < 2; m++)
      for (int b = 0; b < BIAS_CASES; b++)
        worst_cycles[m][b] = 0.0;

    // Powered down with the clock running while fast and bias_ok wander
    #(OFF_EDGE);
    main_armed = 1'b1;
    for (int i = 0; i < 30; i++) begin
      #(37 + ({$random(seed)} % 460));
      if ({$random(seed)} % 2) fast = ~fast;
      else                     bias_ok = ~bias_ok;
    end
    wait_until(20000.0 + OFF_EDGE);
    main.expect_no_event("rst rise",    main.rst_rises);
    main.expect_no_event("preset fall", main.preset_falls);
    main.expect_no_event("ready rise",  main.ready_rises);

    // Wake-up with en swept across one period in 16 steps
    for (int m = 1; m >= 0; m--)
      for (int b = 0; b < BIAS_CASES; b++)
        for (int k = 0; k < 16; k++)
          wake_case(m[0], k * (m ? PERIOD_FAST : PERIOD_SLOW) / 16.0 + OFF_EDGE,
                    bias_delays[b], b);

    // bias_ok dropping once ready and during the hold
    for (int m = 1; m >= 0; m--) begin
      real p;
      p = m ? PERIOD_FAST : PERIOD_SLOW;
      bias_drop_case(m[0], 0.1 * p + OFF_EDGE, 0.2 * p);
      bias_drop_case(m[0], 0.6 * p + OFF_EDGE, 0.2 * p);
      bias_drop_case(m[0], 0.6 * p + OFF_EDGE, 2.3 * p);
      bias_hold_case(m[0], 1.2 * p, 1.7 * p);
      bias_hold_case(m[0], 1.7 * p, 1.9 * p);
      bias_hold_case(m[0], 0.35 * p, 0.45 * p);
    end

    // fast changing in both directions
    for (int m = 1; m >= 0; m--) begin
      real p;
      p = m ? PERIOD_FAST : PERIOD_SLOW;
      for (int k = 0; k < 4; k++)
        change_case(m[0], (k + 0.5) * p / 4.0 + OFF_EDGE);
      change_in_hold_case(m[0], 1.3 * p + OFF_EDGE);
      change_in_hold_case(m[0], 1.7 * p + OFF_EDGE);
      fast_glitch_case(m[0]);
      change_before_sync_case(m[0]);
      en_drop_case(m[0]);
      en_pulse_case(m[0]);
    end

    power_down(1'b1);

    $display("enable to first sample, worst over 16 alignments (cycles):");
    for (int m = 1; m >= 0; m--)
      for (int b = 0; b < BIAS_CASES; b++) begin
        string when;
        when = "before en     ";
        if (bias_delays[b] >= 0.0) when = $sformatf("%6.0f ns after", bias_delays[b]);
        $display("  %s  bias_ok %s  %0.2f", m ? "fast" : "slow", when, worst_cycles[m][b]);
      end

    $display("failures = %0d", main.failures + cold.failures + late.failures + off.failures);
    $display("reset_unknowns = %0d",
             main.unknowns + cold.unknowns + late.unknowns + off.unknowns);
    $finish;
  end

endmodule
