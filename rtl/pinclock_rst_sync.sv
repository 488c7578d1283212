// pinclock_rst_sync: reset for one clock domain, asserted at once, released on the second edge
`timescale 1ps/1fs
`default_nettype none
module pinclock_rst_sync (
  input  logic clk,
  input  logic rst_n,       // asynchronous
  output logic rst_n_sync
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage      <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      stage      <= 1'b1;
      rst_n_sync <= stage;
    end
endmodule
`default_nettype wire
