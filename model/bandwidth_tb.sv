// Source-to-hold tone of the channel model at the bw bench's frequencies.
`timescale 1ns / 1fs

module bandwidth_tb #(
    parameter real LEVEL     = 0.32,  // tone centre, V
    parameter real AMPLITUDE = 0.02   // tone peak, V
);

  localparam real PI      = 3.14159265358979;
  localparam real STEP_NS = 0.001;

  real  source, col, hold, out;
  logic trk;

  // The fit writes the model instance with the corner's parameters.
  `include "atinc_channel.svh"

  // TRACK PHASES
  // Hold, track and hold at 30 MS/s, then track from 50 ns on, switching at
  // the middle of the bench's 100 ps edges.
  initial begin
    trk = 1'b0;
    #16.717 trk = 1'b1;
    #16.666 trk = 1'b0;
    #16.667 trk = 1'b1;
  end

  // TONE AND ITS FOURIER COMPONENTS
  // Integrated from 80 ns over whole periods that span at least 100 ns, as the
  // bench does on the transistors.
  real frequency, period, begin_ns, stop_ns, omega;
  real in_sine, in_cosine, out_sine, out_cosine, span;
  real weight, phase_sine, phase_cosine;
  integer file, steps, step;
  string path;

  initial begin
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "bandwidth_tb: +frequency= is missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "bandwidth_tb: +out= is missing");

    period   = 1e9 / frequency;
    begin_ns = 80.0;
    stop_ns  = begin_ns + period * $ceil(100.0 / period);
    omega    = 2.0 * PI * frequency * 1e-9;
    steps    = $rtoi((stop_ns - begin_ns) / STEP_NS + 0.5);

    source = LEVEL;
    in_sine = 0.0; in_cosine = 0.0; out_sine = 0.0; out_cosine = 0.0;
    while ($realtime < begin_ns) begin
      #(STEP_NS / 2) source = LEVEL + AMPLITUDE * $sin(omega * $realtime);
      #(STEP_NS / 2);
    end

    for (step = 0; step <= steps; step = step + 1) begin
      #(STEP_NS / 2);
      source = LEVEL + AMPLITUDE * $sin(omega * $realtime);
      #(STEP_NS / 2);
      weight       = (step == 0 || step == steps) ? 0.5 : 1.0;
      phase_sine   = $sin(omega * $realtime);
      phase_cosine = $cos(omega * $realtime);
      in_sine      = in_sine + weight * source * phase_sine;
      in_cosine    = in_cosine + weight * source * phase_cosine;
      out_sine     = out_sine + weight * hold * phase_sine;
      out_cosine   = out_cosine + weight * hold * phase_cosine;
    end

    span = steps;
    file = $fopen(path, "a");
    if (file == 0) $fatal(1, "bandwidth_tb: cannot open %s", path);
    $fdisplay(file, "%0g %0.9g %0.9g", frequency,
              2.0 * $sqrt(in_sine ** 2 + in_cosine ** 2) / span,
              2.0 * $sqrt(out_sine ** 2 + out_cosine ** 2) / span);
    $fclose(file);
    $finish;
  end

endmodule
