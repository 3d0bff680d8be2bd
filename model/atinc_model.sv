// Real-number model of the Atinc column channel, source to buffer output.
`timescale 1ns / 1fs

module atinc_model #(
    parameter real STEP_NS      = 0.001,  // fixed time step
    parameter real R_SOURCE     = 0.0,    // pixel source, Ohm
    parameter real C_LINE       = 0.0,    // line, its wiring and the switch input, F
    parameter real C_HOLD       = 0.0,    // hold node with the buffer input, F

    // Level-dependent terms are X + X_D1 (v - V_MID) + X_D2 (v - V_MID)^2,
    // with v held to the fitted range.
    parameter real V_MID        = 0.0,    // V
    parameter real V_LOW        = 0.0,    // V
    parameter real V_HIGH       = 0.0,    // V
    parameter real C_NEUTRAL    = 0.0,    // neutralised capacitance, F
    parameter real C_NEUTRAL_D1 = 0.0,
    parameter real C_NEUTRAL_D2 = 0.0,
    parameter real F0           = 0.0,    // conveyor follower bandwidth w0/2pi, Hz
    parameter real F0_D1        = 0.0,
    parameter real F0_D2        = 0.0,
    parameter real R_ON         = 0.0,    // switch in track, Ohm
    parameter real R_ON_D1      = 0.0,
    parameter real R_ON_D2      = 0.0,
    parameter real PEDESTAL     = 0.0,    // hold step at the track-to-hold edge, V
    parameter real PEDESTAL_D1  = 0.0,
    parameter real PEDESTAL_D2  = 0.0,
    parameter real GAIN         = 0.0,    // buffer, out = GAIN v + OFFSET + GAIN_D2 (v - V_MID)^2
    parameter real GAIN_D2      = 0.0,
    parameter real OFFSET       = 0.0     // V
) (
    input  real  source,
    input  logic trk,
    output real  col,
    output real  hold,
    output real  out
);

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP_NS * 1e-9;

  real v_col, v_x, v_hold;  // line, conveyor's x, hold node
  logic tracking, warned;

  function automatic real level_term(input real value, input real d1, input real d2, input real level);
    real clamped, offset;
    clamped = level < V_LOW ? V_LOW : (level > V_HIGH ? V_HIGH : level);
    offset  = clamped - V_MID;
    return value + d1 * offset + d2 * offset * offset;
  endfunction

  // LINE, NEUTRALISER AND SWITCH
  // x follows the line through one pole at w0, and Z returns C_NEUTRAL dv_x/dt
  // into the line, which gives Z_IN = -(1 + jw/w0) / (jw C_NEUTRAL).
  function automatic real omega0(input real line);
    return 2.0 * PI * level_term(F0, F0_D1, F0_D2, line);
  endfunction

  function automatic real neutraliser_current(input real line, input real x);
    return level_term(C_NEUTRAL, C_NEUTRAL_D1, C_NEUTRAL_D2, line) * omega0(line) * (line - x);
  endfunction

  function automatic real switch_current(input real line, input real held, input logic on);
    return on ? (line - held) / level_term(R_ON, R_ON_D1, R_ON_D2, line) : 0.0;
  endfunction

  function automatic real line_slope(input real line, input real x, input real held, input logic on);
    return ((source - line) / R_SOURCE + neutraliser_current(line, x)
            - switch_current(line, held, on)) / C_LINE;
  endfunction

  function automatic real x_slope(input real line, input real x);
    return omega0(line) * (line - x);
  endfunction

  function automatic real hold_slope(input real line, input real held, input logic on);
    return switch_current(line, held, on) / C_HOLD;
  endfunction

  // PARAMETERS FROM THE FIT
  initial begin
    if (R_SOURCE <= 0.0 || C_LINE <= 0.0 || C_HOLD <= 0.0 || C_NEUTRAL <= 0.0 || F0 <= 0.0
        || R_ON <= 0.0 || GAIN <= 0.0 || !(V_LOW < V_MID && V_MID < V_HIGH))
      $fatal(1, "atinc_model: parameters must come from the block fit (make model)");
  end

  // TIME STEP
  // The states start at the source level. Heun's method with a 1 ps step is
  // far below the shortest time constant, R_ON in series with both capacitors.
  // An unknown trk is taken as hold and reported once.
  initial begin
    #0;
    v_col    = source;
    v_x      = source;
    v_hold   = source;
    tracking = 1'b0;
    warned   = 1'b0;
    forever begin
      real col_1, x_1, hold_1, col_2, x_2, hold_2;
      logic on;

      #(STEP_NS);
      if (trk !== 1'b0 && trk !== 1'b1 && !warned) begin
        $warning("atinc_model: trk is unknown at %0t", $realtime);
        warned = 1'b1;
      end
      on = (trk === 1'b1);
      if (tracking && !on) v_hold = v_hold + level_term(PEDESTAL, PEDESTAL_D1, PEDESTAL_D2, v_hold);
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
  assign out  = GAIN * v_hold + OFFSET + GAIN_D2 * (v_hold - V_MID) * (v_hold - V_MID);

endmodule
