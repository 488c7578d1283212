// pinclock_gain_trim: the gain trim (pinclock: architecture, section Logic, R10). A binary search
// for the lowest finger code that clears the amplitude threshold. Each candidate is started from
// rest: code 0 for REST_CYC cycles (60 ns at the pin), then the candidate, which settles
// SETTLE_CYC << settle_k cycles (200 ns) plus the pipeline, and clears only with amp_ok in
// 8 samples of 8 in a row. The search keeps the highest code that fails (bits from the top, a
// trial kept when it fails), so the lowest that clears is one above it and was itself tried.
// The code set is the lowest that clears plus one; fail_amp when 15 does not clear (code 15 is
// left); no_margin when only 15 clears (15 is kept).
`timescale 1ps/1fs
`default_nettype none
module pinclock_gain_trim
  import pinclock_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] settle_k,
  input  logic       amp_ok,        // synchronised
  output logic [3:0] fing,          // the code on trial while running, the code set after
  output logic       done,
  output logic       fail_amp,
  output logic       no_margin
);
  typedef enum logic [1:0] {T_IDLE, T_REST, T_SETTLE, T_SAMPLE} tstate_t;
  tstate_t    st;
  logic [3:0] fails;          // bits kept: the highest code found to fail so far
  logic [3:0] trial;
  logic [2:0] bitpos;
  logic [9:0] left;
  logic [3:0] fails_n;        // fails, with the candidate being sampled if it misses

  logic [9:0] settle_cycles;
  assign settle_cycles = (10'(SETTLE_CYC) << settle_k) + 10'(PIPE_CYC);
  assign fails_n = amp_ok ? fails : trial;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= T_IDLE; fails <= 4'd0; trial <= 4'd0; bitpos <= 3'd3; left <= '0;
      fing <= 4'd15; done <= 1'b0; fail_amp <= 1'b0; no_margin <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        T_IDLE:
          if (start) begin
            fail_amp  <= 1'b0;
            no_margin <= 1'b0;
            fails     <= 4'd0;
            bitpos    <= 3'd3;
            trial     <= 4'd8;
            fing      <= 4'd0;
            left      <= 10'(REST_CYC - 1);
            st        <= T_REST;
          end
        T_REST:                       // oscillator at rest
          if (left == 10'd0) begin
            fing <= trial;
            left <= settle_cycles - 10'd1;
            st   <= T_SETTLE;
          end else begin
            left <= left - 10'd1;
          end
        T_SETTLE:
          if (left == 10'd0) begin
            left <= 10'(SAMPLES - 1);
            st   <= T_SAMPLE;
          end else begin
            left <= left - 10'd1;
          end
        T_SAMPLE: begin
          // a miss ends the candidate at once; it clears after SAMPLES hits in a row
          if (!amp_ok || left == 10'd0) begin
            fails  <= fails_n;
            if (bitpos != 3'd0) begin
              bitpos <= bitpos - 3'd1;
              trial  <= fails_n | (4'd1 << (bitpos - 3'd1));
              fing   <= 4'd0;
              left   <= 10'(REST_CYC - 1);
              st     <= T_REST;
            end else begin
              // fails_n is the highest code that fails; fails_n + 1 clears (and was tried)
              if (fails_n == 4'd15) begin
                fail_amp <= 1'b1;
                fing     <= 4'd15;
              end else if (fails_n == 4'd14) begin
                no_margin <= 1'b1;
                fing      <= 4'd15;
              end else begin
                fing <= fails_n + 4'd2;
              end
             
              done    <= 1'b1;
              st      <= T_IDLE;
            end
          end else begin
            left <= left - 10'd1;
          end
        end
        default: st <= T_IDLE;
      endcase
    end
endmodule
`default_nettype wire
