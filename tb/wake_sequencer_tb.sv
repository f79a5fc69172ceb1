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
  input logic [4:0] inputs,
  input logic [5:0] outputs,
  input logic       armed
);

  localparam real SETTLE = 0.01;
  localparam real MATCH  = 0.002;

  logic clk, en, fast, low, bias_ok;
  logic bias_en, mode, mode_low, rst, preset, ready;

  assign {clk, en, fast, low, bias_ok}                = inputs;
  assign {bias_en, mode, mode_low, rst, preset, ready} = outputs;

  // Mode bits that the pins ask for: low wins over fast
  logic [1:0] asked;
  assign asked = {fast & ~low, low};

  int  failures = 0;
  int  unknowns = 0;

  // Edge times and a simple model of the synchronisers. The pins are taken on
  // the rising edge and held from the next falling edge, or held straight from
  // the pins while no rising edge has taken them since en and bias_ok rose.
  // The outputs follow the held mode from the first falling edge with en and
  // bias_ok high, and before that the copy of the first counted edge.
  real        last_rise     = -1.0;
  real        last_fall     = -1.0;
  logic       en_seen       = 1'b0;
  logic       taken         = 1'b0;
  logic       counted       = 1'b0;
  logic       synchronised  = 1'b0;
  logic [1:0] asked_at_rise = 2'b00;
  logic [1:0] held          = 2'b00;

  function automatic bit awake();
    return en === 1'b1 && bias_ok === 1'b1;
  endfunction

  always @(posedge clk) begin
    last_rise     = $realtime;
    asked_at_rise = asked;
    if (awake()) begin
      taken = 1'b1;
      if (en_seen) counted = 1'b1;
    end
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    held      = taken ? asked_at_rise : asked;
    if (en === 1'b1) en_seen      = 1'b1;
    if (awake())     synchronised = 1'b1;
  end

  always @(negedge en) en_seen = 1'b0;

  always @(negedge en or negedge bias_ok) begin
    taken        = 1'b0;
    counted      = 1'b0;
    synchronised = 1'b0;
  end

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
    for (int i = 0; i < 6; i++)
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

    if (mode && mode_low)
      fail("mode and mode_low both high");
    if (!synchronised && !counted && {mode, mode_low} !== asked)
      fail($sformatf("mode bits %b%b do not follow the pins (fast=%b low=%b) before synchronisation",
                     mode, mode_low, fast, low));
    if (!synchronised && counted && {mode, mode_low} !== asked_at_rise)
      fail($sformatf("mode bits %b%b differ from the pins at the counted rising edge (%b)",
                     mode, mode_low, asked_at_rise));
    if (synchronised && {mode, mode_low} !== held)
      fail($sformatf("mode bits %b%b differ from the pins at the rising edge before the last falling edge (%b)",
                     mode, mode_low, held));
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
  // happen on a falling edge. Both bits moving in one time step count as one
  // change.
  always @(mode or mode_low) if (armed) begin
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
  parameter int HOLD_LOW  = 1;

  localparam real PERIOD_FAST = 1000.0;
  localparam real PERIOD_SLOW = 4000.0;
  localparam real PERIOD_LOW  = 16000.0;
  localparam real OFF_EDGE    = 0.37;   // ns

  // Stimulus is placed OFF_EDGE away from the clock edges so that no input
  // changes in the same time step as an edge, except in the edge cases, which
  // move the pins one time step (1 ps) either side of an edge or on it.
  real FALL_SKEWS [3] = '{-0.001, 0.0, 0.001};
  real RISE_SKEWS [2] = '{-0.001, 0.001};

  // Pin settings {fast, low}. The low mode is reached with fast at either level.
  localparam logic [1:0] FAST     = 2'b10;
  localparam logic [1:0] SLOW     = 2'b00;
  localparam logic [1:0] LOW      = 2'b01;
  localparam logic [1:0] LOW_FAST = 2'b11;
  localparam int         SETTINGS = 4;
  logic [1:0] settings [SETTINGS] = '{FAST, SLOW, LOW, LOW_FAST};

  // Mode indices
  localparam int SLOW_MODE = 0;
  localparam int FAST_MODE = 1;
  localparam int LOW_MODE  = 2;
  localparam int MODES     = 3;

  // Bias delays after en. A negative entry has bias_ok high before en rises.
  localparam int  BIAS_CASES = 8;
  real bias_delays [BIAS_CASES] = '{-1.0, 100.0, 700.0, 1500.0, 2000.0, 2500.0, 9000.0, 20000.0};
  real worst_cycles [MODES][BIAS_CASES];

  // Clock
  real  period = PERIOD_FAST;
  logic clk    = 1'b0;

  initial forever #(period / 2.0) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Instances
  // ----------------------------------------------------------------------------

  // Main instance, powered up with en low
  logic       en = 1'b0, fast = 1'b1, low = 1'b0, bias_ok = 1'b0;
  logic       main_armed = 1'b0;
  wire  [4:0] main_inputs = {clk, en, fast, low, bias_ok};
  wire  [5:0] main_outputs;

  wake_sequencer dut (.inputs(main_inputs), .outputs(main_outputs));
  sequencer_monitor main (.inputs(main_inputs), .outputs(main_outputs), .armed(main_armed));

  // Powered up with en high and bias_ok low, fast mode
  logic       cold_bias_ok = 1'b0, cold_armed = 1'b0;
  wire  [4:0] cold_inputs = {clk, 1'b1, 1'b1, 1'b0, cold_bias_ok};
  wire  [5:0] cold_outputs;

  wake_sequencer cold_dut (.inputs(cold_inputs), .outputs(cold_outputs));
  sequencer_monitor cold (.inputs(cold_inputs), .outputs(cold_outputs), .armed(cold_armed));

  // Powered up with en and bias_ok both high, reset later by bias_ok, low mode
  // with fast high
  logic       late_bias_ok = 1'b1, late_armed = 1'b0;
  wire  [4:0] late_inputs = {clk, 1'b1, 1'b1, 1'b1, late_bias_ok};
  wire  [5:0] late_outputs;

  wake_sequencer late_dut (.inputs(late_inputs), .outputs(late_outputs));
  sequencer_monitor late (.inputs(late_inputs), .outputs(late_outputs), .armed(late_armed));

  // Powered up with en low, slow mode
  logic       off_en = 1'b0, off_bias_ok = 1'b0;
  wire  [4:0] off_inputs = {clk, off_en, 1'b0, 1'b0, off_bias_ok};
  wire  [5:0] off_outputs;

  wake_sequencer off_dut (.inputs(off_inputs), .outputs(off_outputs));
  sequencer_monitor off (.inputs(off_inputs), .outputs(off_outputs), .armed(1'b1));

  // Powered up with en low on an inverted clock, so a falling edge comes
  // before the mode synchroniser has been clocked; low mode with fast high
  logic       early_en = 1'b0, early_bias_ok = 1'b0;
  wire  [4:0] early_inputs = {~clk, early_en, 1'b1, 1'b1, early_bias_ok};
  wire  [5:0] early_outputs;

  wake_sequencer early_dut (.inputs(early_inputs), .outputs(early_outputs));
  sequencer_monitor early (.inputs(early_inputs), .outputs(early_outputs), .armed(1'b1));

  // Powered up with en high on the inverted clock, so the first edge is
  // falling, and bias_ok up before that edge; low mode with fast low
  logic       ramp_bias_ok = 1'bx, ramp_armed = 1'b0;
  wire  [4:0] ramp_inputs = {~clk, 1'b1, 1'b0, 1'b1, ramp_bias_ok};
  wire  [5:0] ramp_outputs;

  wake_sequencer ramp_dut (.inputs(ramp_inputs), .outputs(ramp_outputs));
  sequencer_monitor ramp (.inputs(ramp_inputs), .outputs(ramp_outputs), .armed(ramp_armed));

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  function automatic int mode_of(input logic [1:0] pins);
    return pins[0] ? LOW_MODE : (pins[1] ? FAST_MODE : SLOW_MODE);
  endfunction

  // Expected {mode, mode_low}
  function automatic logic [1:0] mode_bits(input logic [1:0] pins);
    return {mode_of(pins) == FAST_MODE, mode_of(pins) == LOW_MODE};
  endfunction

  function automatic int hold_of(input logic [1:0] pins);
    case (mode_of(pins))
      FAST_MODE: return HOLD_FAST;
      LOW_MODE:  return HOLD_LOW;
      default:   return HOLD_SLOW;
    endcase
  endfunction

  function automatic real period_of(input logic [1:0] pins);
    case (mode_of(pins))
      FAST_MODE: return PERIOD_FAST;
      LOW_MODE:  return PERIOD_LOW;
      default:   return PERIOD_SLOW;
    endcase
  endfunction

  function automatic string name_of(input logic [1:0] pins);
    return $sformatf("fast=%b low=%b", pins[1], pins[0]);
  endfunction

  // First rising edge after a time, from a falling-edge reference
  function automatic real next_rise(input real after, input real fall_ref, input real p);
    return fall_ref + p / 2.0 + $ceil((after - fall_ref - p / 2.0) / p) * p;
  endfunction

  // Falling edge that acts on a pin change: the synchroniser takes it on the
  // next rising edge. Stimulus never lands on a rising edge itself.
  function automatic real acting_fall(input real change_at, input real fall_ref, input real p);
    return next_rise(change_at, fall_ref, p) + p / 2.0;
  endfunction

  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  task automatic power_down(input logic [1:0] pins);
    en          = 1'b0;
    bias_ok     = 1'b0;
    {fast, low} = pins;
    period      = period_of(pins);
    repeat (3) @(negedge clk);
  endtask

  task automatic expect_mode(input logic [1:0] pins, input string when);
    if ({main.mode, main.mode_low} !== mode_bits(pins))
      main.fail($sformatf("mode bits %b%b %s, expected %b for %s",
                          main.mode, main.mode_low, when, mode_bits(pins), name_of(pins)));
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  // en rises at offset after a falling edge and bias_ok at bias_delay after
  // en. Leaves the instance ready.
  task automatic wake_case(input logic [1:0] pins, input real offset,
                           input real bias_delay, input int slot);
    real p, t_fall, t_en, t_bias, t_start, t_preset, t_ready, cycles;

    power_down(pins);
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
    t_ready  = t_preset + (hold_of(pins) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("rst rise",    main.rst_rise_at,    main.rst_rises,    t_bias,   1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_preset, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready,  1);
    main.expect_event("rst fall",    main.rst_fall_at,    main.rst_falls,    t_ready,  1);
    main.expect_no_event("mode change", main.mode_changes);
    expect_mode(pins, "after the wake-up");

    // First sample is read at the rising edge that ends the first phi2
    cycles = (t_ready + p / 2.0 - t_en) / p;
    if (slot >= 0 && cycles > worst_cycles[mode_of(pins)][slot])
      worst_cycles[mode_of(pins)][slot] = cycles;
  endtask

  // bias_ok drops for a while once ready, after an offset from a falling edge
  task automatic bias_drop_case(input logic [1:0] pins, input real offset, input real width);
    real p, t_fall, t_drop, t_back, t_preset, t_ready;

    wake_case(pins, 0.3 * period_of(pins) + OFF_EDGE, 500.0, -1);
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
    t_ready  = t_preset + (hold_of(pins) - 1) * p + p / 2.0;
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
  task automatic bias_hold_case(input logic [1:0] pins, input real drop_at, input real back_at);
    real p, t_fall, t_sync, t_start, t_preset, t_ready;

    power_down(pins);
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
    t_ready  = t_preset + (hold_of(pins) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("ready rise", main.ready_rise_at, main.ready_rises, t_ready, 1);
    main.expect_no_event("ready fall", main.ready_falls);
    if (main.preset_fall_at - t_preset > 0.002 || t_preset - main.preset_fall_at > 0.002)
      main.fail($sformatf("last preset fall at %0.3f ns, expected %0.3f ns",
                          main.preset_fall_at, t_preset));
  endtask

  // The pins move to another mode once ready, offset after a falling edge
  task automatic change_case(input logic [1:0] from, input logic [1:0] to, input real offset);
    real p, t_fall, t_edge, t_ready;

    wake_case(from, 0.6 * period_of(from) + OFF_EDGE, 300.0, -1);
    p = period;
    @(negedge clk);
    t_fall = $realtime;
    #(offset);
    main.clear_counts();
    {fast, low} = to;

    t_edge  = acting_fall($realtime, t_fall, p);
    t_ready = t_edge + p / 2.0 + (hold_of(to) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_edge,  1);
    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_edge,  1);
    main.expect_event("rst rise",    main.rst_rise_at,    main.rst_rises,    t_edge,  1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_edge,  1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_edge + p / 2.0, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
    main.expect_event("rst fall",    main.rst_fall_at,    main.rst_falls,    t_ready, 1);
    expect_mode(to, "after the change");
  endtask

  // The pins move to another mode during the hold, at_time after the falling
  // edge before en. A change that acts after the release drops ready again.
  task automatic change_in_hold_case(input logic [1:0] from, input logic [1:0] to,
                                     input real at_time);
    real p, t_fall, t_edge, t_ready;
    bit  released, was_ready;

    power_down(from);
    p = period;
    t_fall = $realtime;
    #(0.2 * p + OFF_EDGE);
    en = 1'b1;
    #(0.1 * p);
    bias_ok = 1'b1;
    wait_until(t_fall + at_time);
    {fast, low} = to;

    // Counts start just before the edge that acts on the change
    t_edge  = acting_fall($realtime, t_fall, p);
    t_ready = t_edge + p / 2.0 + (hold_of(to) - 1) * p + p / 2.0;
    wait_until(t_edge - 1.0);
    released  = (main.preset === 1'b0);
    was_ready = (main.ready === 1'b1);
    main.clear_counts();
    wait_until(t_ready + p / 4.0);

    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_edge,  1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_edge,  released ? 1 : 0);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_edge + p / 2.0, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_edge,  was_ready ? 1 : 0);
    expect_mode(to, "after the change in the hold");
  endtask

  // The pins move to another mode after en, at_time after the falling edge
  // before en, and before that edge synchronises en. The outputs follow the
  // pins until then. A change while clk is high reaches the synchroniser only
  // after the hand-over, so the mode goes back for one cycle and then restarts
  // the hold.
  task automatic change_before_sync_case(input logic [1:0] from, input logic [1:0] to,
                                         input real at_time);
    real p, t_fall, t_change, t_sync, t_act, t_ready;

    power_down(from);
    p = period;
    t_fall = $realtime;
    #(0.1 * p + OFF_EDGE);
    main.clear_counts();
    en = 1'b1;
    bias_ok <= #(50.0) 1'b1;
    wait_until(t_fall + at_time);
    {fast, low} = to;
    t_change    = $realtime;

    t_sync  = t_fall + p;
    t_act   = acting_fall(t_change, t_fall, p);
    t_ready = t_act + p / 2.0 + (hold_of(to) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    if (t_act < t_sync + p / 2.0) begin
      main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_change, 1);
      main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_sync + p / 2.0, 1);
      main.expect_no_event("preset rise", main.preset_rises);
    end else begin
      main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_act, 3);
      main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_act, 1);
      main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_act + p / 2.0, 2);
    end
    main.expect_event("ready rise", main.ready_rise_at, main.ready_rises, t_ready, 1);
    main.expect_no_event("ready fall", main.ready_falls);
    expect_mode(to, "after the change before synchronisation");
  endtask

  // The pins move once ready, skew from a falling edge (zero puts the change
  // in the same time step as the edge) or from a rising edge. Only a rising
  // edge may take the change, so a change just before a falling edge must not
  // act on that edge. A move between the two low settings changes nothing.
  task automatic edge_change_case(input logic [1:0] from, input logic [1:0] to,
                                  input bit on_rise, input real skew);
    real p, t_fall, t_edge, t_act, t_ready;

    wake_case(from, 0.6 * period_of(from) + OFF_EDGE, 300.0, -1);
    p = period;
    @(negedge clk);
    t_fall = $realtime;
    t_edge = t_fall + (on_rise ? 1.5 : 1.0) * p;
    wait_until(t_edge - p / 4.0);
    main.clear_counts();
    wait_until(t_edge + skew);
    {fast, low} = to;

    t_act   = on_rise ? ((skew < 0.0) ? t_edge + p / 2.0 : t_edge + 1.5 * p) : t_edge + p;
    t_ready = t_act + p / 2.0 + (hold_of(to) - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    if (mode_of(from) == mode_of(to)) begin
      main.expect_no_event("mode change", main.mode_changes);
      main.expect_no_event("ready fall",  main.ready_falls);
      main.expect_no_event("preset rise", main.preset_rises);
      if (main.ready !== 1'b1) main.fail("ready low after fast moved at an edge in the low mode");
      return;
    end

    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_act,  1);
    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_act,  1);
    main.expect_event("rst rise",    main.rst_rise_at,    main.rst_rises,    t_act,  1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_act,  1);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_act + p / 2.0, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
    expect_mode(to, $sformatf("after a change %0.3f ns from a %s edge", skew,
                              on_rise ? "rising" : "falling"));
  endtask

  // A pin pulses between two rising edges once ready, across a falling edge,
  // and must be ignored
  task automatic glitch_case(input logic [1:0] pins, input logic [1:0] pulse);
    real p;

    wake_case(pins, 0.45 * period_of(pins) + OFF_EDGE, 200.0, -1);
    p = period;
    @(posedge clk);
    #(0.2 * p + OFF_EDGE);
    main.clear_counts();
    {fast, low} = pulse;
    #(0.6 * p);
    {fast, low} = pins;
    repeat (3) @(negedge clk);
    #(p / 4.0);

    main.expect_no_event("mode change", main.mode_changes);
    main.expect_no_event("ready fall",  main.ready_falls);
    main.expect_no_event("preset rise", main.preset_rises);
    main.expect_no_event("rst rise",    main.rst_rises);
  endtask

  // fast toggles in the low mode once ready, across several falling edges,
  // and changes nothing
  task automatic fast_toggle_case(input logic start_fast);
    real p;

    wake_case({start_fast, 1'b1}, 0.7 * PERIOD_LOW + OFF_EDGE, 2500.0, -1);
    p = period;
    @(negedge clk);
    #(0.3 * p + OFF_EDGE);
    main.clear_counts();
    fast = ~fast;                                  // held over two falling edges
    #(1.9 * p);
    fast = ~fast;                                  // back for half a cycle
    #(0.5 * p);
    fast = ~fast;                                  // over one falling edge
    #(0.8 * p);
    fast = ~fast;
    repeat (3) @(negedge clk);
    #(p / 4.0);

    main.expect_no_event("mode change", main.mode_changes);
    main.expect_no_event("ready fall",  main.ready_falls);
    main.expect_no_event("preset rise", main.preset_rises);
    main.expect_no_event("rst rise",    main.rst_rises);
    if (main.ready !== 1'b1) main.fail("ready low after fast toggled in the low mode");
    expect_mode({start_fast, 1'b1}, "after fast toggled in the low mode");
  endtask

  // fast toggles in the low mode during the hold, at_time after the falling
  // edge before en, and the wake-up runs as if it had not
  task automatic fast_toggle_in_hold_case(input logic start_fast, input real at_time);
    real p, t_fall, t_preset, t_ready;

    power_down({start_fast, 1'b1});
    p = period;
    t_fall = $realtime;
    #(0.2 * p + OFF_EDGE);
    main.clear_counts();
    en = 1'b1;
    #(0.1 * p);
    bias_ok = 1'b1;
    wait_until(t_fall + at_time);
    fast = ~fast;

    t_preset = t_fall + 1.5 * p;
    t_ready  = t_preset + (HOLD_LOW - 1) * p + p / 2.0;
    wait_until(t_ready + p / 4.0);

    main.expect_no_event("mode change", main.mode_changes);
    main.expect_no_event("preset rise", main.preset_rises);
    main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_preset, 1);
    main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready,  1);
    main.expect_no_event("ready fall", main.ready_falls);
    expect_mode({~start_fast, 1'b1}, "after fast toggled in the hold");
  endtask

  // en falls once ready, then the pins move while powered down
  task automatic en_drop_case(input logic [1:0] pins, input logic [1:0] after);
    real p, t_off, t_change;

    wake_case(pins, 0.8 * period_of(pins) + OFF_EDGE, 900.0, -1);
    p = period;
    @(negedge clk);
    #(0.3 * p + OFF_EDGE);
    main.clear_counts();
    en    = 1'b0;
    t_off = $realtime;
    #(0.2 * p);
    {fast, low} = after;
    t_change    = $realtime;
    repeat (4) @(negedge clk);
    #(p / 4.0);

    main.expect_event("ready fall",  main.ready_fall_at,  main.ready_falls,  t_off,    1);
    main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_off,    1);
    main.expect_no_event("rst rise", main.rst_rises);
    if (main.bias_en !== 1'b0 || main.rst !== 1'b0) main.fail("not powered down after en fell");
    main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_change,
                      (mode_of(after) != mode_of(pins)) ? 1 : 0);
    expect_mode(after, "after the pins moved in power-down");
  endtask

  // en pulses high between a rising and the next falling edge, bias_ok low
  task automatic en_pulse_case(input logic [1:0] pins);
    real p;

    power_down(pins);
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

  // en is taken while the bias is still starting, bias_ok rises while clk is
  // low, 2.2 periods after the falling edge before en, and the pins move at
  // change_at after that edge. The mode follows the pins until the counted
  // edge at 2.5 periods, and holds that edge's copy until the hand-over at 3.
  task automatic late_bias_case(input logic [1:0] from, input logic [1:0] to,
                                input real change_at);
    real p, t_fall, t_change, t_act, t_ready;
    int  releases;

    power_down(from);
    p = period;
    t_fall = $realtime;
    #(0.2 * p + OFF_EDGE);
    main.clear_counts();
    en = 1'b1;
    bias_ok <= #(2.0 * p) 1'b1;
    wait_until(t_fall + change_at);
    {fast, low} = to;
    t_change    = $realtime;

    if (t_change < t_fall + 2.5 * p) begin
      t_ready = t_fall + 3.0 * p + (hold_of(to) - 1) * p;
      wait_until(t_ready + p / 4.0);
      main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_change, 1);
      main.expect_event("preset fall", main.preset_fall_at, main.preset_falls, t_fall + 2.5 * p, 1);
      main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, 1);
      main.expect_no_event("preset rise", main.preset_rises);
    end else begin
      t_act    = acting_fall(t_change, t_fall, p);
      t_ready  = t_act + p / 2.0 + (hold_of(to) - 1) * p + p / 2.0;
      releases = (hold_of(from) == 1) ? 2 : 1;
      wait_until(t_ready + p / 4.0);
      main.expect_event("mode change", main.mode_change_at, main.mode_changes, t_act, 1);
      main.expect_event("preset rise", main.preset_rise_at, main.preset_rises, t_act, 1);
      main.expect_event("ready rise",  main.ready_rise_at,  main.ready_rises,  t_ready, releases);
    end
    expect_mode(to, "after a change while the bias started");
  endtask

  // ----------------------------------------------------------------------------
  // Power-up instances
  // ----------------------------------------------------------------------------

  // Sequences on the fast clock during the first 20 us
  initial begin
    real t_bias, t_preset;

    // en high at power-up, reset by bias_ok low and one falling edge
    @(negedge clk);
    #(0.001);
    cold_armed = 1'b1;
    cold.check();
    #(2300.0 + OFF_EDGE);
    cold.clear_counts();
    cold_bias_ok = 1'b1;
    t_bias   = $realtime;
    t_preset = next_rise(t_bias, 1000.0, PERIOD_FAST);
    wait_until(t_preset + (HOLD_FAST - 1) * PERIOD_FAST + PERIOD_FAST * 0.75);
    cold.expect_event("preset fall", cold.preset_fall_at, cold.preset_falls, t_preset, 1);
    cold.expect_event("ready rise", cold.ready_rise_at, cold.ready_rises,
                      t_preset + (HOLD_FAST - 1) * PERIOD_FAST + PERIOD_FAST / 2.0, 1);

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
    t_bias   = $realtime;
    t_preset = next_rise(t_bias, 1000.0, PERIOD_FAST);
    wait_until(t_preset + (HOLD_LOW - 1) * PERIOD_FAST + PERIOD_FAST * 0.75);
    late.expect_event("ready rise", late.ready_rise_at, late.ready_rises,
                      t_preset + (HOLD_LOW - 1) * PERIOD_FAST + PERIOD_FAST / 2.0, 1);
    if (late.mode !== 1'b0 || late.mode_low !== 1'b1)
      late.fail("not in the low mode with fast and low both high");

    // en low at power-up, then a plain wake-up
    wait_until(12200.0 + OFF_EDGE);
    off_en = 1'b1;
    #(600.0);
    off_bias_ok = 1'b1;

    // The same on the inverted clock, whose falling edges are at 500 ns past
    // each microsecond
    wait_until(15200.0 + OFF_EDGE);
    early.clear_counts();
    early_en = 1'b1;
    #(600.0);
    early_bias_ok = 1'b1;
    wait_until(16500.0 + (HOLD_LOW - 1) * PERIOD_FAST + PERIOD_FAST / 4.0);
    early.expect_event("preset fall", early.preset_fall_at, early.preset_falls, 16000.0, 1);
    early.expect_event("ready rise", early.ready_rise_at, early.ready_rises,
                       16500.0 + (HOLD_LOW - 1) * PERIOD_FAST, 1);
    if (early.mode !== 1'b0 || early.mode_low !== 1'b1)
      early.fail("not in the low mode with fast and low both high");
  end

  // en high at power-up, first edge falling, bias_ok up before it. bias_ok
  // starts unknown and settles low 100 ps in, because Icarus applies an
  // asynchronous reset on its edge and never on a level held from time zero.
  // Every output is checked from then on, and ready must wait for the first
  // rising edge and a whole hold after it.
  initial begin
    real t_preset, t_ready;

    #(0.1);
    ramp_bias_ok = 1'b0;
    ramp_armed   = 1'b1;
    #(0.1);
    ramp.clear_counts();
    #(200.0);
    ramp_bias_ok = 1'b1;

    t_preset = 1000.0;
    t_ready  = t_preset + (HOLD_LOW - 1) * PERIOD_FAST + PERIOD_FAST / 2.0;
    wait_until(t_ready + 3.0 * PERIOD_FAST);
    ramp.expect_event("preset fall", ramp.preset_fall_at, ramp.preset_falls, t_preset, 1);
    ramp.expect_event("ready rise",  ramp.ready_rise_at,  ramp.ready_rises,  t_ready,  1);
    ramp.expect_no_event("preset rise", ramp.preset_rises);
    ramp.expect_no_event("ready fall",  ramp.ready_falls);
    ramp.expect_no_event("mode change", ramp.mode_changes);
    if (ramp.mode !== 1'b0 || ramp.mode_low !== 1'b1)
      ramp.fail("not in the low mode after a power-up with en high");
  end

  // ----------------------------------------------------------------------------
  // Main sequence
  // ----------------------------------------------------------------------------

  initial begin
    int seed;

    // The instances run with their own defaults, which must be the counts
    // that this bench expects.
    if (dut.HOLD_FAST != HOLD_FAST || dut.HOLD_SLOW != HOLD_SLOW || dut.HOLD_LOW != HOLD_LOW)
      main.fail($sformatf("hold counts %0d/%0d/%0d, expected %0d/%0d/%0d",
                          dut.HOLD_FAST, dut.HOLD_SLOW, dut.HOLD_LOW,
                          HOLD_FAST, HOLD_SLOW, HOLD_LOW));

    seed = 20240611;
    for (int m = 0; m < MODES; m++)
      for (int b = 0; b < BIAS_CASES; b++)
        worst_cycles[m][b] = 0.0;

    // Powered down with the clock running while the pins and bias_ok wander
    #(OFF_EDGE);
    main_armed = 1'b1;
    for (int i = 0; i < 45; i++) begin
      #(37 + ({$random(seed)} % 460));
      case ({$random(seed)} % 3)
        0:       fast    = ~fast;
        1:       low     = ~low;
        default: bias_ok = ~bias_ok;
      endcase
    end
    wait_until(20000.0 + OFF_EDGE);
    main.expect_no_event("rst rise",    main.rst_rises);
    main.expect_no_event("preset fall", main.preset_falls);
    main.expect_no_event("ready rise",  main.ready_rises);

    // Wake-up with en swept across one period in 16 steps, in every setting
    foreach (settings[s])
      for (int b = 0; b < BIAS_CASES; b++)
        for (int k = 0; k < 16; k++)
          wake_case(settings[s], k * period_of(settings[s]) / 16.0 + OFF_EDGE, bias_delays[b], b);

    // bias_ok dropping once ready and during the hold
    foreach (settings[s]) begin
      real p;
      p = period_of(settings[s]);
      bias_drop_case(settings[s], 0.1 * p + OFF_EDGE, 0.2 * p);
      bias_drop_case(settings[s], 0.6 * p + OFF_EDGE, 0.2 * p);
      bias_drop_case(settings[s], 0.6 * p + OFF_EDGE, 2.3 * p);
      bias_hold_case(settings[s], 1.2 * p, 1.7 * p);
      bias_hold_case(settings[s], 1.7 * p, 1.9 * p);
      bias_hold_case(settings[s], 0.35 * p, 0.45 * p);
    end

    // Every change between two modes, by one pin or by both together
    foreach (settings[s])
      foreach (settings[t])
        if (mode_of(settings[s]) != mode_of(settings[t])) begin
          real p;
          p = period_of(settings[s]);
          for (int k = 0; k < 4; k++)
            change_case(settings[s], settings[t], (k + 0.5) * p / 4.0 + OFF_EDGE);
          change_in_hold_case(settings[s], settings[t], 1.3 * p + OFF_EDGE);
          change_in_hold_case(settings[s], settings[t], 1.7 * p + OFF_EDGE);
          change_before_sync_case(settings[s], settings[t], 0.4 * p + OFF_EDGE);
          change_before_sync_case(settings[s], settings[t], 0.7 * p + OFF_EDGE);
        end

    // Changes on and just either side of a falling edge, and either side of a
    // rising edge, including fast moving in the low mode
    foreach (settings[s])
      foreach (settings[t])
        if (s != t) begin
          foreach (FALL_SKEWS[k])
            edge_change_case(settings[s], settings[t], 1'b0, FALL_SKEWS[k]);
          foreach (RISE_SKEWS[k])
            edge_change_case(settings[s], settings[t], 1'b1, RISE_SKEWS[k]);
        end

    // Pulses of either pin, which no rising edge sees
    foreach (settings[s]) begin
      glitch_case(settings[s], settings[s] ^ 2'b10);
      glitch_case(settings[s], settings[s] ^ 2'b01);
    end

    // fast moving in the low mode
    for (int f = 0; f < 2; f++) begin
      fast_toggle_case(f[0]);
      fast_toggle_in_hold_case(f[0], 0.7 * PERIOD_LOW + OFF_EDGE);
      fast_toggle_in_hold_case(f[0], 1.3 * PERIOD_LOW + OFF_EDGE);
    end

    // en falling in every setting, then the pins moving in power-down
    en_drop_case(FAST,     SLOW);
    en_drop_case(SLOW,     LOW);
    en_drop_case(LOW,      LOW_FAST);
    en_drop_case(LOW_FAST, FAST);
    en_drop_case(FAST,     LOW);
    foreach (settings[s])
      en_pulse_case(settings[s]);

    // Pins moving while the bias starts after en is taken, and between the
    // first counted edge and the hand-over
    foreach (settings[s])
      foreach (settings[t])
        if (mode_of(settings[s]) != mode_of(settings[t])) begin
          late_bias_case(settings[s], settings[t], 1.3 * period_of(settings[s]) + OFF_EDGE);
          late_bias_case(settings[s], settings[t], 2.7 * period_of(settings[s]) + OFF_EDGE);
        end

    power_down(FAST);

    $display("enable to first sample, worst over 16 alignments (cycles):");
    foreach (settings[s])
      if (settings[s] != LOW_FAST)
        for (int b = 0; b < BIAS_CASES; b++) begin
          string name, when;
          int    m;
          m    = mode_of(settings[s]);
          name = (m == FAST_MODE) ? "fast" : ((m == LOW_MODE) ? "low " : "slow");
          when = "before en     ";
          if (bias_delays[b] >= 0.0) when = $sformatf("%6.0f ns after", bias_delays[b]);
          $display("  %s  bias_ok %s  %0.2f", name, when, worst_cycles[m][b]);
        end

    $display("failures = %0d",
             main.failures + cold.failures + late.failures + off.failures + early.failures +
             ramp.failures);
    $display("reset_unknowns = %0d",
             main.unknowns + cold.unknowns + late.unknowns + off.unknowns + early.unknowns +
             ramp.unknowns);
    $finish;
  end

endmodule
