// Smoke test of pinclock_model alone: the rails up, band 8 and finger code 9 under hold, then the
// loop released; it must lock (phase error within 50 ps, wide low, 3.2 GHz within 0.01%), count the
// ÷8 tap at the held vtune as the table says, and raise no assertion. +table=FILE picks the table.
`timescale 1ps / 1fs

module smoke_tb;
  logic ref_pin = 0, en_osc = 0, en_clk = 0, hold = 1;
  logic [3:0] band = 0, fing = 0;
  logic pgood_osc, pgood_clk, amp_ok, vt_lo, vt_hi, wide, div8, ref_dig;
  real vtune, phase_error, f_osc;
  int fails = 0;
  int count8 = 0;
  bit counting = 0;

  pinclock_model dut (.*);

  always #5000 ref_pin = ~ref_pin;
  always @(posedge div8) if (counting) count8++;

  task automatic judge(bit ok, string what);
    if (!ok) begin
      fails++;
      $display("smoke: FAIL %s", what);
    end else $display("smoke: ok   %s", what);
  endtask

  initial begin
    real expected;
    #1us;
    en_osc = 1;
    en_clk = 1;
    wait (pgood_osc && pgood_clk);
    @(posedge ref_pin);
    band = 8;
    fing = 9;
    #1us;
    @(posedge ref_pin);
    counting = 1;
    repeat (64) @(posedge ref_pin);
    counting = 0;
    expected = dut.f_table(8, 9, 0.9) * 640e-9 / 8;
    $display("count8 = %0d (table: %0.2f), vtune %0.4f V", count8, expected, vtune);
    judge(count8 >= $floor(expected) - 1 && count8 <= $ceil(expected) + 1, "the ÷8 count under hold");
    judge(vtune > 0.899 && vtune < 0.901, "vtune held at vmid");
    @(posedge ref_pin);
    hold = 0;
    #10us;
    $display("phase_error = %0.2f ps, f_osc = %0.6f GHz, vtune = %0.4f V, wide = %0d", phase_error * 1e12,
             f_osc / 1e9, vtune, wide);
    judge(phase_error < 50e-12 && phase_error > -50e-12, "locked: phase error within 50 ps");
    judge(f_osc > 3.2e9 * (1 - 1e-4) && f_osc < 3.2e9 * (1 + 1e-4), "locked: 3.2 GHz within 0.01%");
    judge(!wide && !vt_lo && !vt_hi, "wide, vt_lo and vt_hi low");
    judge(amp_ok, "amp_ok at code 9");
    judge(dut.assertion_failures == 0, "no model assertion");
    $display("failures = %0d", fails);
    if (fails) $fatal(1, "smoke test failed");
    $finish;
  end
endmodule
