// Static transfer of the channel model over the fitted range, one level a sample.
`timescale 1ns / 1fs

module linearity_tb;

  localparam real STEP_NS = 0.005;
  localparam real HALF_NS = 1e3 / 60.0;

  real  source, col, hold, out;
  logic trk;

  // The fit writes the model instance with the corner's parameters.
  `include "atinc_channel.svh"

  // LEVELS
  // Each level is set at the start of its track phase and read at the end
  // of the hold phase that follows, after two samples at the first level.
  real    low, high, level;
  integer count, index, file;
  string  path;

  initial begin
    if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)
        || !$value$plusargs("count=%d", count) || !$value$plusargs("out=%s", path))
      $fatal(1, "linearity_tb: +low= +high= +count= +out= are needed");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "linearity_tb: cannot open %s", path);

    source = low;
    trk = 1'b0;
    #(2 * HALF_NS);
    for (index = -2; index < count; index = index + 1) begin
      level = index < 0 ? low : low + (high - low) * index / (count - 1);
      source = level;
      trk = 1'b1;
      #(HALF_NS);
      trk = 1'b0;
      #(HALF_NS - 0.2);
      if (index >= 0) $fdisplay(file, "%0.12g %0.12g %0.12g", level, hold, out);
      #0.2;
    end
    $fclose(file);
    $finish;
  end

endmodule
