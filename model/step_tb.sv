// The model's phase step, for the loop bench's comparison with the transistor deck (pinclock:
// specification, section Definitions, phase step). The model starts in lock as the detector sees
// it: rails up, codes +band +fing, the filter at +vt0 (V) everywhere, the divided edge at the
// phase error where the pump's charge in a cycle is zero (the model's e_lock); after +locked
// reference cycles every later reference edge is late by +step_ps.
// It prints the phase error at the detector (divided edge minus reference edge) of each reference
// cycle from the step on, for +cycles cycles, as "edge K = PS", and the model's assertion count.
`timescale 1ps / 1fs

module step_tb;
  logic ref_pin = 0, en_osc = 1, en_clk = 1, hold = 0;
  logic [3:0] band, fing;
  logic pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig;
  real vtune, phase_error, f_osc;
  real vt0, step_ps;
  int locked, cycles, b, f;

  pinclock_model dut (.*);

  initial begin
    if (!$value$plusargs("band=%d", b) || !$value$plusargs("fing=%d", f) || !$value$plusargs("vt0=%f", vt0)
        || !$value$plusargs("step_ps=%f", step_ps) || !$value$plusargs("locked=%d", locked)
        || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "step_tb: needs +table +band +fing +vt0 +step_ps +locked +cycles");
    band = 4'(b);
    fing = 4'(f);
    #1000;
    dut.start_locked(vt0, 10e-9);
    // reference edges at 10 ns k, then late by the step from edge locked + 1 on
    for (int k = 1; k <= locked + cycles; k++) begin
      #(10000.0 * k + (k > locked ? step_ps : 0.0) - $realtime);
      ref_pin = 1;
      #5000;
      ref_pin = 0;
      if (k > locked) $display("edge %0d = %0.3f", k - locked, phase_error * 1e12);
    end
    $display("vtune_end_v = %0.5f", vtune);
    $display("assertion_failures = %0d", dut.assertion_failures);
    $finish;
  end
endmodule
