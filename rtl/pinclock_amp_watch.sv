// pinclock_amp_watch: the amplitude watch (pinclock: architecture, section Logic, R10). While
// locked, amp_ok is sampled once every AMP_PERIOD cycles; a miss is reported (miss, one cycle),
// and the sequencer sets amp_low and, with amp_track, steps the finger code up by one.
`timescale 1ps/1fs
`default_nettype none
module pinclock_amp_watch
  import pinclock_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,     // locked
  input  logic amp_ok,     // synchronised
  output logic miss        // one cycle
);
  logic [9:0] left;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      left <= 10'(AMP_PERIOD - 1);
      miss <= 1'b0;
    end else begin
      miss <= 1'b0;
      if (!enable) begin
        left <= 10'(AMP_PERIOD - 1);
      end else if (left == 10'd0) begin
        left <= 10'(AMP_PERIOD - 1);
        miss <= !amp_ok;
      end else begin
        left <= left - 10'd1;
      end
    end
endmodule
`default_nettype wire
