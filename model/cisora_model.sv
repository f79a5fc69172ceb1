// ==============================================================================
// cisora_model.sv   real-number model of the first integrator
// ==============================================================================

`timescale 1ns / 1ps

module cisora_model #(
  // Per mode
  parameter real A0_FAST            = 2.6e5,   // V/V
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

  // Every mode
  parameter real BETA               = 0.62,
  parameter real GAIN               = 0.5,     // Cs / Ci
  parameter real STEP_NS            = 0.1
) (
  input  logic clk,
  input  logic en,
  input  logic fast,
  input  logic low,
  input  real  in_diff,
  output real  out_diff,
  output logic ready
);

  // ----------------------------------------------------------------------------
  // Bias start-up
  // ----------------------------------------------------------------------------

  // bias_ok rises once en has been high for the start-up time and falls with
  // en at once. The inertial delay drops an en pulse shorter than the start-up.
  real  start_ns;
  logic bias_ok, awake;

  assign start_ns = 1000.0 * (low ? START_LOW_US : (fast ? START_FAST_US : START_SLOW_US));
  assign #(start_ns, 0) bias_ok = en;
  assign awake = en & bias_ok;

  // ----------------------------------------------------------------------------
  // Wake-up sequencer
  // ----------------------------------------------------------------------------

  // The RTL sequencer's logic, with every bit starting powered down. In
  // Icarus the RTL's flops start unknown and stay unknown when en and the
  // bias both come up before the first falling edge, which the slow-mode
  // settling stimulus does.
  logic synced          = 1'b0;
  logic fast_sync       = 1'b0;
  logic low_sync        = 1'b0;
  logic mode_held       = 1'b0;
  logic mode_low_held   = 1'b0;
  logic taken           = 1'b0;
  logic loaded          = 1'b0;
  logic released        = 1'b0;
  logic restart_request = 1'b0;
  logic restart_taken   = 1'b0;
  int   count           = 0;

  logic pick_fast, pick_low, sync_fast, sync_low, mode, mode_low, change, restart_pending;
  int   hold;

  // low selects the low mode whatever fast is
  assign pick_fast       = fast & ~low;
  assign pick_low        = low;
  assign sync_fast       = fast_sync & ~low_sync;
  assign sync_low        = low_sync;
  assign mode            = (awake & loaded) ? mode_held
                         : ((awake & count != 0) ? sync_fast : pick_fast);
  assign mode_low        = (awake & loaded) ? mode_low_held
                         : ((awake & count != 0) ? sync_low : pick_low);
  assign change          = synced & ((sync_fast ^ mode_held) | (sync_low ^ mode_low_held));
  assign restart_pending = restart_request ^ restart_taken;
  assign hold            = mode_low_held ? HOLD_LOW : (mode_held ? HOLD_FAST : HOLD_SLOW);
  assign ready           = awake & released;

  always @(negedge clk or negedge en)
    synced <= en;

  // The pins are taken on the rising edge and held from the next falling edge
  always @(posedge clk) begin
    fast_sync <= fast;
    low_sync  <= low;
  end

  // Until a rising edge has taken the pins since the bias came up, the held
  // mode loads the pins themselves
  always @(posedge clk or negedge awake)
    taken <= awake;

  always @(negedge clk) begin
    mode_held     <= taken ? sync_fast : pick_fast;
    mode_low_held <= taken ? sync_low  : pick_low;
  end

  always @(negedge clk or negedge awake)
    loaded <= awake;

  // Release on the falling edge that starts a phi2
  always @(negedge clk or negedge awake)
    if (!awake) begin
      restart_request <= 1'b0;
      released        <= 1'b0;
    end else begin
      if (change) restart_request <= ~restart_request;
      released <= ~change & ~restart_pending & (count >= hold);
    end

  // Hold count on rising edges
  always @(posedge clk or negedge awake)
    if (!awake) begin
      restart_taken <= 1'b0;
      count         <= 0;
    end else begin
      restart_taken <= restart_request;
      if (synced) begin
        if (restart_pending)   count <= 1;
        else if (count < hold) count <= count + 1;
      end
    end

  // ----------------------------------------------------------------------------
  // Settling of one phi2
  // ----------------------------------------------------------------------------

  function automatic real size_of(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Value for the mode that the sequencer drives
  function automatic real per_mode(input real fast_value, input real slow_value,
                                   input real low_value);
    return mode_low ? low_value : (mode ? fast_value : slow_value);
  endfunction

  // Output moved after elapsed_ns of a phi2 whose full move is target: a slew
  // at slew_v_per_ns while the error exceeds slew x tau, then an exponential.
  function automatic real moved(input real target, input real elapsed_ns,
                                input real tau_ns, input real slew_v_per_ns);
    real size, knee, slew_ns, error;

    size    = size_of(target);
    knee    = slew_v_per_ns * tau_ns;
    slew_ns = (size > knee) ? (size - knee) / slew_v_per_ns : 0.0;

    if (elapsed_ns < slew_ns)
      error = size - slew_v_per_ns * elapsed_ns;
    else if (slew_ns > 0.0)
      error = knee * $exp(-(elapsed_ns - slew_ns) / tau_ns);
    else
      error = size * $exp(-elapsed_ns / tau_ns);

    return (target < 0.0) ? target + error : target - error;
  endfunction

  // ----------------------------------------------------------------------------
  // Integration
  // ----------------------------------------------------------------------------

  real level;
  real sampled, start_level, target, phase_start;
  real tau_ns, slew_v_per_ns, a0, t0_ns;
  int  grid_steps;

  initial level = 0.0;

  // Ready is read t0 after the falling edge, so the check must not share a
  // time step with the sequencer's release on that edge.
  initial
    if (T0_FAST_NS <= 0.0 || T0_SLOW_NS <= 0.0 || T0_LOW_NS <= 0.0)
      $fatal(1, "cisora_model: t0 must be positive");

  always @(negedge clk) begin : phi2
    sampled = in_diff;
    t0_ns   = per_mode(T0_FAST_NS, T0_SLOW_NS, T0_LOW_NS);
    #(t0_ns);

    if (!ready) begin
      level = 0.0;
    end else if (!clk) begin
      a0            = per_mode(A0_FAST, A0_SLOW, A0_LOW);
      tau_ns        = per_mode(TAU_FAST_NS, TAU_SLOW_NS, TAU_LOW_NS);
      slew_v_per_ns = 1e-3 * per_mode(SLEW_FAST_V_PER_US, SLEW_SLOW_V_PER_US, SLEW_LOW_V_PER_US);

      start_level = level;
      target      = GAIN * sampled * (1.0 - 1.0 / (1.0 + BETA * a0));
      phase_start = $realtime;

      // Output on a grid of STEP_NS within the phase. The grid stops 40 time
      // constants after the slew, where the error is far below the level's
      // precision, so a clock held low costs no events.
      grid_steps = $rtoi($ceil((size_of(target) / slew_v_per_ns + 40.0 * tau_ns) / STEP_NS));
      fork
        repeat (grid_steps) begin
          #(STEP_NS);
          level = start_level + moved(target, $realtime - phase_start, tau_ns, slew_v_per_ns);
        end
      join_none
      @(posedge clk or negedge ready);
      disable fork;

      // Exact level at the end of the phase
      level = start_level + moved(target, $realtime - phase_start, tau_ns, slew_v_per_ns);
    end
  end

  assign out_diff = ready ? level : 0.0;

endmodule
