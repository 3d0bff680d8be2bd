// Track and hold sequencer of the Atinc column front end.
`timescale 1ns / 1ps

module th_seq #(
    parameter int WAIT = 8  // track/hold periods discarded after reset
) (
    input  logic clk,
    input  logic rst_n,
    output logic trk,
    output logic valid
);

  localparam int WIDTH = $clog2(WAIT + 2);

  logic [WIDTH-1:0] periods;  // whole periods since reset, saturating
  logic             settled;

  assign settled = (periods == WIDTH'(WAIT));

  // PHASE AND SETTLING COUNT
  // The count steps as each track phase ends, so valid first rises in the
  // hold phase of period WAIT + 1, after WAIT whole periods.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk     <= 1'b0;
      valid   <= 1'b0;
      periods <= '0;
    end else begin
      trk   <= ~trk;
      valid <= trk && settled;
      if (trk && !settled) periods <= periods + 1'b1;
    end
  end

endmodule
