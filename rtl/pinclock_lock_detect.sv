// pinclock_lock_detect: lock and loss of lock (pinclock: architecture, section Logic, R4, F9).
// Lock after LOCK_RUN cycles in a row with wide = 0 and a window's count of the divide-by-8 tap
// (256 cycles: 1024 counts) within 1024 +- 1, with vtune inside its window. Before lock, a cycle
// with wide = 1 restarts the run and the window. Loss of lock (a pulse, lol) while locked when
// wide = 1 in 4 of the last 16 cycles, when a window's count is off by 2 or more, when no divided
// edge arrives for 2 windows (watchdog), or when vt_lo or vt_hi flags vtune outside 0.3-1.5 V.
// wide arrives already sampled on the falling edge of clk, where it is stable.
`timescale 1ps/1fs
`default_nettype none
module pinclock_lock_detect
  import pinclock_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  input  logic          enable,       // hold released
  input  logic [1:0]    win_k,        // window = LOCK_WIN << win_k cycles
  input  logic          wide,         // synchronised
  input  logic          vt_lo,        // synchronised
  input  logic          vt_hi,        // synchronised
  input  logic [CW-1:0] count,
  input  logic          moved,        // the count changed this cycle
  output logic          lock,
  output logic          lol,          // one cycle
  output logic          dead          // watchdog: no divided edge for 2 windows
);
  logic [11:0]   len;
  logic [CW+1:0] target;
  logic [6:0]    run;                 // cycles in a row with wide = 0, saturating at LOCK_RUN
  logic [15:0]   history;             // wide over the last 16 cycles
  logic [12:0]   quiet;               // cycles since the count last moved
  logic          win_ok;              // the last window's count was within +-1
  logic          win_start, win_done;
  logic [CW-1:0] win_result;
  logic          started;

  assign len    = 12'(LOCK_WIN) << win_k;
  assign target = (CW+2)'(LOCK_WIN * 4) << win_k;

  logic signed [CW+2:0] error;
  logic                 count_ok, wide_bad, vt_bad;
  assign error    = $signed({3'b000, win_result}) - $signed({1'b0, target});
  assign count_ok = (error >= -1) && (error <= 1);
  assign wide_bad = $countones(history) >= 4;
  assign vt_bad   = vt_lo || vt_hi;

  // before lock a wide cycle restarts the window; after lock windows follow each other
  assign win_start = enable && (!started || (!lock && wide));

  pinclock_window #(.W(CW)) u_win (
    .clk, .rst_n, .start(win_start), .cont(1'b1), .len, .count,
    .done(win_done), .result(win_result));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0; run <= '0; history <= '0; quiet <= '0; win_ok <= 1'b0;
      lock <= 1'b0; lol <= 1'b0; dead <= 1'b0;
    end else begin
      lol <= 1'b0;
      if (!enable) begin
        started <= 1'b0; run <= '0; history <= '0; quiet <= '0; win_ok <= 1'b0;
        lock <= 1'b0; dead <= 1'b0;
      end else begin
        started <= 1'b1;
        history <= {history[14:0], wide};
        run     <= wide ? 7'd0 : (run == 7'(LOCK_RUN) ? run : run + 7'd1);
        quiet   <= moved ? 13'd0 : (dead ? quiet : quiet + 13'd1);
        dead    <= !moved && (dead || quiet + 13'd1 >= 13'({len, 1'b0}));
        if (win_start)     win_ok <= 1'b0;
        else if (win_done) win_ok <= count_ok;
        if (!lock) begin
          if (win_ok && run == 7'(LOCK_RUN) && !wide && !vt_bad && !dead)
            lock <= 1'b1;
        end else if (wide_bad || (win_done && !count_ok) || dead || vt_bad) begin
          lock    <= 1'b0;
          lol     <= 1'b1;
          run     <= '0;
          history <= '0;
          win_ok  <= 1'b0;
        end
      end
    end
endmodule
`default_nettype wire
