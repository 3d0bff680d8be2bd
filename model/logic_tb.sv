// Self-checking bench of the sequencer around the channel model, with its reset test.
`timescale 1ns / 1fs

module logic_tb #(
    parameter real FUNCTION_MV = 3.0  // hold node error bound of the function row
);

  localparam real STEP_NS = 0.001;        // model time step, ns
  localparam int  WAIT    = 8;            // specified settling periods
  localparam int  RUN     = 16;           // periods after WAIT in a long run
  localparam real T_CLOCK = 1e3 / 60.0;   // ns
  localparam real SLACK   = 0.001;        // edge timing, ns
  localparam int  LEVELS  = 12;

  // The function row bounds the same error on the transistors. The model adds
  // only its pedestal and a settling residual, while a hold node left with an
  // earlier sample is off by at least the smallest step of the pattern (50 mV).
  localparam real TOLERANCE = FUNCTION_MV * 1e-3;  // V

  logic clk, rst_n, trk, valid;
  real  source, col, hold, out;

  th_seq sequencer (
      .clk(clk), .rst_n(rst_n), .trk(trk), .valid(valid)
  );

  // The fit writes the model instance with the corner's parameters.
  `include "atinc_channel.svh"

  // FAILED CHECKS
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // CLOCK
  initial begin
    clk = 1'b0;
    forever #(T_CLOCK / 2) clk = ~clk;
  end

  // STATE SINCE THE LAST RESET RELEASE
  bit  released = 0;   // first release seen
  int  edges    = 0;   // rising clock edges
  int  periods  = 0;   // track phases
  real release_time, clock_time;
  real rise_time = -1.0, fall_time = -1.0;

  always @(posedge clk) begin
    clock_time = $realtime;
    if (rst_n === 1'b1) edges++;
  end

  always @(negedge rst_n) begin
    edges     = 0;
    periods   = 0;
    rise_time = -1.0;
    fall_time = -1.0;
  end

  always @(posedge rst_n) begin
    released     = 1;
    release_time = $realtime;
  end

  // TRACK PERIOD AND DUTY
  always @(posedge trk) begin
    if (rst_n !== 1'b1) fail("trk rose in reset");
    if ($realtime - clock_time > SLACK) fail("trk rose away from a clock edge");
    if (rise_time < 0.0 && $realtime - release_time > T_CLOCK)
      fail($sformatf("first track %0.3f ns after reset release, expected at the first clock edge",
                     $realtime - release_time));
    if (rise_time >= 0.0 && $abs($realtime - rise_time - 2.0 * T_CLOCK) > SLACK)
      fail($sformatf("track period %0.3f ns", $realtime - rise_time));
    if (fall_time >= 0.0 && $abs($realtime - fall_time - T_CLOCK) > SLACK)
      fail($sformatf("hold phase %0.3f ns long", $realtime - fall_time));
    rise_time = $realtime;
    periods++;
  end

  always @(negedge trk) begin
    if (rst_n === 1'b1) begin
      if ($realtime - clock_time > SLACK) fail("trk fell away from a clock edge");
      if (rise_time < 0.0) fail("trk fell with no track phase since reset");
      else if ($abs($realtime - rise_time - T_CLOCK) > SLACK)
        fail($sformatf("track phase %0.3f ns long", $realtime - rise_time));
      fall_time = $realtime;
    end
  end

  // VALID IN TRACK
  // Checked a picosecond after either output rises, because both change in
  // the same time step.
  always @(posedge trk or posedge valid) begin
    #(SLACK);
    if (trk === 1'b1 && valid === 1'b1) fail("valid and trk both high");
  end

  // PHASES AT MID-PHASE
  // The falling clock edge lies in the middle of every phase.
  always @(negedge clk) begin
    if (rst_n === 1'b0) begin
      if (trk !== 1'b0 || valid !== 1'b0) fail($sformatf("trk %b and valid %b in reset", trk, valid));
    end else if (released) begin
      if (trk !== 1'(edges % 2)) fail($sformatf("trk %b after %0d clock edges", trk, edges));
      if (trk === 1'b1 && valid !== 1'b0) fail($sformatf("valid %b in track", valid));
      if (trk === 1'b0 && valid !== (periods > WAIT))
        fail($sformatf("valid %b in the hold phase of period %0d", valid, periods));
    end
  end

  // RESET AT ONCE
  always @(negedge rst_n) begin
    #(SLACK);
    if (released && (trk !== 1'b0 || valid !== 1'b0))
      fail($sformatf("trk %b and valid %b just after reset", trk, valid));
  end

  // UNKNOWN OUTPUTS
  // Icarus 13 gave $isunknown = 1 for a known {trk, valid}, so each output is
  // tested with the reduction form instead.
  int unknown_outputs = 0;

  always @(clk) begin
    if (released) begin
      if (^trk === 1'bx) unknown_outputs++;
      if (^valid === 1'bx) unknown_outputs++;
    end
  end

  // SOURCE PATTERN
  // One level per sample, stepped at the start of track.
  real level[LEVELS] = '{0.12, 0.52, 0.12, 0.52, 0.32, 0.22, 0.42, 0.17, 0.47, 0.27, 0.37, 0.32};
  int  level_index = 0;
  real sampled;
  int  samples = 0;
  real worst = 0.0;

  always @(posedge trk) begin
    level_index = (level_index + 1) % LEVELS;
    source      = level[level_index];
  end

  always @(negedge trk) sampled = source;

  // HOLD NODE AT THE END OF HOLD
  // Read at the rising clock edge, before the sequencer's outputs change.
  always @(posedge clk) begin
    if (rst_n === 1'b1 && trk === 1'b0 && valid === 1'b1) begin
      samples++;
      if ($abs(hold - sampled) > worst) worst = $abs(hold - sampled);
      if ($abs(hold - sampled) > TOLERANCE)
        fail($sformatf("hold %0.4f V for a %0.4f V level", hold, sampled));
    end
  end

  // SEQUENCE
  // Each reset is asserted and released between clock edges, the first
  // mid-run one in a hold phase with valid high and the second in the track
  // phase of period 4, before the count has settled.
  initial begin
    source = level[0];
    rst_n  = 1'b0;

    repeat (2) @(posedge clk);
    #(0.3 * T_CLOCK) rst_n = 1'b1;
    repeat (2 * (WAIT + RUN)) @(posedge clk);
    #(0.25 * T_CLOCK) rst_n = 1'b0;

    repeat (2) @(posedge clk);
    #(0.4 * T_CLOCK) rst_n = 1'b1;
    repeat (2 * 3 + 1) @(posedge clk);
    #(0.3 * T_CLOCK) rst_n = 1'b0;

    repeat (3) @(posedge clk);
    #(0.6 * T_CLOCK) rst_n = 1'b1;
    repeat (2 * (WAIT + RUN) + 1) @(posedge clk);
    #(0.1 * T_CLOCK);

    if (samples != 2 * RUN - 1)
      fail($sformatf("%0d hold samples checked, expected %0d", samples, 2 * RUN - 1));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("hold_samples = %0d", samples);
    if (samples > 0) $display("hold_err_mv = %0.4f", worst * 1e3);
    $finish;
  end

endmodule
