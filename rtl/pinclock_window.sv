// pinclock_window: the count of the divide-by-8 tap over len reference cycles: the difference of
// the synchronised count at the window's two ends (modulo 2^W). start (re)starts a window at
// once; with cont, each window starts where the last one ended, with no gap.
`timescale 1ps/1fs
`default_nettype none
module pinclock_window #(
  parameter int W = 14
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         cont,
  input  logic [11:0]  len,         // cycles, >= 2
  input  logic [W-1:0] count,       // synchronised count, binary
  output logic         done,        // one cycle: result is valid
  output logic [W-1:0] result
);
  logic [W-1:0] first;
  logic [11:0]  left;
  logic         running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first   <= '0;
      left    <= '0;
      running <= 1'b0;
      done    <= 1'b0;
      result  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        first   <= count;
        left    <= len - 12'd1;
        running <= 1'b1;
      end else if (running) begin
        if (left == 12'd0) begin
          result <= count - first;
          done   <= 1'b1;
          if (cont) begin
            first <= count;
            left  <= len - 12'd1;
          end else begin
            running <= 1'b0;
          end
        end else begin
          left <= left - 12'd1;
        end
      end
    end
endmodule
`default_nettype wire
