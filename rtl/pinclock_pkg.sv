// pinclock_pkg: constants shared by the logic's modules (pinclock: architecture, section Logic;
// the register map and the timing of each step are in the logic's notes, doc/notes/logic.md).
// Times are counted in reference cycles of clk (ref_dig, 100 MHz: 10 ns a cycle).
`timescale 1ps/1fs
`default_nettype none
package pinclock_pkg;

  // ---- serial registers ----
  localparam logic [6:0] A_ID      = 7'h00;  // read only
  localparam logic [6:0] A_CTRL    = 7'h01;
  localparam logic [6:0] A_BAND    = 7'h02;
  localparam logic [6:0] A_FING    = 7'h03;
  localparam logic [6:0] A_STATUS  = 7'h04;
  localparam logic [6:0] A_CALCFG  = 7'h05;
  localparam logic [6:0] A_STATUS2 = 7'h06;
  localparam logic [7:0] ID_VALUE  = 8'h32;  // fixed identifier: 0x32 for N = 32

  // CTRL bits
  localparam int C_START = 0, C_PLL_EN = 1, C_MANUAL = 2, C_AUTO_RECAL = 3, C_AMP_TRACK = 4;
  // STATUS bits
  localparam int S_LOCK = 0, S_LOL = 1, S_FAIL_AMP = 2, S_FAIL_BAND = 3, S_FAIL_LOCK = 4,
                 S_FAIL_BIAS = 5, S_NO_MARGIN = 6, S_AMP_LOW = 7;
  // STATUS2 bits (flags that do not fit in STATUS); bits 7:4 hold the sequencer's step
  localparam int S2_BUSY = 0, S2_BUSY_WRITE = 1, S2_NO_CLK = 2, S2_CAL_DONE = 3;

  // ---- sequencer steps (read in STATUS2[7:4]) ----
  typedef logic [3:0] step_t;
  localparam logic [3:0] ST_IDLE = 4'd0;  // regulators off, finger 15, hold
  localparam logic [3:0] ST_REG_ON = 4'd1;  // regulators on, oscillator at rest (finger 0), wait for both pgood
  localparam logic [3:0] ST_OSC_ON = 4'd2;  // finger 15 from a reference edge, oscillator settles
  localparam logic [3:0] ST_SEARCH = 4'd3;  // band search, successive approximation, at finger 15
  localparam logic [3:0] ST_TRIM1 = 4'd4;  // gain trim at the band found
  localparam logic [3:0] ST_CHECK1 = 4'd5;  // band search again at the trimmed code (moves while a neighbour is nearer)
  localparam logic [3:0] ST_TRIM2 = 4'd6;  // trim again, where the band moved
  localparam logic [3:0] ST_CHECK2 = 4'd7;  // band checked once more, where the code moved
  localparam logic [3:0] ST_ACQUIRE = 4'd8;  // hold released, waiting for lock (busy, with a time-out)
  localparam logic [3:0] ST_LOCKED = 4'd9;  // locked; amplitude watch running
  localparam logic [3:0] ST_TRACK = 4'd10; // hold released, not busy: after a loss of lock or a lock time-out
  localparam logic [3:0] ST_FAIL = 4'd11; // fail_amp or fail_band: codes kept, hold on
  localparam logic [3:0] ST_FAIL_OFF = 4'd12; // fail_bias: regulators off

  // ---- counter of the divide-by-8 tap ----
  localparam int CW = 14;            // 16384 counts: 2048 cycles at 434 MHz (CALCFG's longest window)

  // ---- timing, in reference cycles ----
  localparam int PGOOD_TIMEOUT = 150;   // 1.5 us from en to both pgood, else fail_bias
  localparam int REST_CYC      = 6;     // oscillator at rest (finger 0) 60 ns: >= 50 ns at the pin
  localparam int PIPE_CYC      = 3;     // output flop + two-flop input synchroniser between a code and its effect
  localparam int SETTLE_CYC    = 20;    // 200 ns (CALCFG settle 0); doubled for each step of settle
  localparam int BAND_SETTLE   = 6;     // after a band change: the code's output flop, the counter's
                                        // Gray flop and its two synchroniser flops, with a margin
  localparam int BAND_WIN      = 64;    // band window (CALCFG band 0): 64 cycles, target 256 counts
  localparam int BAND_TOL      = 2;     // fail_band at 3 counts off or more (37.5 MHz, at least 25 MHz
                                        // after a count of quantisation): over half of the largest
                                        // band step (36 MHz at tt, the oscillator's notes)
  localparam int LOCK_WIN      = 256;   // lock window (CALCFG lock 0): 256 cycles, target 1024 counts
  localparam int LOCK_RUN      = 64;    // cycles in a row with wide = 0 for lock
  localparam int LOCK_WINDOWS  = 4;     // lock time-out after release, in lock windows
  localparam int AMP_PERIOD    = 1024;  // amplitude watch: one amp_ok sample every 1024 cycles
  localparam int SAMPLES       = 8;     // gain trim: amp_ok in 8 of 8 samples

endpackage
`default_nettype wire
