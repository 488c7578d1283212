// pinclock_div8_count: the divide-by-8 tap's counter (pinclock: architecture, section Logic, R2).
// It runs on div8 (400 MHz) and shows its count in Gray code, so that the reference domain, which
// samples it through two flops at any moment, reads either the old or the new value.
`timescale 1ps/1fs
`default_nettype none
module pinclock_div8_count #(
  parameter int W = 14
) (
  input  logic         div8,
  input  logic         rst_n,      // asynchronous; released on div8's own edges
  output logic [W-1:0] gray
);
  logic         rst_n_d8;
  logic [W-1:0] bin;
  logic [W-1:0] bin_next;

  pinclock_rst_sync u_rst (.clk(div8), .rst_n(rst_n), .rst_n_sync(rst_n_d8));

  assign bin_next = bin + 1'b1;

  always_ff @(posedge div8 or negedge rst_n_d8)
    if (!rst_n_d8) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin_next;
      gray <= bin_next ^ (bin_next >> 1);   // one bit changes a count
    end
endmodule
`default_nettype wire
