// Real-number model of the Atinc column channel, source to buffer output.
`timescale 1ns / 1fs

module atinc_model #(
    parameter real STEP_NS   = 0.001,  // fixed time step
    parameter real R_SOURCE  = 0.0,    // pixel source, Ohm
    parameter real C_LINE    = 0.0,    // line, its wiring and the switch input, F
    parameter real C_NEUTRAL = 0.0,    // neutralised capacitance, F
    parameter real F0        = 0.0,    // conveyor follower bandwidth w0/2pi, Hz
    parameter real R_ON      = 0.0,    // switch in track, Ohm
    parameter real C_HOLD    = 0.0,    // hold node with the buffer input, F
    parameter real PEDESTAL  = 0.0,    // hold step at the track-to-hold edge, V
    parameter real GAIN      = 0.0,    // buffer
    parameter real OFFSET    = 0.0     // buffer, V
) (
    input  real  source,
    input  logic trk,
    output real  col,
    output real  hold,
    output real  out
);

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP_NS * 1e-9;
  localparam real W0 = 2.0 * PI * F0;

  real v_col, v_x, v_hold;  // line, conveyor's x, hold node
  logic tracking;

  // LINE, NEUTRALISER AND SWITCH
  // x follows the line through one pole at w0, and Z returns C_NEUTRAL dv_x/dt
  // into the line, which gives Z_IN = -(1 + jw/w0) / (jw C_NEUTRAL).
  function automatic real neutraliser_current(input real line, input real x);
    return C_NEUTRAL * W0 * (line - x);
  endfunction

  function automatic real switch_current(input real line, input real held, input logic on);
    return on ? (line - held) / R_ON : 0.0;
  endfunction

  function automatic real line_slope(input real line, input real x, input real held, input logic on);
    return ((source - line) / R_SOURCE + neutraliser_current(line, x)
            - switch_current(line, held, on)) / C_LINE;
  endfunction

  function automatic real x_slope(input real line, input real x);
    return W0 * (line - x);
  endfunction

  function automatic real hold_slope(input real line, input real held, input logic on);
    return switch_current(line, held, on) / C_HOLD;
  endfunction

  // PARAMETERS FROM THE FIT
  initial begin
    if (R_SOURCE <= 0.0 || C_LINE <= 0.0 || C_NEUTRAL <= 0.0 || F0 <= 0.0
        || R_ON <= 0.0 || C_HOLD <= 0.0 || GAIN <= 0.0)
      $fatal(1, "atinc_model: parameters must come from the block fit (make model)");
  end

  // TIME STEP
  // The states start at the source level. Heun's method with a 1 ps step is
  // far below the shortest time constant, R_ON in series with both capacitors.
  initial begin
    #0;
    v_col    = source;
    v_x      = source;
    v_hold   = source;
    tracking = 1'b0;
    forever begin
      real col_1, x_1, hold_1, col_2, x_2, hold_2;
      logic on;

      #(STEP_NS);
      on = (trk === 1'b1);
      if (tracking && !on) v_hold = v_hold + PEDESTAL;
      tracking = on;

      col_1  = line_slope(v_col, v_x, v_hold, on);
      x_1    = x_slope(v_col, v_x);
      hold_1 = hold_slope(v_col, v_hold, on);
      col_2  = line_slope(v_col + DT * col_1, v_x + DT * x_1, v_hold + DT * hold_1, on);
      x_2    = x_slope(v_col + DT * col_1, v_x + DT * x_1);
      hold_2 = hold_slope(v_col + DT * col_1, v_hold + DT * hold_1, on);

      v_col  = v_col + 0.5 * DT * (col_1 + col_2);
      v_x    = v_x + 0.5 * DT * (x_1 + x_2);
      v_hold = v_hold + 0.5 * DT * (hold_1 + hold_2);
    end
  end

  assign col  = v_col;
  assign hold = v_hold;
  assign out  = GAIN * v_hold + OFFSET;

endmodule
