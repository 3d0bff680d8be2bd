// Line node of the channel model in track or in hold after a small source step.
`timescale 1ns / 1fs

module line_tb #(
    parameter real LEVEL = 0.32,  // V
    parameter real STEP  = 0.01   // V
);

  localparam real STEP_NS = 0.002;
  localparam real HALF_NS = 1e3 / 60.0;

  real  source, col, hold, out;
  logic trk;

  // The fit writes the model instance with the corner's parameters.
  `include "atinc_channel.svh"

  // STEP
  // Two hold phases and one track phase, then track or hold (+hold) from
  // then on, with the step at 100 ns. The largest deviation of the line from
  // the source from 500 ns on is reported.
  real late, deviation;
  logic holding;

  initial begin
    holding = $test$plusargs("hold");
    source = LEVEL;
    trk = 1'b0;
    late = 0.0;
    #(2 * HALF_NS) trk = 1'b1;
    #(HALF_NS) trk = !holding;
    #(100.0 - 3 * HALF_NS) source = LEVEL + STEP;
    while ($realtime < 600.0) begin
      #(STEP_NS);
      deviation = col > source ? col - source : source - col;
      if (deviation > 1e3) break;
      if ($realtime >= 500.0 && deviation > late) late = deviation;
    end
    $display("late_v = %0.6g", late);
    $display("diverged = %0d", deviation > 1e3);
    $finish;
  end

endmodule
