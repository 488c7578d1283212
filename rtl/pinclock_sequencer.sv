// pinclock_sequencer: the start-up sequence and the calibration (pinclock: architecture,
// section Logic, R2, R3, R9, R10; section 8, F3, F11, F13, F15), with its engines: band search,
// gain trim, lock detector, amplitude watch. The steps (step_t) and the time each takes are in
// the logic's notes. Every pin it drives comes from a flop that changes on a reference edge, so
// the oscillator is enabled on a reference edge.
//   start: regulators on, oscillator at rest, both pgood within 1.5 us (else fail_bias) ->
//   finger 15 -> band search (hold) -> gain trim (hold) -> band search again at the trimmed code,
//   moving while a neighbour is nearer (hold) -> where the band moved, trim again, and where the
//   code moved, check the band once more (hold) -> release hold -> lock (else fail_lock).
// Manual mode skips the searches and runs at BAND and FING. A loss of lock is kept in lol; with
// auto_recal it starts the calibration again. Reset gives idle: regulators off, finger 15, hold.
`timescale 1ps/1fs
`default_nettype none
module pinclock_sequencer
  import pinclock_pkg::*;
(
  input  logic          clk,
  input  logic          rst_n,
  // controls from the registers
  input  logic          start,
  input  logic          stop,
  input  logic          manual,
  input  logic          auto_recal,
  input  logic          amp_track,
  input  logic [5:0]    calcfg,
  input  logic [3:0]    band_reg,
  input  logic [3:0]    fing_reg,
  input  logic          clr_lol,
  input  logic          clr_amp_low,
  // synchronised inputs
  input  logic          pgood_osc,
  input  logic          pgood_clk,
  input  logic          amp_ok,
  input  logic          vt_lo,
  input  logic          vt_hi,
  input  logic          wide,
  input  logic [CW-1:0] count,
  input  logic          moved,
  // pins
  output logic          en_osc,
  output logic          en_clk,
  output logic [3:0]    band,
  output logic [3:0]    fing,
  output logic          hold,
  output logic          lock,
  // state for the registers
  output logic          busy,
  output logic [7:0]    status,
  output logic          no_clk,
  output logic          cal_done,
  output step_t         step
);
  step_t       st;
  logic [13:0] timer;
  logic [3:0]  band_q, fing_q;
  logic [3:0]  band_trimmed;        // the band the last trim ran at
  logic [3:0]  fing_before;         // the code before the second trim
  logic        fail_amp, fail_band, fail_lock, fail_bias, no_margin, amp_low, lol_f;

  logic [1:0]  settle_k, band_k, lock_k;
  assign settle_k = calcfg[1:0];
  assign band_k   = calcfg[3:2];
  assign lock_k   = calcfg[5:4];

  // ---- engines ----
  logic       bs_start, bs_descent, bs_done, bs_fail, bs_no_clk;
  logic [3:0] bs_band;
  logic       gt_start, gt_done, gt_fail_amp, gt_no_margin;
  logic [3:0] gt_fing;
  logic       ld_enable, ld_lock, ld_lol, ld_dead;
  logic       aw_miss;

  pinclock_band_search u_band (
    .clk, .rst_n, .start(bs_start), .descent(bs_descent), .band_from(band_q), .win_k(band_k),
    .count, .band(bs_band), .done(bs_done), .fail_band(bs_fail),
    .no_clk(bs_no_clk));

  pinclock_gain_trim u_trim (
    .clk, .rst_n, .start(gt_start), .settle_k, .amp_ok, .fing(gt_fing),
    .done(gt_done), .fail_amp(gt_fail_amp), .no_margin(gt_no_margin));

  assign ld_enable = st == ST_ACQUIRE || st == ST_LOCKED || st == ST_TRACK;

  pinclock_lock_detect u_lock (
    .clk, .rst_n, .enable(ld_enable), .win_k(lock_k), .wide, .vt_lo, .vt_hi, .count, .moved,
    .lock(ld_lock), .lol(ld_lol), .dead(ld_dead));

  logic aw_enable;
  assign aw_enable = st == ST_LOCKED;

  pinclock_amp_watch u_amp (
    .clk, .rst_n, .enable(aw_enable), .amp_ok, .miss(aw_miss));

  // ---- times of the steps, in cycles ----
  logic [13:0] osc_settle, lock_timeout;
  assign osc_settle   = (14'(SETTLE_CYC) << settle_k) + 14'(PIPE_CYC);
  assign lock_timeout = 14'(LOCK_WINDOWS * LOCK_WIN) << lock_k;

  assign busy   = st == ST_REG_ON || st == ST_OSC_ON || st == ST_SEARCH || st == ST_TRIM1 ||
                  st == ST_CHECK1 || st == ST_TRIM2 || st == ST_CHECK2 || st == ST_ACQUIRE;
  always_comb begin
    status              = '0;
    status[S_LOCK]      = lock;
    status[S_LOL]       = lol_f;
    status[S_FAIL_AMP]  = fail_amp;
    status[S_FAIL_BAND] = fail_band;
    status[S_FAIL_LOCK] = fail_lock;
    status[S_FAIL_BIAS] = fail_bias;
    status[S_NO_MARGIN] = no_margin;
    status[S_AMP_LOW]   = amp_low;
  end
  assign step   = st;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= ST_IDLE; timer <= '0; band_q <= 4'd8; fing_q <= 4'd15;
      band_trimmed <= 4'd8; fing_before <= 4'd15;
      fail_amp <= 1'b0; fail_band <= 1'b0; fail_lock <= 1'b0; fail_bias <= 1'b0;
      no_margin <= 1'b0; amp_low <= 1'b0; lol_f <= 1'b0; no_clk <= 1'b0; cal_done <= 1'b0;
      bs_start <= 1'b0; bs_descent <= 1'b0; gt_start <= 1'b0;
    end else begin
      bs_start <= 1'b0;
      gt_start <= 1'b0;
      timer    <= timer + 14'd1;
      if (clr_lol)     lol_f   <= 1'b0;
      if (clr_amp_low) amp_low <= 1'b0;
      if (ld_dead)     no_clk  <= 1'b1;   // the watchdog saw no divided edge

      if (start) begin
        // a new sequence (the registers take it only while not busy)
        fail_amp <= 1'b0; fail_band <= 1'b0; fail_lock <= 1'b0; fail_bias <= 1'b0;
        no_margin <= 1'b0; amp_low <= 1'b0; lol_f <= 1'b0; no_clk <= 1'b0; cal_done <= 1'b0;
        st <= ST_REG_ON; timer <= '0;
      end else if (stop) begin
        st <= ST_IDLE;
      end else begin
        case (st)
          ST_IDLE, ST_FAIL_OFF, ST_FAIL: begin end
          ST_REG_ON:
            if (timer >= 14'(REST_CYC - 1) && pgood_osc && pgood_clk) begin
              st     <= ST_OSC_ON;
              timer  <= '0;
              fing_q <= manual ? fing_reg : 4'd15;
              band_q <= manual ? band_reg : band_q;
            end else if (timer >= 14'(PGOOD_TIMEOUT - 1)) begin
              fail_bias <= 1'b1;
              st        <= ST_FAIL_OFF;
            end
          ST_OSC_ON:
            if (timer >= osc_settle - 14'd1) begin
              timer <= '0;
              if (manual) begin
                st <= ST_ACQUIRE;
              end else begin
                st         <= ST_SEARCH;
                bs_start   <= 1'b1;
                bs_descent <= 1'b0;
              end
            end
          ST_SEARCH:
            // at finger 15 the target may lie beyond band 0 or 15 and still be reached at the
            // trimmed code (the trim raises the frequency): fail_band is judged by the check
            if (bs_done) begin
              band_q       <= bs_band;
              no_clk       <= bs_no_clk;
              band_trimmed <= bs_band;
              gt_start     <= 1'b1;
              st           <= ST_TRIM1;
            end
          ST_TRIM1, ST_TRIM2:
            if (gt_done) begin
              fing_q    <= gt_fing;
              no_margin <= gt_no_margin;
              if (gt_fail_amp) begin
                fail_amp <= 1'b1;
                st       <= ST_FAIL;
              end else if (st == ST_TRIM2 && gt_fing == fing_before) begin
                st       <= ST_ACQUIRE;   // the code did not move: the band stands
                timer    <= '0;
                cal_done <= 1'b1;
              end else begin
                bs_start   <= 1'b1;
                bs_descent <= 1'b1;
                st         <= st == ST_TRIM1 ? ST_CHECK1 : ST_CHECK2;
              end
            end
          ST_CHECK1, ST_CHECK2:
            if (bs_done) begin
              band_q <= bs_band;
              no_clk <= bs_no_clk;
              if (bs_fail) begin
                fail_band <= 1'b1;
                st        <= ST_FAIL;
              end else if (st == ST_CHECK1 && bs_band != band_trimmed) begin
                band_trimmed <= bs_band;  // the band moved: trim again there
                fing_before  <= fing_q;
                gt_start     <= 1'b1;
                st           <= ST_TRIM2;
              end else begin
                st       <= ST_ACQUIRE;
                timer    <= '0;
                cal_done <= 1'b1;
              end
            end
          ST_ACQUIRE:
            if (ld_lock) begin
              st <= ST_LOCKED;
            end else if (timer >= lock_timeout - 14'd1) begin
              fail_lock <= 1'b1;
              st        <= ST_TRACK;
            end
          ST_TRACK:
            if (ld_lock) st <= ST_LOCKED;
          ST_LOCKED:
            if (ld_lol) begin
              lol_f <= 1'b1;
              if (auto_recal) begin
                st    <= ST_REG_ON;
                timer <= '0;
              end else begin
                st <= ST_TRACK;
              end
            end else if (aw_miss) begin
              amp_low <= 1'b1;
              if (amp_track && !manual && fing_q != 4'd15) fing_q <= fing_q + 4'd1;
            end
          default: st <= ST_IDLE;
        endcase
        // manual codes follow BAND and FING wherever the sequence does not set them
        if (manual && (st == ST_ACQUIRE || st == ST_LOCKED || st == ST_TRACK || st == ST_FAIL)) begin
          band_q <= band_reg;
          fing_q <= fing_reg;
        end
      end
    end

  // ---- the pins, each from a flop ----
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_osc <= 1'b0; en_clk <= 1'b0; band <= 4'd8; fing <= 4'd15; hold <= 1'b1; lock <= 1'b0;
    end else begin
      en_osc <= !(st == ST_IDLE || st == ST_FAIL_OFF);
      en_clk <= !(st == ST_IDLE || st == ST_FAIL_OFF);
      hold   <= !ld_enable;     // released while acquiring, locked or tracking
      lock   <= ld_lock && ld_enable;
      case (st)
        ST_IDLE, ST_FAIL_OFF: begin band <= band_q;  fing <= 4'd15;   end
        ST_REG_ON:            begin band <= band_q;  fing <= 4'd0;    end
        ST_SEARCH, ST_CHECK1, ST_CHECK2:
                              begin band <= bs_band; fing <= fing_q;  end
        ST_TRIM1, ST_TRIM2:   begin band <= band_q;  fing <= gt_fing; end
        default:              begin band <= band_q;  fing <= fing_q;  end
      endcase
    end
endmodule
`default_nettype wire
