// Buffer output of the channel model at the end of hold, coherent tone near Nyquist.
`timescale 1ns / 1fs

module spectrum_tb #(
    parameter int  SAMPLES   = 1024,
    parameter int  CYCLES    = 497,   // odd, so every sample falls on a new phase
    parameter real LEVEL     = 0.32,  // tone centre, V
    parameter real AMPLITUDE = 0.2    // tone peak, V
);

  localparam real PI      = 3.14159265358979;
  localparam real STEP_NS = 0.005;
  localparam real HALF_NS = 1e3 / 60.0;  // one clock period, track or hold
  localparam int  WARMUP  = 4;           // samples discarded

  real  source, col, hold, out;
  logic trk;
  real  frequency;

  // The fit writes the model instance with the corner's parameters.
  `include "atinc_channel.svh"

  // SOURCE
  initial begin
    frequency = 30e6 * CYCLES / SAMPLES;
    source = LEVEL;
    forever begin
      #(STEP_NS);
      source = LEVEL + AMPLITUDE * $sin(2.0 * PI * frequency * 1e-9 * $realtime);
    end
  end

  // PHASES AND SAMPLES
  // Two hold phases first, then track and hold in turn. The output is read
  // 0.2 ns before each track phase begins, as the sfdr bench reads it.
  integer file, sample;
  string  path;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "spectrum_tb: +out= is missing");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "spectrum_tb: cannot open %s", path);

    trk = 1'b0;
    #(2 * HALF_NS);
    for (sample = -WARMUP; sample < SAMPLES; sample = sample + 1) begin
      trk = 1'b1;
      #(HALF_NS);
      trk = 1'b0;
      #(HALF_NS - 0.2);
      if (sample >= 0) $fdisplay(file, "%0.12g", out);
      #0.2;
    end
    $fclose(file);
    $finish;
  end

endmodule
