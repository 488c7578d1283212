// The C bring-up's bench: the logic's RTL against the real-number model, with the model's
// assertions; the reference runs here, the C++ harness (sw/harness.cpp) owns time and drives the
// serial port, the reset and the bench's handles. +table=FILE: the model's table.
`timescale 1ps / 1fs

module bringup_top (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       csn,
    input  logic       sdi,
    input  logic       kill_div,     // the case of a dead divided clock: stops the model's dividers
    output logic       sdo,
    output logic       lock,
    output logic       hold,
    output logic [3:0] band,
    output logic [3:0] fing,
    output logic [3:0] step,
    output int         assertions
);
  logic ref_pin = 0;
  logic pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig, en_osc, en_clk;
  real vtune, phase_error, f_osc;

  always #5000 ref_pin = ~ref_pin;

  pinclock_model model (.ref_pin, .en_osc, .en_clk, .band, .fing, .hold, .pgood_osc, .pgood_clk, .amp_ok,
                        .vt_lo, .vt_hi, .wide, .div8, .ref_dig, .vtune, .phase_error, .f_osc);
  pinclock_logic logic_ (.clk(ref_dig), .rst_n, .div8, .pgood_osc, .pgood_clk, .amp_ok, .vt_lo, .vt_hi,
                         .wide, .sclk, .csn, .sdi, .sdo, .en_osc, .en_clk, .band, .fing, .hold, .lock);
  pinclock_checks checks (.clk(ref_dig), .lock, .hold, .band, .fing, .codes_free(1'b0), .vtune, .phase_error,
                          .vlo(model.vlo), .vhi(model.vhi));

  always @(kill_div) model.divider_dead = kill_div;
  assign step = logic_.u_seq.st;
  assign assertions = model.assertion_failures + checks.failures;
endmodule
